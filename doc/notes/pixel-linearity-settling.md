# Linearity bench read the reset settling as nonlinearity

## What was seen

The first version of `benches/linearity.sp` took the dark level 200 ns after `creset` fell and printed `error_pct` = 0.50% at the slow corner, with the largest deviation (2.1 mV) at the very first point of the fit. The same fit started 1 us later gave 0.10%.

## Cause

When M5 turns off it injects charge into pd through the still-conducting M4, and pd steps down by about 20 mV. The column then follows with a tail of a few hundred nanoseconds, while the photocurrent ramp has already begun. The first points of the fit therefore measured the column's settling, not the follower's transfer curve.

## Fix

The bench now takes the dark level, and starts the fit, 1 us after `creset` falls. It also stops the swing search at the first failing swing, and lets the search run down to the dark level itself instead of a fixed 1.2 V.
