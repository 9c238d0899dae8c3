gelcol reset level and lag
.include $ROOT/cells/gelcol_pixel.spice
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/benches/photodiode.sp
.option method=gear reltol=1e-4
.param tick=50n edge=3n

* supplies and bias
vdda vdda 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
iref vdda iref 1u
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias

* pixel, sink and array loads
xpixel pd col row creset grst rdrain vdda 0 gelcol_pixel
xphotodiode pd 0 gelcol_photodiode
xsink col vbn vbc 0 gelcol_sink
ccol col 0 2.2p

* power-up flush
vgrst grst_src 0 pwl(0 {vdd} {4*tick} {vdd} {4*tick+edge} 0)
rgrst grst_src grst 1k
cgrst grst 0 3.5p

* row line
* Resets start at ticks 54, 172, 290, 408 and 526, each 100 ticks after the
* previous one ends, so every start level has leaked for the same time.
* The row resets (54, 172, 408) are read 40 ticks after they start. The
* conditional resets (290, 526) release the row as in a compare operation
* and select it again, to be read at the same delay.
vrow row_src 0 pwl(0 0
+ {10*tick} 0 {10*tick+edge} {vdd} {114*tick} {vdd} {114*tick+edge} 0
+ {128*tick} 0 {128*tick+edge} {vdd} {232*tick} {vdd} {232*tick+edge} 0
+ {265*tick} 0 {265*tick+edge} {vdd} {309*tick} {vdd} {309*tick+edge} 0
+ {315*tick} 0 {315*tick+edge} {vdd} {335*tick} {vdd} {335*tick+edge} 0
+ {364*tick} 0 {364*tick+edge} {vdd} {468*tick} {vdd} {468*tick+edge} 0
+ {501*tick} 0 {501*tick+edge} {vdd} {545*tick} {vdd} {545*tick+edge} 0
+ {551*tick} 0 {551*tick+edge} {vdd} {571*tick} {vdd} {571*tick+edge} 0)
rrow row_src row 1k
crow row 0 3.5p

* creset column line, 18 ticks per reset
vcreset creset_src 0 pwl(0 0
+ {54*tick} 0 {54*tick+edge} {vdd} {72*tick} {vdd} {72*tick+edge} 0
+ {172*tick} 0 {172*tick+edge} {vdd} {190*tick} {vdd} {190*tick+edge} 0
+ {290*tick} 0 {290*tick+edge} {vdd} {308*tick} {vdd} {308*tick+edge} 0
+ {408*tick} 0 {408*tick+edge} {vdd} {426*tick} {vdd} {426*tick+edge} 0
+ {526*tick} 0 {526*tick+edge} {vdd} {544*tick} {vdd} {544*tick+edge} 0)
rcreset creset_src creset 1k
ccreset creset 0 1p

* rdrain line, low for the first two ticks of each reset
vrdrain rdrain_src 0 pwl(0 {vdd}
+ {54*tick} {vdd} {54*tick+edge} 0 {56*tick} 0 {56*tick+edge} {vdd}
+ {172*tick} {vdd} {172*tick+edge} 0 {174*tick} 0 {174*tick+edge} {vdd}
+ {290*tick} {vdd} {290*tick+edge} 0 {292*tick} 0 {292*tick+edge} {vdd}
+ {408*tick} {vdd} {408*tick+edge} 0 {410*tick} 0 {410*tick+edge} {vdd}
+ {526*tick} {vdd} {526*tick+edge} 0 {528*tick} 0 {528*tick+edge} {vdd})
rrdrain rdrain_src rdrain 1k
crdrain rdrain 0 3.5p

* light pulses that take the photodiode 0.5 to 0.7 V below dark before ticks 408 and 526
* The drawn pixel adds about 3.5 fF of wiring to the photodiode, so the same
* 13 nA sets about 0.55 V on the extraction and about 0.66 V on the schematic.
iphoto pd 0 pwl(0 0
+ {340*tick} 0 {340*tick+edge} 13n {360*tick} 13n {360*tick+edge} 0
+ {470*tick} 0 {470*tick+edge} 13n {490*tick} 13n {490*tick+edge} 0)

.control
tran 1n 29u

* start levels just before each reset
meas tran start_dark find v(pd) at=8.59u
meas tran start_dark_cond find v(pd) at=14.49u
meas tran start_bright find v(pd) at=20.39u
meas tran start_bright_cond find v(pd) at=26.29u

* column 22 ticks after each reset ends
meas tran row_dark find v(col) at=10.6u
meas tran cond_dark find v(col) at=16.5u
meas tran row_bright find v(col) at=22.4u
meas tran cond_bright find v(col) at=28.3u

let step_row = start_dark - start_bright
let step_cond = start_dark_cond - start_bright_cond
echo "reset: start levels $&start_dark and $&start_bright V (row), $&start_dark_cond and $&start_bright_cond V (conditional)"
echo "reset: column after reset $&row_dark and $&row_bright V (row), $&cond_dark and $&cond_bright V (conditional)"
if (step_row < 0.5) or (step_row > 0.7) or (step_cond < 0.5) or (step_cond > 0.7)
  echo "reset: light pulse did not set a 0.5 V step, $&step_row and $&step_cond V"
  quit 1
end
if (row_dark < 0.3) or (cond_dark < 0.3)
  echo "reset: column not at a reset level"
  quit 1
end

* Print the size of the difference so a one-sided limit catches either sign.
let row_minus_conditional = 1000 * (row_dark - cond_dark)
let row_vs_conditional_mv = abs(row_minus_conditional)
echo "reset: row reset minus conditional reset $&row_minus_conditional mV"
let lag_row = 1000 * abs(row_bright - row_dark)
let lag_cond = 1000 * abs(cond_bright - cond_dark)
let lag_mv = lag_row
if lag_cond > lag_row
  let lag_mv = lag_cond
end
echo "reset_level_v = $&row_dark"
echo "row_vs_conditional_mv = $&row_vs_conditional_mv"
echo "lag_mv = $&lag_mv"
.endc
.end
