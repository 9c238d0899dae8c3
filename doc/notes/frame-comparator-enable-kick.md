# Comparator turn-on kick on the fourth sample

## What was seen

The fourth sample of every pixel is held one tick after the comparator leaves power-down, while the reset level that it is subtracted from is held with the comparator off. `benches/reconstruct.sp` reads the column just before the enable and at the hold instant, and takes the kick that is still on the column at the hold as the extrapolated level minus the actual one. With the comparator enabled one tick before the hold (`signoff sim signoff/gelcol.toml reconstruct --corner CORNER`, one run each, no mismatch), the kick left the following error on the held drop.

| Pixel | Typical (mV) | Slow (mV) | Fast (mV) |
|---|---|---|---|
| 0.25x, k = 0 | -0.61 | -0.17 | -1.32 |
| 0.8x, k = 3 | -0.59 | -0.16 | -1.30 |
| 1.5x, k = 2 | -0.99 | -0.40 | -1.50 |
| 3x, k = 3 | -1.04 | -0.41 | -1.57 |

The host scales the drop by T0/Tk, so the error is multiplied by 4.72 for k = 3. At the fast corner it took 1.9% from the 0.8x pixel alone.

## Cause

When `comp_en_b` falls, the power gate xm2 connects the tail current to the common source of the input pair. That node rises to a source-gate voltage above `hold` and couples charge into `hold` through the 18 fF input capacitance of the hold side. The sampling switch is still closed, so the column line and the hold capacitor (2.7 pF together) take the kick, and the follower pulls them back over a few ticks. One tick after the enable a large part of the kick is still there when the switch opens. The delta-reset sample is held long after the comparator was switched off, so nothing cancels it.

## Trial and why it was not kept

A trial schedule enabled the comparator at tick 20 of an operation instead of tick 24, five ticks before the hold at tick 25, with the hold, strobe and capture unchanged. It is not kept. The strobe then comes 300 ns after the comparator leaves power-down, so the decision misses the specification's 150 ns from leaving power-down in the product's own schedule, although the decision bench, which drives its own enable, would not show it. The sequencer enables the comparator at tick 24 again, and the kick stays open. It can be cancelled by giving the reset-level sample the same kick, or carried by the column model.

With the trial schedule (`signoff sim signoff/gelcol.toml reconstruct --corner CORNER --at enable_ticks=5`, one run each, no mismatch):

| Pixel | Typical (mV) | Slow (mV) | Fast (mV) |
|---|---|---|---|
| 0.25x, k = 0 | +0.08 | +0.08 | +0.05 |
| 0.8x, k = 3 | +0.09 | +0.09 | +0.06 |
| 1.5x, k = 2 | +0.02 | +0.06 | +0.01 |
| 3x, k = 3 | +0.02 | +0.06 | +0.01 |

The frame was run once at typical and once at slow on the trial schedule (`make rtl`, then `signoff sim signoff/gelcol.toml frame --corner CORNER`). The error of the reconstructed signal against light times 0.4 V, first frame and light-changed frame, is as follows.

| Pixel | Typical, before | Typical, after | Slow, before | Slow, after |
|---|---|---|---|---|
| 0.25x, k = 0 | -1.6 to -1.7% | -2.59 and -2.52% | -6.6 to -7.6% | -7.50 and -6.56% |
| 0.8x, k = 3 | +3.9 to +4.0% | +3.29 and +3.26% | +3.2 to +3.4% | +3.36 and +3.18% |
| 1.5x, k = 2 | +0.8 to +0.9% | +0.19 and +0.19% | +1.0 to +1.4% | +1.14 and +1.13% |
| 3x, k = 3 | +2.1% | +1.50 and +1.51% | +2.7% | +2.85 and +2.87% |

Two pixels are within 2% at typical and one at slow, as before. A frame at fast on the trial schedule (`signoff sim signoff/gelcol.toml frame --corner fast`, no earlier fast figures to compare) gave -1.20 and -1.21% (0.25x), +3.02 and +2.96% (0.8x), 0.00 and -0.05% (1.5x), +1.24 and +1.21% (3x), so three pixels are within 2% there. The reconstruction bench gave -1.05, +3.02, +0.18 and +1.18% at fast. The 0.25x pixel at typical moved the wrong way and now fails. The reconstruction bench predicts the opposite for it (-2.55% before, -1.38% after, typical), so the frame holds a part that the bench does not, and it has not been traced. The larger error at every corner is the charge lost at each select (Photodiode charge lost at every select).
