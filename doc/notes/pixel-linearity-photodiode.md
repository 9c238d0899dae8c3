# Linearity bench without its photodiode

## What was seen

At the crossing of slow process, -20 C and 3.63 V, `benches/linearity.sp` printed a swing of 0 V and 1.13% from a straight line over 0.4 V (`signoff sim crossings/gelcol_crossings.toml linearity --corner slow_high`). The residual of the fit over 0.4 V started at +4.5 mV at the first point and fell with a time constant of about 60 ns, and the rest of the curve lay within about 1 mV of the line.

## Cause

The bench had no photodiode on `pd`, so the node carried only the pixel's own device capacitance, a few fF. The 1 nA photocurrent then moved `pd` by about 0.35 V/us and the column by 0.3 V/us, near the sink's slew limit of 0.9 V/us into 2.2 pF, instead of the 45 mV/us that the same current gives on the 20 fF photodiode. At the start of the fit the column was still slewing after the reset, and along the ramp the follower carried the column's charging current, so the bench measured a dynamic transfer curve.

## Fix

The bench attaches the bench photodiode to `pd`, as every other pixel bench does. With it, the same runs gave 1.415 V of swing and 0.058% over 0.4 V at slow_high, 1.185 V and 0.066% at fast_low, and at the locked corners 0.92 V and 0.10% (slow), 1.255 V and 0.061% (typical) and 1.31 V and 0.027% (fast), with the drawn pixel (`signoff sim signoff/gelcol.toml linearity --corner CORNER`, one run each, nominal devices).
