* gelcol level shifter and line driver
.include $ROOT/cells/gelcol_level_shifter.spice
.include $ROOT/cells/gelcol_line_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* set the supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vspare spare 0 {vdd}

* drive the sequencer output into its buffer
vseq seq_edge 0 dc 0 pwl(0 0 200n 0 201n {vddl} 1200n {vddl} 1201n 0)
vhigh seq_out seq_edge dc 0
rseq seq_out seq 200
xbuffer buffered seq logic 0 sg13g2_buf_2

* shift and drive the comp_clk load
xshift buffered shifted shifted_b vddl vdda 0 gelcol_level_shifter
xdrive shifted line vdda 0 gelcol_line_driver
cline line 0 9p

* load the complement like comp_en_b, on its own supply
xdrive_b shifted_b line_b spare 0 gelcol_line_driver
cline_b line_b 0 4p

* The margin is the current of xmn1 (gate at vddl) over the current of xmp1
* (gate at 0), both with out_b held at vdda/2 and out held at 0, which is the
* state in which xmn1 must overcome xmp1. The forcing resistors are 1e15 ohm in
* the transient and are lowered to 1 mohm for the contention step.
rforce_out shifted force_out 1e15
vforce_out force_out 0 dc 0
rforce_out_b shifted_b force_out_b 1e15
vforce_out_b force_out_b 0 dc {vdd/2}

.control
* find the thresholds
let high = @vdda[dc]
let low = @vlogic[dc]
let half_high = high/2
let half_low = low/2
let tenth = 0.1*high
let ninth = 0.9*high

* run the transient
echo "shifter: transient"
tran 0.1n 2000n

* clear the measures
let input_rise = -1
let input_fall = -1
let line_rise = -1
let line_fall = -1
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
let supply_high = 0
let supply_low = 0
let logic_high = 0
let logic_low = 0

* measure the delays
meas tran input_rise when v(seq)=$&half_low rise=1
meas tran input_fall when v(seq)=$&half_low fall=1
meas tran line_rise when v(line)=$&half_high rise=1
meas tran line_fall when v(line)=$&half_high fall=1

* measure the edges
meas tran rise_start when v(line)=$&tenth rise=1
meas tran rise_end when v(line)=$&ninth rise=1
meas tran fall_start when v(line)=$&ninth fall=1
meas tran fall_end when v(line)=$&tenth fall=1

* measure the idle current in both states
meas tran supply_high avg i(vdda) from=800n to=1150n
meas tran logic_high avg i(vddl) from=800n to=1150n
meas tran supply_low avg i(vdda) from=1700n to=1950n
meas tran logic_low avg i(vddl) from=1700n to=1950n

* check the transient
let good = 1
if input_rise < 0 or input_fall < 0 or line_rise < 0 or line_fall < 0
  echo "error: the line did not follow the input"
  let good = 0
end
if rise_start < 0 or rise_end < 0 or fall_start < 0 or fall_end < 0
  echo "error: the line edges were not found"
  let good = 0
end

* take the worse edge and state
let rise_delay = 1e9*(line_rise - input_rise)
let fall_delay = 1e9*(line_fall - input_fall)
let delay = rise_delay
if fall_delay > rise_delay
  let delay = fall_delay
end
let rise_edge = 1e9*(rise_end - rise_start)
let fall_edge = 1e9*(fall_end - fall_start)
let edge = rise_edge
if fall_edge > rise_edge
  let edge = fall_edge
end
let idle_high = -1e9*(supply_high + logic_high)
let idle_low = -1e9*(supply_low + logic_low)
let static = idle_high
if idle_low > idle_high
  let static = idle_low
end
echo "line delays: rise $&rise_delay ns, fall $&fall_delay ns"
echo "line edges: rise $&rise_edge ns, fall $&fall_edge ns"
echo "idle current: high $&idle_high nA, low $&idle_low nA"

* Keep the figures as variables, because the next analysis opens a new plot
* and the vectors above are no longer in reach.
set transient_good = $&good
set delay_value = $&delay
set edge_value = $&edge
set static_value = $&static

* measure the contention currents
echo "shifter: contention"
alter rforce_out = 1m
alter rforce_out_b = 1m
dc vhigh 0 $&low $&low
let pull_up = i(vforce_out_b)[0]
let pull_down = pull_up - i(vforce_out_b)[1]
echo "contention: xmp1 $&pull_up A, xmn1 $&pull_down A"
if pull_up <= 0
  echo "error: no pull-up current in the contention step"
  set transient_good = 0
end

* print the figures
if $transient_good
  let margin = pull_down/pull_up
  echo "margin = $&margin"
  echo "delay_ns = $delay_value"
  echo "edge_ns = $edge_value"
  echo "static_na = $static_value"
end
.endc
.end
