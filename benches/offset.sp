gelcol comparator input offset through the sample and hold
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
.param rest_level={reset_level}
.param input=0
.param tick=50n
.param edge=2n

* The first run reads the reset level with the compare moved past its end,
* and the trials move the pixel reset past theirs, so that no run takes time
* steps on edges it does not measure.
.param pixel_delay=0
.param compare_delay=10u

* Start tick 0 before time zero, so the compare comes 20 ns into the run,
* on the settled operating point.
.param op0={20n-20*tick+compare_delay}

* Newton fails from the default start at every trial, and gmin stepping
* finds the point. The default limit of 100 iterations hands over to it 900
* iterations sooner than a limit of 1000. The bench integrates with gear,
* because the strobe of 639 comparators stopped the trapezoidal method on
* some samples with "Timestep too small", whatever the node reported (design
* note "Comparator benches stopped at the strobe"). KLU took 6% less time on
* a typical sample.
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
xsink pixel_col vbn vbc 0 gelcol_sink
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

* column at vref plus the trial input, other columns all at one level
vcolumn column_source 0 {vref_level+input}
xrcolumn column_source col 0 rppd w=0.5u l=39u $ follower output impedance, 20 kOhm
vvrest vrest 0 {rest_level}

* sequencer outputs for one compare at ticks 20, 21, 22 and 24
vsample sample_q 0 pwl(0 {vddl} {op0+21*tick} {vddl} {op0+21*tick+edge} 0)
venable enable_q 0 pwl(0 0 {op0+20*tick} 0 {op0+20*tick+edge} {vddl})
vclock clock_q 0 pwl(0 0 {op0+22*tick} 0 {op0+22*tick+edge} {vddl})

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

* column under test, one standard-cell load
xsample col hold sample sample_b vdda 0 gelcol_sample
xcomparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl 0 gelcol_comparator
xload decision_load decision vddl 0 sg13g2_inv_1

* rest of the array
* The other columns are one replica at the far end of the vref line. Four
* sections along the line made every sample about 1.7 times slower, and the
* threshold bench runs that case.
xwire vref_host vref 0 rppd w=2u l=8.6u $ 1.2 kOhm, 12.8 mm of 1 um Metal2
xarray col 0 0 0 0 0 0 sample sample_b comp_en comp_en_b comp_clk 0 0 vref vbp vrest vdda_rest vddl 0
+ gelcol_array

* Start the global lines at the levels their drivers give before the compare.
* From these levels gmin stepping needs about a quarter of its iterations.
.ic v(sample)={vdd} v(sample_b)=0 v(comp_en)=0 v(comp_en_b)={vdd} v(comp_clk)=0
.ic v(sample_shifted)={vdd} v(sample_shifted_b)=0 v(enable_shifted)=0 v(enable_shifted_b)={vdd}
.ic v(clock_shifted)=0 v(clock_shifted_b)={vdd}

* Hold both decision latches high through the operating point. A free latch
* settles either way, depending on how the operating point is found, and
* the held state of the column under test moves its offset by about 0.5 mV.
.ic v(xcomparator.below)={vdd} v(xcomparator.below_b)=0
.ic v(xarray.xcomparator_rest.below)={vdd} v(xarray.xcomparator_rest.below_b)=0

.control
save v(decision) v(pixel_col)
let half = @vvddl[dc]/2
let capture = 220n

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

* trials without the pixel reset
alterparam compare_delay = 0
alterparam pixel_delay = 10u

* Bisect the column level at which the decision flips. The other columns sit
* dark while the column is below vref and at the bottom of the swing while
* it is above, on the far side of vref each time. Each trial is a fresh run
* from the operating point, so the mismatch sample stays while the previous
* decision is forgotten, and results are carried over in shell variables
* because every run opens a new plot. Eight trials over 25.6 mV leave
* 0.1 mV. A search that ends at an edge of the bracket goes on over the
* next 51.2 mV outside it, so that a sample far out reads its own offset
* and weighs in the three-sigma figure as it should.
let low = -0.0128
let high = 0.0128
let step = 0
let trials = 8
let extended = 0
while step lt trials
  let middle = (low+high)/2
  let rest = reset_level
  if middle gt 0
    let rest = reset_level - 0.4
  end
  alterparam input = $&middle
  alterparam rest_level = $&rest
  reset
  tran 1n $&capture 0 5n

  * Stop the search on a transient that ended early, because its last
  * decision would be read as this trial's.
  let reached = time[length(time)-1]
  if reached lt capture - 1n
    echo "offset: transient stopped at $&reached s, before the capture"
    quit 1
  end
  meas tran result find v(decision) at=$&capture
  set middle_result = "$&result"
  setplot const
  destroy all
  if $middle_result gt half
    let low = middle
  else
    let high = middle
  end
  let step = step+1
  echo "offset: step $&step, flip between $&low and $&high V"
  if (step eq trials) and (extended eq 0)
    if low gt 0.01265
      let high = low + 0.0512
      let trials = trials + 9
      let extended = 1
      echo "offset: flip above the bracket, searching up to $&high V"
    end
    if high lt -0.01265
      let low = high - 0.0512
      let trials = trials + 9
      let extended = 1
      echo "offset: flip below the bracket, searching down to $&low V"
    end
  end
end
let offset_mv = (low+high)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
