# Frame operating point and bridge edges

## What was seen

The first frame run with every block as transistors (typical corner, `signoff sim signoff/gelcol.toml frame --corner typical`) stopped before time zero. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point ended in NaN on every node. The slice alone, with its logic inputs tied to 0 V sources, reached an operating point only through the transient fallback.

Once the operating point was forced, the transient stopped with "Timestep too small" at 226 ns on `xslice.bias_en` and, with that line driven from a plain PWL source, at 1.326 us on `xslice.grst_shifted_b`. Each time, a level shifter was switching on an edge that came from the sequencer through a `dac_bridge` with 200 ps edges.

## Cause

The PSP devices add no gmin, so a node between two off transistors (the comparator tail behind its power gate, the M4-M5 middle node, the hold node behind an open switch) has no conductance at all in the operating point, and the matrix is singular. The transient fallback then fails on the `dac_bridge` outputs. The bridge ramps are not breakpoints of the analog solver, and a 200 ps ramp into a standard-cell buffer and a shifter left it no usable step. The same chain with a PWL source of the same edge ran cleanly.

## Fix

The frame bench sets `rshunt=1e12`, which gives every node 1 TOhm to ground, for the operating point, and lifts it to 1e30 Ohm 1 ns into the transient (design note "The simulator's shunt hid a leak from the photodiode"). The bridges into the sequencer's output buffers have 5 ns edges, which the `sg13g2_buf_2` after them sharpens again. The bridge outputs start at 0 V while the logic is unknown. The leakage bench keeps no shunt, because the shunt would draw as much as the leakage it measures.
