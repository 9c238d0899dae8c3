# Balanced wiring on the comparator's pairs

## Seen

With the drawn leaves in every bench, the offset row at the typical corner with 30 fixed-seed samples read a mean of -1.99 mV, about 2.9 mV below the schematic's 0.97 mV (note "Comparator offset with the drawn comparator"). The flat extraction from `signoff extract signoff/gelcol_column.toml gelcol_column` gave the latch outputs 16.23 fF (`out_a`) and 18.03 fF (`out_b`) of wiring. Summed over the coupling capacitors between the two nets, `strobe_b` took 0.74 fF from `out_a` and 1.18 fF from `out_b`, and `comp_clk` and `comp_en` coupled into `out_a` alone (0.16 and 0.21 fF).

## Cause

Two things put different neighbours beside the two halves.

Tracks in a channel were stacked in the order of their net names. In the channel under the latch NMOS row this put `strobe_b` next to `out_b` and two tracks away from `out_a`. In the channel under the output buffers `set_b` ran beside `out_b` for 2.8 um, while `clear_b` had no track there at all.

The set-reset latch and decision trunks took free lanes near the middle. `below_b` and `below` ended up on lanes 10 and 14, two pitches either side of `out_a` (lane 12), and `decision` on lane 23, two pitches from `out_b` (lane 25). `comp_clk` and `comp_en` sat on lanes 16 and 15, near `out_a` only.

## Fix

The tracks of every channel that holds a differential pair are now ordered by `balanced_order` in `layout/gelcol_column.tcl`. It tries every order of the channel (at most eight tracks) and keeps the one in which both nets of each pair see the same overlap with their neighbours, counting the partner of a mirrored net as its mirror image. Coupling is weighted 1, 0.1 and 0.02 for neighbours one, two and three tracks away, and a supply counts half because it injects no charge. Channels without a pair keep the order by name, so the other leaves are drawn as before.

The comparator's lanes were changed as follows:

| Net | Lane before | Lane after |
|---|---|---|
| `below_b` | 10 | 3 |
| `below` | 14 | 4 |
| `decision` | 23 | 33 |
| `comp_en_b` | 21 | 16 |
| `comp_en` | 15 | 17 |
| `comp_clk` | 16 | 20 |
| `dummy` | 22 | 21 |
| `common` | 20 | 22 |
| `tail` | 17 | 15 |
| `vbp` | 27 (chosen) | 27 (fixed) |

Lanes 9, 10, 11, 13 and 14 beside `out_a` and 23, 24, 26 and 28 beside `out_b` are kept empty. `vbp` stays on lane 27 because its trunk lies above the end of the `out_b` trunk. `strobe_b` and `latch_tail` keep lanes 18 and 19, which straddle the comparator's axis. The leaf height and the row positions did not change.

A second trial lengthened each track of a pair over the mirror image of its partner. It gave the latch outputs 15.97 and 17.39 fF and the cascode sources 13.62 and 16.02 fF, both worse, and was dropped.

## Results

Wiring on each net is the sum of every coupling capacitor on it in `build/extracted/gelcol_column.spice`, made by `signoff extract signoff/gelcol_column.toml gelcol_column`.

| Nets | Before (fF) | After (fF) | Difference after (fF) |
|---|---|---|---|
| `out_a`, `out_b` | 16.23, 18.03 | 16.92, 18.10 | -1.18 |
| `pre_a`, `pre_b` | 10.33, 10.41 | 10.74, 10.89 | -0.15 |
| `side_a`, `side_b` | 9.33, 9.69 | 9.90, 10.54 | -0.64 |
| `drain_a`, `drain_b` | 14.65, 15.13 | 14.24, 15.39 | -1.15 |
| `clear_b`, `set_b` | 9.55, 12.83 | 14.21, 16.65 | -2.44 |

Coupling into the latch outputs from the switching and supply nets:

| Net | Before, `out_a` and `out_b` (fF) | After, `out_a` and `out_b` (fF) |
|---|---|---|
| `strobe_b` | 0.74, 1.18 | 1.28, 1.20 |
| `comp_clk` | 0.16, 0.00 | 0.13, 0.11 |
| `comp_en` | 0.21, 0.00 | 0.01, 0.00 |
| `comp_en_b` | 0.13, 0.05 | 1.48, 0.09 |
| `dummy` | 0.03, 0.99 | 0.06, 1.28 |
| `vdda` | 2.83, 2.84 | 4.68, 4.52 |
| `vss` | 4.98, 5.59 | 5.61, 6.90 |

`comp_en_b` and `dummy` are static during a compare. Together they load `out_a` with 1.54 fF and `out_b` with 1.37 fF. The largest remaining difference is `vss` on `out_b` (1.30 fF more). In the channel under the latch NMOS row four tracks (`out_a`, `strobe_b`, `out_b`, `vss`) cannot be ordered so that both outputs have the same neighbours, and the ordering puts `strobe_b` between the outputs and `vss` beside `out_b`.

The offset row was run on the extraction at the typical corner with 30 fixed-seed samples:

```
signoff sim signoff/gelcol.toml offset --corner typical --samples 30 -j 3
```

In 4 of the 30 samples (8, 9, 10 and 30) at least one transient of the search stopped at about 125 ns, just after the strobe, with "Timestep too small" on node `iref`. The search then takes the aborted run as a decision, so these four values can't be used, and signoff reports the offset rows as not measured. The figures below are from the other 26 samples.

| Netlist | Samples used | Mean (mV) | Sigma (mV) | Mean minus and plus 3 sigma (mV) |
|---|---|---|---|---|
| schematic | 30 | 0.97 | 2.83 | -7.54, 9.47 |
| drawn leaves, earlier wiring | 30 | -1.99 | 3.12 | -11.34, 7.37 |
| drawn leaves, balanced wiring | 26 of 30 | 0.41 | 3.04 | -8.70, 9.51 |

The mean now lies 0.56 mV from the schematic's instead of 2.96 mV, and the spread is within the specification's 12 mV on both sides with 2.5 mV to spare. The four rejected samples printed 1.03, -2.84, -1.28 and -15.22 mV. A sample's mismatch draw can land on other devices when the order of the extracted instances changes, so the runs are compared as sets and not sample by sample.

## Status

`signoff run signoff/gelcol_column.toml -j 2` ends `SIGNOFF PASS` with the new wiring (DRC clean, LVS matched, no wrong decision in the column row at the three corners, 492 fF of wiring extracted).

The offset rows are not measured on the drawn leaves, because of the four samples whose transients stop after the strobe. Their cause is not found yet. The 26 samples that finish meet the specification's 12 mV. The remaining wiring differences are `vss` on `out_b` (1.30 fF), the cascode sources (1.15 fF) and the latch internal nodes (0.64 fF).
