# Comparator offset from the vref kick of the array

## Seen

The first comparator had a 10 um2 per side PMOS pair (halves of w=10u l=0.5u), NMOS diode loads (w=1.5u l=6u) and a PMOS-input StrongARM. The offset bench, with nominal models and the 638-column replica on vref behind 1.5 kOhm, gave +10.5 mV at typical, +13.7 mV at slow and +8.0 mV at fast. Without the replica the same bench gave +1.2 mV at typical.

In the decision bench at typical, vref rose by 160 mV when the comparators were enabled and was still 5 mV high at the strobe. The replica latches then moved vref by a further 40 mV at the strobe.

## Cause

Every column switches its preamp on at the same edge, so vref takes 638 times the charge kicked out of one input. That charge was 6.8 fC at typical and 8.7 fC at slow, and most of it came from the preamp drains rising from 0.1 V to 1.3 V through the gate-drain overlap of the input pair. The input capacitance of one column was 30.7 fF, so the line settled with a 29 ns time constant, and the residual at the strobe is exponential in that time constant.

## Fix

The loads are now NMOS held in triode, so the preamp outputs start at vss and move only to about 0.6 V. Cascodes with their gate at vss keep even that swing, and the later latch kickback, off the input pair. Each side of the pair is 7 um2. The input capacitance dropped to 18 fF and the kick to about 4 fC. The offset bench now gives +1.25 mV at typical, +1.66 mV at slow and +0.45 mV at fast, and vref is within 0.6 mV (typical) and 0.7 mV (slow) of its final value at the strobe in the decision bench. At fast it is 1.9 mV away.

The smaller pair costs matching, because its sigma is 2.4 mV instead of 2.0 mV. The cascoded stage's gain keeps the latch contribution small enough for the total to stay within the limit. This note's revision had a gain near 8, and the preamplifier's loads have changed since, so the offset rows, not that figure, show it.
