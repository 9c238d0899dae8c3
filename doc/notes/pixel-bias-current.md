# Bias and sink current after removing the cascoded reference

## What was seen

With a plain reference diode (w=10u l=2u) and exact 1:1 and 2:1 copies, the bias drew 2.23 to 2.27 uA from vdda and the sink carried 1.89 to 1.96 uA, measured with a DC sweep of the column voltage at the three corners.

## Cause

The reference diode sits at about 0.6 V of drain, the vbp copy at about 2 V and the sink's lower device at about 0.2 V. DIBL at l=2u gives the vbp copy about 10% more current and the sink about 5% less.

## Fix

The vbp copy was narrowed to w=9u and the sink's lower device widened to w=21u. The bias now draws 1.98 to 2.04 uA in all from vdda and the sink carries 1.99 to 2.06 uA. Its compliance, where the current has fallen by 1%, is 0.18 V at the slow corner.
