gelcol comparator threshold under the whole array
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
.param rest_a={reset_level}
.param rest_b={reset_level}
.param margin=0.025
.param tick=50n
.param edge=2n

* The first run reads the reset level with the compares moved past its end,
* and the scenes move the pixel reset past theirs, so that no run takes time
* steps on edges it does not measure.
.param pixel_delay=0
.param compare_delay=10u

* Start the first operation's tick 0 before time zero, so its compare comes
* 20 ns into the run, on the settled operating point. The second operation
* follows at the shortest spacing the sequencer allows.
.param op0={20n-20*tick+compare_delay}
.param op1={op0+45*tick}

* Newton fails from the default start in every scene, and gmin stepping
* finds the point. The default limit of 100 iterations hands over to it 900
* iterations sooner than a limit of 1000. KLU solves this circuit 4 to 11%
* faster than the default solver. The bench integrates with gear, as the
* offset bench does (design note "Comparator benches stopped at the strobe").
.option method=gear reltol=1e-4 rshunt=1e12 klu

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
vsense pixel_col pixel_sink 0
xsink pixel_sink vbn_far vbc_far 0 gelcol_sink
xpixel_load pixel_col 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
vpixel_flush pixel_flush 0 pwl(0 {vdd} {pixel_delay+tick} {vdd} {pixel_delay+tick+edge} 0)
vpixel_row pixel_row 0 {vdd}
vpixel_creset pixel_creset 0 pwl(0 0 {pixel_delay+2*tick} 0 {pixel_delay+2*tick+edge} {vdd}
+ {pixel_delay+20*tick} {vdd} {pixel_delay+20*tick+edge} 0)
vpixel_rdrain pixel_rdrain 0 pwl(0 {vdd} {pixel_delay+2*tick} {vdd} {pixel_delay+2*tick+edge} 0
+ {pixel_delay+4*tick} 0 {pixel_delay+4*tick+edge} {vdd})

* host reference at one end of the vref line
vvref vref_source 0 {vref_level}
xrvref vref_source vref_host 0 rppd w=1u l=5.6u $ host source impedance, 1.5 kOhm
* The host's 3 nF is a bench capacitor. As 1500 kit MIM units in parallel it
* puts 37 uOhm in series, and the operating point then fails at reltol 1e-4.
cdecoupling vref_host 0 3n

* other columns in two halves
vvrest_a vrest_a 0 {rest_a}
vvrest_b vrest_b 0 {rest_b}

* column above vref, then below it after the first capture
vcolumn column_source 0 pwl(0 {vref_level+margin}
+ {op0+30*tick} {vref_level+margin} {op0+30*tick+edge} {vref_level-margin})
xrcolumn column_source col 0 rppd w=0.5u l=39u $ follower output impedance, 20 kOhm

* sequencer outputs at ticks 0, 20, 21, 22 and 24 of each operation
vsample sample_q 0 pwl(0 {vddl}
+ {op0+21*tick} {vddl} {op0+21*tick+edge} 0
+ {op1} 0 {op1+edge} {vddl} {op1+21*tick} {vddl} {op1+21*tick+edge} 0)
venable enable_q 0 pwl(0 0
+ {op0+20*tick} 0 {op0+20*tick+edge} {vddl} {op0+24*tick} {vddl} {op0+24*tick+edge} 0
+ {op1+20*tick} 0 {op1+20*tick+edge} {vddl} {op1+24*tick} {vddl} {op1+24*tick+edge} 0)
vclock clock_q 0 pwl(0 0
+ {op0+22*tick} 0 {op0+22*tick+edge} {vddl} {op0+24*tick} {vddl} {op0+24*tick+edge} 0
+ {op1+22*tick} 0 {op1+22*tick+edge} {vddl} {op1+24*tick} {vddl} {op1+24*tick+edge} 0)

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
xline vref_host vref vbp sample sample_b comp_en comp_en_b comp_clk vrest_a vrest_b vdda_rest vddl 0
+ gelcol_vref_line

