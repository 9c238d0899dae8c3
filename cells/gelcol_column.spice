* gelcol column
.subckt gelcol_column pd0 pd1 row0 row1 rdrain0 rdrain1 grst col sample sample_b comp_en comp_en_b
+ comp_clk vref vbp creset_in creset decision hold vdda vddl vss

* Pixels
xpixel0 pd0 col row0 creset grst rdrain0 vdda vss gelcol_pixel
xpixel1 pd1 col row1 creset grst rdrain1 vdda vss gelcol_pixel

* Sample and compare
xsample col hold sample sample_b vdda vss gelcol_sample
xcomparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl vss gelcol_comparator

* Conditional reset line
xshift creset_in creset_shifted creset_shifted_b vddl vdda vss gelcol_level_shifter
xdrive creset_shifted creset vdda vss gelcol_creset_driver
.ends gelcol_column
