gelcol fourth-sample error against an ideal linear pixel
.include $ROOT/cells/gelcol_pixel.spice
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/cells/gelcol_sample.spice
.include $ROOT/cells/gelcol_comparator.spice
.include $ROOT/cells/gelcol_level_shifter.spice
.include $ROOT/cells/gelcol_line_driver.spice
.include $ROOT/cells/gelcol_creset_driver.spice
.include $ROOT/benches/photodiode.sp
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-15
* The shunt holds for the operating point only, and the control block lifts
* it at 1 ns (design note "The simulator's shunt hid a leak from the
* photodiode").

* Frame timing, in 50 ns ticks from the frame start
.param tick=50n edge=5n start=1u
.func at(n) {start + n * tick}

* Lights, in units of the saturation current
.param isat=0.24n

* Preset
.param drain_ticks=2
* Set preset=0 to leave the preset pulses out.
.param preset=1
.param pulse={preset * vddl}
.param flush={(1 - preset) * vddl}

* Comparator lead
* The sequencer enables the comparator one tick before each hold. Set
* enable_ticks=5 for the trial schedule that enabled it five ticks before.
.param enable_ticks=1
.csparam enable_ticks={enable_ticks}

.param calibration_light=0.929
.param dim_light=0.25
.param mid_light=0.8
.param half_light=1.5
.param bright_light=3

* Supplies, bias and threshold
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
iiref vdda iref 1u
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias
vvref vref 0 {0.6+(vdd-2.97)*1.2/0.66}

* Columns
* Each column holds the pixel under test in row 0 and a dark row 1 pixel. The
* columns share every line but creset, which carries the conditional reset of
* the operation that the frame gives that light. The calibration column is
* never reset and is read at its first two holds.
xpixel_calibration pd_calibration col_calibration row0 creset_calibration grst rdrain0 vdda 0 gelcol_pixel
xneighbour_calibration pd_dark_calibration col_calibration row1 creset_calibration grst rdrain1 vdda 0 gelcol_pixel
xsink_calibration col_calibration vbn vbc 0 gelcol_sink
xsample_calibration col_calibration hold_calibration sample sample_b vdda 0 gelcol_sample
xcomparator_calibration hold_calibration vref vbp comp_en comp_en_b comp_clk decision_calibration vdda vddl 0 gelcol_comparator
xpixel_dim pd_dim col_dim row0 creset_dim grst rdrain0 vdda 0 gelcol_pixel
xneighbour_dim pd_dark_dim col_dim row1 creset_dim grst rdrain1 vdda 0 gelcol_pixel
xsink_dim col_dim vbn vbc 0 gelcol_sink
xsample_dim col_dim hold_dim sample sample_b vdda 0 gelcol_sample
xcomparator_dim hold_dim vref vbp comp_en comp_en_b comp_clk decision_dim vdda vddl 0 gelcol_comparator
xpixel_mid pd_mid col_mid row0 creset_mid grst rdrain0 vdda 0 gelcol_pixel
xneighbour_mid pd_dark_mid col_mid row1 creset_mid grst rdrain1 vdda 0 gelcol_pixel
xsink_mid col_mid vbn vbc 0 gelcol_sink
xsample_mid col_mid hold_mid sample sample_b vdda 0 gelcol_sample
xcomparator_mid hold_mid vref vbp comp_en comp_en_b comp_clk decision_mid vdda vddl 0 gelcol_comparator
xpixel_half pd_half col_half row0 creset_half grst rdrain0 vdda 0 gelcol_pixel
xneighbour_half pd_dark_half col_half row1 creset_half grst rdrain1 vdda 0 gelcol_pixel
xsink_half col_half vbn vbc 0 gelcol_sink
xsample_half col_half hold_half sample sample_b vdda 0 gelcol_sample
xcomparator_half hold_half vref vbp comp_en comp_en_b comp_clk decision_half vdda vddl 0 gelcol_comparator
xpixel_bright pd_bright col_bright row0 creset_bright grst rdrain0 vdda 0 gelcol_pixel
xneighbour_bright pd_dark_bright col_bright row1 creset_bright grst rdrain1 vdda 0 gelcol_pixel
xsink_bright col_bright vbn vbc 0 gelcol_sink
xsample_bright col_bright hold_bright sample sample_b vdda 0 gelcol_sample
xcomparator_bright hold_bright vref vbp comp_en comp_en_b comp_clk decision_bright vdda vddl 0 gelcol_comparator

* Photodiodes
xpd_calibration pd_calibration 0 gelcol_photodiode
xpd_dark_calibration pd_dark_calibration 0 gelcol_photodiode
ipd_calibration pd_calibration 0 dc {calibration_light * isat}
xpd_dim pd_dim 0 gelcol_photodiode
xpd_dark_dim pd_dark_dim 0 gelcol_photodiode
ipd_dim pd_dim 0 dc {dim_light * isat}
xpd_mid pd_mid 0 gelcol_photodiode
xpd_dark_mid pd_dark_mid 0 gelcol_photodiode
ipd_mid pd_mid 0 dc {mid_light * isat}
xpd_half pd_half 0 gelcol_photodiode
xpd_dark_half pd_dark_half 0 gelcol_photodiode
ipd_half pd_half 0 dc {half_light * isat}
xpd_bright pd_bright 0 gelcol_photodiode
xpd_dark_bright pd_dark_bright 0 gelcol_photodiode
ipd_bright pd_bright 0 dc {bright_light * isat}

* Array loads
xload_col_calibration col_calibration 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_creset_calibration creset_calibration 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xload_col_dim col_dim 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_creset_dim creset_dim 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xload_col_mid col_mid 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_creset_mid creset_mid 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xload_col_half col_half 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_creset_half creset_half 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xload_col_bright col_bright 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_creset_bright creset_bright 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xload_row0 row0 0 cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 pixels and wire
xload_row1 row1 0 cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 pixels and wire
xload_rdrain0 rdrain0 0 cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 M5 drains and wire
xload_rdrain1 rdrain1 0 cap_cmim w=48.3u l=48.3u $ 3.5 pF, 638 M5 drains and wire
xload_grst grst 0 cap_cmim w=77.5u l=77.5u $ 9 pF, flush gates and wire

* Line drivers
xshift_row0 row0_in row0_shifted row0_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_row0 row0_shifted row0 vdda 0 gelcol_line_driver
xshift_row1 row1_in row1_shifted row1_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_row1 row1_shifted row1 vdda 0 gelcol_line_driver
xshift_rdrain0 rdrain0_in rdrain0_shifted rdrain0_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_rdrain0 rdrain0_shifted rdrain0 vdda 0 gelcol_line_driver
xshift_rdrain1 rdrain1_in rdrain1_shifted rdrain1_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_rdrain1 rdrain1_shifted rdrain1 vdda 0 gelcol_line_driver
xshift_grst grst_in grst_shifted grst_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_grst grst_shifted grst vdda 0 gelcol_line_driver
xshift_creset_calibration creset_calibration_in creset_calibration_shifted creset_calibration_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_creset_calibration creset_calibration_shifted creset_calibration vdda 0 gelcol_creset_driver
xshift_creset_dim creset_dim_in creset_dim_shifted creset_dim_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_creset_dim creset_dim_shifted creset_dim vdda 0 gelcol_creset_driver
xshift_creset_mid creset_mid_in creset_mid_shifted creset_mid_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_creset_mid creset_mid_shifted creset_mid vdda 0 gelcol_creset_driver
xshift_creset_half creset_half_in creset_half_shifted creset_half_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_creset_half creset_half_shifted creset_half vdda 0 gelcol_creset_driver
xshift_creset_bright creset_bright_in creset_bright_shifted creset_bright_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_creset_bright creset_bright_shifted creset_bright vdda 0 gelcol_creset_driver
xshift_sample sample_in sample_shifted sample_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_sample sample_shifted sample vdda 0 gelcol_line_driver
xdrive_sample_b sample_shifted_b sample_b vdda 0 gelcol_line_driver
xshift_enable comp_en_in enable_shifted enable_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_enable enable_shifted comp_en vdda 0 gelcol_line_driver
xdrive_enable_b enable_shifted_b comp_en_b vdda 0 gelcol_line_driver
xshift_clock comp_clk_in clock_shifted clock_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_clock clock_shifted comp_clk vdda 0 gelcol_line_driver

* Power-up flush
vgrst grst_in 0 pwl(0 {vddl} {at(19)} {vddl} {at(19)+edge} 0)

* Row 0 schedule
* Operations start at ticks 20 (row reset), 220, 420, 620 (compares) and 820
* (fourth sample, row reset and its held level). Row 1 stays deselected.
vrow0 row0_in 0 pwl(0 0
+ {at(64)} 0 {at(64)+edge} {vddl} {at(87)} {vddl} {at(87)+edge} 0
+ {at(224)} 0 {at(224)+edge} {vddl} {at(268)} {vddl} {at(268)+edge} 0
+ {at(424)} 0 {at(424)+edge} {vddl} {at(468)} {vddl} {at(468)+edge} 0
+ {at(624)} 0 {at(624)+edge} {vddl} {at(668)} {vddl} {at(668)+edge} 0
+ {at(824)} 0 {at(824)+edge} {vddl} {at(928)} {vddl} {at(928)+edge} 0)
vrow1 row1_in 0 dc 0
* The preset holds the drain line low for drain_ticks of its three ticks.
vrdrain0 rdrain0_in 0 pwl(0 {vddl}
+ {at(20)} {vddl} {at(20)+edge} {flush} {at(20+drain_ticks)} {flush} {at(20+drain_ticks)+edge} {vddl}
+ {at(68)} {vddl} {at(68)+edge} 0 {at(70)} 0 {at(70)+edge} {vddl}
+ {at(220)} {vddl} {at(220)+edge} {flush} {at(220+drain_ticks)} {flush} {at(220+drain_ticks)+edge} {vddl}
+ {at(249)} {vddl} {at(249)+edge} 0 {at(251)} 0 {at(251)+edge} {vddl}
+ {at(420)} {vddl} {at(420)+edge} {flush} {at(420+drain_ticks)} {flush} {at(420+drain_ticks)+edge} {vddl}
+ {at(449)} {vddl} {at(449)+edge} 0 {at(451)} 0 {at(451)+edge} {vddl}
+ {at(620)} {vddl} {at(620)+edge} {flush} {at(620+drain_ticks)} {flush} {at(620+drain_ticks)+edge} {vddl}
+ {at(649)} {vddl} {at(649)+edge} 0 {at(651)} 0 {at(651)+edge} {vddl}
+ {at(820)} {vddl} {at(820)+edge} {flush} {at(820+drain_ticks)} {flush} {at(820+drain_ticks)+edge} {vddl}
+ {at(868)} {vddl} {at(868)+edge} 0 {at(870)} 0 {at(870)+edge} {vddl})
vrdrain1 rdrain1_in 0 dc {vddl}
vsample sample_in 0 pwl(0 0
+ {at(224)} 0 {at(224)+edge} {vddl} {at(245)} {vddl} {at(245)+edge} 0
+ {at(424)} 0 {at(424)+edge} {vddl} {at(445)} {vddl} {at(445)+edge} 0
+ {at(624)} 0 {at(624)+edge} {vddl} {at(645)} {vddl} {at(645)+edge} 0
+ {at(824)} 0 {at(824)+edge} {vddl} {at(845)} {vddl} {at(845)+edge} 0
+ {at(888)} 0 {at(888)+edge} {vddl} {at(908)} {vddl} {at(908)+edge} 0)
* The comparator is enabled enable_ticks before each hold.
vcomp_en comp_en_in 0 pwl(0 0
+ {at(245-enable_ticks)} 0 {at(245-enable_ticks)+edge} {vddl} {at(248)} {vddl} {at(248)+edge} 0
+ {at(445-enable_ticks)} 0 {at(445-enable_ticks)+edge} {vddl} {at(448)} {vddl} {at(448)+edge} 0
+ {at(645-enable_ticks)} 0 {at(645-enable_ticks)+edge} {vddl} {at(648)} {vddl} {at(648)+edge} 0
+ {at(845-enable_ticks)} 0 {at(845-enable_ticks)+edge} {vddl} {at(868)} {vddl} {at(868)+edge} 0)
vcomp_clk comp_clk_in 0 pwl(0 0
+ {at(246)} 0 {at(246)+edge} {vddl} {at(248)} {vddl} {at(248)+edge} 0
+ {at(446)} 0 {at(446)+edge} {vddl} {at(448)} {vddl} {at(448)+edge} 0
+ {at(646)} 0 {at(646)+edge} {vddl} {at(648)} {vddl} {at(648)+edge} 0
+ {at(846)} 0 {at(846)+edge} {vddl} {at(848)} {vddl} {at(848)+edge} 0)

* Column reset lines
* Every operation opens with the middle node preset in every column, and the
* row resets of operations 0 and 4 reach every column. creset is high until
* the frame starts so that the middle nodes have a level in the operating point.
vcreset_calibration creset_calibration_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)
vcreset_dim creset_dim_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)
vcreset_mid creset_mid_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(649)} 0 {at(649)+edge} {vddl} {at(667)} {vddl} {at(667)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)
vcreset_half creset_half_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(449)} 0 {at(449)+edge} {vddl} {at(467)} {vddl} {at(467)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)
vcreset_bright creset_bright_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(649)} 0 {at(649)+edge} {vddl} {at(667)} {vddl} {at(667)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)

