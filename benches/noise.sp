gelcol column noise estimate
.include $ROOT/cells/gelcol_pixel.spice
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/cells/gelcol_sample.spice

* supplies and bias
vdda vdda 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
iref vdda iref 1u
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias

* measured pixel, photodiode held from a source
* Hold pd through a kit resistor into 10 pF, so that the pixel reset noise,
* which the noise figure excludes, stays out of the measurement.
vpd pd_src 0 dc 2 ac 1
xrpd pd_src pd 0 rppd w=0.5u l=10u $ about 5 kOhm, 20 squares: its noise on the 10 pF is that capacitor's kT/C, 20 uV rms
cpd pd 0 10p
xpixel pd col vdda 0 0 0 vdda 0 gelcol_pixel
* The follower's current is read in the sink's branch, because the drawn
* pixel is simulated from its extraction, where the devices are renumbered.
vfollower col sink_top dc 0
xsink sink_top vbn vbc 0 gelcol_sink
ccol col 0 2.2p
xsample col hold vdda 0 vdda 0 gelcol_sample

* replica pixel for the reset level
vrow row 0 {vdd}
* Hold creset high from the start so the replica photodiode is never left
* floating in the operating point, which fails to converge at the fast corner.
vcreset creset_src 0 pwl(0 {vdd} 1000n {vdd} 1003n 0)
rcreset creset_src creset 1k
vrdrain rdrain_src 0 pwl(0 {vdd} 100n {vdd} 103n 0 200n 0 203n {vdd})
rrdrain rdrain_src rdrain 1k
xreplica pd_replica col_replica row creset 0 rdrain vdda 0 gelcol_pixel
xsink_replica col_replica vbn vbc 0 gelcol_sink
ccol_replica col_replica 0 2.2p

.control
* find the soft-reset level on the replica
tran 2n 1.2u
meas tran reset_level find v(pd_replica) at=1.15u
if (reset_level < 1) or (reset_level > 4)
  echo "noise: replica reset failed, photodiode at $&reset_level V"
  quit 1
end
echo "noise: replica reset level $&reset_level V"
set reset_text = "$&reset_level"

* hold the measured photodiode there
alter vpd dc = $&reset_level
op
let pd_level = v(pd)
let follower_ua = 1e6 * abs(i(vfollower))
echo "noise: column at $&v(col) V, hold at $&v(hold) V"
if (abs(pd_level - $reset_text) > 0.01) or (follower_ua < 1) or (follower_ua > 4)
  echo "noise: pixel not at its operating point"
  quit 1
end
set pd_level_text = "$&pd_level"
set follower_text = "$&follower_ua"

* integrate the column noise
noise v(hold) vpd dec 20 10 1g
setplot noise2
let noise_circuit_uv = 1e6 * onoise_total
let kelvin = $temp + 273.15
* Add kT/C of the nominal hold capacitor
* The .noise run has the sampler closed, so its total already holds the
* noise within the tracking bandwidth, and adding the sampled kT/C on top
* counts part of it twice. The estimate is high by that part, and the drawn
* capacitor's own value is not read from the extraction.
let noise_ktc_uv = 1e6 * sqrt(1.380649e-23 * kelvin / 500f)
let noise_uv = sqrt(noise_circuit_uv^2 + noise_ktc_uv^2)
echo "noise: this is an estimate from .noise with the sampler closed plus kT/C of the nominal 500 fF hold capacitor, which counts part of the tracking noise twice"
echo "noise_uv = $&noise_uv"
echo "noise_circuit_uv = $&noise_circuit_uv"
echo "noise_ktc_uv = $&noise_ktc_uv"
echo "pd_level_v = $pd_level_text"
echo "follower_ua = $follower_text"
.endc
.end
