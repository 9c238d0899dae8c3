# Photodiode charge lost at every select

## What was seen

Every select of a row moves each of its photodiodes back towards the reset level. `benches/reconstruct.sp` measures the photodiode just before the row falls and just before the comparator is enabled at the next select, corrects both for the photocurrent with the slope of the quiet part in between, and prints the step at the column (follower gain times the step at pd) as `NAME_kickN_mv`. A positive step makes the drop read smaller. The runs below are `signoff sim signoff/gelcol.toml reconstruct --corner CORNER`, one run each, no mismatch, on the unchanged pixel with the middle node preset.

| Pixel | Select | Typical (mV) | Slow (mV) | Fast (mV) |
|---|---|---|---|---|
| 0.929x, calibration | 1 (at Ts) | 1.85 | 4.47 | 2.06 |
| 0.929x, calibration | 2 (at 2Ts) | 6.43 | 8.42 | 6.83 |
| 0.25x, k = 0 | 1 to 4 | 0.48, 1.78, 2.40, 3.11 | 3.18, 4.02, 4.58, 5.17 | 0.60, 2.10, 2.74, 3.50 |
| 0.8x, k = 3 | 4 | 1.73 | 4.16 | 2.00 |
| 1.5x, k = 2 | 3, 4 | 4.19, 11.21 | 6.60, 12.65 | 4.47, 12.29 |
| 3x, k = 3 | 4 | 11.45 | 13.48 | 12.13 |

At typical and fast the step grows with the signal that the photodiode has integrated since its reset, from under 1 mV near the reset level to 11 to 12 mV at 230 mV below it, about 5% of the signal. At slow a constant of about 3 mV per select is added, which is why the 0.25x pixel fails by far the most there. It sums over the selects between the reset and the fourth sample: four for k = 0, two for k = 2 and one for k = 3. The calibration takes its rate across the second select, so the calibrated saturation current reads 7.2% (typical), 10.0% (slow) and 7.3% (fast) low (`calibration_kick_pct`), and every reconstructed signal is divided by that.

The frame errors follow from the two together. A pixel with a single select after its last reset (k = 3) loses about one step but is scaled by a rate that lost about two, so it reads high (+3.3% at 0.8x). The 0.25x pixel loses four steps at small signals and reads low (-2.6% typical and -7.5% slow in the frame).

## Cause

The step comes from the select cycle as a whole. When the row falls, the M4 channel charge is shared between pd and the middle node, the middle node is then preset to a fixed level, and when the row rises again M4 draws a new channel charge and shares the preset charge with pd. Both the channel charge and the difference between the preset level and pd grow as pd falls, so the loss is close to proportional to the signal. The follower and select device (M2, M3) are switched at the same edges and add to it.

Two runs separate the parts.

| Run at typical, trial schedule with the comparator enabled five ticks before the hold | 0.25x, k = 0 | 0.8x, k = 3 | 1.5x, k = 2 | 3x, k = 3 |
|---|---|---|---|---|
| preset as in the sequencer | -1.4% | +3.6% | +0.4% | +1.4% |
| `--at preset=0` (no preset, no neighbour resets) | +7.6% | +2.7% | -1.2% | -2.1% |
| M4 at w=0.3u l=0.45u, preset as in the sequencer | +28.4% | +6.8% | -2.8% | -5.0% |

Both rows come from `signoff sim signoff/gelcol.toml reconstruct --corner typical`, the second with `--at preset=0` and the third with the pixel edited, one run each. The figures are the bench's `NAME_frame_error_pct`, the reconstructed signal against the frame's ideal with the bench's own calibration. Without the preset the errors change sign for the dim pixel, so the preset sets the constant part of the step and the signal-proportional part stays. A minimum M4 added a large constant step (about 8 mV at the column per select near the reset level at typical), so it was not kept.

## Fix

Two changes, one in the layout and one in the sizes, and the preset stays, because without it the crosstalk row fails by 12 to 16 mV.

The drawn pixel first carried 1.68 fF of wiring on the middle node, four times its junctions (Drawn pixel and the frame). M4 and M5 are now drawn as one stack on an uncontacted diffusion, and the middle node has 0.012 fF of wiring. On that extraction the reconstruction bench (`signoff sim signoff/gelcol.toml reconstruct --corner typical`, one run) gave select steps of 3.1 to 3.9 mV at the column for the 0.25x pixel, 5.9 mV for the calibration's second select and 8.5 mV for the 3x pixel, and the calibrated rate read 7.4% low. The frame (`signoff sim signoff/gelcol.toml frame --corner CORNER`, one run each, nominal devices) then read every pixel within 2% at typical and fast, and 3 of 4 at slow, where the 0.25x pixel, with four selects after its reset, read -2.74% in both frames.

What is left is mostly a constant step. A scratch deck of one pixel and its sink, with the row and the preset driven as in the sequencer and the light on throughout, compared a run with one more select against a run without it. In the dark the photodiode gained 3.9 mV from that select, and 6 to 8 mV at 0.15 to 0.6 V of signal. The middle node ends the preset about 0.15 V above the photodiode's reset level, because it is charged through M5 in weak inversion on its own 0.25 fF, and the row rise shares that with the photodiode through M4. The creset fall and the row rise each move the middle node by about 1.7 V through the gate overlaps, in opposite directions. Both parts scale with the width of M4 and M5, so the two devices are now 0.3 um wide and 0.45 um long. In the same scratch deck the dark step fell to 1.1 mV and the slope to about 0.5% of the signal. An earlier trial that narrowed M4 alone had left a large step the other way, because the creset fall then moved the middle node further than the row rise.

With the narrow stack drawn and extracted, the frame reads every pixel within 2% at every corner, in both frames:

| Pixel | Typical (%) | Slow (%) | Fast (%) |
|---|---|---|---|
| 0.25x, k = 0 | +0.11, +0.06 | -1.32, -1.41 | +0.89, +0.99 |
| 0.8x, k = 3 | +0.38, +0.38 | +0.76, +0.68 | -0.07, +0.07 |
| 1.5x, k = 2 | -1.51, -1.52 | -1.11, -1.12 | -1.39, -1.43 |
| 3x, k = 3 | -1.22, -1.25 | -0.68, -0.71 | -1.20, -1.30 |

Each cell gives the first frame and then the frame with every light changed (`signoff sim signoff/gelcol.toml frame --corner CORNER`, one run each, nominal devices). On the same extraction the reset lag is 0.99, 0.78 and 1.29 mV and the row and conditional resets agree within 0.01 mV at typical, slow and fast (`reset` bench), and the crosstalk row reads 0.001 mV at every corner (`crosstalk` bench).

The real-number column model must still carry the step that is left: for each select between a pixel's last reset and its fourth sample, a constant of about 1 mV and a slope of about 0.5% of the signal at that select, taken per corner from the reconstruction bench. The host calibration spans one select, so it sees the same step.