* The other columns' sinks, split along the vbn and vbc lines, with the
* pixel's sink at the far end. Their columns are selected through the first
* operation and fall to the floor between the two, for the one tick that the
* shortest spacing leaves.
vpd_rest pd_rest 0 {vdd-1.1}
vselect_rest select_rest 0 pwl(0 {vdd} {op0+48*tick} {vdd} {op0+48*tick+edge} 0
+ {op1+4*tick} 0 {op1+4*tick+edge} {vdd})
xsink_line vbn vbc vbn_far vbc_far select_rest pd_rest vdda_rest 0 gelcol_sink_line

* ngspice has no step limit that changes during a run, but it cuts the step
* at every corner of a source. A corner every 4 ns from 10 ns before each
* enable to past its decision keeps the step within 2 ns there, and the idle
* between the operations takes steps of up to 10 ns. Steps of 10 ns through
* the compares moved vref at the strobe by up to 23 uV.
vsteps steps 0 pwl(0 0 4n 0 8n 0 12n 0 16n 0 20n 0 24n 0 28n 0 32n 0 36n 0
+ 40n 0 44n 0 48n 0 52n 0 56n 0 60n 0 64n 0 68n 0 72n 0 76n 0 80n 0 84n 0
+ 88n 0 92n 0 96n 0 100n 0 104n 0 108n 0 112n 0 116n 0 120n 0 124n 0 128n 0
+ 132n 0 136n 0 140n 0 144n 0 148n 0 152n 0 {45*tick} 0)
+ td={op0+20*tick-10n} r=0

* Start the global lines at the levels their drivers give before the compares.
.ic v(sample)={vdd} v(sample_b)=0 v(comp_en)=0 v(comp_en_b)={vdd} v(comp_clk)=0
.ic v(sample_shifted)={vdd} v(sample_shifted_b)=0 v(enable_shifted)=0 v(enable_shifted_b)={vdd}
.ic v(clock_shifted)=0 v(clock_shifted_b)={vdd}

* Hold every decision latch high through the operating point. A free latch
* settles either way, depending on how the operating point is found, and
* the held state of the column under test moves its threshold by about 0.5 mV.
.ic v(xcomparator.below)={vdd} v(xcomparator.below_b)=0
.ic v(xline.xcomparator0.below)={vdd} v(xline.xcomparator0.below_b)=0
.ic v(xline.xcomparator1.below)={vdd} v(xline.xcomparator1.below_b)=0
.ic v(xline.xcomparator2.below)={vdd} v(xline.xcomparator2.below_b)=0
.ic v(xline.xcomparator3.below)={vdd} v(xline.xcomparator3.below_b)=0

.control
save v(decision) v(pixel_col) v(vref) v(vref_host) v(hold) v(vbp) v(vbn_far) v(vbc_far) i(vsense)
+ v(comp_clk)
let half = @vvddl[dc]/2
let strobe_level = @vvdda[dc]/2

* measure the reset level
tran 1n 1.35u 0 10n
meas tran reset_level find v(pixel_col) at=1.3u
set reset_level = "$&reset_level"
echo "reset_level_v = $&reset_level"
setplot const
destroy all
let reset_level = $reset_level
let vref_set = reset_level - 0.2
let bottom = reset_level - 0.4
echo "vref_v = $&vref_set"
alterparam reset_level = $&reset_level

* scenes without the pixel reset
alterparam compare_delay = 0
alterparam pixel_delay = 10u

