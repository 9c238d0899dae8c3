# Hold capacitor filling the column pitch

## Seen

The hold capacitor (`cap_cmim` w=18.2u l=18.2u, 500 fF) has a Metal5 bottom plate of 19.4 x 19.4 um, because Metal5 must enclose the MIM by 0.6 um. In a 20 um column that leaves no room for a Metal5 lane beside it, while the column lanes (vdda, vddl) run on Metal5 from leaf to leaf.

## Cause

The sampler is the only leaf that a shared lane cannot cross on Metal5. Its bottom plate is vss, so the vss lane may touch it, but vdda and vddl may not.

## Fix

The bottom plate takes the vss lane directly. The vdda lane, and the vddl lane that the column carries past the sampler, drop to Metal4 through a Via4 1.2 um outside the plate (1.8 um from the MIM, above the 0.81 um of MIM.i) and cross under the capacitor. The top plate is reached through a TopMetal1 strap 1.64 um wide on the hold lane, with a TopVia1 on a Metal5 island 1.2 um above and below the plate. The lower island carries `hold` down to the comparator, and the upper one rises to the switches.

`gelcol_sample` then passed DRC and LVS with `signoff run build/scratch/leaves.toml --only drc,lvs`, and the extraction reads `cap_cmim l=18.2u w=18.2u` between `hold` and `vss`. Magic's own DRC flags a MIM.e error where the strap crosses the MIM edge. The kit's KLayout deck, which signoff judges, does not.
