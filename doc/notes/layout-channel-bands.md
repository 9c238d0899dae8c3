# Supply short where the two bands of a channel met

## Seen

The first line driver failed LVS with `the ports vdda and vss are shorted (that net is the substrate's)` while DRC showed nothing that explained it.

## Cause

The space between two rows of devices holds two bands of tracks. Sources and drains of the row below rise to Metal4 tracks in the lower band, and gates and ring taps of the row above fall to Metal3 tracks in the upper band. The PMOS row had been placed by hand 9.5 um above the NMOS row, which left 0.26 um between the top track of the lower band and the bottom track of the upper band. The Metal3 stub of the NMOS sources (vss) reached 0.15 um past its track and ran into the Metal3 track of the PMOS ring tap (vdda).

## Fix

Rows are no longer placed by hand. Each row is set from the number of nets in the channel below it, so that the lowest track of the upper band lies 0.6 um above the highest track of the lower band. The script also reports any channel whose bands come closer than 0.52 um. All leaves then matched in LVS.