.control
save all
stop when time = 1n
tran 2n 47u
option rshunt=1e30
resume

let tick = 50n
let start = 1u
let hold4 = start + 845 * tick
let reset_hold = start + 908 * tick

* Each pixel's error is its held drop minus an ideal linear pixel, the
* follower gain times the photodiode slope just after the last reset times
* the measured span. The parts are taken at pd and scaled by the gain, and
* they add up to the error.

* Calibrate the rate like the frame, from two held samples Ts apart
meas tran calibration_hold1 find v(hold_calibration) at={start + 245.8 * tick}
meas tran calibration_hold2 find v(hold_calibration) at={start + 445.8 * tick}
let calibration_light = 0.929
let calibration_rate = (calibration_hold1 - calibration_hold2) / (200 * calibration_light)

* Split the error of the calibration pixel
meas tran calibration_pd_end find v(pd_calibration) at={start + 86.8 * tick}
meas tran calibration_pd_end4 find v(pd_calibration) at={start + 886.8 * tick}
meas tran calibration_pd_a find v(pd_calibration) at={start + 848 * tick}
meas tran calibration_pd_b find v(pd_calibration) at={start + 867 * tick}
meas tran calibration_col_a find v(col_calibration) at={start + 848 * tick}
meas tran calibration_col_b find v(col_calibration) at={start + 867 * tick}
let calibration_gain = (calibration_col_a - calibration_col_b) / (calibration_pd_a - calibration_pd_b)
let calibration_kick = 0
meas tran calibration_before_0 find v(pd_calibration) at={start + 86.8 * tick}
meas tran calibration_after_0 find v(pd_calibration) at={start + (244.9 - enable_ticks) * tick}
meas tran calibration_q1_0 find v(pd_calibration) at={start + 107 * tick}
meas tran calibration_q2_0 find v(pd_calibration) at={start + 204 * tick}
let calibration_slope_0 = (calibration_q1_0 - calibration_q2_0) / 97
let calibration_kick1_mv = 1000 * calibration_gain * (calibration_after_0 - calibration_before_0 + calibration_slope_0 * (158.1 - enable_ticks))
let calibration_kick = calibration_kick + calibration_kick1_mv / (1000 * calibration_gain)
meas tran calibration_before_1 find v(pd_calibration) at={start + 267.8 * tick}
meas tran calibration_after_1 find v(pd_calibration) at={start + (444.9 - enable_ticks) * tick}
meas tran calibration_q1_1 find v(pd_calibration) at={start + 288 * tick}
meas tran calibration_q2_1 find v(pd_calibration) at={start + 404 * tick}
let calibration_slope_1 = (calibration_q1_1 - calibration_q2_1) / 116
let calibration_kick2_mv = 1000 * calibration_gain * (calibration_after_1 - calibration_before_1 + calibration_slope_1 * (177.1 - enable_ticks))
let calibration_kick = calibration_kick + calibration_kick2_mv / (1000 * calibration_gain)
echo "reconstruct: calibration pixel, light 0.929, gain $&calibration_gain, select kicks at the column follow"
echo "calibration_kick1_mv = $&calibration_kick1_mv"
echo "calibration_kick2_mv = $&calibration_kick2_mv"
let calibration_kick_pct = 100 * calibration_kick2_mv / (1000 * (calibration_hold1 - calibration_hold2))
echo "calibration_kick_pct = $&calibration_kick_pct"

