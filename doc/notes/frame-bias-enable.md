# Bias enable and the frame start

## What was seen

With `bias_en` raised by the sequencer when it leaves reset, the sinks carried no current for about 40 us and `vbp` had not settled, because 638 comparator tails load `vbp` (see the note on the bias start-up with the array load). A calibration frame that started right after reset read a column with no sink.

## Cause

The bias block has no start-up assist, and the array load on `vbp` is about 60 pF against its 1 uA diode. The bias is a power-up setting of the host, not a per-row event, so the sequencer had no reason to own it.

## Fix

`bias_en` comes from the host, like `iref`, and the sequencer no longer drives it. Every bench that runs the column holds `bias_en` high from its operating point, so the bias starts settled. How long the host must assert `bias_en` before the first compare is given in the README, section "Host requirements".
