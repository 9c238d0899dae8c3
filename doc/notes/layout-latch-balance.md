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
| `below` | 14 | 1 |
| `decision` | 23 | 34 |
| `comp_en_b` | 21 | 16 |
| `comp_en` | 15 | 17 |
| `comp_clk` | 16 | 20 |
| `dummy` | 22 | 21 |
| `common` | 20 | 22 |
| `tail` | 17 | 15 |
| `vbp` | 27 (chosen) | 27 (fixed) |

Lanes 9, 10, 11, 13 and 14 beside `out_a` and 23, 24, 26 and 28 beside `out_b` are kept empty, and so are lanes 4 and 33 beside `clear_b` and `set_b`. Lanes 1 and 3 flank `hold`, but their trunks end more than 50 um below the start of the `hold` trunk. `vbp` stays on lane 27 because its trunk lies above the end of the `out_b` trunk. `strobe_b` and `latch_tail` keep lanes 18 and 19, which straddle the comparator's axis. The leaf height and the row positions did not change.

A second trial lengthened each track of a pair over the mirror image of its partner. It gave the latch outputs 15.97 and 17.39 fF and the cascode sources 13.62 and 16.02 fF, both worse, and was dropped.

## Results

Wiring on each net is the sum of every coupling capacitor on it in `build/extracted/gelcol_column.spice`, made by `signoff extract signoff/gelcol_column.toml gelcol_column`.

| Nets | Before (fF) | After (fF) | Difference after (fF) |
|---|---|---|---|
| `out_a`, `out_b` | 16.23, 18.03 | 16.92, 18.10 | -1.18 |
| `pre_a`, `pre_b` | 10.33, 10.41 | 10.74, 10.89 | -0.15 |
| `side_a`, `side_b` | 9.33, 9.69 | 9.90, 10.54 | -0.64 |
| `drain_a`, `drain_b` | 14.65, 15.13 | 14.24, 15.39 | -1.15 |
| `clear_b`, `set_b` | 9.55, 12.83 | 10.88, 11.67 | -0.79 |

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

With the lanes of the first placement (set-reset latch and decision on lanes 3, 4 and 33) the run finished. In 4 of the 30 samples (8, 9, 10 and 30) at least one transient of the search stopped at about 125 ns, just after the strobe, with "Timestep too small" on node `iref` or in the photodiode. The search takes such a run as a decision, so those values can't be used, and signoff reported the offset rows as not measured.

With the final lanes (1, 3 and 34) the same command ended after 28 of the 30 samples without printing its result, so samples 29 and 30 are missing. Samples 8, 9, 14, 19, 21 and 27 had stopped transients. The first five samples gave the same values as with the first placement.

| Netlist | Samples used | Mean (mV) | Sigma (mV) | Mean minus and plus 3 sigma (mV) |
|---|---|---|---|---|
| schematic | 30 | 0.97 | 2.83 | -7.54, 9.47 |
| drawn leaves, earlier wiring | 30 | -1.99 | 3.12 | -11.34, 7.37 |
| balanced wiring, first placement | 26 of 30 | 0.41 | 3.04 | -8.70, 9.51 |
| balanced wiring, final lanes | 22 of 28 | 0.59 | 2.67 | -7.40, 8.59 |

On the samples that finish cleanly the mean now lies within 0.6 mV of the schematic's instead of 2.96 mV below it, and the spread is inside the specification's 12 mV. The samples with stopped transients printed values down to -13.28 mV, and with them the final lanes give -13.28 to 12.09 mV (28 samples), which does not meet the row. A sample's mismatch draw can land on other devices when the order of the extracted instances changes, so the runs are compared as sets and not sample by sample.

## Status

`signoff run signoff/gelcol_column.toml -j 1` ends `SIGNOFF PASS` with the final wiring (DRC clean, LVS matched, no wrong decision in the column row at the three corners, 487 fF of wiring extracted).

The offset rows are not met on the drawn leaves. Between 4 and 6 samples in 30 have transients that stop just after the strobe, and the cause is not found yet. The offset run with the final lanes must be repeated to completion. The samples that finish meet the specification's 12 mV. The remaining wiring differences are `vss` on `out_b` (1.30 fF), the cascode sources (1.15 fF) and the latch internal nodes (0.64 fF).

The set-reset latch and decision trunks were first put on lanes 4 and 33, right beside `clear_b` and `set_b`. That gave 7.48 fF between `decision` and `set_b` and 5.44 fF between `below` and `clear_b`, so they were moved one lane further out. `decision` still takes 2.44 fF from `set_b` (0.11 fF before), and `below_b` takes 2.60 fF from `clear_b` (1.51 fF before). `set_b` swings 3.3 V at every compare, so `decision` is kicked a little at each strobe. The column row makes no wrong decision, but the frame has not been run with this wiring.
