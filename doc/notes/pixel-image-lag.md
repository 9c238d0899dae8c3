# Pixel image lag without the rdrain flush

## What was seen

A soft reset that ends in weak inversion remembers where it started. To show it, eight pixels with their own sinks and 2.2 pF column loads were reset together at the slow corner: four with `rdrain` held at vdda, four with `rdrain` pulled to vss for the first two ticks of the reset. Each pixel was first reset, then given a light pulse that set its start level, then reset again for 18 ticks and read 22 ticks after `creset` fell.

| Start level at pd (V) | Column, rdrain at vdda (V) | Column, with flush (V) |
|---|---|---|
| 1.99 (dark) | 1.0329 | 1.0244 |
| 1.72 | 1.0269 | 1.0249 |
| 1.46 | 1.0272 | 1.0253 |
| 0.97 | 1.0278 | 1.0260 |

Without the flush a dark pixel ends 5.7 mV higher at the column than one that started 0.5 V lower, so a pixel that goes from bright to dark reads a ghost that fades only over several frames. With the flush the same pair differs by 0.9 mV, and the dark pixel now ends lowest. At the typical corner the lag without the flush was only 0.7 mV, because the photodiode's dark current (see the dark current note) has already pulled a dark pixel 50 mV below the soft-reset level before the next reset.

## Cause

The reset transistor charges the photodiode in weak inversion, so it only ever pulls up and slows down exponentially as pd approaches its final level. A pixel that starts close to that level stops higher than one that starts far below it.

## Fix

Every reset, row or conditional, starts with `rdrain` at vss for two ticks while `row` and `creset` are high, which empties the photodiode through M4 and M5. The soft reset that follows with `rdrain` back at vdda then always starts near 0 V. The remaining 0.9 mV comes from the follower's gate coupling and is described in the follower coupling note. `benches/reset.sp` prints the lag as `lag_mv` at every corner.
