# Frame calibration from two samples

## Seen

The calibration frame, a whole frame at one light before the measured one, took half of the frame bench's 111 us. A first shorter calibration read the reset level straight from the column 45 ns after `creset` fell, with the row still selected, and the drop to the first held sample. At typical it gave a reset level of 1.4311 V, 7 mV above the 1.4237 V that the held samples of the full calibration frame gave once they were taken back to the end of the reset. The drop, and with it the saturation photocurrent, would have been 3.5% off, more than the frame's 2% tolerance on the reconstructed signal.

## Cause

The column has not settled 45 ns after the reset ends. The follower's output resistance with the 2.2 pF column line gives a time constant of roughly 40 ns, and `creset` falling injects charge into the photodiode that the column follows only later. Only one tick separates the end of the reset from the fall of the row.

## Fix

The calibration samples row 0 twice, at its first and second compare, Ts apart at one light, with Vref at 0 V so that no compare resets it. The rate comes from the two held samples, so the hold step and the reset transient cancel, and the reset level is taken back to the end of the reset along that rate. A reset pulse then stops the sequencer and the measured frames start from a flush. At typical the new calibration gave a reset level of 1.4231 V and a saturation photocurrent of 265.3 pA, against 1.4237 V and 263.3 pA from the full calibration frame (`signoff sim signoff/gelcol.toml frame --corner typical`, both versions). The calibration now ends at 23.4 us instead of 56 us.
