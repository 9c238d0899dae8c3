gelcol column linearity
.include $ROOT/cells/gelcol_pixel.spice
.include $ROOT/cells/gelcol_sink.spice
.include $ROOT/cells/gelcol_bias.spice
.include $ROOT/benches/photodiode.sp
.option method=gear reltol=1e-4

* supplies and bias
vdda vdda 0 {vdd}
vbias_en bias_en 0 {vdd}
vbias_en_b bias_en_b 0 0
iref vdda iref 1u
xbias iref bias_en bias_en_b vbn vbc vbp vdda 0 gelcol_bias

* pixel, photodiode, sink and column load
xpixel pd col row creset grst rdrain vdda 0 gelcol_pixel
xphotodiode pd 0 gelcol_photodiode
xsink col vbn vbc 0 gelcol_sink
ccol col 0 2.2p

* row reset with the rdrain flush
vrow row_src 0 pwl(0 0 100n 0 103n {vdd})
rrow row_src row 1k
crow row 0 3.5p
vcreset creset_src 0 pwl(0 0 200n 0 203n {vdd} 1100n {vdd} 1103n 0)
rcreset creset_src creset 1k
ccreset creset 0 1p
vrdrain rdrain_src 0 pwl(0 {vdd} 200n {vdd} 203n 0 300n 0 303n {vdd})
rrdrain rdrain_src rdrain 1k
vgrst grst 0 0

* photocurrent that takes the column down into the sink within the run
iphoto pd 0 1n

.control
tran 5n 40u
linearize v(pd) v(col)
let x = v(pd)
let y = v(col)

* dark level after reset
* Take the dark level 1 us after creset falls, because the column needs that
* long to settle from the charge that M5 injects when it turns off.
meas tran dark_col find v(col) at=2.1u
meas tran dark_pd find v(pd) at=2.1u
if (dark_col < 0.3) or (dark_pd < 1)
  echo "linearity: reset failed, dark column $&dark_col V"
  quit 1
end
let after = time ge 2.1u
echo "linearity: dark column $&dark_col V, photodiode $&dark_pd V"

* least-squares error over a swing below the dark level
let lowest = vecmin(after * y + (1 - after) * 10)
let best = 0
let failed = 0
let swing = 0.1
let error_04 = -1
let error_048 = -1
while swing < dark_col
  let use = after * (y ge (dark_col - swing))
  let n = mean(use)
  let mx = mean(use * x) / n
  let my = mean(use * y) / n
  let sxy = mean(use * (x - mx) * (y - my))
  let sxx = mean(use * (x - mx) * (x - mx))
  let slope = sxy / sxx
  let error = vecmax(use * abs(y - my - slope * (x - mx)))
  let covered = lowest le (dark_col - swing)
  if (covered > 0.5) and (error le 0.01 * swing) and (failed < 0.5)
    let best = swing
  else
    let failed = 1
  end
  if abs(swing - 0.4) < 1e-6
    let error_04 = 100 * error / swing
    let gain_04 = slope
  end
  if abs(swing - 0.48) < 1e-6
    let error_048 = 100 * error / swing
  end
  let swing = swing + 0.005
end

if (error_04 < 0) or (error_048 < 0) or (lowest > dark_col - 0.48)
  echo "linearity: column did not cover 0.48 V, lowest $&lowest V"
  quit 1
end
echo "linearity: follower gain over 0.4 V $&gain_04"
echo "swing_v = $&best"
echo "error_pct = $&error_04"
echo "range_048_pct = $&error_048"
.endc
.end
