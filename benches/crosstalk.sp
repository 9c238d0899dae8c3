gelcol crosstalk through creset
.include $ROOT/cells/gelcol_pixel.spice
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/cells/gelcol_level_shifter.spice
.include $ROOT/cells/gelcol_line_driver.spice
.include $ROOT/cells/gelcol_creset_driver.spice
.include $ROOT/benches/photodiode.sp
* KLU gave the same figures as the default solver at the slow corner, and
* ran faster.
.option method=gear reltol=1e-4 klu

* Frame timing, in 50 ns ticks from the frame start
.param tick=50n edge=5n start=1u
.func at(n) {start + n * tick}

* Middle node preset
* Every operation opens with creset high in every column for three ticks and
* the drain line of its row low for the first two. Set preset=0 to leave both
* lines idle and run the schedule without it.
.param preset=1
.param pulse={preset * vddl}
.param flush={(1 - preset) * vddl}

* Lights
* isat moves the column by 0.4 V between the reset level and the fourth sample.
.param isat=0.24n
.param dim_light=0.25
.param bright_light=1.5

* Supplies and bias
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
iiref vdda iref 1u
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias

* Columns
* The three columns share their row lines and differ only in how often the
* bright pixel of row 1 is reset: never, once at 2 Ts, or at every compare.
xpixel_never0 pd_never0 col_never row0 creset_never grst rdrain0 vdda 0 gelcol_pixel
xpixel_never1 pd_never1 col_never row1 creset_never grst rdrain1 vdda 0 gelcol_pixel
xpixel_once0 pd_once0 col_once row0 creset_once grst rdrain0 vdda 0 gelcol_pixel
xpixel_once1 pd_once1 col_once row1 creset_once grst rdrain1 vdda 0 gelcol_pixel
xpixel_every0 pd_every0 col_every row0 creset_every grst rdrain0 vdda 0 gelcol_pixel
xpixel_every1 pd_every1 col_every row1 creset_every grst rdrain1 vdda 0 gelcol_pixel
xsink_never col_never vbn vbc 0 gelcol_sink
xsink_once col_once vbn vbc 0 gelcol_sink
xsink_every col_every vbn vbc 0 gelcol_sink

* Photodiodes
xpd_never0 pd_never0 0 gelcol_photodiode
xpd_never1 pd_never1 0 gelcol_photodiode
xpd_once0 pd_once0 0 gelcol_photodiode
xpd_once1 pd_once1 0 gelcol_photodiode
xpd_every0 pd_every0 0 gelcol_photodiode
xpd_every1 pd_every1 0 gelcol_photodiode
ipd_never0 pd_never0 0 dc {dim_light * isat}
ipd_never1 pd_never1 0 dc {bright_light * isat}
ipd_once0 pd_once0 0 dc {dim_light * isat}
ipd_once1 pd_once1 0 dc {bright_light * isat}
ipd_every0 pd_every0 0 dc {dim_light * isat}
ipd_every1 pd_every1 0 dc {bright_light * isat}

* Array loads
xload_col_never col_never 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_col_once col_once 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_col_every col_every 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xload_creset_never creset_never 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xload_creset_once creset_once 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
xload_creset_every creset_every 0 cap_cmim w=25.8u l=25.8u $ 1 pF, 478 M5 gates and wire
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
xshift_never creset_never_in creset_never_shifted creset_never_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_never creset_never_shifted creset_never vdda 0 gelcol_creset_driver
xshift_once creset_once_in creset_once_shifted creset_once_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_once creset_once_shifted creset_once vdda 0 gelcol_creset_driver
xshift_every creset_every_in creset_every_shifted creset_every_shifted_b vddl vdda 0 gelcol_level_shifter
xdrive_every creset_every_shifted creset_every vdda 0 gelcol_creset_driver

* Power-up flush
vgrst grst_in 0 pwl(0 {vddl} {at(19)} {vddl} {at(19)+edge} 0)

* Row lines
* Row 0 operations start at ticks 20 (row reset), 220, 420, 620 (compares) and
* 820 (fourth sample and row reset), row 1 operations 110 ticks later. Each
* row rises 4 ticks into its operation, after the middle node preset. The
* reset level after the fourth sample of row 0 ends the run.
vrow0 row0_in 0 pwl(0 0
+ {at(64)} 0 {at(64)+edge} {vddl} {at(87)} {vddl} {at(87)+edge} 0
+ {at(224)} 0 {at(224)+edge} {vddl} {at(268)} {vddl} {at(268)+edge} 0
+ {at(424)} 0 {at(424)+edge} {vddl} {at(468)} {vddl} {at(468)+edge} 0
+ {at(624)} 0 {at(624)+edge} {vddl} {at(668)} {vddl} {at(668)+edge} 0
+ {at(824)} 0 {at(824)+edge} {vddl} {at(928)} {vddl} {at(928)+edge} 0)
vrow1 row1_in 0 pwl(0 0
+ {at(174)} 0 {at(174)+edge} {vddl} {at(197)} {vddl} {at(197)+edge} 0
+ {at(334)} 0 {at(334)+edge} {vddl} {at(378)} {vddl} {at(378)+edge} 0
+ {at(534)} 0 {at(534)+edge} {vddl} {at(578)} {vddl} {at(578)+edge} 0
+ {at(734)} 0 {at(734)+edge} {vddl} {at(778)} {vddl} {at(778)+edge} 0)