* Split the error of the dim pixel
meas tran dim_pd_end find v(pd_dim) at={start + 86.8 * tick}
meas tran dim_pd_end4 find v(pd_dim) at={start + 886.8 * tick}
meas tran dim_pd_a find v(pd_dim) at={start + 848 * tick}
meas tran dim_pd_b find v(pd_dim) at={start + 867 * tick}
meas tran dim_col_a find v(col_dim) at={start + 848 * tick}
meas tran dim_col_b find v(col_dim) at={start + 867 * tick}
let dim_gain = (dim_col_a - dim_col_b) / (dim_pd_a - dim_pd_b)
let dim_kick = 0
meas tran dim_before_0 find v(pd_dim) at={start + 86.8 * tick}
meas tran dim_after_0 find v(pd_dim) at={start + (244.9 - enable_ticks) * tick}
meas tran dim_q1_0 find v(pd_dim) at={start + 107 * tick}
meas tran dim_q2_0 find v(pd_dim) at={start + 204 * tick}
let dim_slope_0 = (dim_q1_0 - dim_q2_0) / 97
let dim_kick1_mv = 1000 * dim_gain * (dim_after_0 - dim_before_0 + dim_slope_0 * (158.1 - enable_ticks))
let dim_kick = dim_kick + dim_kick1_mv / (1000 * dim_gain)
meas tran dim_before_1 find v(pd_dim) at={start + 267.8 * tick}
meas tran dim_after_1 find v(pd_dim) at={start + (444.9 - enable_ticks) * tick}
meas tran dim_q1_1 find v(pd_dim) at={start + 288 * tick}
meas tran dim_q2_1 find v(pd_dim) at={start + 404 * tick}
let dim_slope_1 = (dim_q1_1 - dim_q2_1) / 116
let dim_kick2_mv = 1000 * dim_gain * (dim_after_1 - dim_before_1 + dim_slope_1 * (177.1 - enable_ticks))
let dim_kick = dim_kick + dim_kick2_mv / (1000 * dim_gain)
meas tran dim_before_2 find v(pd_dim) at={start + 467.8 * tick}
meas tran dim_after_2 find v(pd_dim) at={start + (644.9 - enable_ticks) * tick}
meas tran dim_q1_2 find v(pd_dim) at={start + 488 * tick}
meas tran dim_q2_2 find v(pd_dim) at={start + 604 * tick}
let dim_slope_2 = (dim_q1_2 - dim_q2_2) / 116
let dim_kick3_mv = 1000 * dim_gain * (dim_after_2 - dim_before_2 + dim_slope_2 * (177.1 - enable_ticks))
let dim_kick = dim_kick + dim_kick3_mv / (1000 * dim_gain)
meas tran dim_before_3 find v(pd_dim) at={start + 667.8 * tick}
meas tran dim_after_3 find v(pd_dim) at={start + (844.9 - enable_ticks) * tick}
meas tran dim_q1_3 find v(pd_dim) at={start + 688 * tick}
meas tran dim_q2_3 find v(pd_dim) at={start + 804 * tick}
let dim_slope_3 = (dim_q1_3 - dim_q2_3) / 116
let dim_kick4_mv = 1000 * dim_gain * (dim_after_3 - dim_before_3 + dim_slope_3 * (177.1 - enable_ticks))
let dim_kick = dim_kick + dim_kick4_mv / (1000 * dim_gain)
meas tran dim_pd4 find v(pd_dim) at=hold4
meas tran dim_pdr find v(pd_dim) at=reset_hold
meas tran dim_col_pre find v(col_dim) at={start + (844.9 - enable_ticks) * tick}
meas tran dim_col_pre2 find v(col_dim) at={start + (842.9 - enable_ticks) * tick}
meas tran dim_col4 find v(col_dim) at=hold4
meas tran dim_colr find v(col_dim) at=reset_hold
meas tran dim_hold4 find v(hold_dim) at={start + 845.8 * tick}
meas tran dim_holdr find v(hold_dim) at={start + 908.8 * tick}
let dim_ideal = dim_gain * dim_slope_0 * 737
let dim_drop = dim_holdr - dim_hold4
let dim_comparator = dim_col4 - (dim_col_pre - (dim_col_pre2 - dim_col_pre) * (enable_ticks + 0.1) / 2)
let dim_hold = (dim_holdr - dim_colr) - (dim_hold4 - dim_col4)
let dim_reset_part = dim_gain * (dim_pd_end4 - dim_pd_end)
let dim_kick_part = -dim_gain * dim_kick
let dim_integration = dim_gain * ((dim_pd_end - dim_pd4 + dim_kick) - (dim_pd_end4 - dim_pdr)) - dim_ideal
let dim_follower = (dim_colr - dim_col4 + dim_comparator) - dim_gain * (dim_pdr - dim_pd4)
let dim_error = dim_drop - dim_ideal
let dim_error_pct = 100 * dim_error / dim_ideal
let dim_light = 0.25
let dim_frame_ideal = calibration_rate * dim_light * 737
let dim_frame_error_pct = 100 * (dim_drop / dim_frame_ideal - 1)
let dim_drop_mv = 1000 * dim_drop
let dim_ideal_mv = 1000 * dim_ideal
let dim_error_mv = 1000 * dim_error
let dim_reset_part_mv = 1000 * dim_reset_part
let dim_kick_part_mv = 1000 * dim_kick_part
let dim_integration_mv = 1000 * dim_integration
let dim_follower_mv = 1000 * dim_follower
let dim_hold_mv = 1000 * dim_hold
let dim_comparator_part_mv = -1000 * dim_comparator
echo "reconstruct: dim pixel, light 0.25, index 0, gain $&dim_gain, select select kicks at the column follow"
echo "dim_kick1_mv = $&dim_kick1_mv"
echo "dim_kick2_mv = $&dim_kick2_mv"
echo "dim_kick3_mv = $&dim_kick3_mv"
echo "dim_kick4_mv = $&dim_kick4_mv"
echo "dim_drop_mv = $&dim_drop_mv"
echo "dim_ideal_mv = $&dim_ideal_mv"
echo "dim_error_mv = $&dim_error_mv"
echo "dim_error_pct = $&dim_error_pct"
echo "dim_reset_part_mv = $&dim_reset_part_mv"
echo "dim_kick_part_mv = $&dim_kick_part_mv"
echo "dim_integration_mv = $&dim_integration_mv"
echo "dim_follower_mv = $&dim_follower_mv"
echo "dim_comparator_part_mv = $&dim_comparator_part_mv"
echo "dim_hold_mv = $&dim_hold_mv"
echo "dim_frame_error_pct = $&dim_frame_error_pct"

