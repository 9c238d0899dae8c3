# Frame over its time limit in a whole run

## What was seen

The clean-clone run of `.ci/run` at commit d0d1333 ended SIGNOFF FAIL because the slow and fast frame corners gave no value. Their logs stopped near 105 us of the 129.5 us frame when the bench's limit of 25 minutes ran out, and the typical corner finished after 24 minutes 50 seconds. Every other row was met or pending.

## Cause

A whole run keeps every core busy with the 180 mismatch samples of the offset and threshold benches, and in that run a helper's threshold runs shared the machine as well. A frame corner then takes 18 to 25 minutes and more of one core, against 10 to 16 minutes on a quiet machine. A maximum step of 100 ns instead of 20 ns was tried at typical and stopped the co-simulation with a time reversal in the Icarus interface.

## Fix

The frame bench has 45 minutes a corner (commit cd16d46). The clean-clone run of that commit finished every frame corner in about 18 minutes and ended SIGNOFF OPEN, with only the pending rows open.