* Drain lines, low for the first two ticks of every preset and reset of their row
vrdrain0 rdrain0_in 0 pwl(0 {vddl}
+ {at(20)} {vddl} {at(20)+edge} {flush} {at(22)} {flush} {at(22)+edge} {vddl}
+ {at(68)} {vddl} {at(68)+edge} 0 {at(70)} 0 {at(70)+edge} {vddl}
+ {at(220)} {vddl} {at(220)+edge} {flush} {at(222)} {flush} {at(222)+edge} {vddl}
+ {at(249)} {vddl} {at(249)+edge} 0 {at(251)} 0 {at(251)+edge} {vddl}
+ {at(420)} {vddl} {at(420)+edge} {flush} {at(422)} {flush} {at(422)+edge} {vddl}
+ {at(449)} {vddl} {at(449)+edge} 0 {at(451)} 0 {at(451)+edge} {vddl}
+ {at(620)} {vddl} {at(620)+edge} {flush} {at(622)} {flush} {at(622)+edge} {vddl}
+ {at(649)} {vddl} {at(649)+edge} 0 {at(651)} 0 {at(651)+edge} {vddl}
+ {at(820)} {vddl} {at(820)+edge} {flush} {at(822)} {flush} {at(822)+edge} {vddl}
+ {at(868)} {vddl} {at(868)+edge} 0 {at(870)} 0 {at(870)+edge} {vddl})
vrdrain1 rdrain1_in 0 pwl(0 {vddl}
+ {at(130)} {vddl} {at(130)+edge} {flush} {at(132)} {flush} {at(132)+edge} {vddl}
+ {at(178)} {vddl} {at(178)+edge} 0 {at(180)} 0 {at(180)+edge} {vddl}
+ {at(330)} {vddl} {at(330)+edge} {flush} {at(332)} {flush} {at(332)+edge} {vddl}
+ {at(359)} {vddl} {at(359)+edge} 0 {at(361)} 0 {at(361)+edge} {vddl}
+ {at(530)} {vddl} {at(530)+edge} {flush} {at(532)} {flush} {at(532)+edge} {vddl}
+ {at(559)} {vddl} {at(559)+edge} 0 {at(561)} 0 {at(561)+edge} {vddl}
+ {at(730)} {vddl} {at(730)+edge} {flush} {at(732)} {flush} {at(732)+edge} {vddl}
+ {at(759)} {vddl} {at(759)+edge} 0 {at(761)} 0 {at(761)+edge} {vddl})

* Column reset lines
* creset is high until the frame starts so that the M4-M5 middle nodes have a
* level in the operating point.
vcreset_never creset_never_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(130)} 0 {at(130)+edge} {pulse} {at(133)} {pulse} {at(133)+edge} 0
+ {at(178)} 0 {at(178)+edge} {vddl} {at(196)} {vddl} {at(196)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(330)} 0 {at(330)+edge} {pulse} {at(333)} {pulse} {at(333)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(530)} 0 {at(530)+edge} {pulse} {at(533)} {pulse} {at(533)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(730)} 0 {at(730)+edge} {pulse} {at(733)} {pulse} {at(733)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)
vcreset_once creset_once_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(130)} 0 {at(130)+edge} {pulse} {at(133)} {pulse} {at(133)+edge} 0
+ {at(178)} 0 {at(178)+edge} {vddl} {at(196)} {vddl} {at(196)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(330)} 0 {at(330)+edge} {pulse} {at(333)} {pulse} {at(333)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(530)} 0 {at(530)+edge} {pulse} {at(533)} {pulse} {at(533)+edge} 0
+ {at(559)} 0 {at(559)+edge} {vddl} {at(577)} {vddl} {at(577)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(730)} 0 {at(730)+edge} {pulse} {at(733)} {pulse} {at(733)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)
vcreset_every creset_every_in 0 pwl(0 {vddl} {at(0)} {vddl} {at(0)+edge} 0
+ {at(20)} 0 {at(20)+edge} {pulse} {at(23)} {pulse} {at(23)+edge} 0
+ {at(68)} 0 {at(68)+edge} {vddl} {at(86)} {vddl} {at(86)+edge} 0
+ {at(130)} 0 {at(130)+edge} {pulse} {at(133)} {pulse} {at(133)+edge} 0
+ {at(178)} 0 {at(178)+edge} {vddl} {at(196)} {vddl} {at(196)+edge} 0
+ {at(220)} 0 {at(220)+edge} {pulse} {at(223)} {pulse} {at(223)+edge} 0
+ {at(330)} 0 {at(330)+edge} {pulse} {at(333)} {pulse} {at(333)+edge} 0
+ {at(359)} 0 {at(359)+edge} {vddl} {at(377)} {vddl} {at(377)+edge} 0
+ {at(420)} 0 {at(420)+edge} {pulse} {at(423)} {pulse} {at(423)+edge} 0
+ {at(530)} 0 {at(530)+edge} {pulse} {at(533)} {pulse} {at(533)+edge} 0
+ {at(559)} 0 {at(559)+edge} {vddl} {at(577)} {vddl} {at(577)+edge} 0
+ {at(620)} 0 {at(620)+edge} {pulse} {at(623)} {pulse} {at(623)+edge} 0
+ {at(730)} 0 {at(730)+edge} {pulse} {at(733)} {pulse} {at(733)+edge} 0
+ {at(759)} 0 {at(759)+edge} {vddl} {at(777)} {vddl} {at(777)+edge} 0
+ {at(820)} 0 {at(820)+edge} {pulse} {at(823)} {pulse} {at(823)+edge} 0
+ {at(868)} 0 {at(868)+edge} {vddl} {at(886)} {vddl} {at(886)+edge} 0)

