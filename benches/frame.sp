gelcol frame on the two-by-two slice
.include $ROOT/cells/gelcol_slice.spice
.include $ROOT/cells/gelcol_column.spice
.include $ROOT/benches/array.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/build/rtl/gelcol_schedule.spice

* Frame parameters
.param vswing=0.4
.param ical=0.22n
.param iestimate=1.2n
.param vref_guess={0.6+(vdd-2.97)*1.2/0.66}

* Supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda_rest vdda_rest 0 {vdd}

* Host reference, bias enable, threshold and the other columns' level
iiref vdda iref dc 1u
vbias_en bias_enable 0 dc {vddl}
xbuf_bias bias_en_in bias_enable vddl 0 sg13g2_buf_2
vvref vref_source 0 dc {vref_guess}
xrvref vref_source vref_host 0 rppd w=1u l=5.6u $ host source impedance, 1.5 kOhm
* The compressed frame reaches its first compare 12 us after Vref is set,
* under three time constants of the host's decoupling. The bench therefore
* charges the decoupling through a switch until 2 us, well before the first
* row reset, and every compare then sees the 1.5 kOhm source alone.
sprecharge vref_source vref_host precharge 0 host_precharge
vprecharge precharge 0 pwl(0 1 2u 1 2.01u 0)
.model host_precharge sw vt=0.5 vh=0 ron=10 roff=1e12
* The host's 3 nF is a bench capacitor. As 1500 kit MIM units in parallel it
* puts 37 uOhm in series, and the operating point then fails at reltol 1e-4.
cdecoupling vref_host 0 3n
vvrest vrest 0 dc {vref_guess+vswing/2}

* Photodiodes and photocurrents
xpd00 pd00 0 gelcol_photodiode
xpd01 pd01 0 gelcol_photodiode
xpd10 pd10 0 gelcol_photodiode
xpd11 pd11 0 gelcol_photodiode
ipd00 pd00 0 dc {ical}
ipd01 pd01 0 dc {ical}
ipd10 pd10 0 dc {ical}
ipd11 pd11 0 dc {ical}

* Sequencer clock, reset and the two starts
* The 20 MHz clock stays digital because it only reaches the co-simulated logic,
* and analog edges every 25 ns would set the time step of the whole frame.
* One start pulse runs three frames back to back.
vclock clock_control 0 dc 1
aclock clock_control clk_d clock
.model clock d_osc cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p
vrst rst_n 0 pwl(0 0 200n 0 201n {vddl})
vstart start 0 pwl(0 0 1u 0 1.001u {vddl} 1.1u {vddl} 1.101u 0)
* Sequencer
aenter [rst_n start decision1_logic decision0_logic] [rst_d start_d decision1_d decision0_d] logic_in
asequencer [clk_d rst_d start_d decision1_d decision0_d]
+ [grst_d row1_d row0_d rdrain1_d rdrain0_d creset1_d creset0_d sample_d comp_en_d comp_clk_d
+ index7_d index6_d index5_d index4_d index3_d index2_d index1_d index0_d upper3_d upper2_d upper1_d upper0_d busy_d]
+ sequencer
aleave [grst_d row1_d row0_d rdrain1_d rdrain0_d creset1_d creset0_d sample_d comp_en_d comp_clk_d
+ index7_d index6_d index5_d index4_d index3_d index2_d index1_d index0_d upper3_d upper2_d upper1_d upper0_d busy_d]
+ [grst_q row1_q row0_q rdrain1_q rdrain0_q creset1_q creset0_q sample_q comp_en_q comp_clk_q
+ index7 index6 index5 index4 index3 index2 index1 index0 upper3 upper2 upper1 upper0 busy] logic_out
.model logic_in adc_bridge in_low=0.4 in_high=0.7 rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=5n t_fall=5n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gelcol_sequencer.vvp"]

* Sequencer output buffers
xbuf_grst grst_in grst_q vddl 0 sg13g2_buf_2
xbuf_row0 row0_in row0_q vddl 0 sg13g2_buf_2
xbuf_row1 row1_in row1_q vddl 0 sg13g2_buf_2
xbuf_drain0 rdrain0_in rdrain0_q vddl 0 sg13g2_buf_2
xbuf_drain1 rdrain1_in rdrain1_q vddl 0 sg13g2_buf_2
xbuf_creset0 creset0_in creset0_q vddl 0 sg13g2_buf_2
xbuf_creset1 creset1_in creset1_q vddl 0 sg13g2_buf_2
xbuf_sample sample_in sample_q vddl 0 sg13g2_buf_2
xbuf_enable comp_en_in comp_en_q vddl 0 sg13g2_buf_2
xbuf_clock comp_clk_in comp_clk_q vddl 0 sg13g2_buf_2

