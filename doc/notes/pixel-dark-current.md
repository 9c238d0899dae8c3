# Photodiode dark current from the dantenna model

## What was seen

After a reset in the dark, with no photocurrent source, the photodiode and the column fall steadily. A one-pixel transient with its sink and bias, read from 1 us after the reset, gave these drops:

| Corner | pd drop in 10 us | Column drop in 39 us (about T0) |
|---|---|---|
| slow | 22 mV | 70 mV |
| typical | 111 mV | 318 mV |
| fast | 410 mV | 990 mV |

A DC sweep of the `dantenna` junction alone gave 0.18 nA at 2 V of reverse bias at 27 C and 0.97 nA at 2.7 V at 85 C. The current is the same for a 5.4 x 5.4 um and a 2 x 2 um junction.

## Cause

The kit's `dantenna` model describes a soft reverse breakdown (breakdown current 0.35 uA at 11.6 V with an emission coefficient of 48.9), and the breakdown current is not scaled with the junction area. Near the reset level it therefore leaks a fixed 0.1 to 1 nA per instance, which is comparable to the photocurrent that moves the column by the 0.4 V design swing in T0 (about 0.25 nA).

## Fix

The pixel cell has no photodiode of its own now. Shrinking the junction does not help, because the leakage does not depend on its size. Within one pixel the leakage is the same before and after a reset, so the reset benches are not affected. Every bench that integrates for microseconds sees it as dark signal, however, and at the fast corner it alone moves the column by more than twice the design swing in T0. The benches therefore use a bench photodiode (`gelcol_photodiode` in `benches/photodiode.sp`), a junction with the area and edge capacitance and the forward currents of the kit's model, without the breakdown branch. It is not part of the pixel cell, because it is a bench model of the light-sensitive junction.
