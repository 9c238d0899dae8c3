# Comparator benches away from the column's operating point

## Seen

The offset and decision benches set Vref to 0.6 + (vdd - 2.97) x 1.2 / 0.66, which is 0.6 V at slow, 1.2 V at typical and 1.8 V at fast, and held the other columns at Vref. A soft reset of a dark pixel through M4 and M5, with `rdrain` low for its first two ticks, leaves the column at these levels (nominal devices, read 6 ticks after `creset` falls):

| Corner | Reset level | Vref from the reset level | Old Vref |
|---|---|---|---|
| typical | 1.427 V | 1.227 V | 1.2 V |
| slow | 1.027 V | 0.827 V | 0.6 V |
| fast | 1.850 V | 1.650 V | 1.8 V |

The old benches ran the input pair 0.23 V away from its operating point at slow and 0.15 V at fast, and never put the other columns where a column can be.

## Cause

The formula was a straight line through guessed levels, not a measurement.

## Fix

The `offset`, `decision` and `threshold` benches each contain a pixel (with the bench photodiode), its sink and the bias. The first transient of every run resets that pixel and reads the column level, and Vref is set 0.2 V below it before the compares. The other columns sit at the reset level (dark), at the reset level less 0.4 V (the bottom of the swing), or half at each. The offset bench puts them on the other side of Vref from the trial level of the column under test, and the decision bench does the same for each of its three compares.

Note that the column still falls by 6 mV in the 4 ticks before it is read (1.4327 V to 1.4268 V at typical) as it settles from the `creset` edge, so Vref depends on the read time by a few millivolts. This does not matter for the offset, which is measured against the Vref of the same run.