* Run each scene from the operating point, because the first compare after
* a long idle moves vref the most. Counts and times are carried over in
* shell variables because every run opens a new plot.
set wrong_total = 0
set worst_ns = 0
set worst_shift = 0
set worst_droop = 0
let scene = 0
while scene lt 3
  let level_a = reset_level
  let level_b = reset_level
  set scene_name = dark
  if scene eq 1
    let level_a = bottom
    let level_b = bottom
    set scene_name = bottom
  end
  if scene eq 2
    let level_b = bottom
    set scene_name = half
  end
  alterparam rest_a = $&level_a
  alterparam rest_b = $&level_b
  reset

  * Stop at the end of the second power-down edge, just after the last
  * capture.
  tran 1n 2.472u 0 10n

  * Stop on a scene that ended early, because its last decisions would be
  * read from a run that did not reach them.
  let reached = time[length(time)-1]
  if reached lt 2.471u
    echo "threshold: transient stopped at $&reached s, before the last capture"
    quit 1
  end
  let wrong_total = $wrong_total
  let worst_ns = $worst_ns
  let worst_shift = $worst_shift
  let worst_droop = $worst_droop
  meas tran vbp_idle find v(vbp) at=10n

  * check and time both compares
  let compare = 0
  while compare lt 2
    let enable_at = 20n + compare*45*50n + 1n
    let capture_at = enable_at + 200n

    * Read vref and the hold where comp_clk reaches the comparator, about
    * 10 ns after the sequencer's edge. A failed measure keeps its last
    * value, so a strobe outside the compare stops the run.
    meas tran strobe_at when v(comp_clk)=$&strobe_level rise=1 from=$&enable_at to=$&capture_at
    if (strobe_at lt enable_at) or (strobe_at gt capture_at)
      echo "threshold: no strobe found in compare $&compare of the $scene_name scene"
      quit 1
    end
    meas tran after find v(decision) at=$&capture_at
    meas tran lowest min v(decision) from=$&enable_at to=$&capture_at
    meas tran highest max v(decision) from=$&enable_at to=$&capture_at
    meas tran vref_strobe find v(vref) at=$&strobe_at
    meas tran host_strobe find v(vref_host) at=$&strobe_at
    meas tran hold_strobe find v(hold) at=$&strobe_at
    meas tran vbp_strobe find v(vbp) at=$&strobe_at
    let held_at = enable_at + 50n
    meas tran vbn_held find v(vbn_far) at=$&held_at
    meas tran vbc_held find v(vbc_far) at=$&held_at
    meas tran sink_held find i(vsense) at=$&held_at
    let sink_ua = sink_held * 1e6
    let right = 0
    if (compare eq 0) and (after lt half)
      let right = 1
    end
    if (compare eq 1) and (after gt half)
      let right = 1
    end
    let time_ns = 0
    if (lowest lt half) and (highest gt half)
      meas tran crossing when v(decision)=$&half cross=last from=$&enable_at to=$&capture_at
      let time_ns = (crossing-enable_at)*1e9
    end
    let hold_mv = (hold_strobe-vref_set)*1000
    let far_mv = (vref_strobe-vref_set)*1000
    let host_mv = (host_strobe-vref_set)*1000
    if right eq 0
      let wrong_total = wrong_total + 1
      let time_ns = 1000
    end
    if time_ns gt worst_ns
      let worst_ns = time_ns
    end
    if abs(far_mv) gt worst_shift
      let worst_shift = abs(far_mv)
    end
    let droop_mv = (vbp_idle-vbp_strobe)*1000
    if droop_mv gt worst_droop
      let worst_droop = droop_mv
    end
    echo "threshold: $scene_name compare $&compare, vref $&far_mv mV off at the strobe ($&host_mv mV at the host), hold $&hold_mv mV, vbp $&droop_mv mV down, decision $&after V after $&time_ns ns"
    echo "threshold: $scene_name compare $&compare, at the hold vbn $&vbn_held V, vbc $&vbc_held V, sink $&sink_ua uA"
    let compare = compare + 1
  end
  set wrong_total = "$&wrong_total"
  set worst_ns = "$&worst_ns"
  set worst_shift = "$&worst_shift"
  set worst_droop = "$&worst_droop"
  setplot const
  destroy all
  let scene = scene + 1
end
echo "wrong_decisions = $wrong_total"
echo "decision_ns = $worst_ns"
echo "vref_shift_mv = $worst_shift"
echo "vbp_droop_mv = $worst_droop"
.endc
.end
