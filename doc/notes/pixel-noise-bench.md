# Noise bench checks that did not run

## What was seen

Two faults in early versions of `benches/noise.sp` let a result through unchecked.

1. The check that the held photodiode sits at the replica's reset level compared against `reset_level`, a vector of the transient plot, after the `op` had made a new plot current. ngspice printed a warning, evaluated the condition as false, and went on. The printed `pd_level_v` and `follower_ua` were empty for the same reason.
2. With `creset` low at time zero the replica's photodiode and M4-M5 middle node float, and at the fast corner every operating point in the deck failed gmin and source stepping and fell back to a transient operating point. In one of these runs the bias also settled in its zero-current state, which the bias start note describes.

## Cause

Vectors in the ngspice control language belong to the plot in which they were made. Floating nodes that only leakage defines do not converge at 85 C with this kit.

## Fix

The bench copies every value it needs across plots into a control variable (`set reset_text = "$&reset_level"`) before it runs the next analysis, and it fails with `quit 1` when the follower current or the photodiode level is out of range. The replica's `creset` is high from time zero, so its photodiode is held by M4 and M5 until the flush. The operating points now converge directly at all three corners.
