# Light changes between back-to-back frames

## Seen

With frames back to back, the frame bench first changed each row's lights in the conversion window of its fourth operation, 10 ticks after the capture and 10 before the row reset, and scored two frames. At typical the second frame was correct, but every pixel of the first read wrong: the 0.25x pixel dropped 64.1 mV against 100.5 mV predicted (-36%), the 3x pixel 294.9 mV against 256 mV (+13.5%).

## Cause

Operation 4 captures the frame's fourth sample, resets the row, which starts the next frame, and then samples the reset level 22 ticks after the reset ends as the frame's reference. The reference therefore carries the next frame's light for 22 ticks (the 0.25x pixel, turned to 3x, lost 32 mV there). A soft reset level also follows the light: with the model's reset slope at typical (1.76e7 V/A at the photodiode) the column's reset level moves about 11 mV between 0.25 and 3 times saturation. Between back-to-back frames there is no instant at which both effects miss both frames. A change before the row reset ends moves the earlier frame's reference, and a later one puts both lights into the later frame's drop, whose start reset and reference reset then see different lights.

## Fix

The bench runs three frames from one start pulse and changes every light 10 ticks after row 0's second capture of the second frame. The first frame sees only its own lights up to its reference, the third only the changed ones from its start reset on, and the second carries the change. The score judges the second frame on its indices alone, against `vref` at each strobe, and reports its drops. The frame is 44 us longer than with two frames.

A host sees the same thing in a moving scene: the frame in which a pixel's light changes reads up to about 11 mV of reset-level shift plus 22 ticks of the new light beside its signal.

## Check

`signoff sim signoff/gelcol.toml frame` (all three corners) on the sequencer with three back-to-back frames: every row of the frame met at typical, slow and fast, the first frame within 1.51% and the third within 1.54% of their predictions, and every index of the second frame equal to the ideal comparator's. Its closest compare lay 4.5 to 5.7 mV from `vref`, so it does not count towards the index row, which excludes compares within 25 mV.