* Split the error of the mid pixel
meas tran mid_pd_end find v(pd_mid) at={start + 667.8 * tick}
meas tran mid_pd_end4 find v(pd_mid) at={start + 886.8 * tick}
meas tran mid_pd_a find v(pd_mid) at={start + 848 * tick}
meas tran mid_pd_b find v(pd_mid) at={start + 867 * tick}
meas tran mid_col_a find v(col_mid) at={start + 848 * tick}
meas tran mid_col_b find v(col_mid) at={start + 867 * tick}
let mid_gain = (mid_col_a - mid_col_b) / (mid_pd_a - mid_pd_b)
let mid_kick = 0
meas tran mid_before_0 find v(pd_mid) at={start + 667.8 * tick}
meas tran mid_after_0 find v(pd_mid) at={start + (844.9 - enable_ticks) * tick}
meas tran mid_q1_0 find v(pd_mid) at={start + 688 * tick}
meas tran mid_q2_0 find v(pd_mid) at={start + 804 * tick}
let mid_slope_0 = (mid_q1_0 - mid_q2_0) / 116
let mid_kick1_mv = 1000 * mid_gain * (mid_after_0 - mid_before_0 + mid_slope_0 * (177.1 - enable_ticks))
let mid_kick = mid_kick + mid_kick1_mv / (1000 * mid_gain)
meas tran mid_pd4 find v(pd_mid) at=hold4
meas tran mid_pdr find v(pd_mid) at=reset_hold
meas tran mid_col_pre find v(col_mid) at={start + (844.9 - enable_ticks) * tick}
meas tran mid_col_pre2 find v(col_mid) at={start + (842.9 - enable_ticks) * tick}
meas tran mid_col4 find v(col_mid) at=hold4
meas tran mid_colr find v(col_mid) at=reset_hold
meas tran mid_hold4 find v(hold_mid) at={start + 845.8 * tick}
meas tran mid_holdr find v(hold_mid) at={start + 908.8 * tick}
let mid_ideal = mid_gain * mid_slope_0 * 156
let mid_drop = mid_holdr - mid_hold4
let mid_comparator = mid_col4 - (mid_col_pre - (mid_col_pre2 - mid_col_pre) * (enable_ticks + 0.1) / 2)
let mid_hold = (mid_holdr - mid_colr) - (mid_hold4 - mid_col4)
let mid_reset_part = mid_gain * (mid_pd_end4 - mid_pd_end)
let mid_kick_part = -mid_gain * mid_kick
let mid_integration = mid_gain * ((mid_pd_end - mid_pd4 + mid_kick) - (mid_pd_end4 - mid_pdr)) - mid_ideal
let mid_follower = (mid_colr - mid_col4 + mid_comparator) - mid_gain * (mid_pdr - mid_pd4)
let mid_error = mid_drop - mid_ideal
let mid_error_pct = 100 * mid_error / mid_ideal
let mid_light = 0.8
let mid_frame_ideal = calibration_rate * mid_light * 156
let mid_frame_error_pct = 100 * (mid_drop / mid_frame_ideal - 1)
let mid_drop_mv = 1000 * mid_drop
let mid_ideal_mv = 1000 * mid_ideal
let mid_error_mv = 1000 * mid_error
let mid_reset_part_mv = 1000 * mid_reset_part
let mid_kick_part_mv = 1000 * mid_kick_part
let mid_integration_mv = 1000 * mid_integration
let mid_follower_mv = 1000 * mid_follower
let mid_hold_mv = 1000 * mid_hold
let mid_comparator_part_mv = -1000 * mid_comparator
echo "reconstruct: mid pixel, light 0.8, index 3, gain $&mid_gain, select select kicks at the column follow"
echo "mid_kick1_mv = $&mid_kick1_mv"
echo "mid_drop_mv = $&mid_drop_mv"
echo "mid_ideal_mv = $&mid_ideal_mv"
echo "mid_error_mv = $&mid_error_mv"
echo "mid_error_pct = $&mid_error_pct"
echo "mid_reset_part_mv = $&mid_reset_part_mv"
echo "mid_kick_part_mv = $&mid_kick_part_mv"
echo "mid_integration_mv = $&mid_integration_mv"
echo "mid_follower_mv = $&mid_follower_mv"
echo "mid_comparator_part_mv = $&mid_comparator_part_mv"
echo "mid_hold_mv = $&mid_hold_mv"
echo "mid_frame_error_pct = $&mid_frame_error_pct"

