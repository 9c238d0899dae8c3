# Frame calibration from two samples

## Seen

The calibration frame, a whole frame at one light before the measured one, took half of the frame bench's 111 us. A first shorter calibration read the reset level straight from the column 45 ns after `creset` fell, with the row still selected, and the drop to the first held sample. At typical it gave a reset level of 1.4311 V, 7 mV above the 1.4237 V that the held samples of the full calibration frame gave once they were taken back to the end of the reset. The drop, and with it the saturation photocurrent, would have been 3.5% off, more than the frame's 2% tolerance on the reconstructed signal.

## Cause

The column has not settled 45 ns after the reset ends. The follower's output resistance with the 2.2 pF column line gives a time constant of roughly 40 ns, and `creset` falling injects charge into the photodiode that the column follows only later. Only one tick separates the end of the reset from the fall of the row.

## Fix

The calibration samples row 0 twice, at its first and second compare, Ts apart at one light, with Vref at 0 V so that no compare resets it. The rate comes from the two held samples, so the hold step and the reset transient cancel, and the reset level is taken back to the end of the reset along that rate. A reset pulse then stops the sequencer and the measured frames start from a flush. At typical the new calibration gave a reset level of 1.4231 V and a saturation photocurrent of 265.3 pA, against 1.4237 V and 263.3 pA from the full calibration frame (`signoff sim signoff/gelcol.toml frame --corner typical`, both versions). The calibration now ends at 23.4 us instead of 56 us.

## Calibration beside the first frame

### Seen

The two-sample calibration still ran the whole slice for 23.8 us before the first measured frame, with three compares, about a sixth of the frame's time points. The frame took 22 to 29 minutes of one core a corner with the machine busy, and it is the longest single run of the sign-off.

### Cause

The lights of the first frame were set from the calibrated saturation photocurrent, so the calibration had to end before the first frame's rows reset, and it used the slice's own row 0 to do so.

### Fix

The calibration now runs beside the first frame, in the same transient. A calibration column (a row 0 pixel on the slice's own row, drain, flush, `creset0` and sample lines, with a sample-and-hold and no comparator) integrates one light through the first frame, and its holds at row 0's first and second compare give the rate and the saturation photocurrent as before, with the select steps and the hold step in them. The score uses that value for both frames: the first frame's lights are reported in its units, and the second frame's lights are set from it.

The first frame's lights must be set before its rows reset, at 4.3 us. They come from an estimate: a pixel of its own, selected throughout, is flushed and integrates 1.2 nA, and its column slope from 1 to 3 us gives the saturation photocurrent without select steps. Vref is set at 5.6 us from the column level just before row 0 falls after its reset, which is read about 4 mV higher than the level the held samples give. The frame now ends at 106.3 us instead of 129.5 us.

### Check

`signoff sim signoff/gelcol.toml frame --corner CORNER`, one run each at typical, slow and fast, in a clean clone of commit a555489, on the extracted leaves with nominal devices:

| Corner | Estimate | Calibrated | Worst pixel, first frame | Worst pixel, second frame | Index errors | Closest compare |
|---|---|---|---|---|---|---|
| typical | 290.5 pA | 290.0 pA | -1.15% | -1.18% | 0 | 39.7 mV |
| slow | 299.3 pA | 302.8 pA | -1.05% | +1.12% | 0 | 39.5 mV |
| fast | 282.0 pA | 279.5 pA | -1.38% | -1.35% | 0 | 39.4 mV |

The estimate lies within 1.2% of the calibrated value, so the first frame's lights read within 1.2% of 0.25, 0.8, 1.5 and 3 times saturation, well inside the ranges of their indices. Every pixel of both frames is read within 2% with the right index at every corner. At the crossing slow_high (`signoff sim crossings/gelcol_crossings.toml frame --corner slow_high`, same commit, schematic) the estimate was 2.7% low (242.1 against 248.9 pA), the worst pixel read -1.83% and the closest compare lay 34.1 mV from Vref, with 0 index errors.

The frame's transient took 43,900 accepted time points and 202,000 Newton iterations at typical, against 53,000 and 244,000 before (copies of the typical deck with `rusage`). KLU took 674 s where the default solver took 765 s on the same deck, both run directly with ngspice, which was free to use a second thread, so only their ratio counts. On one core, `signoff sim signoff/gelcol.toml frame --corner typical` at commit fc8bb61 took 973 s alone on the machine, and in the clean-clone CI run of the same commit the three corners took 824 to 881 s each. That is still over the 10 minutes a corner that the frame was meant to reach.
