# Generator vias on devices narrower than 0.5 um

## Seen

The level shifter's load devices (`sg13_hv_pmos` w=0.3u l=3u) and the first inverter of the line driver (`sg13_hv_nmos` w=0.4u l=0.45u) failed the kit's KLayout deck as the generator drew them. `signoff run build/scratch/leaves.toml --only drc,lvs` gave 16 M2.b errors in `gelcol_level_shifter` and 8 in `gelcol_line_driver`. The Metal2 over each source or drain strip came within 0.17 um of the Metal2 pad on the gate contact, diagonally, where the rule asks for 0.21 um.

Drawing the gate contact without its via (`viagate 0`) and placing a Via1 on the gate's Metal1 pad instead gave 12 V1.c and 2 V1.c1 errors, because that pad is only 0.2 um tall and leaves 0.005 um of Metal1 around the cut.

## Cause

Below a finger width of 0.5 um the generator keeps the gate contacts as close to the channel as on a wide device, but the strips are too short to keep their Metal2 clear of the gate pad. The gate pad's Metal1 is sized for a contact, not for a via.

## Fix

For a finger under 0.5 um the script asks the generator for no vias at all (`viagate 0 viasrc 0 viadrn 0`) and draws its own. Each strip gets a Via1 0.12 um off its centre, away from the gate, on a Metal1 and Metal2 tab that also brings the strip to the minimum areas, and its Metal3 stub rises 0.45 um further out. Each gate pad gets a 0.44 x 0.21 um Metal1 patch, and the lower one carries the Via1 with its Metal2 stub reaching 0.05 um past the cut. After this the same command reported no error on any leaf, and LVS still matched the schematic sizes (w=0.3u and w=0.4u) exactly.

Note that the devices concerned are `xm1` of the sampler, `xmp1` and `xmp2` of the level shifter and `xmn1` of the line driver. A change of width across 0.5 um switches a device between the two ways of drawing it, so check DRC after such a change.
