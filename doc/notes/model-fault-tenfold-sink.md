# Planted tenfold sink no longer found by the model bench

## What was seen

The fault `sink_extra_digit` gives the sink's lower device 210 um for 21 um. On the bias of 7fff968 the model bench read the transistor column 1.6 to 4.1% apart from the model at slow, past the 2% of `model_agreement`. In the clean-clone run of 0cc0f4b, with the sink lines driven by their own diodes, the same fault left the model within 1.02%, 0.94% and 1.14% at typical, slow and fast, and the sign-off's faults check failed.

## Cause

The model takes its parameters from block runs of the same netlist. A sink ten times wider only raises the column current, and the follower, hold and select figures that the blocks measure follow it. With the old bias the tenfold sink also loaded the weak `vbn` diode, which the short blocks and the longer reference saw differently. The stiff drive removed that difference.

## Fix

The fault stays in as a listed miss (`gelcol:faults:sink_extra_digit`). A second fault, `sink_cascode_gate`, wires the cascode's gate to the column. The sink then needs about a threshold more headroom, and the bottom of the swing clips at slow, which the linear follower of the model does not follow. It was found at slow in the run of 6069c8a.
