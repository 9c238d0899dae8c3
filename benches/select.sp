gelcol column level at a select of the whole array
.include $ROOT/cells/gelcol_pixel.spice
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/benches/array.sp
.option method=gear reltol=1e-4 rshunt=1e12
.param tick=50n edge=3n
.param dark={vdd-1.1}

* supplies, bias enable and a dark photodiode level
vdda vdda 0 {vdd}
vdark pd 0 {dark}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0

* Select two operations 110 ticks apart
* The row falls after tick 48 of each operation and no row is selected until
* tick 4 of the next, so every column falls to the floor in between.
vselect select_src 0 pwl(0 0 {40*tick} 0 {40*tick+edge} {vdd} {84*tick} {vdd} {84*tick+edge} 0
+ {150*tick} 0 {150*tick+edge} {vdd} {194*tick} {vdd} {194*tick+edge} 0)
rselect select_src select 1k $ row driver output
cselect select 0 3.5p $ row line of 638 columns

* Array whose other columns rise at every select
iref_rise vdda iref_rise 1u
xbias_rise iref_rise bias_en bias_en_b vbn_rise vbc_rise vbp_rise vdda 0 gelcol_bias
xline_rise vbn_rise vbc_rise vbn_far_rise vbc_far_rise select pd vdda 0 gelcol_sink_line
xpixel_rise pd col_rise select 0 0 vdda vdda 0 gelcol_pixel
vsense_rise col_rise sink_rise 0
xsink_rise sink_rise vbn_far_rise vbc_far_rise 0 gelcol_sink
ccol_rise col_rise 0 2.2p $ 478 pixels and wire

* Same array whose other columns stay selected and settled
iref_settled vdda iref_settled 1u
xbias_settled iref_settled bias_en bias_en_b vbn_settled vbc_settled vbp_settled vdda 0 gelcol_bias
xline_settled vbn_settled vbc_settled vbn_far_settled vbc_far_settled vdda pd vdda 0 gelcol_sink_line
xpixel_settled pd col_settled select 0 0 vdda vdda 0 gelcol_pixel
vsense_settled col_settled sink_settled 0
xsink_settled sink_settled vbn_far_settled vbc_far_settled 0 gelcol_sink
ccol_settled col_settled 0 2.2p $ 478 pixels and wire

.control
save v(col_rise) v(col_settled) v(vbn_far_rise) v(vbn_far_settled) v(vbc_far_rise) v(vbc_far_settled)
+ i(vsense_rise) i(vsense_settled)
tran 5n 12.5u

* Compare both arrays at the hold tick of each operation
let tick = 50n
let column_move = 0
let vbn_move = 0
let vbc_move = 0
let sink_change = 0
foreach select 40 150
  let hold_at = ($select + 21) * tick
  meas tran column_rise find v(col_rise) at=hold_at
  meas tran column_settled find v(col_settled) at=hold_at
  meas tran vbn_rise find v(vbn_far_rise) at=hold_at
  meas tran vbn_settled find v(vbn_far_settled) at=hold_at
  meas tran vbc_rise find v(vbc_far_rise) at=hold_at
  meas tran vbc_settled find v(vbc_far_settled) at=hold_at
  meas tran sink_rise find i(vsense_rise) at=hold_at
  meas tran sink_settled find i(vsense_settled) at=hold_at
  let vbn_v = vbn_rise
  let vbc_v = vbc_rise
  let sink_ua = sink_rise * 1e6
  echo "vbn_at_hold_v = $&vbn_v"
  echo "vbc_at_hold_v = $&vbc_v"
  echo "sink_at_hold_ua = $&sink_ua"
  let column_move = max(column_move, 1000 * abs(column_rise - column_settled))
  let vbn_move = max(vbn_move, 1000 * abs(vbn_rise - vbn_settled))
  let vbc_move = max(vbc_move, 1000 * abs(vbc_rise - vbc_settled))
  let sink_change = max(sink_change, 100 * abs(sink_rise / sink_settled - 1))
end
echo "column_level_v = $&column_settled"
echo "column_move_mv = $&column_move"
echo "vbn_move_mv = $&vbn_move"
echo "vbc_move_mv = $&vbc_move"
echo "sink_change_pct = $&sink_change"
.endc
.end
