# Comparator hysteresis from the held decision

## Seen

With ideal inputs (no sample-and-hold, vref from a source) the offset at typical was +1.10 mV when the operating point started with the decision low and -0.78 mV when it started high.

## Cause

The StrongARM outputs drove the two NOR gates of the set-reset latch directly. The input capacitance of each NOR gate depends on its output state, so the two latch outputs carried different loads that depended on the previous decision.

## Fix

An inverter buffers each StrongARM output, and the set-reset latch is made of NAND gates. Both buffers start every strobe in the same state. The two starting states now give +0.16 mV and -0.37 mV.
