gelcol comparator decision time at 20 mV overdrive
.include $ROOT/cells/gelcol_sample.spice
.include $ROOT/cells/gelcol_comparator.spice
.include $ROOT/cells/gelcol_level_shifter.spice
.include $ROOT/cells/gelcol_line_driver.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/benches/array.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Put vref half a swing below the column reset level of each corner, from
* 0.6 V at 2.97 V to 1.8 V at 3.63 V. The other columns sit at vref.
.param vref_level={0.6+(vdd-2.97)*1.2/0.66}
.param overdrive=0.02
.param tick=50n
.param first=500n
.param second={first+30*tick}
.param third={second+30*tick}
.param edge=2n

* Allow more operating-point iterations, because the first Newton solve of
* the 638-column replica is slow to converge.
.option method=gear reltol=1e-4 itl1=1000

* supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda_rest vdda_rest 0 {vdd}

* bias, enabled throughout
iiref vdda iref dc 1u
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias

* Step the column above, below and above vref in turn. The first compare
* sets the held decision low, so the second must rise and the third fall.
vcolumn column_source 0 pwl(0 {vref_level+overdrive}
+ {second} {vref_level+overdrive} {second+edge} {vref_level-overdrive}
+ {third} {vref_level-overdrive} {third+edge} {vref_level+overdrive})
xrcolumn column_source col 0 rppd w=0.5u l=39u $ follower output impedance, 20 kOhm

* host reference and the other columns
vvref vref_source 0 {vref_level}
xrvref vref_source vref 0 rppd w=1u l=5.6u $ host source impedance, 1.5 kOhm
vvrest vrest 0 {vref_level}

* sequencer outputs at ticks 0, 20, 21, 22 and 24 of each operation
vsample sample_q 0 pwl(0 {vddl}
+ {first+21*tick} {vddl} {first+21*tick+edge} 0
+ {second} 0 {second+edge} {vddl} {second+21*tick} {vddl} {second+21*tick+edge} 0
+ {third} 0 {third+edge} {vddl} {third+21*tick} {vddl} {third+21*tick+edge} 0)
venable enable_q 0 pwl(0 0
+ {first+20*tick} 0 {first+20*tick+edge} {vddl} {first+24*tick} {vddl} {first+24*tick+edge} 0
+ {second+20*tick} 0 {second+20*tick+edge} {vddl} {second+24*tick} {vddl} {second+24*tick+edge} 0
+ {third+20*tick} 0 {third+20*tick+edge} {vddl} {third+24*tick} {vddl} {third+24*tick+edge} 0)
vclock clock_q 0 pwl(0 0
+ {first+22*tick} 0 {first+22*tick+edge} {vddl} {first+24*tick} {vddl} {first+24*tick+edge} 0
+ {second+22*tick} 0 {second+22*tick+edge} {vddl} {second+24*tick} {vddl} {second+24*tick+edge} 0
+ {third+22*tick} 0 {third+22*tick+edge} {vddl} {third+24*tick} {vddl} {third+24*tick+edge} 0)

* global line drivers
xbuf_sample sample_in sample_q vddl 0 sg13g2_buf_2
xshift_sample sample_in sample_shifted sample_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_sample sample_shifted sample vdda 0 gelcol_line_driver
xdrive_sample_b sample_shifted_b sample_b vdda 0 gelcol_line_driver
xbuf_enable enable_in enable_q vddl 0 sg13g2_buf_2
xshift_enable enable_in enable_shifted enable_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_enable enable_shifted comp_en vdda 0 gelcol_line_driver
xdrive_enable_b enable_shifted_b comp_en_b vdda 0 gelcol_line_driver
xbuf_clock clock_in clock_q vddl 0 sg13g2_buf_2
xshift_clock clock_in clock_shifted clock_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_clock clock_shifted comp_clk vdda 0 gelcol_line_driver

* column under test and one standard-cell load
xsample col hold sample sample_b vdda 0 gelcol_sample
xcomparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl 0 gelcol_comparator
xload decision_load decision vddl 0 sg13g2_inv_1

* rest of the array, unused lines grounded
xarray col 0 0 0 0 0 0 sample sample_b comp_en comp_en_b comp_clk 0 0 vref vbp vrest vdda_rest vddl 0
+ gelcol_array

.control
save v(decision) v(enable_q)
echo "three compares: above, below and above vref by 20 mV"
tran 0.1n 4900n
let half = @vvddl[dc]/2

* find each enable edge at the buffer input and the capture four ticks later
meas tran up_enable when v(enable_q)=$&half rise=2
meas tran down_enable when v(enable_q)=$&half rise=3
let up_capture = up_enable+200n
let down_capture = down_enable+200n
meas tran up_before find v(decision) at=$&up_enable
meas tran up_after find v(decision) at=$&up_capture
meas tran down_before find v(decision) at=$&down_enable
meas tran down_after find v(decision) at=$&down_capture

* Time the last crossing before capture. A decision that starts or ends on
* the wrong side is not timed and reads 1000 ns.
let up_ns = 1000
if (up_before lt half) and (up_after gt half)
  meas tran up_cross when v(decision)=$&half rise=last from=$&up_enable to=$&up_capture
  let up_ns = (up_cross-up_enable)*1e9
else
  echo "rising compare wrong: $&up_before V at enable, $&up_after V at capture"
end
let down_ns = 1000
if (down_before gt half) and (down_after lt half)
  meas tran down_cross when v(decision)=$&half fall=last from=$&down_enable to=$&down_capture
  let down_ns = (down_cross-down_enable)*1e9
else
  echo "falling compare wrong: $&down_before V at enable, $&down_after V at capture"
end
let worst_ns = up_ns
if down_ns gt up_ns
  let worst_ns = down_ns
end
echo "decision_up_ns = $&up_ns"
echo "decision_down_ns = $&down_ns"
echo "decision_ns = $&worst_ns"
.endc
.end
