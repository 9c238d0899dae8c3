* gelcol two-by-two slice
.subckt gelcol_slice pd00 pd01 pd10 pd11 col0 col1 hold0 hold1 decision0 decision1
+ row0_in row1_in rdrain0_in rdrain1_in grst_in sample_in comp_en_in comp_clk_in bias_en_in
+ creset0_in creset1_in row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b comp_clk
+ creset0 creset1 iref vref vbp vbn vbc vdda vddl vss

* Columns
xcolumn0 pd00 pd10 row0 row1 rdrain0 rdrain1 grst col0 sample sample_b comp_en comp_en_b
+ comp_clk vref vbp creset0_in creset0 decision0 hold0 vdda vddl vss gelcol_column
xcolumn1 pd01 pd11 row0 row1 rdrain0 rdrain1 grst col1 sample sample_b comp_en comp_en_b
+ comp_clk vref vbp creset1_in creset1 decision1 hold1 vdda vddl vss gelcol_column

* Sinks and bias
xsink0 col0 vbn vbc vss gelcol_sink
xsink1 col1 vbn vbc vss gelcol_sink
xbias iref bias_en bias_en_b vbn vbc vbp vdda vss gelcol_bias

* Row drivers
xrow0_shift row0_in row0_shifted row0_shifted_b vddl vdda vss gelcol_level_shifter
xrow0_drive row0_shifted row0 vdda vss gelcol_line_driver
xrow1_shift row1_in row1_shifted row1_shifted_b vddl vdda vss gelcol_level_shifter
xrow1_drive row1_shifted row1 vdda vss gelcol_line_driver
xdrain0_shift rdrain0_in rdrain0_shifted rdrain0_shifted_b vddl vdda vss gelcol_level_shifter
xdrain0_drive rdrain0_shifted rdrain0 vdda vss gelcol_line_driver
xdrain1_shift rdrain1_in rdrain1_shifted rdrain1_shifted_b vddl vdda vss gelcol_level_shifter
xdrain1_drive rdrain1_shifted rdrain1 vdda vss gelcol_line_driver

* Global drivers
xgrst_shift grst_in grst_shifted grst_shifted_b vddl vdda vss gelcol_level_shifter
xgrst_drive grst_shifted grst vdda vss gelcol_line_driver
xsample_shift sample_in sample_shifted sample_shifted_b vddl vdda vss gelcol_level_shifter
xsample_drive sample_shifted sample vdda vss gelcol_line_driver
xsample_b_drive sample_shifted_b sample_b vdda vss gelcol_line_driver
xenable_shift comp_en_in enable_shifted enable_shifted_b vddl vdda vss gelcol_level_shifter
xenable_drive enable_shifted comp_en vdda vss gelcol_line_driver
xenable_b_drive enable_shifted_b comp_en_b vdda vss gelcol_line_driver
xclock_shift comp_clk_in clock_shifted clock_shifted_b vddl vdda vss gelcol_level_shifter
xclock_drive clock_shifted comp_clk vdda vss gelcol_line_driver
xbias_shift bias_en_in bias_en bias_en_b vddl vdda vss gelcol_level_shifter
.ends gelcol_slice
