# Reset bench light pulse on the schematic pixel

## What was seen

At the four crossings, where every block is simulated from its schematic, the reset bench stopped with "light pulse did not set a 0.5 V step" and gave no figure (`signoff run crossings/gelcol_crossings.toml -j 3` in a clean clone of commit 38a5df3). At slow_high the pulses moved the photodiode by 0.661 V, against the bench's window of 0.5 to 0.6 V.

## Cause

The 13 nA pulse was sized for the drawn pixel, whose wiring adds about 3.5 fF to the photodiode. Without that wiring the same charge moves the photodiode about a fifth further.

## Fix

The bench now accepts a step of 0.5 to 0.7 V. A larger step starts the reset further from its end level, so the lag that the bench reads can only grow with it. At the crossings the lag is then 1.22 mV (slow_high), 1.44 mV (fast_low) and 1.29 mV (passives_wcs and passives_bcs), and the row and conditional resets agree within 0.02 mV (`signoff sim crossings/gelcol_crossings.toml reset --corner CORNER`, one run each).
