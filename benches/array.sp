* gelcol array loads

* Passive loads of the lines that cross the slice
.subckt gelcol_array_loads col0 col1 row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b
+ comp_clk creset0 creset1 vss

* column lines
xcol0 col0 vss cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xcol1 col1 vss cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xcreset0 creset0 vss cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xcreset1 creset1 vss cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire

* row lines
xrow0 row0 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 pixels and wire
xrow1 row1 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 pixels and wire
xdrain0 rdrain0 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 M5 drains and wire
xdrain1 rdrain1 vss cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 M5 drains and wire
xgrst grst vss cap_cmim w=77.5u l=77.5u $ 9 pF, flush gates and wire

* global line wire
xwire_sample sample vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_sample_b sample_b vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_enable comp_en vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_enable_b comp_en_b vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
xwire_clock comp_clk vss cap_cmim w=36.5u l=36.5u $ 2 pF, 12.8 mm of wire
.ends gelcol_array_loads

* Loads of the two-column slice, with the other 638 columns lumped on vref
.subckt gelcol_array col0 col1 row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b
+ comp_clk creset0 creset1 vref vbp vrest vdda_rest vddl vss
xloads col0 col1 row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b comp_clk
+ creset0 creset1 vss gelcol_array_loads

* The other columns load sample, comp_en, comp_clk, vref and vbp through
* replicas on their own supply, so their current never counts as the column's.
xsample_rest vrest hold_rest sample sample_b vdda_rest vss gelcol_sample m=638
xcomparator_rest hold_rest vref vbp comp_en comp_en_b comp_clk decision_rest vdda_rest vddl vss
+ gelcol_comparator m=638
.ends gelcol_array

* The vref line runs along 640 columns at a 20 um pitch, with the host at one
* end and the column under test at the other. The other columns sit in four
* sections of 160 at the centres of their quarters of the line, one column
* more than the array holds. Sections 0 and 2 hold vrest_a and sections 1 and
* 3 hold vrest_b, so a scene with half the columns on each side can be set.
.subckt gelcol_vref_line vref_host vref_far vbp sample sample_b comp_en comp_en_b comp_clk
+ vrest_a vrest_b vdda_rest vddl vss

* line
xline0 vref_host tap0 vss rppd w=2u l=0.9u $ 150 Ohm, an eighth of 12.8 mm of 1 um Metal2
xline1 tap0 tap1 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xline2 tap1 tap2 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xline3 tap2 tap3 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xline4 tap3 vref_far vss rppd w=2u l=0.9u $ 150 Ohm, an eighth of the line

* sections
xsample0 vrest_a hold0 sample sample_b vdda_rest vss gelcol_sample m=160
xcomparator0 hold0 tap0 vbp comp_en comp_en_b comp_clk decision0 vdda_rest vddl vss gelcol_comparator m=160
xsample1 vrest_b hold1 sample sample_b vdda_rest vss gelcol_sample m=160
xcomparator1 hold1 tap1 vbp comp_en comp_en_b comp_clk decision1 vdda_rest vddl vss gelcol_comparator m=160
xsample2 vrest_a hold2 sample sample_b vdda_rest vss gelcol_sample m=160
xcomparator2 hold2 tap2 vbp comp_en comp_en_b comp_clk decision2 vdda_rest vddl vss gelcol_comparator m=160
xsample3 vrest_b hold3 sample sample_b vdda_rest vss gelcol_sample m=160
xcomparator3 hold3 tap3 vbp comp_en comp_en_b comp_clk decision3 vdda_rest vddl vss gelcol_comparator m=160
.ends gelcol_vref_line

* The vbn and vbc lines run along 640 columns from the bias block at one end
* to the column under test at the other. The other columns sit in four
* sections of 160, each a replica pixel follower on select_rest, a replica
* sink and its column load, so their columns fall to the floor between
* operations and rise at every select as the array's do.
.subckt gelcol_sink_line vbn_edge vbc_edge vbn_far vbc_far select_rest pd_rest vdda_rest vss

* vbn line
xvbn0 vbn_edge vbn0 vss rppd w=2u l=0.9u $ 150 Ohm, an eighth of 12.8 mm of 1 um Metal2
xvbn1 vbn0 vbn1 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xvbn2 vbn1 vbn2 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xvbn3 vbn2 vbn3 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xvbn4 vbn3 vbn_far vss rppd w=2u l=0.9u $ 150 Ohm, an eighth of the line

* vbc line
xvbc0 vbc_edge vbc0 vss rppd w=2u l=0.9u $ 150 Ohm, an eighth of 12.8 mm of 1 um Metal2
xvbc1 vbc0 vbc1 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xvbc2 vbc1 vbc2 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xvbc3 vbc2 vbc3 vss rppd w=2u l=2u $ 300 Ohm, a quarter of the line
xvbc4 vbc3 vbc_far vss rppd w=2u l=0.9u $ 150 Ohm, an eighth of the line

* sections
xpixel0 pd_rest col0 select_rest 0 0 vdda_rest vdda_rest vss gelcol_pixel m=160
xsink0 col0 vbn0 vbc0 vss gelcol_sink m=160
ccol0 col0 vss {160*2.2p} $ 160 columns of 478 pixels and wire
xpixel1 pd_rest col1 select_rest 0 0 vdda_rest vdda_rest vss gelcol_pixel m=160
xsink1 col1 vbn1 vbc1 vss gelcol_sink m=160
ccol1 col1 vss {160*2.2p} $ 160 columns of 478 pixels and wire
xpixel2 pd_rest col2 select_rest 0 0 vdda_rest vdda_rest vss gelcol_pixel m=160
xsink2 col2 vbn2 vbc2 vss gelcol_sink m=160
ccol2 col2 vss {160*2.2p} $ 160 columns of 478 pixels and wire
xpixel3 pd_rest col3 select_rest 0 0 vdda_rest vdda_rest vss gelcol_pixel m=160
xsink3 col3 vbn3 vbc3 vss gelcol_sink m=160
ccol3 col3 vss {160*2.2p} $ 160 columns of 478 pixels and wire
.ends gelcol_sink_line
