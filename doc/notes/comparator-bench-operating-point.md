# Operating point of the sectioned vref line at slow

## Seen

The first version of the threshold bench, with the other columns in four sections along the `vref` line and the pixel for the reset level, failed its operating point at the slow corner. Gmin stepping and source stepping both failed, the transient operating point stopped with "timestep too small", and every node read nan. Typical and fast converged.

## Cause

The power-gated comparators leave several nodes held only by devices in weak inversion, as the note on the comparator operating point describes, and at -20 C their conductance is lowest. The column under test and the four sections add four such groups on separate line taps.

## Fix

The comparator benches set `rshunt=1e12`, as the supply bench already did. This puts 1 TOhm from every node to ground, which takes under 4 pA at the highest node and converged at every corner. The benches also run at reltol=1e-3. At slow this gave the same offset (+0.406 mV) and the same `vref` at the strobe within 0.01 mV as reltol=1e-4, in about two thirds of the time.
