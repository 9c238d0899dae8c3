gelcol column powered down
.include $ROOT/cells/gelcol_column.spice
.include $ROOT/benches/photodiode.sp

* Supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda_lines vdda_lines 0 {vdd}
vvddl_lines vddl_lines 0 {vddl}

* Host reference switched off with the bias
iiref vdda iref dc 0
vvref vref 0 dc 1.2
vbias_en bias_en_in 0 dc 0
vlow low 0 dc 0
vdrain_high drain_in 0 dc {vddl}

* Control lines parked low
xrow_shift low row_shifted row_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xrow_drive row_shifted row vdda_lines 0 gelcol_line_driver
xdrain_shift drain_in drain_shifted drain_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xdrain_drive drain_shifted rdrain vdda_lines 0 gelcol_line_driver
xsample_shift low sample_shifted sample_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xsample_drive sample_shifted sample vdda_lines 0 gelcol_line_driver
xsample_b_drive sample_shifted_b sample_b vdda_lines 0 gelcol_line_driver
xenable_shift low enable_shifted enable_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xenable_drive enable_shifted comp_en vdda_lines 0 gelcol_line_driver
xenable_b_drive enable_shifted_b comp_en_b vdda_lines 0 gelcol_line_driver
xclock_shift low clock_shifted clock_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xclock_drive clock_shifted comp_clk vdda_lines 0 gelcol_line_driver
xbias_shift bias_en_in bias_en bias_en_b vddl_lines vdda_lines 0 gelcol_level_shifter

* Column under test, with its sink and the bias
xcolumn pd0 pd1 row 0 rdrain vdda 0 col sample sample_b comp_en comp_en_b comp_clk vref vbp
+ low creset decision hold vdda vddl 0 gelcol_column
xsink col vbn vbc 0 gelcol_sink
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias
xpd0 pd0 0 gelcol_photodiode
xpd1 pd1 0 gelcol_photodiode

* Loads
xcol col 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xcreset creset 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xdecision decision_logic decision vddl_lines 0 sg13g2_buf_1

* The shunt stays out of this bench, because 1 TOhm from every node would
* itself draw about as much as the leakage being measured.
.option method=gear reltol=1e-4

.control
save i(vvdda) i(vvddl) i(iiref)
tran 10n 4u

* Average the idle current after the lines have settled
meas tran analog_avg avg i(vvdda) from=2u to=4u
meas tran logic_avg avg i(vvddl) from=2u to=4u
let analog = -1e9 * analog_avg
let logic = -1e9 * logic_avg
let column = analog + logic
echo "analog_na = $&analog"
echo "logic_na = $&logic"
echo "column_na = $&column"
.endc
.end
