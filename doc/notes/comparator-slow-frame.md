# Comparator version that failed the slow frame

## What was seen

The comparator with the starved latch tail, the preamp gain raised to about 8 and the vbp dummy (the versions described in the notes on the latch offset, the vbp droop and the hysteresis) met the offset and decision rows on their own benches. In the whole sign-off run, however, the frame at the slow corner recorded two wrong indices: column 1 reset the 0.8x pixel at 2Ts while its held sample lay 41 mV above Vref, and column 0 reset the 1.5x pixel at 3Ts with its sample 43.5 mV above Vref. Only two pixels counted as correct, and the index row counted two errors.

## Cause

Not found in the time available. The offset bench drives one comparator with a settled column, while the frame runs two columns with the sequencer's real line timing and the array replicas at m = 638 on vref and vbp, at Vref near 0.82 V. The wrong decisions were both "below" at 40 mV or more of margin, so the fault is larger than any offset the offset bench reported.

## Fix

The comparator is back at the previous version, with the cascoded input pair and the triode loads but the original latch. That version met the frame at every corner and at both crossings, and gives an offset of -6.9 to +8.1 mV (mean plus and minus three sigma, 30 samples, typical) and a decision time of 111 ns at the slow corner. The later latch changes stay out until the frame at the slow corner passes with them.

## Check against the array kick

The revision differs from the present netlist only in its loads (xm12 and xm13 at l=28u instead of l=16u). It was run in the threshold bench at slow with nominal devices, with its netlist changed in a copy of the run folder:

| Host source on `vref` | `vref` at the far column at the strobe | At the host end | First compare, 25 mV above Vref |
|---|---|---|---|
| 1.5 kOhm and 2 pF | +62.0 mV | +43.7 mV | wrong |
| 1.5 kOhm and 3 nF | +3.2 mV | +2.4 mV | right |

This confirms that the array kick made the wrong decisions. The longer loads let a preamp with all of its tail current on the `vref` side push its cascode out of saturation, so the kick is several times that of the present version. With 3 nF at the host the revision still leaves about 1.4 uA in the line at the strobe (0.8 mV across it) and misses the 3 mV of the threshold shift row at the far column, where the present version reads +1.75 mV with no current left in the line. The revision therefore stays out.
