# Comparator latch offset

## Seen

With the triode loads the preamp common mode is near 0.3 V, and the PMOS-input StrongARM then ran its inputs at about 2 V of overdrive. With the preamp devices free of mismatch, the latch alone gave 2.7 mV of input-referred sigma over 10 seeds at typical. The full offset bench gave a sigma of 3.65 mV over 14 seeds with a mean of +1.3 mV, so mean plus three sigma was 12.3 mV and the specification's 12 mV limit was missed.

The reset transistors and the tail alone gave 2.4 mV of that sigma. After the tail was delayed behind the resets, the latch alone gave 5.5 mV.

## Cause

The resets and the tail shared one gate signal with a 1 ns edge, so the resets fought the tail during integration and their mismatch entered directly. With the overlap removed, the input pair of the latch still carried a large current at a large overdrive, so a few millivolts at its gates changed the side currents by well under one percent, and the mismatch of the cross-coupled devices won.

## Fix

The latch tail is a starved PMOS (w=0.5u l=6u, about 7 uA) that runs whenever the comparator is enabled, and the strobe only releases the resets. The latch inputs then sit near threshold. The latch devices were enlarged (inputs w=8u, cross-coupled PMOS w=4u, NMOS w=2u) and the preamp gain raised to about 8. The latch alone gave 1.2 mV before the gain increase. Over 30 seeds at typical the full offset bench now gives a mean of +1.46 mV and a sigma of 2.71 mV, so mean plus and minus three sigma is +9.6 mV and -6.7 mV. Ten seeds at slow give +1.10 mV and 2.74 mV, and ten at fast give -0.12 mV and 2.89 mV.
