# Shifter bench counted its own forcing resistors as idle current

## Seen

With the forcing resistors at 1 Tohm, the shifter bench read an idle current of 0.0030 nA (high state) and 0.0015 nA (low state) at the slow corner. After the fix below, the same corner reads 3e-5 nA in both states.

## Cause

The resistors that force `out` and `out_b` in the contention step stay in the circuit during the transient. Whichever output is high feeds its resistor from vdda, 3.3 pA to the 0 V source on `out` in the high state and 1.65 pA to the mid-rail source on `out_b` in the low state, and the bench counted that as the cells' own current.

## Fix

The forcing resistors are 1e15 ohm during the transient, so they carry a few fA. The contention step still lowers them to 1 mohm. The idle figure is now the leakage of the cells alone (3e-5 nA slow, 0.0083 nA typical, 1.07 nA fast).
