# Comparator offset with the drawn comparator

## Seen

The project's offset bench was run on the drawn sampler and comparator through a scratch copy of `signoff/gelcol.toml` under `build/` that gives each drawn leaf its `layout` key. At the typical corner with 30 fixed-seed samples (`signoff sim build/scratch/drawn.toml offset --corner typical --samples 30 -j 1`), 2 of the 30 samples printed 1000 mV, because both ends of the search decided the same way. The row then read 827.5 mV. The same command with `--schematic` met the row at -7.54 to 9.47 mV.

In those two samples the DC operating point failed (gmin and source stepping both gave up) and the transient operating point left `vbp` at 3.07 V instead of about 2.39 V, so the preamp had almost no tail current. The operating point failed in 14 of the 30 samples on the extracted leaves and in none on the schematics.

With `rshunt=1e12` added to a scratch copy of the bench, as the frame bench already has, every sample converged. The row then read -11.34 to 7.37 mV (mean -1.99 mV, sigma 3.12 mV), against a mean of 0.97 mV and a sigma of 2.83 mV on the schematics.

| Netlist | Bench | Failed operating points | Mean (mV) | Sigma (mV) | Mean minus and plus 3 sigma (mV) |
|---|---|---|---|---|---|
| schematic | as committed | 0 of 30 | 0.97 | 2.83 | -7.54, 9.47 |
| drawn leaves | as committed | 14 of 30 | -1.80 (28 samples) | 3.12 | not met, 2 samples at 1000 |
| drawn leaves | with `rshunt=1e12` | 0 of 30 | -1.99 | 3.12 | -11.34, 7.37 |

## Cause

Why the extracted leaves fail the operating point so much more often is not found yet. The shunt removes the failures, as it does in the frame bench, where the PSP devices add no gmin to nodes between two off transistors.

The mean moves by about -2.9 mV from the schematic. The differential wiring is not yet equal. `strobe_b` couples 0.77 fF into `out_a` and 1.47 fF into `out_b`, the latch outputs carry 16.2 and 18.0 fF, and the cascode sources carry 14.65 and 15.13 fF. A trial that ordered every channel's tracks around the pairs made the latch outputs worse (15.45 and 19.95 fF) and was dropped.

## Status

The offset bench now carries the shunt, and `signoff/gelcol.toml` gives the drawn leaves their `layout` keys. The comparator's pairs were rewired for balance, as described in the note "Balanced wiring on the comparator's pairs". On the 22 of 28 finished samples without a stopped transient the row then reads -7.40 to 8.59 mV (mean 0.59 mV, sigma 2.67 mV). In the other 6 samples a transient of the search stops with "Timestep too small", so the row is not met, and the cause is not found yet.
