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

None in the circuit yet. The pixel keeps its sizes and the preset stays, because without it the crosstalk row fails by 12 to 16 mV.

What remains must be carried by the real-number column model: for each select between a pixel's last reset and its fourth sample, a step towards the reset level of about 5% of the signal at that select, plus a constant that is under 1 mV at typical and fast and about 3 mV at slow, both taken per corner from the table above. The host calibration must use the same model, because its rate spans one select.
