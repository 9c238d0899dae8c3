# vbp pulled down when the comparators are enabled

## Seen

In the offset bench with the bias block and the 638-column replica, vbp fell when the comparators were enabled, from 2.398 V to 2.308 V at typical, from 1.985 V to 1.899 V at slow and from 2.825 V to 2.730 V at fast. It recovers over microseconds. The preamp current roughly doubled during every compare, and the preamp outputs moved from 0.34 V to 0.63 V.

## Cause

When the power gate closes, each tail leaves triode for saturation and its channel charge drops by about a third. All columns do this at once and vbp has no low-impedance source, so the line falls by about a third of the tail overdrive whatever the number of columns.

## Fix

A dummy PMOS (w=6u l=2u) with its gate on vbp and its source and drain on a small local driver is switched on at the same edge. Its channel forms at the overdrive of the tail and returns the charge. The droop is now 3 mV at typical, 7 mV at slow and under 1 mV at fast. The local driver takes the dummy charge from vdda, so the comp_en line does not carry it.

## Check with the dummy restored

The dummy was removed with the revert of the comparator and is back in the netlist. The threshold bench prints the largest fall of `vbp` from its idle level to the strobe over its six compares (`vbp_droop_mv`), with the other columns on the same `vbp` line. The supply bench now loads `vbp` with the lumped replica of the other 638 columns, on their own supply `vdda_rest` so that their current is not counted, and prints `vbp` before an enable and at its strobe.

| Bench and corner | vbp idle | Fall at the strobe |
|---|---|---|
| supply, typical, nominal | 2.398 V | 2.7 mV |
| threshold, typical, nominal | 2.398 V | 2.3 mV dark, 5.1 mV at the bottom of the swing |
| threshold, slow, nominal | 1.985 V | 3.3 mV dark, 6.0 mV at the bottom of the swing |
| threshold, slow, 30 samples | 1.967 to 2.001 V | 5.4 to 6.7 mV, the larger of the scenes |
| threshold, fast, 28 samples | 2.807 to 2.840 V | 3.5 to 5.1 mV, the larger of the scenes |

The fall is largest with the other columns at the bottom of the swing, where their current flows in the hold-side halves. It is a few millivolts at every corner, against the 92 mV that was seen at typical without the dummy, so the preamp current changes by a few percent during a compare. With the array on `vbp` the supply bench reads 8.65 uA for the column at typical (`signoff sim signoff/gelcol.toml supply --corner typical`), against 8.55 uA without it.
