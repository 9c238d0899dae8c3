# The simulator's shunt hid a leak from the photodiode

## Seen

The two-by-two slice, reading one frame under `gelcol_sequencer` with its drawn leaves extracted and no shunt on any node, was compared with the column model run under the same sequencer on the same lights and `vref`. The model, with the parameter files that the model bench wrote at commit 609598e, read the never-reset pixel at a quarter of the swing 2.70% high at typical, 1.89% at slow and 4.05% at fast, where `model_agreement` allows 2%. The model bench itself read 1.18% (typical) and 0.88% (fast) with the same files.

Every transistor deck of the model bench then ran with `.option rshunt=1e12`, and a behavioural source at each photodiode returned the shunt's current there. The model's parameters were fitted on decks with the shunt and compared with a reference that had it too, so the bench could not see what the shunt did. The frame bench had the same shunt and returns.

With the reference alone run without the shunt and its returns (commit c8485bf, which added the row `model_never_reset`), the bench showed the fault itself, one run a corner:

| Corner | Never-reset pixel at 0.25x, model against transistors | `dim_error_mv` |
|---|---|---|
| typical | +2.69% | 3.43 |
| slow | +1.77% | 2.55 |
| fast | +3.98% | 4.60 |

## Cause

rshunt puts 1 TOhm on every node of the circuit, the nodes that a device model adds inside itself among them. The kit's PSP card gives the gate a resistance (RSHG, RGO), so every transistor has a gate node of its own behind its gate terminal. The follower M2's inner gate node sits at the photodiode's level, so the shunt drew about 2.4 pA from the photodiode through it, which the return at the photodiode node did not cover. One `sg13_hv_nmos` with its gate on a 1 pF node at 2.4 V, that node's current returned as in the benches, fell 0.239 mV more in 100 us with the shunt than without it, which is 2.4 pA.

In the reference at typical, the photodiode of a pixel at 0.05 times saturation fell 0.11 mV/us faster with the shunt, from its reset on, and 4.9 mV lower by the fourth select. A second 0.7 mV came through the 0.25 fF M4-M5 middle node, which the shunt discharged between selects (1.3 V at 1 TOhm) and which then shared its charge with the photodiode at the next select. Returning the middle node's current as well moved the fourth sample of every never-reset pixel by 0.69 to 0.72 mV, and returning M2's source node moved none.

Without the shunt a dark pixel that is never reset ends its frame 2.8 to 3.4 mV above its reset sample, where the shunt's leak had made its drop small and positive. That is the offset by index that the host subtracts, and it is now larger.

## Fix

No model bench deck and not the frame bench carries a shunt or a return. Without the shunt, Newton's operating point is singular at the nodes between two off transistors, and gmin and source stepping fail, so each deck finds its operating point by ngspice's transient operating point alone (`optran 0 0 0 10n 10u 0`): 10 us of transient from the sources' values at time zero, which sets where the analysis starts and nothing after it. A step of 100 ns stopped the frame's operating point at fast on an internal node of a resistor in the other columns' sink lines, and 10 ns ran at every corner. On the reference at typical the two steps gave held samples within 5 uV of each other and of ngspice's own fallback to the transient operating point.

The model was refitted on the decks without the shunt and needs no new term.

Model bench on commit db2afb3, one run a corner:

| Corner | `error_pct` | `dim_error_mv` | Offset of index 0 (mV) |
|---|---|---|---|
| typical | 1.076 | 0.530 | -3.278 |
| slow | 1.101 | 0.577 | -2.803 |
| fast | 0.861 | 0.367 | -3.401 |

## The frame without the shunt

The frame's first and third frames, judged against the calibration column's prediction without the host's offset by index, moved as follows (worst pixel of the frame rows, `signoff sim signoff/gelcol.toml frame --corner CORNER`, one run each):

| Frame deck | Typical | Slow | Fast |
|---|---|---|---|
| shunt and returns, default charge tolerance (609598e) | 4 of 4, -1.38% | 4 of 4, +1.47% | 4 of 4, -1.54% |
| no shunt, default charge tolerance (db2afb3) | 4 of 4, -1.84% | 3 of 4, +2.13% (0.8x) | 3 of 4, -2.41% (0.25x), third frame 3 of 4 |
| no shunt, charge tolerance 1e-16 (1669665) | 4 of 4, -1.81% | 4 of 4, +1.78% | 3 of 4, -2.02% (0.25x), third frame 4 of 4 (-1.99%) |

The frame now runs at a charge tolerance of 1e-16, as the model bench does, because at the default the frame's signals lay up to 0.7% away. That doubles its time (17 to 18 minutes a corner on one core with other runs beside it, against 9 to 11).

At fast the never-reset pixel at 0.25 times saturation in the first frame stays 0.02% outside its 2%. It passes four selects, and every select lifts a dark photodiode by 0.6 to 1 mV at the column (the model's `DARK_DROP1` to `DARK_DROP4`), which the host removes as the offset of index 0 and the frame's score does not. The calibration column's rate spans one select, with its dark lift and its signal-dependent step, so the calibrated saturation reads high and every prediction low. That lifts the pixels with k = 3 (+1.78% at slow) and makes up for only part of the never-reset pixel's lift. With the shunt, its leak of about 2.4 pA had cancelled most of that lift.

Three attempts are recorded for that row:

1. No shunt at the default charge tolerance: 3 of 4 at slow and fast (second row of the table).
2. No shunt at 1e-16: 3 of 4 at fast, by 0.02% (third row).
3. The host's offset by index applied to the drops of the runs at 1e-16, with the model bench's offsets of db2afb3 at the same corner, worked out from the runs' logs: every fast pixel then lies within 1.97%, but the slow 0.8x pixel (k = 3) reads +3.03%, and +2.24% when the calibration's rate is also freed of one select's dark lift. The calibration's signal-dependent step is still in it.

The frame's score is left as it is, and `frame_corners` at fast stands in `signoff/pending` with its best figure. Judging the frame as the host reconstructs it needs the offsets by index measured in the frame itself and a calibration with no select in its window, which is more than this fault's fix.
