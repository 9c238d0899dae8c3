gelcol column supply current
.include $ROOT/cells/gelcol_column.spice
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/array.sp

* Supplies, the column's own and the shared line drivers'
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda_lines vdda_lines 0 {vdd}
vvddl_lines vddl_lines 0 {vddl}
vvdda_rest vdda_rest 0 {vdd}
vvdda_bias vdda_bias 0 {vdd}

* Bias and threshold
iiref vdda_bias iref dc 1u
vvref vref 0 dc 1.2
vbias_en bias_en_in 0 dc {vddl}

* Control pattern, one 2.5 us operation after another
* comp_en is high for 250 ns of every 2.5 us, exactly 10%, and every operation
* ends in a conditional reset, so the column's own shifter and driver switch
* as often as they can.
vrow row_in 0 pulse(0 {vddl} 0 5n 5n 2.2u 2.5u)
vsample sample_in 0 pulse(0 {vddl} 0 5n 5n 1.045u 2.5u)
venable comp_en_in 0 pulse(0 {vddl} 1u 5n 5n 245n 2.5u)
vclock comp_clk_in 0 pulse(0 {vddl} 1.1u 5n 5n 95n 2.5u)
vcreset creset_in 0 pulse(0 {vddl} 1.25u 5n 5n 895n 2.5u)
vdrain drain_in 0 pulse({vddl} 0 1.25u 5n 5n 95n 2.5u)

* Shared line drivers, not counted
xrow_shift row_in row_shifted row_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xrow_drive row_shifted row vdda_lines 0 gelcol_line_driver
xdrain_shift drain_in drain_shifted drain_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xdrain_drive drain_shifted rdrain vdda_lines 0 gelcol_line_driver
xsample_shift sample_in sample_shifted sample_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xsample_drive sample_shifted sample vdda_lines 0 gelcol_line_driver
xsample_b_drive sample_shifted_b sample_b vdda_lines 0 gelcol_line_driver
xenable_shift comp_en_in enable_shifted enable_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xenable_drive enable_shifted comp_en vdda_lines 0 gelcol_line_driver
xenable_b_drive enable_shifted_b comp_en_b vdda_lines 0 gelcol_line_driver
xclock_shift comp_clk_in clock_shifted clock_shifted_b vddl_lines vdda_lines 0 gelcol_level_shifter
xclock_drive clock_shifted comp_clk vdda_lines 0 gelcol_line_driver
xbias_shift bias_en_in bias_en bias_en_b vddl_lines vdda_lines 0 gelcol_level_shifter

* Column under test, with its sink and the bias
xcolumn pd0 pd1 row 0 rdrain vdda 0 col sample sample_b comp_en comp_en_b comp_clk vref vbp
+ creset_in creset decision hold vdda vddl 0 gelcol_column
xsink col vbn vbc 0 gelcol_sink
* The bias block at the array edge serves all 640 columns, and its sink line
* drive alone takes about 60 uA, so the column is charged a 640th of it.
xbias iref bias_en bias_en_b vbn vbc vbp vdda_bias 0 gelcol_bias
xpd0 pd0 0 gelcol_photodiode
xpd1 pd1 0 gelcol_photodiode
ipd0 pd0 0 dc 100p

* Other columns on vbp and the global lines, dark, on supplies that are not counted
vvrest vrest 0 dc 1.4
xarray 0 0 0 0 0 0 0 sample sample_b comp_en comp_en_b comp_clk 0 0 vref vbp vrest vdda_rest vddl_lines 0
+ gelcol_array

* Loads
xcol col 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xcreset creset 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xdecision decision_logic decision vddl_lines 0 sg13g2_buf_1

* KLU gave the same figures as the default solver at the slow corner, and
* ran faster.
.option method=gear reltol=1e-4 rshunt=1e12 klu

.control
save i(vvdda) i(vvddl) i(vvdda_bias) v(vbp)
tran 5n 15u

* vbp before the fifth enable and at its strobe
meas tran vbp_idle find v(vbp) at=10.99u
meas tran vbp_strobe find v(vbp) at=11.1u
let vbp_droop = 1000 * (vbp_idle - vbp_strobe)
echo "vbp_idle_v = $&vbp_idle"
echo "vbp_strobe_v = $&vbp_strobe"
echo "vbp_droop_mv = $&vbp_droop"

* Average over four operations once the bias has settled
meas tran analog_avg avg i(vvdda) from=5u to=15u
meas tran logic_avg avg i(vvddl) from=5u to=15u
meas tran bias_avg avg i(vvdda_bias) from=5u to=15u
let analog = -1e6 * analog_avg
let logic = -1e6 * logic_avg
let bias = -1e6 * bias_avg
let bias_share = bias / 640
let column = analog + logic + bias_share
echo "analog_ua = $&analog"
echo "logic_ua = $&logic"
echo "bias_ua = $&bias"
echo "bias_share_ua = $&bias_share"
echo "column_ua = $&column"
.endc
.end
