# Unequal wiring on the comparator's differential nets

## Seen

In the first comparator layout the extracted wiring on the two preamp outputs was 8.45 fF (`pre_a`) and 13.29 fF (`pre_b`), and on the latch outputs 20.95 fF (`out_a`) and 26.91 fF (`out_b`). `out_b` alone took 9.12 fF from `comp_en_b`. The figures are the sums of the coupling capacitors on each net in `build/extracted/gelcol_column.spice` from `signoff extract signoff/gelcol_column.toml gelcol_column`.

## Cause

The devices were placed in mirror image, but every device had its drain on its left strip, so the right-hand half was not a mirror of the left. The `pre_b` track crossed the whole load row next to the vss track. Lanes were chosen near the middle of each net, which put a long control trunk next to `out_b` and none next to `out_a`.

## Fix

Right-hand devices now have drain and source swapped, so their wiring mirrors the left half. The ten differential nets get lanes in mirror pairs about the column centre (`drain_a` 8 and `drain_b` 29, `pre_a` 7 and `pre_b` 30, `side_a` 6 and `side_b` 31, `out_a` 12 and `out_b` 25, `clear_b` 5 and `set_b` 32), the two trunks of a pair are drawn to the same length, and the lanes beside `out_a` and `out_b` are kept empty. The control nets have fixed lanes away from the pairs.

| Nets | Before (fF) | After (fF) |
|---|---|---|
| `pre_a`, `pre_b` | 8.45, 13.29 | 10.33, 10.41 |
| `drain_a`, `drain_b` | 14.33, 12.75 | 14.65, 15.13 |
| `side_a`, `side_b` | 8.05, 11.14 | 9.33, 9.69 |
| `out_a`, `out_b` | 20.95, 26.91 | 16.23, 18.03 |

The latch outputs still differ by 1.8 fF, mostly through their tracks taking different places among the other nets of the same channel, where tracks are ordered by name.

Tracks in the channels that hold a pair are no longer ordered by name. The note "Balanced wiring on the comparator's pairs" describes the ordering and gives the wiring that resulted.
