gelcol frame on the two-by-two slice
.include $ROOT/cells/gelcol_slice.spice
.include $ROOT/cells/gelcol_column.spice
.include $ROOT/benches/array.sp
.include $ROOT/benches/photodiode.sp

* Frame parameters
.param vswing=0.4
.param ical=0.25n
.param vref_cal=0
.param vrest_level=1.4

* Supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda_rest vdda_rest 0 {vdd}

* Host reference, bias enable, threshold and the other columns' level
iiref vdda iref dc 1u
vbias_en bias_enable 0 dc {vddl}
xbuf_bias bias_en_in bias_enable vddl 0 sg13g2_buf_2
vvref vref_source 0 dc {vref_cal}
xrvref vref_source vref 0 rppd w=1u l=5.6u $ host source impedance, 1.5 kOhm
vvrest vrest 0 dc {vrest_level}

* Photodiodes and photocurrents
xpd00 pd00 0 gelcol_photodiode
xpd01 pd01 0 gelcol_photodiode
xpd10 pd10 0 gelcol_photodiode
xpd11 pd11 0 gelcol_photodiode
ipd00 pd00 0 dc {ical}
ipd01 pd01 0 dc {ical}
ipd10 pd10 0 dc {ical}
ipd11 pd11 0 dc {ical}

* Sequencer clock, reset and the two frame starts
* The 20 MHz clock stays digital because it only reaches the co-simulated logic,
* and analog edges every 25 ns would set the time step of the whole frame.
vclock clock_control 0 dc 1
aclock clock_control clk_d clock
.model clock d_osc cntl_array=[0 2] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p
vrst rst_n 0 pwl(0 0 200n 0 201n {vddl})
vstart start 0 pwl(0 0 1u 0 1.001u {vddl} 1.1u {vddl} 1.101u 0 56u 0 56.001u {vddl} 56.1u {vddl} 56.101u 0)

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
+ creset0 creset1 iref vref vbp vdda vddl 0 gelcol_slice
xarray col0 col1 row0 row1 rdrain0 rdrain1 grst sample sample_b comp_en comp_en_b comp_clk
+ creset0 creset1 vref vbp vrest vdda_rest vddl 0 gelcol_array

.option method=gear reltol=1e-4 rshunt=1e12
* The shunt is there because the PSP devices add no gmin, so nodes between two
* off transistors leave the operating point singular. 1 TOhm takes at most
* 1.5 pA from a photodiode, under 1% of the saturation photocurrent.

.control
save v(hold0) v(hold1) v(vref) v(col0) v(col1) v(comp_clk_in) v(sample_in) v(comp_en_in)
+ v(index0) v(index1) v(index2) v(index3) v(index4) v(index5) v(index6) v(index7)
+ v(upper0) v(upper1) v(upper2) v(upper3) v(busy)

* Schedule of the sequencer, in 50 ns ticks
let tick = 50n
let ts_ticks = 200
let conditional_ticks = 22
let row_ticks = 41
let reset_sample_ticks = 22
let vswing = 0.4
echo "ts_ticks = $&ts_ticks"
echo "conditional_ticks = $&conditional_ticks"
echo "row_ticks = $&row_ticks"
echo "reset_sample_ticks = $&reset_sample_ticks"
echo "vswing_v = $&vswing"

* Run the calibration frame with no conditional reset
stop when time = 55u
tran 20n 111u

* Measure reset level and saturation photocurrent
meas tran capture_cal0 when v(comp_clk_in)=0.6 fall=7
meas tran capture_cal1 when v(comp_clk_in)=0.6 fall=8
meas tran track_cal0 when v(sample_in)=0.6 fall=8
meas tran track_cal1 when v(sample_in)=0.6 fall=10
let reset_at0 = track_cal0 + 300n
let reset_at1 = track_cal1 + 300n
meas tran final_cal00 find v(hold0) at=capture_cal0
meas tran final_cal01 find v(hold1) at=capture_cal0
meas tran final_cal10 find v(hold0) at=capture_cal1
meas tran final_cal11 find v(hold1) at=capture_cal1
meas tran reset_cal00 find v(hold0) at=reset_at0
meas tran reset_cal01 find v(hold1) at=reset_at0
meas tran reset_cal10 find v(hold0) at=reset_at1
meas tran reset_cal11 find v(hold1) at=reset_at1
let reset_held = (reset_cal00 + reset_cal01 + reset_cal10 + reset_cal11) / 4
let drop_cal = (reset_cal00 - final_cal00 + reset_cal01 - final_cal01 + reset_cal10 - final_cal10 + reset_cal11 - final_cal11) / 4

* Take the reset level back to the end of the reset
* The reset level is held reset_sample_ticks after the reset ends, so it has
* already lost that much integration at the calibration light.
let reset_level = reset_held + drop_cal * reset_sample_ticks / (4 * ts_ticks - row_ticks - reset_sample_ticks)
let isat = @ipd00[dc] * vswing / drop_cal
let vref_set = reset_level - vswing / 2
let isat_pa = isat * 1e12
echo "reset_level_v = $&reset_level"
echo "calibration_drop_v = $&drop_cal"
echo "isat_pa = $&isat_pa"
echo "vref_v = $&vref_set"

* Set the threshold and the four photocurrents
let current00 = 0.25 * isat
let current01 = 0.8 * isat
let current10 = 1.5 * isat
let current11 = 3 * isat
alter ipd00 dc = $&current00
alter ipd01 dc = $&current01
alter ipd10 dc = $&current10
alter ipd11 dc = $&current11
alter vvref dc = $&vref_set
echo "light_00 = 0.25"
echo "light_01 = 0.8"
echo "light_10 = 1.5"
echo "light_11 = 3"
resume