* Decision inputs, one standard-cell load each
xbuf_decision0 decision0_logic decision0 vddl 0 sg13g2_buf_1
xbuf_decision1 decision1_logic decision1 vddl 0 sg13g2_buf_1

* Slice and the rest of the array
xslice pd00 pd01 pd10 pd11 col0 col1 hold0 hold1 decision0 decision1
+ row0_in row1_in rdrain0_in rdrain1_in grst_in sample_in comp_en_in comp_clk_in bias_en_in
+ creset0_in creset1_in row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b comp_clk
+ creset0 creset1 iref vref vbp vbn vbc vdda vddl 0 gelcol_slice
* The other columns are one replica at the slice's end of the vref line, which
* keeps the frame's device count down. The threshold bench runs the line with
* the other columns in four sections along it.
xvref_wire vref_host vref 0 rppd w=2u l=8.6u $ 1.2 kOhm, 12.8 mm of 1 um Metal2
xarray col0 col1 row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b comp_clk
+ creset0 creset1 vref vbp vrest vdda_rest vddl 0 gelcol_array

* The other columns' sinks on vbn and vbc, split along the lines, rise with
* whichever row is selected and fall to the floor between operations. The
* monitor sink at the far end reads the current that a far column carries.
vpd_rest pd_rest 0 {vdd-1.1}
bselect_rest select_rest 0 v=max(v(row0),v(row1))
xsink_line vbn vbc vbn_far vbc_far select_rest pd_rest vdda_rest 0 gelcol_sink_line
vmonitor monitor 0 {vref_guess}
xsink_monitor monitor vbn_far vbc_far 0 gelcol_sink

* Bench bias for the two calibration columns below, nominal like the slice's
iiref_bench vdda iref_bench dc 1u
vbias_bench_en bias_bench_en 0 {vdd}
vbias_bench_en_b bias_bench_en_b 0 0
xbias_bench iref_bench bias_bench_en bias_bench_en_b vbn_bench vbc_bench vbp_bench vdda 0 gelcol_bias

* Dark pixel
* Soft-reset once through M4-M5, with rdrain low for the first two ticks as
* in every row reset, on the slice's own sink lines. Its column level after
* the reset is the dark level that Vref is set from, so the threshold does
* not follow the light of the frame's own pixels.
vdark_flush dark_flush 0 pwl(0 {vdd} 50n {vdd} 52n 0)
vdark_creset dark_creset 0 pwl(0 0 100n 0 102n {vdd} 1u {vdd} 1.002u 0)
vdark_rdrain dark_rdrain 0 pwl(0 {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd})
xpixel_dark pd_dark col_dark vdda dark_creset dark_flush dark_rdrain vdda 0 gelcol_pixel
xpd_dark pd_dark 0 gelcol_photodiode
xsink_dark col_dark vbn vbc 0 gelcol_sink
xload_dark col_dark 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire

* Photocurrent estimate
* A pixel of its own, selected throughout, is flushed and then integrates a
* known current. Its column slope between 1 and 3 us gives the saturation
* photocurrent to a few percent before the first frame's rows reset, which
* puts the first frame's lights well inside the ranges of their indices. It
* holds no select step, so the exact value comes from the calibration column.
vestimate_flush estimate_flush 0 pwl(0 {vdd} 300n {vdd} 310n 0)
xpixel_estimate pd_estimate col_estimate vdda 0 estimate_flush vdda vdda 0 gelcol_pixel
xpd_estimate pd_estimate 0 gelcol_photodiode
ipd_estimate pd_estimate 0 dc {iestimate}
xsink_estimate col_estimate vbn_bench vbc_bench 0 gelcol_sink
xload_estimate col_estimate 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire

