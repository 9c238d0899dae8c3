# Minimum areas on short strips and unused gate pads

## Seen

The first pixel passed LVS but not DRC. `signoff run build/scratch/leaves.toml --only drc,lvs` gave 11 M2.d errors (Metal2 under 0.144 um2) and 2 M3.b errors in `gelcol_pixel`.

## Cause

The generator puts a Metal2 pad on both gate contacts of every device, and only the lower one is wired, so the upper pad (0.28 x 0.29 um) stands alone under the minimum area. On the w=0.5u devices the Metal2 over each strip is 0.44 um long, which is also too small once the Via2 sits on it. The M3.b errors were notches between the 0.3 um via pads and the 0.2 um tracks that joined them.

## Fix

The script lengthens every unused upper gate pad upwards by 0.5 um, away from the strips, and widens the outer strips of single-finger devices narrower than 0.8 um outwards by 0.45 um on Metal2. Tracks and trunks are now 0.3 um wide, the same as the via pads, so they leave no notch. The pixel then passed DRC with the same command.

Multi-finger gates are not lengthened, because the pad nubs of neighbouring fingers would leave notches.