* Split the error of the half pixel
meas tran half_pd_end find v(pd_half) at={start + 467.8 * tick}
meas tran half_pd_end4 find v(pd_half) at={start + 886.8 * tick}
meas tran half_pd_a find v(pd_half) at={start + 848 * tick}
meas tran half_pd_b find v(pd_half) at={start + 867 * tick}
meas tran half_col_a find v(col_half) at={start + 848 * tick}
meas tran half_col_b find v(col_half) at={start + 867 * tick}
let half_gain = (half_col_a - half_col_b) / (half_pd_a - half_pd_b)
let half_kick = 0
meas tran half_before_0 find v(pd_half) at={start + 467.8 * tick}
meas tran half_after_0 find v(pd_half) at={start + (644.9 - enable_ticks) * tick}
meas tran half_q1_0 find v(pd_half) at={start + 488 * tick}
meas tran half_q2_0 find v(pd_half) at={start + 604 * tick}
let half_slope_0 = (half_q1_0 - half_q2_0) / 116
let half_kick1_mv = 1000 * half_gain * (half_after_0 - half_before_0 + half_slope_0 * (177.1 - enable_ticks))
let half_kick = half_kick + half_kick1_mv / (1000 * half_gain)
meas tran half_before_1 find v(pd_half) at={start + 667.8 * tick}
meas tran half_after_1 find v(pd_half) at={start + (844.9 - enable_ticks) * tick}
meas tran half_q1_1 find v(pd_half) at={start + 688 * tick}
meas tran half_q2_1 find v(pd_half) at={start + 804 * tick}
let half_slope_1 = (half_q1_1 - half_q2_1) / 116
let half_kick2_mv = 1000 * half_gain * (half_after_1 - half_before_1 + half_slope_1 * (177.1 - enable_ticks))
let half_kick = half_kick + half_kick2_mv / (1000 * half_gain)
meas tran half_pd4 find v(pd_half) at=hold4
meas tran half_pdr find v(pd_half) at=reset_hold
meas tran half_col_pre find v(col_half) at={start + (844.9 - enable_ticks) * tick}
meas tran half_col_pre2 find v(col_half) at={start + (842.9 - enable_ticks) * tick}
meas tran half_col4 find v(col_half) at=hold4
meas tran half_colr find v(col_half) at=reset_hold
meas tran half_hold4 find v(hold_half) at={start + 845.8 * tick}
meas tran half_holdr find v(hold_half) at={start + 908.8 * tick}
let half_ideal = half_gain * half_slope_0 * 356
let half_drop = half_holdr - half_hold4
let half_comparator = half_col4 - (half_col_pre - (half_col_pre2 - half_col_pre) * (enable_ticks + 0.1) / 2)
let half_hold = (half_holdr - half_colr) - (half_hold4 - half_col4)
let half_reset_part = half_gain * (half_pd_end4 - half_pd_end)
let half_kick_part = -half_gain * half_kick
let half_integration = half_gain * ((half_pd_end - half_pd4 + half_kick) - (half_pd_end4 - half_pdr)) - half_ideal
let half_follower = (half_colr - half_col4 + half_comparator) - half_gain * (half_pdr - half_pd4)
let half_error = half_drop - half_ideal
let half_error_pct = 100 * half_error / half_ideal
let half_light = 1.5
let half_frame_ideal = calibration_rate * half_light * 356
let half_frame_error_pct = 100 * (half_drop / half_frame_ideal - 1)
let half_drop_mv = 1000 * half_drop
let half_ideal_mv = 1000 * half_ideal
let half_error_mv = 1000 * half_error
let half_reset_part_mv = 1000 * half_reset_part
let half_kick_part_mv = 1000 * half_kick_part
let half_integration_mv = 1000 * half_integration
let half_follower_mv = 1000 * half_follower
let half_hold_mv = 1000 * half_hold
let half_comparator_part_mv = -1000 * half_comparator
echo "reconstruct: half pixel, light 1.5, index 2, gain $&half_gain, select select kicks at the column follow"
echo "half_kick1_mv = $&half_kick1_mv"
echo "half_kick2_mv = $&half_kick2_mv"
echo "half_drop_mv = $&half_drop_mv"
echo "half_ideal_mv = $&half_ideal_mv"
echo "half_error_mv = $&half_error_mv"
echo "half_error_pct = $&half_error_pct"
echo "half_reset_part_mv = $&half_reset_part_mv"
echo "half_kick_part_mv = $&half_kick_part_mv"
echo "half_integration_mv = $&half_integration_mv"
echo "half_follower_mv = $&half_follower_mv"
echo "half_comparator_part_mv = $&half_comparator_part_mv"
echo "half_hold_mv = $&half_hold_mv"
echo "half_frame_error_pct = $&half_frame_error_pct"