* Calibration column
* A row 0 pixel on the slice's own row, drain, flush, creset0 and sample
* lines, with a sample-and-hold and no comparator, so it is never reset after
* its row reset. It integrates one light through the first frame, and its
* holds at row 0's first and second compare, Ts apart, give the rate that the
* host would calibrate, with the select steps and the hold step in it. Column
* 0 resets only row 1 in the first frame, which leaves this pixel alone.
xpixel_calibration pd_calibration col_calibration row0 creset0 grst rdrain0 vdda 0 gelcol_pixel
xpd_calibration pd_calibration 0 gelcol_photodiode
ipd_calibration pd_calibration 0 dc {ical}
xsink_calibration col_calibration vbn_bench vbc_bench 0 gelcol_sink
xload_calibration col_calibration 0 cap_cmim w=38.3u l=38.3u $ 2.2 pF, 478 pixels and wire
xsample_calibration col_calibration hold_calibration sample sample_b vdda 0 gelcol_sample

.option method=trap reltol=1e-4 rshunt=1e12 gmin=1e-15 chgtol=1e-16 klu
* The shunt holds for the operating point only (see the control block). gmin
* is lowered because every diode junction carries it, and at 1e-12 the two
* junctions of a bench photodiode would leak about 3.6 pA. The charge
* tolerance is cut from 1e-14 C, which the 0.25 fF M4-M5 middle node never
* reaches, so that the time step follows it through every preset. At the
* default the frame's signals lay up to 0.7% away from a run at 1e-16 (slow,
* fast). KLU solves the frame 12% faster than the default solver. The
* trapezoidal method at the default truncation tolerance holds every sample
* within 0.19 mV of a run at a tolerance of 1, where gear at the default
* tolerance was up to 1.5 mV off (typical).

* Schedule of the sequencer, from its own printer, read in the control block
vschedule_ts schedule_ts 0 {ts_ticks}
vschedule_conditional schedule_conditional 0 {conditional_ticks}
vschedule_row schedule_row 0 {row_ticks}
vschedule_reset schedule_reset 0 {reset_sample_ticks}
vschedule_capture schedule_capture 0 {capture_tick}
vschedule_final schedule_final 0 {final_operation_ticks}
vschedule_last0 schedule_last0 0 {capture_row0_operation4}
vschedule_last1 schedule_last1 0 {capture_row1_operation4}

.control
save v(hold0) v(hold1) v(vref) v(col0) v(col1) v(comp_clk_in) v(sample_in) v(comp_en_in) v(row0_in) v(grst_in)
+ v(comp_clk) v(comp_en) v(col_dark)
+ v(vbn) v(vbc) v(vbn_far) v(vbc_far) i(vmonitor)
+ v(col_estimate) v(hold_calibration)
+ v(index0) v(index1) v(index2) v(index3) v(index4) v(index5) v(index6) v(index7)
+ v(upper0) v(upper1) v(upper2) v(upper3) v(busy)

* Schedule of the sequencer, in 50 ns ticks
let tick = 50n
let ts_ticks = @vschedule_ts[dc]
let conditional_ticks = @vschedule_conditional[dc]
let row_ticks = @vschedule_row[dc]
let reset_sample_ticks = @vschedule_reset[dc]
let vswing = 0.4
let strobe_level = @vvdda[dc] / 2
echo "ts_ticks = $&ts_ticks"
echo "conditional_ticks = $&conditional_ticks"
echo "row_ticks = $&row_ticks"
echo "reset_sample_ticks = $&reset_sample_ticks"
echo "vswing_v = $&vswing"

* Keep the default truncation tolerance
* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE
* device, which made the frame 1.7 times slower and moved the held samples by
* 0.3 mV, the same on every sample, in a 25 us comparison at typical.
set xtrtol=7

* Run the frame, pausing for Vref, the lights and the calibration
* The sequencer takes the start pulse at the clock edge 28.5 ns after it, its
* tick 0. Every light changes 10 ticks after row 0's second capture of the
* second frame. Each frame's reference is the reset level sampled 22 ticks
* into the next frame, and a soft reset level follows the light, so a change
* at any time lands in the drop of one frame. At that instant it lands in the
* second frame's alone, which the score judges on its indices only, and the
* first and third frames each see one light. The run ends 400 ns after row
* 1's last operation of the third frame.
let tick0 = 1.0285u
let change_at = tick0 + (@vschedule_last0[dc] + 2 * ts_ticks + 10) * tick
let end_at = tick0 + (@vschedule_last1[dc] + 8 * ts_ticks - @vschedule_capture[dc] + @vschedule_final[dc]) * tick + 400n
stop when time = 1n
stop when time = 1.3u
stop when time = 3.2u
stop when time = $&change_at
tran 20n $&end_at

