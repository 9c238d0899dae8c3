# vbp pulled down when the comparators are enabled

## Seen

In the offset bench with the bias block and the 638-column replica, vbp fell when the comparators were enabled, from 2.398 V to 2.308 V at typical, from 1.985 V to 1.899 V at slow and from 2.825 V to 2.730 V at fast. It recovers over microseconds. The preamp current roughly doubled during every compare, and the preamp outputs moved from 0.34 V to 0.63 V.

## Cause

When the power gate closes, each tail leaves triode for saturation and its channel charge drops by about a third. All columns do this at once and vbp has no low-impedance source, so the line falls by about a third of the tail overdrive whatever the number of columns.

## Fix

A dummy PMOS (w=6u l=2u) with its gate on vbp and its source and drain on a small local driver is switched on at the same edge. Its channel forms at the overdrive of the tail and returns the charge. The droop is now 3 mV at typical, 7 mV at slow and under 1 mV at fast. The local driver takes the dummy charge from vdda, so the comp_en line does not carry it.
