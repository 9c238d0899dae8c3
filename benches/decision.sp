gelcol comparator decision time at 20 mV overdrive
.include $ROOT/cells/gelcol_pixel.spice
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/cells/gelcol_sample.spice
.include $ROOT/cells/gelcol_comparator.spice
.include $ROOT/cells/gelcol_level_shifter.spice
.include $ROOT/cells/gelcol_line_driver.spice
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/array.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param reset_level=1.4
.param vref_level={reset_level-0.2}
.param bottom={reset_level-0.4}
.param overdrive=0.02
.param tick=50n
.param edge=2n

* Start the first operation's tick 0 before time zero, so its compare comes
* 20 ns into the run, on the settled operating point.
.param op0={20n-20*tick}
.param op1={op0+45*tick}
.param op2={op1+45*tick}

* KLU gave the same figures as the default solver at the slow corner, and
* ran faster.
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12 klu

* supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda_rest vdda_rest 0 {vdd}

* bias, enabled throughout
iiref vdda iref dc 1u
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias

* Soft-reset a dark pixel once to find the column reset level of this corner
* and sample. The first two ticks pull rdrain low, as in the frame. The flush
* only gives the photodiode a start level for the operating point.
xpixel pd pixel_col pixel_row pixel_creset pixel_flush pixel_rdrain vdda 0 gelcol_pixel
xphotodiode pd 0 gelcol_photodiode
xsink pixel_col vbn vbc 0 gelcol_sink
xpixel_load pixel_col 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
vpixel_flush pixel_flush 0 pwl(0 {vdd} {tick} {vdd} {tick+edge} 0)
vpixel_row pixel_row 0 {vdd}
vpixel_creset pixel_creset 0 pwl(0 0 {2*tick} 0 {2*tick+edge} {vdd} {20*tick} {vdd} {20*tick+edge} 0)
vpixel_rdrain pixel_rdrain 0 pwl(0 {vdd} {2*tick} {vdd} {2*tick+edge} 0 {4*tick} 0 {4*tick+edge} {vdd})

* host reference at one end of the vref line
vvref vref_source 0 {vref_level}
xrvref vref_source vref_host 0 rppd w=1u l=5.6u $ host source impedance, 1.5 kOhm
* The host's 3 nF is a bench capacitor. As 1500 kit MIM units in parallel it
* puts 37 uOhm in series, and the operating point then fails at reltol 1e-4.
cdecoupling vref_host 0 3n

* Step the column above, below and above vref in turn, after each capture.
* The other columns sit on the other side of vref each time, at the bottom
* of the swing or dark. The first compare sets the held decision low, so the
* second must rise and the third fall.
vcolumn column_source 0 pwl(0 {vref_level+overdrive}
+ {op0+30*tick} {vref_level+overdrive} {op0+30*tick+edge} {vref_level-overdrive}
+ {op1+30*tick} {vref_level-overdrive} {op1+30*tick+edge} {vref_level+overdrive})
xrcolumn column_source col 0 rppd w=0.5u l=39u $ follower output impedance, 20 kOhm
vvrest vrest 0 pwl(0 {bottom}
+ {op0+30*tick} {bottom} {op0+30*tick+edge} {reset_level}
+ {op1+30*tick} {reset_level} {op1+30*tick+edge} {bottom})

* sequencer outputs at ticks 0, 20, 21, 22 and 24 of each operation
vsample sample_q 0 pwl(0 {vddl}
+ {op0+21*tick} {vddl} {op0+21*tick+edge} 0
+ {op1} 0 {op1+edge} {vddl} {op1+21*tick} {vddl} {op1+21*tick+edge} 0
+ {op2} 0 {op2+edge} {vddl} {op2+21*tick} {vddl} {op2+21*tick+edge} 0)
venable enable_q 0 pwl(0 0
+ {op0+20*tick} 0 {op0+20*tick+edge} {vddl} {op0+24*tick} {vddl} {op0+24*tick+edge} 0
+ {op1+20*tick} 0 {op1+20*tick+edge} {vddl} {op1+24*tick} {vddl} {op1+24*tick+edge} 0
+ {op2+20*tick} 0 {op2+20*tick+edge} {vddl} {op2+24*tick} {vddl} {op2+24*tick+edge} 0)
vclock clock_q 0 pwl(0 0
+ {op0+22*tick} 0 {op0+22*tick+edge} {vddl} {op0+24*tick} {vddl} {op0+24*tick+edge} 0
+ {op1+22*tick} 0 {op1+22*tick+edge} {vddl} {op1+24*tick} {vddl} {op1+24*tick+edge} 0
+ {op2+22*tick} 0 {op2+22*tick+edge} {vddl} {op2+24*tick} {vddl} {op2+24*tick+edge} 0)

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

* column under test at the far end of the vref line, one standard-cell load
xsample col hold sample sample_b vdda 0 gelcol_sample
xcomparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl 0 gelcol_comparator
xload decision_load decision vddl 0 sg13g2_inv_1

* rest of the array
xloads col 0 0 0 0 0 0 sample sample_b comp_en comp_en_b comp_clk 0 0 0 gelcol_array_loads
xline vref_host vref vbp sample sample_b comp_en comp_en_b comp_clk vrest vrest vdda_rest vddl 0
+ gelcol_vref_line

.control
save v(decision) v(pixel_col)
let half = @vvddl[dc]/2

* measure the reset level
tran 1n 1.35u 0 10n
meas tran reset_level find v(pixel_col) at=1.3u
set reset_level = "$&reset_level"
echo "reset_level_v = $&reset_level"
setplot const
destroy all
let reset_level = $reset_level
let vref_set = reset_level - 0.2
echo "vref_v = $&vref_set"
alterparam reset_level = $&reset_level
reset

echo "three compares: above, below and above vref by 20 mV"
tran 1n 4.77u 0 10n

* find each enable and the capture four ticks later
let first_enable = 20n + 1n
let up_enable = first_enable + 45*50n
let down_enable = up_enable + 45*50n
let first_capture = first_enable + 200n
let up_capture = up_enable + 200n
let down_capture = down_enable + 200n
meas tran first_after find v(decision) at=$&first_capture
meas tran up_before find v(decision) at=$&up_enable
meas tran up_after find v(decision) at=$&up_capture
meas tran down_before find v(decision) at=$&down_enable
meas tran down_after find v(decision) at=$&down_capture
if first_after gt half
  echo "first compare wrong: $&first_after V at capture"
end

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
