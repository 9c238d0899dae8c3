gelcol column compares at 25 mV either side of its own reset level
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/benches/photodiode.sp
.option method=gear reltol=1e-4 rshunt=1e12

.param tick=50n edge=3n
.param margin=0.025
.param light=0.5n

* supplies and bias
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
iiref vdda iref dc 1u
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias
xsink col vbn vbc 0 gelcol_sink
ccol col 0 2.2p $ the other pixels of the column and its wire

* Photodiodes. Pixel 1 gets light only after its dark compare.
xpd0 pd0 0 gelcol_photodiode
xpd1 pd1 0 gelcol_photodiode
ipd1 pd1 0 pwl(0 0 {116*tick} 0 {116*tick+edge} {light})

* Reference from the reset level found below, 25 mV under it at first, over
* it for the second compare and under it again for pixel 1
vvref_level vref_level 0 dc 1.5
vvref_step vref_source vref_level pwl(0 {-margin}
+ {57*tick} {-margin} {57*tick+edge} {margin} {66*tick} {margin} {66*tick+edge} {-margin})
xrvref vref_source vref 0 rppd w=1u l=5.6u $ host source impedance, 1.5 kOhm

* power-up flush
vgrst grst 0 pwl(0 {vdd} {4*tick} {vdd} {4*tick+edge} 0)

* Row lines. Pixel 0 is reset and read from tick 10, pixel 1 from tick 70.
vrow0 row0 0 pwl(0 0 {10*tick} 0 {10*tick+edge} {vdd} {56*tick} {vdd} {56*tick+edge} 0)
vrow1 row1 0 pwl(0 0 {70*tick} 0 {70*tick+edge} {vdd} {225*tick} {vdd} {225*tick+edge} 0)
vrdrain0 rdrain0 0 pwl(0 {vdd} {12*tick} {vdd} {12*tick+edge} 0 {14*tick} 0 {14*tick+edge} {vdd})
vrdrain1 rdrain1 0 pwl(0 {vdd} {72*tick} {vdd} {72*tick+edge} 0 {74*tick} 0 {74*tick+edge} {vdd})

* conditional reset request on the 1.2 V side, 18 ticks per reset
vcreset_in creset_in 0 pwl(0 0
+ {12*tick} 0 {12*tick+edge} {vddl} {30*tick} {vddl} {30*tick+edge} 0
+ {72*tick} 0 {72*tick+edge} {vddl} {90*tick} {vddl} {90*tick+edge} 0)
ccreset creset 0 1p $ the other pixels on the column line

* Sample from the end of each reset, hold 22 ticks later. The fourth
* sample integrates pixel 1 for 100 ticks.
vsample sample 0 pwl(0 0
+ {30*tick} 0 {30*tick+edge} {vdd} {52*tick} {vdd} {52*tick+edge} 0
+ {90*tick} 0 {90*tick+edge} {vdd} {112*tick} {vdd} {112*tick+edge} 0
+ {120*tick} 0 {120*tick+edge} {vdd} {221*tick} {vdd} {221*tick+edge} 0)
vsample_b sample_b 0 pwl(0 {vdd}
+ {30*tick} {vdd} {30*tick+edge} 0 {52*tick} 0 {52*tick+edge} {vdd}
+ {90*tick} {vdd} {90*tick+edge} 0 {112*tick} 0 {112*tick+edge} {vdd}
+ {120*tick} {vdd} {120*tick+edge} 0 {221*tick} 0 {221*tick+edge} {vdd})

* Comparator enable one tick before each hold, strobe two ticks after it.
* The second compare reuses the first held sample.
vcomp_en comp_en 0 pwl(0 0
+ {51*tick} 0 {51*tick+edge} {vdd} {55*tick} {vdd} {55*tick+edge} 0
+ {60*tick} 0 {60*tick+edge} {vdd} {64*tick} {vdd} {64*tick+edge} 0
+ {111*tick} 0 {111*tick+edge} {vdd} {115*tick} {vdd} {115*tick+edge} 0
+ {220*tick} 0 {220*tick+edge} {vdd} {224*tick} {vdd} {224*tick+edge} 0)
vcomp_en_b comp_en_b 0 pwl(0 {vdd}
+ {51*tick} {vdd} {51*tick+edge} 0 {55*tick} 0 {55*tick+edge} {vdd}
+ {60*tick} {vdd} {60*tick+edge} 0 {64*tick} 0 {64*tick+edge} {vdd}
+ {111*tick} {vdd} {111*tick+edge} 0 {115*tick} 0 {115*tick+edge} {vdd}
+ {220*tick} {vdd} {220*tick+edge} 0 {224*tick} 0 {224*tick+edge} {vdd})
vcomp_clk comp_clk 0 pwl(0 0
+ {53*tick} 0 {53*tick+edge} {vdd} {55*tick} {vdd} {55*tick+edge} 0
+ {62*tick} 0 {62*tick+edge} {vdd} {64*tick} {vdd} {64*tick+edge} 0
+ {113*tick} 0 {113*tick+edge} {vdd} {115*tick} {vdd} {115*tick+edge} 0
+ {222*tick} 0 {222*tick+edge} {vdd} {224*tick} {vdd} {224*tick+edge} 0)

xcolumn pd0 pd1 row0 row1 rdrain0 rdrain1 grst col sample sample_b comp_en comp_en_b
+ comp_clk vref vbp creset_in creset decision hold vdda vddl 0 gelcol_column
cdecision decision 0 5f $ one standard-cell input

.control
save v(hold) v(decision) v(vref) v(pd1) v(creset)
let tick = 50n
let margin = 0.025

* Stop just before the first enable, take the held reset level and set
* the reference from it
let found_at = 50.5 * tick
stop when time = $&found_at
tran 0.5n 11.5u
meas tran reset_level find v(hold) at=$&found_at
alter vvref_level dc = $&reset_level
echo "reset_level_v = $&reset_level"
resume

* Read the decision at each capture and count the wrong ones
let half = @vvddl[dc] / 2
let wrong = 0
let capture = 55 * tick - 1n
meas tran decision_1 find v(decision) at=$&capture
if decision_1 gt half
  echo "compare 1 wrong: held reset level 25 mV above vref read as below"
  let wrong = wrong + 1
end
let capture = 64 * tick - 1n
meas tran decision_2 find v(decision) at=$&capture
if decision_2 lt half
  echo "compare 2 wrong: held reset level 25 mV below vref read as above"
  let wrong = wrong + 1
end
let capture = 115 * tick - 1n
meas tran decision_3 find v(decision) at=$&capture
meas tran dark_level find v(hold) at=$&capture
if decision_3 gt half
  echo "compare 3 wrong: dark pixel 1 read as below"
  let wrong = wrong + 1
end
let capture = 224 * tick - 1n
meas tran decision_4 find v(decision) at=$&capture
meas tran light_level find v(hold) at=$&capture
if decision_4 lt half
  echo "compare 4 wrong: lit pixel 1 read as above"
  let wrong = wrong + 1
end

let dark_mv = (dark_level - reset_level) * 1000
let light_mv = (light_level - reset_level) * 1000
echo "dark_offset_mv = $&dark_mv"
echo "light_drop_mv = $&light_mv"
echo "wrong_decisions = $&wrong"
.endc
.end
