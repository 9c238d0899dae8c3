# Photodiode leak from the simulator's shunts

## Seen

The frame bench ran with `.option rshunt=1e12`, which puts 1 TOhm from every node to ground, so a photodiode at 1.8 V lost 1.8 pA through it. A one-diode deck with the bench junction's area model showed a second leak of the same size: at 1.8 V reverse bias the junction carried 1.80 pA with the default gmin of 1e-12 and 1.8 fA with gmin at 1e-15. The bench photodiode has two junctions (area and edge), so gmin alone took 3.6 pA. Together the two leaks were about 5.4 pA, 8% of the 0.25x photocurrent (about 65 pA at typical), and they grew with the photodiode voltage, so the calibration could not take them out.

## Cause

ngspice adds gmin in parallel with every diode junction in every analysis, not only while it searches for the operating point. The PSP transistors add none, which is why rshunt is needed at all: without it the operating point of the slice fails with "Timestep too small" on the photodiode junction.

## Fix

The frame bench sets gmin to 1e-15. Its shunt holds for the operating point only (design note "The simulator's shunt hid a leak from the photodiode").