* Lift the shunt after the operating point
* The PSP devices add no gmin, so Newton's method needs the shunt on every
* node to solve the operating point, where vbp then starts settled under the
* array's load. At 1 TOhm the shunt draws charge from every photodiode
* through the follower's inner gate node, so it goes to 1e30 Ohm at 1 ns.
option rshunt=1e30
resume

* Set Vref from the dark level
* The dark pixel's column is read 300 ns after its reset ends, as in the
* threshold bench, and long before the first row reset. The other columns
* sit at the same level.
meas tran dark_level find v(col_dark) at=1.3u
let vref_set = dark_level - vswing / 2
echo "dark_level_v = $&dark_level"
echo "vref_v = $&vref_set"
alter vvref dc = $&vref_set
alter vvrest dc = $&dark_level

* Check the start edge that the light changes count from
* grst leaves its flip-flop one tick after the edge that takes the start.
meas tran grst_rise when v(grst_in)=0.6 rise=1
let start_error = grst_rise - tick - tick0
echo "frame: grst rose at $&grst_rise s, $&start_error s after tick 1"
if abs(start_error) gt 15n
  echo "frame: the sequencer did not take the start pulse at the expected edge"
  quit 1
end
resume

* Estimate the saturation photocurrent and set the first frame's lights
* The rows of the first frame reset from 4.3 us on, so the lights are set
* before that. The estimate's pixel then rests without light.
let full_span = (4 * ts_ticks - row_ticks - reset_sample_ticks) * tick
meas tran estimate_early find v(col_estimate) at=1u
meas tran estimate_late find v(col_estimate) at=3u
let estimate_rate = (estimate_early - estimate_late) / 2u
let isat_estimate = @ipd_estimate[dc] * vswing / (estimate_rate * full_span)
let isat_estimate_pa = isat_estimate * 1e12
echo "isat_estimate_pa = $&isat_estimate_pa"
let current00 = 0.25 * isat_estimate
let current01 = 0.8 * isat_estimate
let current10 = 1.5 * isat_estimate
let current11 = 3 * isat_estimate
let current_calibration = 0.75 * isat_estimate
alter ipd00 dc = $&current00
alter ipd01 dc = $&current01
alter ipd10 dc = $&current10
alter ipd11 dc = $&current11
alter ipd_calibration dc = $&current_calibration
alter ipd_estimate dc = 0
resume

* Calibrate on the calibration column
* The rate comes from its two holds, so the hold step and the reset transient
* cancel, and the reset level is taken back to the end of the reset, one tick
* before the row falls, along that rate.
meas tran row_fall when v(row0_in)=0.6 fall=1
meas tran calibration_hold1 when v(sample_in)=0.6 fall=1
meas tran calibration_capture1 when v(comp_clk_in)=0.6 fall=1
meas tran calibration_hold2 when v(sample_in)=0.6 fall=3
meas tran calibration_capture2 when v(comp_clk_in)=0.6 fall=3
meas tran first find v(hold_calibration) at=calibration_capture1
meas tran second find v(hold_calibration) at=calibration_capture2
let rate = (first - second) / (calibration_hold2 - calibration_hold1)
let reset_level = first + rate * (calibration_hold1 - (row_fall - tick))
let isat = @ipd_calibration[dc] * vswing / (rate * full_span)
let isat_pa = isat * 1e12
let calibration_drop_mv = (reset_level - second) * 1000
echo "reset_level_v = $&reset_level"
echo "calibration_drop_mv = $&calibration_drop_mv"
echo "isat_pa = $&isat_pa"

* The first frame's lights in units of the calibrated saturation current
let light00 = current00 / isat
let light01 = current01 / isat
let light10 = current10 / isat
let light11 = current11 / isat
echo "light_00 = $&light00"
echo "light_01 = $&light01"
echo "light_10 = $&light10"
echo "light_11 = $&light11"