* Find the captures of the measured frame
meas tran capture_0_1 when v(comp_clk_in)=0.6 fall=9
meas tran capture_1_1 when v(comp_clk_in)=0.6 fall=10
meas tran capture_0_2 when v(comp_clk_in)=0.6 fall=11
meas tran capture_1_2 when v(comp_clk_in)=0.6 fall=12
meas tran capture_0_3 when v(comp_clk_in)=0.6 fall=13
meas tran capture_1_3 when v(comp_clk_in)=0.6 fall=14
meas tran capture_0_4 when v(comp_clk_in)=0.6 fall=15
meas tran capture_1_4 when v(comp_clk_in)=0.6 fall=16

* Read the held samples at each capture
meas tran sample_00_1 find v(hold0) at=capture_0_1
meas tran sample_01_1 find v(hold1) at=capture_0_1
meas tran sample_00_2 find v(hold0) at=capture_0_2
meas tran sample_01_2 find v(hold1) at=capture_0_2
meas tran sample_00_3 find v(hold0) at=capture_0_3
meas tran sample_01_3 find v(hold1) at=capture_0_3
meas tran sample_00_4 find v(hold0) at=capture_0_4
meas tran sample_01_4 find v(hold1) at=capture_0_4
meas tran sample_10_1 find v(hold0) at=capture_1_1
meas tran sample_11_1 find v(hold1) at=capture_1_1
meas tran sample_10_2 find v(hold0) at=capture_1_2
meas tran sample_11_2 find v(hold1) at=capture_1_2
meas tran sample_10_3 find v(hold0) at=capture_1_3
meas tran sample_11_3 find v(hold1) at=capture_1_3
meas tran sample_10_4 find v(hold0) at=capture_1_4
meas tran sample_11_4 find v(hold1) at=capture_1_4

* Read the reset levels of the next frame
meas tran track_0 when v(sample_in)=0.6 fall=18
meas tran track_1 when v(sample_in)=0.6 fall=20
let reset_at0 = track_0 + 300n
let reset_at1 = track_1 + 300n
meas tran reset_00 find v(hold0) at=reset_at0
meas tran reset_01 find v(hold1) at=reset_at0
meas tran reset_10 find v(hold0) at=reset_at1
meas tran reset_11 find v(hold1) at=reset_at1

* Check that the held level survives its conversion
meas tran convert_0 when v(comp_en_in)=0.6 fall=15
meas tran convert_1 when v(comp_en_in)=0.6 fall=16
let convert_at0 = convert_0 - 5n
let convert_at1 = convert_1 - 5n
meas tran converted_00 find v(hold0) at=convert_at0
let shift_00 = 1000 * abs(converted_00 - sample_00_4)
meas tran converted_01 find v(hold1) at=convert_at0
let shift_01 = 1000 * abs(converted_01 - sample_01_4)
meas tran converted_10 find v(hold0) at=convert_at1
let shift_10 = 1000 * abs(converted_10 - sample_10_4)
meas tran converted_11 find v(hold1) at=convert_at1
let shift_11 = 1000 * abs(converted_11 - sample_11_4)
let conversion_shift = max(max(shift_00, shift_01), max(shift_10, shift_11))
echo "conversion_shift_mv = $&conversion_shift"

* Read the recorded indices when the frame is over
let done_at = 110u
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
let index_00 = (bit1 gt 0.6) * 2 + (bit0 gt 0.6)
let upper_00 = upper_bit0 gt 0.6
let index_01 = (bit3 gt 0.6) * 2 + (bit2 gt 0.6)
let upper_01 = upper_bit1 gt 0.6
let index_10 = (bit5 gt 0.6) * 2 + (bit4 gt 0.6)
let upper_10 = upper_bit2 gt 0.6
let index_11 = (bit7 gt 0.6) * 2 + (bit6 gt 0.6)
let upper_11 = upper_bit3 gt 0.6
let running = busy_end gt 0.6
echo "busy_at_end = $&running"

* Report each pixel
echo "sample_00_1 = $&sample_00_1"
echo "sample_00_2 = $&sample_00_2"
echo "sample_00_3 = $&sample_00_3"
echo "sample_00_4 = $&sample_00_4"
echo "reset_00 = $&reset_00"
echo "index_00 = $&index_00"
echo "upper_00 = $&upper_00"
echo "sample_01_1 = $&sample_01_1"
echo "sample_01_2 = $&sample_01_2"
echo "sample_01_3 = $&sample_01_3"
echo "sample_01_4 = $&sample_01_4"
echo "reset_01 = $&reset_01"
echo "index_01 = $&index_01"
echo "upper_01 = $&upper_01"
echo "sample_10_1 = $&sample_10_1"
echo "sample_10_2 = $&sample_10_2"
echo "sample_10_3 = $&sample_10_3"
echo "sample_10_4 = $&sample_10_4"
echo "reset_10 = $&reset_10"
echo "index_10 = $&index_10"
echo "upper_10 = $&upper_10"
echo "sample_11_1 = $&sample_11_1"
echo "sample_11_2 = $&sample_11_2"
echo "sample_11_3 = $&sample_11_3"
echo "sample_11_4 = $&sample_11_4"
echo "reset_11 = $&reset_11"
echo "index_11 = $&index_11"
echo "upper_11 = $&upper_11"
.endc
.end
