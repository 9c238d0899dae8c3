gelcol comparator input offset through the sample and hold
.include $ROOT/cells/gelcol_sample.spice
.include $ROOT/cells/gelcol_comparator.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/benches/array.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param mc_mm_switch=1

* Put vref half a swing below the column reset level of each corner, from
* 0.6 V at 2.97 V to 1.8 V at 3.63 V. The other columns sit at vref.
.param vref_level={0.6+(vdd-2.97)*1.2/0.66}
.param input=0
.param tick=50n
.param start=200n
.param edge=2n

* Allow more operating-point iterations, because the first Newton solve of
* the 638-column replica is slow to converge.
.option method=gear reltol=1e-4 itl1=1000

* supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvdda_rest vdda_rest 0 {vdd}

* bias, enabled throughout
iiref vdda iref dc 1u
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias

* column at vref plus the trial input
vcolumn column_source 0 {vref_level+input}
xrcolumn column_source col 0 rppd w=0.5u l=39u $ follower output impedance, 20 kOhm

* host reference and the other columns
vvref vref_source 0 {vref_level}
xrvref vref_source vref 0 rppd w=1u l=5.6u $ host source impedance, 1.5 kOhm
vvrest vrest 0 {vref_level}

* one compare at ticks 20, 21, 22 and 24 after the start
vsample sample 0 pwl(0 {vdd} {start+21*tick} {vdd} {start+21*tick+edge} 0)
vsample_b sample_b 0 pwl(0 0 {start+21*tick} 0 {start+21*tick+edge} {vdd})
venable comp_en 0 pwl(0 0 {start+20*tick} 0 {start+20*tick+edge} {vdd})
venable_b comp_en_b 0 pwl(0 {vdd} {start+20*tick} {vdd} {start+20*tick+edge} 0)
vclock comp_clk 0 pwl(0 0 {start+22*tick} 0 {start+22*tick+edge} {vdd})

* column under test and one standard-cell load
xsample col hold sample sample_b vdda 0 gelcol_sample
xcomparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl 0 gelcol_comparator
xload decision_load decision vddl 0 sg13g2_inv_1

* rest of the array, unused lines grounded
xarray col 0 0 0 0 0 0 sample sample_b comp_en comp_en_b comp_clk 0 0 vref vbp vrest vdda_rest vddl 0
+ gelcol_array

.control
save v(decision)
let half = @vvddl[dc]/2
let capture = 200n+24*50n
let low = -0.03
let high = 0.03

* Each trial is a fresh run from the operating point, so the mismatch sample
* stays while the previous decision is forgotten. Results are carried over
* in shell variables because every run opens a new plot.

* check that both ends of the search decide as expected
alterparam input = $&low
reset
tran 0.5n $&capture
meas tran result find v(decision) at=$&capture
set low_result = $&result
setplot const
destroy all
alterparam input = $&high
reset
tran 0.5n $&capture
meas tran result find v(decision) at=$&capture
set high_result = $&result
setplot const
destroy all
echo "search ends: decision $low_result V at -30 mV, $high_result V at +30 mV"

* bisect the column level at which the decision flips
let offset_mv = 1000
if ($low_result gt half) and ($high_result lt half)
  let step = 0
  while step lt 11
    let middle = (low+high)/2
    alterparam input = $&middle
    reset
    tran 0.5n $&capture
    meas tran result find v(decision) at=$&capture
    set middle_result = $&result
    setplot const
    destroy all
    if $middle_result gt half
      let low = middle
    else
      let high = middle
    end
    let step = step+1
    echo "step $&step: flip between $&low and $&high V"
  end
  let offset_mv = (low+high)/2*1000
else
  echo "search ends do not bracket the flip, offset left at 1000 mV"
end
echo "offset_mv = $&offset_mv"
.endc
.end
