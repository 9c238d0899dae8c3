# Operating point of the sectioned vref line at slow

## Seen

The first version of the threshold bench, with the other columns in four sections along the `vref` line and the pixel for the reset level, failed its operating point at the slow corner. Gmin stepping and source stepping both failed, the transient operating point stopped with "timestep too small", and every node read nan. Typical and fast converged.

## Cause

The power-gated comparators leave several nodes held only by devices in weak inversion, as the note on the comparator operating point describes, and at -20 C their conductance is lowest. The column under test and the four sections add four such groups on separate line taps.

## Fix

The comparator benches set `rshunt=1e12`, as the supply bench already did. This puts 1 TOhm from every node to ground, which takes under 4 pA at the highest node and converged at every corner.

## Tolerance

To save time the benches were run at reltol=1e-3. At slow with nominal devices this gave the same offset (+0.406 mV) and the same `vref` at the strobe within 0.01 mV as reltol=1e-4, in about two thirds of the time, and the 30 samples of the offset and threshold benches at slow all ran. At typical, however, 5 of the 30 offset samples (seeds 3, 9, 14, 19 and 28) stopped with "Timestep too small" (node `iref` at 132 ns, the strobe), so the locked offset row was not measured. The benches are back at reltol=1e-4.

## Timestep at the hold edge

With the step of the scene transients allowed to grow to 10 ns, 2 of 30 mismatch samples of the threshold bench at the fast corner (seeds 15 and 24) stopped 0.6 ns after the hold edge of the half-and-half scene with "Timestep too small ... trouble with node col". Raising itl4 to 100 did not help. A step held within 2 ns, or the trapezoidal method, both ran seed 15 through and gave the same `vref` at the strobe (+0.978 mV) and the same decisions. The bench now holds the step within 2 ns and keeps the gear method.

This was not enough at reltol=1e-3. With the 2 ns step, the 30 samples at the fast corner (`signoff sim signoff/gelcol.toml threshold --corner fast --samples 30`) ran seed 15 through, but seeds 24 and 27 stopped 0.6 ns after the capture edge of the first scene (220.6 ns, `comp_en` falling) with "trouble with node vbp". The threshold rows therefore read "not measured" at the fast corner. Neither these two seeds nor the trapezoidal method have been run at reltol=1e-4 yet.

At reltol=1e-4 seeds 15, 24 and 27 at the fast corner ran through with the step held within 2 ns, and again with the step held within 2 ns only through the compares (Run time of the comparator mismatch benches, Check). The trapezoidal method has still not been run there.
