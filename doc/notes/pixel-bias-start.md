# Bias settling at zero current

## What was seen

The first working bias used a low-voltage cascode reference and gave the vbp branch a cascode gated by vbc, while vbc itself came from a PMOS copy of vbp. In `benches/noise.sp` at the fast corner the operating point settled with vbn at 3.07 V, vbc at 0.13 V, and 0.5 nA in the sink, so the follower carried 9 nA and the column sat 0.8 V below the photodiode. The bench stopped on its own follower current check. An earlier draft had left `iref` unconnected, which also showed as vbn at 0 V in the sink test.

## Cause

vbc depended on the vbp branch, whose current passed through a cascode gated by vbc. With vbc low that cascode is off, the vbp diode carries nothing and vbc stays low, so the loop has a stable state at zero current. This block has no start-up circuit, so the loop itself had to go.

## Fix

The bias is now a chain with no loop: `iref` sets vbn on a plain diode, a copy of vbn sets the vbp diode current, and a copy of vbp feeds the vbc diode. The reference and the sink therefore no longer share a cascode, and the DIBL difference that follows is described in the bias current note. The operating point now converges directly at all three corners.
