# Frame over its time limit in a whole run

## What was seen

The clean-clone run of `.ci/run` at commit d0d1333 ended SIGNOFF FAIL because the slow and fast frame corners gave no value. Their logs stopped near 105 us of the 129.5 us frame when the bench's limit of 25 minutes ran out, and the typical corner finished after 24 minutes 50 seconds. Every other row was met or pending.

## Cause

A whole run keeps every core busy with the 180 mismatch samples of the offset and threshold benches, and in that run other threshold runs shared the machine as well. A frame corner then takes 18 to 25 minutes and more of one core, against 10 to 16 minutes on a quiet machine. A maximum step of 100 ns instead of 20 ns was tried at typical and stopped the co-simulation with a time reversal in the Icarus interface.

## Fix

The frame bench has 45 minutes a corner (commit cd16d46). The clean-clone run of that commit finished every frame corner in about 18 minutes and ended SIGNOFF OPEN, with only the pending rows open.

## Integration method

The frame stayed on gear when the offset and threshold benches moved to the trapezoidal method, because the two methods put the held samples up to about 1 mV apart and it was not known which was nearer. Copies of the typical deck of commit fc8bb61 (calibration beside the first frame, KLU), each run directly with ngspice pinned to one core, settle it. Against the trapezoidal method at a truncation tolerance of 1, the 40 held samples and reset levels of both frames lay:

| Run | Largest difference | Time on one core |
|---|---|---|
| gear, tolerance 7 (the bench until now) | 1.54 mV | 973 s (`signoff sim`) |
| gear, tolerance 1 | 0.32 mV | 1701 s |
| trapezoidal, tolerance 7 | 0.19 mV | 864 s |
| trapezoidal, tolerance 20 | 3.5 mV | 570 s |

Gear at the default tolerance read all but three of the 40 levels higher than the reference, by up to 1.5 mV, and the reference put the worst pixel of the typical frame at -1.31% where gear gave -1.18%. The trapezoidal method at the default tolerance is the nearer of the two and about 11% faster, so the frame now uses it. A tolerance of 20 was not usable: it put one pixel at +2.19%.

In the clean-clone CI run of commit 33859af, the first with the trapezoidal frame, the three frame corners took 708 to 739 s of one core each, every pixel of both frames was read within 2% (worst -1.50%, the 0.25x pixel of the second frame at slow) with 0 index errors, and the whole run took 24.1 minutes.
