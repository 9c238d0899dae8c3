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

Without the shunt's leak a dark pixel that is never reset ends its frame 3.2 to 3.5 mV above its reset sample, where the leak had made its drop small and positive. That is the offset by index that the host subtracts, and it is now larger.

## Fix

Every model bench deck and the frame solve their operating point with `rshunt=1e12`, as before, and then lift it. Their transient stops at 1 ns, the control block sets `option rshunt=1e30` and resumes, so no node carries a shunt after the first nanosecond, and the photodiodes need no returns. On the reference at typical the photodiode of the 0.05x pixel fell 16.902 mV from 12 to 42 us, against 16.894 mV in a run with no shunt at all and 20.816 mV with the shunt throughout.

The reconstruct diagnostic (`make reconstruct`), outside CI, lifts its shunt in the same way and has no photodiode returns either; one run at typical (`signoff sim diagnostics/gelcol_diagnostics.toml reconstruct --corner typical`) completed in 4.4 minutes.

The model was refitted on the decks with the lifted shunt and needs no new term. Model bench on commit 855670f, one run a corner:

| Corner | `error_pct` | `dim_error_mv` | Offset of index 0 (mV) |
|---|---|---|---|
| typical | 1.221 | 0.728 | -3.517 |
| slow | 1.331 | 0.879 | -3.155 |
| fast | 0.837 | 0.338 | -3.368 |

## A first fix that left vbp unsettled

The first fix (commit db2afb3) dropped the shunt altogether and found the operating point by ngspice's transient operating point (`optran 0 0 0 10n 10u 0`), 10 us of transient from the sources' values. That is not a DC point for `vbp`. When the sources switch on, the gate capacitance of the 638 comparator tails on `vbp` couples it to `vdda`, and the 1 uA diode then takes about 170 us to pull it down. In the frame `vbp` started 0.68 V above its settled level at typical and drifted through all three frames. At the crossing slow_high it started at 3.41 V against 2.64 V settled, so both comparators decided every compare "below" with their tails nearly off, and the frame read no pixel right. Keeping the shunt for the operating point and lifting it in the transient starts `vbp` settled, as the benches intend. The model bench, whose `vbp` carries only a few comparators, moved by up to 0.35 mV in its offsets between the two.

## The frame without the shunt's leak

The frame's first and third frames, judged against the calibration column's prediction without the host's offset by index, moved as follows (worst pixel of the frame rows, `signoff sim signoff/gelcol.toml frame --corner CORNER`, one run each):

| Frame deck | Typical | Slow | Fast |
|---|---|---|---|
| shunt and returns, default charge tolerance (609598e) | 4 of 4, -1.38% | 4 of 4, +1.47% | 4 of 4, -1.54% |
| no shunt, transient operating point, default charge tolerance (db2afb3) | 4 of 4, -1.84% | 3 of 4, +2.13% (0.8x) | 3 of 4, -2.41% (0.25x), third frame 3 of 4 |
| no shunt, transient operating point, charge tolerance 1e-16 (1669665) | 4 of 4, -1.81% | 4 of 4, +1.78% | 3 of 4, -2.02% (0.25x), third frame 4 of 4 (-1.99%) |
| shunt lifted after the operating point, charge tolerance 1e-16 (855670f) | 4 of 4, -1.89% | 4 of 4, +1.70% | 3 of 4, -2.13% (0.25x), third frame 4 of 4 (-2.00%) |

The frame runs at a charge tolerance of 1e-16, as the model bench does, because at the default the frame's signals lay up to 0.7% away. That nearly doubles its time.

At fast the never-reset pixel at 0.25 times saturation in the first frame stays 0.13% outside its 2%. It passes four selects, and every select lifts a dark photodiode by 0.6 to 1 mV at the column (the model's `DARK_DROP1` to `DARK_DROP4`), which the host removes as the offset of index 0 and the frame's score does not. The calibration column's rate spans one select, with its dark lift and its signal-dependent step, so the calibrated saturation reads high and every prediction low. That lifts the pixels with k = 3 (+1.70% at slow) and makes up for only part of the never-reset pixel's lift. With the shunt, its leak of about 2.4 pA had cancelled most of that lift.

Six attempts are recorded for that row:

1. No shunt at the default charge tolerance: 3 of 4 at slow and fast (second row of the table).
2. No shunt at 1e-16: 3 of 4 at fast, by 0.02% (third row), with `vbp` unsettled.
3. The host's offset by index applied to the drops of the runs at 1e-16, with the model bench's offsets of db2afb3 at the same corner, worked out from the runs' logs: every fast pixel then lies within 1.97%, but the slow 0.8x pixel (k = 3) reads +3.03%, and +2.24% when the calibration's rate is also freed of one select's dark lift. The calibration's signal-dependent step is still in it.
4. The shunt lifted after the operating point, with `vbp` settled: 3 of 4 at fast, -2.13% (fourth row).
5. The offsets measured in the frame itself. A copy of the deck of 855670f carried two black columns, each a pixel on either row without light, on the slice's row, drain, flush and sample lines and on `creset0` or `creset1`, with a sink, a 2.2 pF load and a sample-and-hold. A black pixel is reset whenever the slice's pixel on its row and `creset` line is, so its drop is that pixel's offset by index in the same frame: -2.5 to -2.9 mV for index 0, -1.2 to -1.4 mV for index 2 and -0.6 to -0.9 mV for index 3. The copy also read the calibration column's whole first frame, a never-reset pixel, for a second calibration (its drop less the black pixel's of index 0). The runs' logs were then scored four ways (one run a corner, worst pixel of the first and third frames):

   | Scoring | Typical | Slow | Fast |
   |---|---|---|---|
   | as the frame scores, no offset, calibration across one select | 1.78% | 1.77% | 2.12% |
   | offset taken off, same calibration | 2.11% | 2.56% | 1.56% |
   | no offset, calibration on the whole first frame | 1.55% | 2.12% | 1.81% |
   | offset taken off, calibration on the whole first frame | 2.42% | 2.91% | 1.88% |

   With the offset taken off, the 0.8x pixel with k = 3 reads 1.7% above the 3x pixel with the same index and window at typical, where without it the two lie 0.7% apart: its drop is 69 mV, and a select moves a lit photodiode by other than the dark offset. Taking the calibration over the whole frame lifts every figure by about 0.3% and leaves the never-reset 0.75x calibration pixel 1.6% below the 0.25x one at typical once both have the offset taken off. No scoring holds every corner, so the deck was not kept.
6. The frame at fast with tighter numerics (copies of the deck of 855670f, one run each): at a truncation tolerance of 1 the never-reset 0.25x pixel read -2.15% in the first frame and -2.07% in the third, and at reltol 1e-5 -1.97% and -2.19%. Between the runs of this note the same pixel moved by about 0.1% with no change to its circuit, and at tighter numerics it still reads 2.0 to 2.2% low in one frame or the other, so the miss is not the simulator's.

The frame's score is left as it is, and `frame_corners` at fast stands in `signoff/pending` with its figure. The pixel reads a small never-reset signal about 2% low at fast because of the dark lift of four selects, and a small k = 3 signal high because of the photodiode's and follower's compression, and one calibration cannot put both within 2%. Holding the row needs a smaller dark lift a select in the pixel or its reset sequence, which is a change to the drawn pixel and the sequencer and more than this fault's fix.
