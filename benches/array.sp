* gelcol array loads
.subckt gelcol_array col0 col1 row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b
+ comp_clk creset0 creset1 vref vbp vrest vdda_rest vddl vss

* Column lines
xcol0 col0 vss cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xcol1 col1 vss cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xcreset0 creset0 vss cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xcreset1 creset1 vss cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire

* Row lines
xrow0 row0 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 pixels and wire
xrow1 row1 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 pixels and wire
xdrain0 rdrain0 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 M5 drains and wire
xdrain1 rdrain1 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 M5 drains and wire
xgrst grst vss cap_cmim w=77.5u l=77.5u $ 9 pF, flush gates and wire

* Global line wire
xwire_sample sample vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_sample_b sample_b vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_enable comp_en vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_enable_b comp_en_b vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_clock comp_clk vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire

* Other columns
* The 638 columns outside the slice load sample, comp_en, comp_clk, vref and vbp
* through replicas on their own supply, so their current never counts as the column's.
xsample_rest vrest hold_rest sample sample_b vdda_rest vss gelcol_sample m=638
xcomparator_rest hold_rest vref vbp comp_en comp_en_b comp_clk decision_rest vdda_rest vddl vss
+ gelcol_comparator m=638
.ends gelcol_array
