# Comparator benches stopped at the strobe

## Seen

After the line drivers were redrawn in few fingers (design note "Line drivers in few fingers"), copies of the offset and threshold decks at typical with mismatch stopped with "Timestep too small ... trouble with node iref". The offset bench stopped on samples 1, 2 and 3 of the first four, each at about 126.7 ns of its first trial, as `comp_clk` reached the comparators. The threshold bench stopped on sample 1 of six, at 225.8 ns, after the first capture. Both benches then ran the trapezoidal method with `xmu=0.45` and a truncation tolerance of 50.

## Cause

Not a fault of the bias. Forcing `iref` from a voltage source moved the failure to `vbp`, and an ideal 0.6 pF in place of the MIM on `iref`, or no capacitor there, stopped as often. The same decks ran through every failing sample with gear, with the charge tolerance at 1e-15 instead of 1e-14, or with a truncation tolerance of 30 or 20. Each of these holds the step tighter, or damps it, where the strobe of 639 comparators moves the small nodes of the bias and the latches, so the likely cause is the step that a truncation tolerance of 50, seven times the default, lets the trapezoidal method take there, with ringing that Newton then cannot follow at any step. Lower damping alone (`xmu=0.3`), a capacitive shunt of 0.1 fF on every node, a larger `itl4` or other values of `rshunt` did not help on every sample.

With the old drivers the 90 samples of each bench had all run, but only because those draws missed it: the draws change with the number of devices in the netlists.

## Fix

Both benches integrate with gear, as the decision bench already did. On the same sample at the same load (eight runs at once), the tolerances and methods compare as follows.

| Setting | Offset, sample 4 | Threshold, sample 2 |
|---|---|---|
| trap, trtol 50 | 41.9 s, -1.45 mV | 76.1 s, 123.11 ns, vref 1.534 mV |
| trap, trtol 30 | 50.2 s, -1.35 mV | 83.8 s, 123.21 ns, vref 1.532 mV |
| trap, trtol 20 | 55.8 s, -1.35 mV | 89.0 s, 123.44 ns, vref 1.512 mV |
| gear, trtol left at 50 | 54.6 s, -1.35 mV | 93.1 s, 123.46 ns, vref 1.543 mV |

A truncation tolerance of 30 ran the failing samples above through and was tried first, but in a whole sign-off run at that tolerance typical offset sample 30 stopped at 125.5 ns with "Timestep too small ... trouble with xphotodiode:photodiode_area", the idle pixel's junction this time. Gear at the default tolerance of 7 and the trapezoidal method at 20 both ran that sample to the same -5.65 mV. Gear does not ring at all, so both benches take it, at the default tolerance.

The gear rows of the table kept the tolerance of 50 of the decks they were copied from, which was seen only after the whole run of 0ca5e1c. That run, at the default tolerance of 7, took 179 s a threshold sample and 92 s an offset sample, against 96 s and 52 s with the trapezoidal method at 50 in the run of 6069c8a. Gear at 50 ran every failing sample above, with the offsets of gear at 7 on typical samples 1 to 4. A sign-off of the offset bench at gear and 50 (`signoff sim signoff/gelcol.toml offset --samples 30` on a scratch copy of 2c28620) then stopped typical sample 5 at 125.4 ns with "Timestep too small ... node iref", and read sample 9 0.1 mV from gear at 7 among the 15 that finished before it was stopped. The loose tolerance is what the strobe cannot take, whatever the method, so both benches stay at gear's default tolerance.

## Check

With gear at a tolerance of 50, offset samples 1 to 4 and threshold samples 1 and 2 at typical ran through with the figures of the table. With gear at 7, typical offset sample 30 read -5.65 mV, and the whole run of 0ca5e1c ran all 90 samples of each bench at every corner (offset at most -11.46 mV at fast, no wrong decision).