* Change every light for the third frame
* Dark pixels turn bright and bright ones dark, each in its own column.
let changed00 = 3 * isat
let changed01 = 1.5 * isat
let changed10 = 0.8 * isat
let changed11 = 0.25 * isat
alter ipd00 dc = $&changed00
alter ipd01 dc = $&changed01
alter ipd10 dc = $&changed10
alter ipd11 dc = $&changed11
echo "changed_light_00 = 3"
echo "changed_light_01 = 1.5"
echo "changed_light_10 = 0.8"
echo "changed_light_11 = 0.25"
resume

* Read the three frames
* Frame f's compares are pulses 8 f + 1 to 8 f + 8 of comp_clk, row 0 and
* row 1 in turn.
let conversion_shift = 0
foreach frame 0 1 2
  let first_clock = 1 + 8 * $frame
  let first_track = 8 + 10 * $frame
  let first_enable = 7 + 8 * $frame
  set prefix = ""
  if $frame eq 1
    set prefix = "transition_"
  end
  if $frame eq 2
    set prefix = "changed_"
  end

  * Check vref before the frame's first compare
  * It is read a tick before the comparators' enable, because the edges of
  * comp_en and comp_en_b already move it in the last 10 ns.
  meas tran enable_first when v(comp_en)=$&strobe_level rise=$&first_clock
  meas tran strobe_first when v(comp_clk)=$&strobe_level rise=$&first_clock
  let enable_lead = strobe_first - enable_first
  if (enable_lead lt 50n) or (enable_lead gt 150n)
    echo "frame: the first enable is not 50 to 150 ns before the first strobe"
    quit 1
  end
  let settle_at = enable_first - 50n
  meas tran vref_before find v(vref) at=settle_at
  let settle_mv = 1000 * (vref_before - vref_set)
  echo "{$prefix}vref_settle_mv = $&settle_mv"

  * Read the held samples at each capture
  let operation = 1
  while operation le 4
    let fall0 = first_clock + 2 * (operation - 1)
    let fall1 = fall0 + 1
    meas tran capture0 when v(comp_clk_in)=0.6 fall=$&fall0
    meas tran capture1 when v(comp_clk_in)=0.6 fall=$&fall1
    meas tran level00 find v(hold0) at=capture0
    meas tran level01 find v(hold1) at=capture0
    meas tran level10 find v(hold0) at=capture1
    meas tran level11 find v(hold1) at=capture1
    echo "{$prefix}sample_00_$&operation = $&level00"
    echo "{$prefix}sample_01_$&operation = $&level01"
    echo "{$prefix}sample_10_$&operation = $&level10"
    echo "{$prefix}sample_11_$&operation = $&level11"

    * Read vref at each row's strobe, where comp_clk reaches the comparators
    * A failed measure keeps its last value, so a strobe that is not found
    * 50 to 100 ns before its capture stops the run.
    meas tran strobe0 when v(comp_clk)=$&strobe_level rise=$&fall0
    meas tran strobe1 when v(comp_clk)=$&strobe_level rise=$&fall1
    let lead0 = capture0 - strobe0
    let lead1 = capture1 - strobe1
    if (lead0 lt 50n) or (lead0 gt 100n) or (lead1 lt 50n) or (lead1 gt 100n)
      echo "frame: the strobes of operation $&operation are not 50 to 100 ns before their captures"
      quit 1
    end
    meas tran vref0 find v(vref) at=strobe0
    meas tran vref1 find v(vref) at=strobe1
    echo "{$prefix}vref_0_$&operation = $&vref0"
    echo "{$prefix}vref_1_$&operation = $&vref1"
    let offset0 = 1000 * (vref0 - vref_set)
    let offset1 = 1000 * (vref1 - vref_set)
    echo "frame: strobes of operation $&operation at $&strobe0 s and $&strobe1 s, vref $&offset0 mV and $&offset1 mV from its set value"

    * Read the sink lines at both holds
    let held0 = capture0 - 150n
    let held1 = capture1 - 150n
    foreach held $&held0 $&held1
      meas tran vbn_held find v(vbn) at=$held
      meas tran vbc_held find v(vbc) at=$held
      meas tran vbn_far_held find v(vbn_far) at=$held
      meas tran vbc_far_held find v(vbc_far) at=$held
      meas tran monitor_held find i(vmonitor) at=$held
      let monitor_ua = -1e6 * monitor_held
      echo "frame: hold at $held s, vbn $&vbn_held V ($&vbn_far_held V far), vbc $&vbc_held V ($&vbc_far_held V far), far sink $&monitor_ua uA"
    end
    if operation eq 4
      let enable_fall = first_enable
      meas tran convert0 when v(comp_en_in)=0.6 fall=$&enable_fall
      let enable_fall = first_enable + 1
      meas tran convert1 when v(comp_en_in)=0.6 fall=$&enable_fall
      let convert_at0 = convert0 - 5n
      let convert_at1 = convert1 - 5n
      meas tran converted00 find v(hold0) at=convert_at0
      meas tran converted01 find v(hold1) at=convert_at0
      meas tran converted10 find v(hold0) at=convert_at1
      meas tran converted11 find v(hold1) at=convert_at1
      let shift = 1000 * max(max(abs(converted00 - level00), abs(converted01 - level01)), max(abs(converted10 - level10), abs(converted11 - level11)))
      let conversion_shift = max(conversion_shift, shift)
    end
    let operation = operation + 1
  end

  * Read the reset levels sampled in each row's fourth operation
  let track_fall0 = first_track
  let track_fall1 = first_track + 2
  meas tran track0 when v(sample_in)=0.6 fall=$&track_fall0
  meas tran track1 when v(sample_in)=0.6 fall=$&track_fall1
  let reset_at0 = track0 + 300n
  let reset_at1 = track1 + 300n
  meas tran reset00 find v(hold0) at=reset_at0
  meas tran reset01 find v(hold1) at=reset_at0
  meas tran reset10 find v(hold0) at=reset_at1
  meas tran reset11 find v(hold1) at=reset_at1
  echo "{$prefix}reset_00 = $&reset00"
  echo "{$prefix}reset_01 = $&reset01"
  echo "{$prefix}reset_10 = $&reset10"
  echo "{$prefix}reset_11 = $&reset11"

  * Read the recorded indices when the frame is over
  * The first two frames are read at the next frame's first strobe, where the
  * sequencer runs on, and the last when busy falls after it.
  let next_clock = first_clock + 8
  let last_clock = first_clock + 7
  if $frame lt 2
    meas tran done when v(comp_clk_in)=0.6 rise=$&next_clock
    meas tran last_capture when v(comp_clk_in)=0.6 fall=$&last_clock
  else
    meas tran done when v(busy)=0.6 fall=1
    let last_capture = 0
  end
  let done_at = done + 100n
  meas tran bit0 find v(index0) at=done_at
  meas tran bit1 find v(index1) at=done_at
  meas tran bit2 find v(index2) at=done_at
  meas tran bit3 find v(index3) at=done_at
  meas tran bit4 find v(index4) at=done_at
  meas tran bit5 find v(index5) at=done_at
  meas tran bit6 find v(index6) at=done_at
  meas tran bit7 find v(index7) at=done_at
  meas tran upper_bit0 find v(upper0) at=done_at
  meas tran upper_bit1 find v(upper1) at=done_at
  meas tran upper_bit2 find v(upper2) at=done_at
  meas tran upper_bit3 find v(upper3) at=done_at
  meas tran busy_end find v(busy) at=done_at
  let index00 = (bit1 gt 0.6) * 2 + (bit0 gt 0.6)
  let index01 = (bit3 gt 0.6) * 2 + (bit2 gt 0.6)
  let index10 = (bit5 gt 0.6) * 2 + (bit4 gt 0.6)
  let index11 = (bit7 gt 0.6) * 2 + (bit6 gt 0.6)
  let upper00 = upper_bit0 gt 0.6
  let upper01 = upper_bit1 gt 0.6
  let upper10 = upper_bit2 gt 0.6
  let upper11 = upper_bit3 gt 0.6
  let running = busy_end gt 0.6
  let complete = (running eq 0)
  if $frame lt 2
    let complete = running and (done_at gt last_capture)
  end
  echo "{$prefix}index_00 = $&index00"
  echo "{$prefix}index_01 = $&index01"
  echo "{$prefix}index_10 = $&index10"
  echo "{$prefix}index_11 = $&index11"
  echo "{$prefix}upper_00 = $&upper00"
  echo "{$prefix}upper_01 = $&upper01"
  echo "{$prefix}upper_10 = $&upper10"
  echo "{$prefix}upper_11 = $&upper11"
  echo "{$prefix}frame_complete = $&complete"
end

* Check that each held fourth sample survives its conversion
echo "conversion_shift_mv = $&conversion_shift"
.endc
.end
