# Co-simulated sequencer in the frame bench

## What was seen

A first calibration scheme ran the calibration frame as one `tran`, set the photocurrents and ran the measured frame as a second `tran` after `reset`. In a two-instance test of `d_cosim` with Icarus, the second run warned "mismatched XSPICE/co-simulator input counts: 3/0" and the logic's outputs stayed at 0.

In the first whole frame at the typical corner, ngspice printed 28 "time reversal ... in Icarus Shim VPI" errors in the first 38 us of frames, each 4 ps to 5.3 ns back, around sequencer clock edges.

## Cause

The Icarus shim of `d_cosim` is started once and cannot be restarted by a second analysis. The reversals come from the analog solver rejecting a step after the shim had already moved the logic to the end of that step. The shim reports a reversal only when it is larger than one time step of the Verilog module, which was 1 ps.

## Fix

The frame is one transient. It stops with `stop when` after the calibration frame, measures the reset level and the saturation photocurrent, sets the threshold and the four photocurrents with `alter`, and goes on with `resume`. The co-simulation wrapper uses a 10 ns time step, so reversals shorter than that pass without a message. The sequencer acts only on clock edges 25 ns apart, so each edge still has its own Verilog time step. A time step of 1 us was tried first and lost clock edges, so the sequencer never left reset.