* Split the error of the bright pixel
meas tran bright_pd_end find v(pd_bright) at={start + 667.8 * tick}
meas tran bright_pd_end4 find v(pd_bright) at={start + 886.8 * tick}
meas tran bright_pd_a find v(pd_bright) at={start + 848 * tick}
meas tran bright_pd_b find v(pd_bright) at={start + 867 * tick}
meas tran bright_col_a find v(col_bright) at={start + 848 * tick}
meas tran bright_col_b find v(col_bright) at={start + 867 * tick}
let bright_gain = (bright_col_a - bright_col_b) / (bright_pd_a - bright_pd_b)
let bright_kick = 0
meas tran bright_before_0 find v(pd_bright) at={start + 667.8 * tick}
meas tran bright_after_0 find v(pd_bright) at={start + (844.9 - enable_ticks) * tick}
meas tran bright_q1_0 find v(pd_bright) at={start + 688 * tick}
meas tran bright_q2_0 find v(pd_bright) at={start + 804 * tick}
let bright_slope_0 = (bright_q1_0 - bright_q2_0) / 116
let bright_kick1_mv = 1000 * bright_gain * (bright_after_0 - bright_before_0 + bright_slope_0 * (177.1 - enable_ticks))
let bright_kick = bright_kick + bright_kick1_mv / (1000 * bright_gain)
meas tran bright_pd4 find v(pd_bright) at=hold4
meas tran bright_pdr find v(pd_bright) at=reset_hold
meas tran bright_col_pre find v(col_bright) at={start + (844.9 - enable_ticks) * tick}
meas tran bright_col_pre2 find v(col_bright) at={start + (842.9 - enable_ticks) * tick}
meas tran bright_col4 find v(col_bright) at=hold4
meas tran bright_colr find v(col_bright) at=reset_hold
meas tran bright_hold4 find v(hold_bright) at={start + 845.8 * tick}
meas tran bright_holdr find v(hold_bright) at={start + 908.8 * tick}
let bright_ideal = bright_gain * bright_slope_0 * 156
let bright_drop = bright_holdr - bright_hold4
let bright_comparator = bright_col4 - (bright_col_pre - (bright_col_pre2 - bright_col_pre) * (enable_ticks + 0.1) / 2)
let bright_hold = (bright_holdr - bright_colr) - (bright_hold4 - bright_col4)
let bright_reset_part = bright_gain * (bright_pd_end4 - bright_pd_end)
let bright_kick_part = -bright_gain * bright_kick
let bright_integration = bright_gain * ((bright_pd_end - bright_pd4 + bright_kick) - (bright_pd_end4 - bright_pdr)) - bright_ideal
let bright_follower = (bright_colr - bright_col4 + bright_comparator) - bright_gain * (bright_pdr - bright_pd4)
let bright_error = bright_drop - bright_ideal
let bright_error_pct = 100 * bright_error / bright_ideal
let bright_light = 3
let bright_frame_ideal = calibration_rate * bright_light * 156
let bright_frame_error_pct = 100 * (bright_drop / bright_frame_ideal - 1)
let bright_drop_mv = 1000 * bright_drop
let bright_ideal_mv = 1000 * bright_ideal
let bright_error_mv = 1000 * bright_error
let bright_reset_part_mv = 1000 * bright_reset_part
let bright_kick_part_mv = 1000 * bright_kick_part
let bright_integration_mv = 1000 * bright_integration
let bright_follower_mv = 1000 * bright_follower
let bright_hold_mv = 1000 * bright_hold
let bright_comparator_part_mv = -1000 * bright_comparator
echo "reconstruct: bright pixel, light 3, index 3, gain $&bright_gain, select select kicks at the column follow"
echo "bright_kick1_mv = $&bright_kick1_mv"
echo "bright_drop_mv = $&bright_drop_mv"
echo "bright_ideal_mv = $&bright_ideal_mv"
echo "bright_error_mv = $&bright_error_mv"
echo "bright_error_pct = $&bright_error_pct"
echo "bright_reset_part_mv = $&bright_reset_part_mv"
echo "bright_kick_part_mv = $&bright_kick_part_mv"
echo "bright_integration_mv = $&bright_integration_mv"
echo "bright_follower_mv = $&bright_follower_mv"
echo "bright_comparator_part_mv = $&bright_comparator_part_mv"
echo "bright_hold_mv = $&bright_hold_mv"
echo "bright_frame_error_pct = $&bright_frame_error_pct"

.endc
.end
