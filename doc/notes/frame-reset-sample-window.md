# Reset sample trails its reset

## What was seen

The first whole frame at the typical corner (`signoff sim signoff/gelcol.toml frame --corner typical`) recorded the expected indices 0, 3, 2 and 3, but the 3x pixel's final drop was 0.250 V against 0.281 V predicted, and the 1.5x pixel's 0.285 V against 0.299 V. Only three pixels counted as correct.

## Cause

The host takes the reset level from the delta-reset sample of operation 4, which is held 22 ticks (1.1 us) after the row reset ends. By then the pixel has integrated for 1.1 us, so every measured drop, the calibration's included, spans 22 ticks less than its integration window. At the compressed Ts of 10 us that is 12% of the k = 3 window, and the error grows with the light, 31 mV for the 3x pixel. In the product, with windows of milliseconds, it is negligible.

## Fix

The frame score predicts each final drop over the measured span, Tk - Ds, at a rate that moves the held levels by Vsw over T0 - Ds, with Ds = 22 ticks printed by the bench. With that, all four pixels are within 4.6 mV of their prediction except the 0.25x pixel, which reads 9.7 mV high because the photodiode junction and the follower are steeper near the reset level than over the whole swing. The model and the host must use the same exact spans.

## Threshold from the late sample

The same delay set Vref 11 mV low, because the bench took the reset level from the mean held reset sample of the calibration frame. The 0.8x pixel then passed its 3Ts compare only 21 to 29 mV below Vref across the corners, so it fell out of the index row, which counts only compares 25 mV or more from Vref. The bench now takes the reset level back to the end of the reset with the calibration's own rate (drop times Ds over T0 - Ds). The closest compare of the typical frame moved to 34 mV, and every pixel counts in the index row.