.control
save v(col_never) v(col_once) v(col_every) v(pd_never0) v(pd_once0) v(pd_every0)
+ v(xpixel_never0.mid) v(xpixel_once0.mid) v(xpixel_every0.mid) v(row0) v(creset_every)
tran 2n 47u

* Hold instants of row 0 and its reset level after the fourth sample
let tick = 50n
let start = 1u
let hold1 = start + 245 * tick
let hold2 = start + 445 * tick
let hold3 = start + 645 * tick
let hold4 = start + 845 * tick
let reset_hold = start + 908 * tick

* Read the dim pixel of each column
meas tran never_1 find v(col_never) at=hold1
meas tran never_2 find v(col_never) at=hold2
meas tran never_3 find v(col_never) at=hold3
meas tran never_4 find v(col_never) at=hold4
meas tran never_reset find v(col_never) at=reset_hold
meas tran once_1 find v(col_once) at=hold1
meas tran once_2 find v(col_once) at=hold2
meas tran once_3 find v(col_once) at=hold3
meas tran once_4 find v(col_once) at=hold4
meas tran once_reset find v(col_once) at=reset_hold
meas tran every_1 find v(col_every) at=hold1
meas tran every_2 find v(col_every) at=hold2
meas tran every_3 find v(col_every) at=hold3
meas tran every_4 find v(col_every) at=hold4
meas tran every_reset find v(col_every) at=reset_hold
if (never_reset < 0.3) or (once_reset < 0.3) or (every_reset < 0.3)
  echo "crosstalk: a column is not at a reset level"
  quit 1
end

* Drops from the reset level
let never_drop = vector(4)
let once_drop = vector(4)
let every_drop = vector(4)
let never_drop[0] = 1000 * (never_reset - never_1)
let never_drop[1] = 1000 * (never_reset - never_2)
let never_drop[2] = 1000 * (never_reset - never_3)
let never_drop[3] = 1000 * (never_reset - never_4)
let once_drop[0] = 1000 * (once_reset - once_1)
let once_drop[1] = 1000 * (once_reset - once_2)
let once_drop[2] = 1000 * (once_reset - once_3)
let once_drop[3] = 1000 * (once_reset - once_4)
let every_drop[0] = 1000 * (every_reset - every_1)
let every_drop[1] = 1000 * (every_reset - every_2)
let every_drop[2] = 1000 * (every_reset - every_3)
let every_drop[3] = 1000 * (every_reset - every_4)
echo "crosstalk: dim pixel drops in mV at samples 1 to 4"
print never_drop once_drop every_drop

* Compare the cases sample by sample
let once_change = abs(once_drop - never_drop)
let every_change = abs(every_drop - never_drop)
let between_change = abs(every_drop - once_drop)
let drop_change_mv = max(vecmax(once_change), max(vecmax(every_change), vecmax(between_change)))
let dim_light_measured = never_drop[3] / 400
let reset_level_v = never_reset

* Show the middle node and photodiode around the third select
let before_select = start + 623.5 * tick
let after_select = start + 626 * tick
meas tran mid_never find v(xpixel_never0.mid) at=before_select
meas tran mid_once find v(xpixel_once0.mid) at=before_select
meas tran mid_every find v(xpixel_every0.mid) at=before_select
meas tran pd_never_before find v(pd_never0) at=before_select
meas tran pd_never_after find v(pd_never0) at=after_select
meas tran pd_once_before find v(pd_once0) at=before_select
meas tran pd_once_after find v(pd_once0) at=after_select
let step_never = 1000 * (pd_never_after - pd_never_before)
let step_once = 1000 * (pd_once_after - pd_once_before)
echo "crosstalk: middle node before the third select $&mid_never V (never), $&mid_once V (once), $&mid_every V (every)"
echo "crosstalk: photodiode step at the third select $&step_never mV (never), $&step_once mV (once)"

echo "reset_level_v = $&reset_level_v"
echo "dim_light = $&dim_light_measured"
echo "drop_change_mv = $&drop_change_mv"
.endc
.end
