# Vref in the frame

## What was seen

The frame bench set Vref at 5.6 us, half the swing below the column level read at the end of row 0's reset, and the score judged every compare against that set value. Read from the waveforms of a frame with other lights, `vref` two nanoseconds before the first strobe of each row was off from the value that the bench printed and scored by the amounts below (gelcol plan review, Review of the drawn column, R35).

| Corner | Row 0, first strobe | Row 1, first strobe |
|---|---|---|
| typical | -9.4 mV | -2.4 mV |
| slow | -48.7 mV | -15.6 mV |
| fast | +16.4 mV | +4.9 mV |

At slow a pixel that the score placed 15.8 mV below Vref was 0.2 mV below the threshold that the comparator saw. The index row leaves out compares within 25 mV of Vref, so it could count a compare near the real threshold as a clear one, or the other way round. With bright pixels in row 0 the set value also ran 8.5 to 9.1 mV lower.

## Cause

The host's 3 nF behind 1.5 kOhm settle with a 4.5 us time constant, and row 0's first compare came 7.8 us after Vref was set, 1.7 time constants. The bench started `vref` from a guess in the supply alone, 50 to 270 mV from the value it later set. The soft-reset level depends on the photocurrent, so a level read from row 0's own pixels follows row 0's light. The score never saw `vref` itself.

## Fix

A dark pixel of the bench, on its own column with a 2.2 pF load and a sink on the slice's `vbn` and `vbc`, is soft-reset through M4-M5 from 0.1 to 1 us with `rdrain` low for the first two ticks, the same reset as the threshold bench gives its pixel. Its column is read at 1.3 us, and Vref is set half the swing below it, 3 us before the first row reset. The compressed frame still leaves only 12 us to the first compare, so a 10 Ohm switch across the host's source charges the decoupling until 2 us and then opens. Every compare sees the 1.5 kOhm source alone.

The bench reads `vref` at each row's strobe, where `comp_clk` crosses half of `vdda` at the comparators, about 10 ns after the sequencer's edge, and stops the run when that crossing is not 50 to 100 ns before its capture. It prints these figures.

| Figure | Meaning |
|---|---|
| `dark_level_v` | column level of the dark pixel after its reset |
| `vref_v` | set value, half the swing below the dark level |
| `vref_R_K`, `changed_vref_R_K` | `vref` at the strobe of row R, operation K, in the first and second frame |
| `vref_settle_mv`, `changed_vref_settle_mv` | `vref` against its set value a tick before the frame's first enable |

The settling figure is read a tick early because the edges of `comp_en` and `comp_en_b` start to lift `vref` at the slice a few nanoseconds before `comp_en` crosses half of `vdda`. The lift peaks near 80 mV just after the enable (typical), and the array pulls `vref` back to within 2 mV by the strobe. The score takes each compare's distance and the ideal comparator's index from `vref` at that compare's strobe, and prints the largest distance of `vref` at a strobe from its set value as `vref_offset_mv`. It refuses any value that is not a plain decimal number, so Inf, NaN and hexadecimal, octal or binary numbers fail the run.

The threshold bench now reads `vref`, the hold and `vbp` at the crossing of `comp_clk` at its comparator as well. Without mismatch at commit 3a815e3, `vref` there lies 1.58 mV below its set value at typical (dark scene), 0.81 mV at slow and 1.92 mV at fast, where the sequencer-side edge at 6708e46 gave +0.76 mV at typical. The row's 30 samples a corner were not run with the new reading.

## Check

`signoff sim signoff/gelcol.toml frame --corner CORNER`, one run each at commit 629c196, on the extracted leaves with nominal devices:

| Corner | Dark level | `vref` before the first enable | `vref` at the strobes | Worst pixel | Closest compare | Index errors | Correct pixels, both frames | Conversion shift | Time |
|---|---|---|---|---|---|---|---|---|---|
| typical | 1.4551 V | +0.03 mV | -1.30 to -1.71 mV | -1.31% | 41.3 mV | 0 | 4 and 4 | 0.048 mV | 1467 s |
| slow | 1.0396 V | +0.04 mV | -0.59 to -1.23 mV | +1.28% | 41.5 mV | 0 | 4 and 4 | 0.042 mV | 1471 s |
| fast | 1.8933 V | -0.05 mV | -1.81 to -1.91 mV | -1.48% | 39.0 mV | 0 | 4 and 4 | 0.055 mV | 1544 s |

At typical the dark level lies 1.5 mV below the level that the bench used to read at the end of row 0's reset (1.4566 V in a run of 6708e46). The worst pixel is the largest error of a reconstructed signal against its prediction, over both frames. The closest compare is measured from `vref` at its strobe. Before the second frame `vref` was within 0.03 mV of its set value at every corner. The sink lines look settled at every hold. From hold to hold `vbn` moved by at most 0.05 mV and `vbc` by at most 0.08 mV at every corner, and the far sink carried the following.

| Corner | `vbn` | `vbc` | Far sink |
|---|---|---|---|
| typical | 0.61087 to 0.61089 V | 0.88438 to 0.88443 V | 2.0455 to 2.0467 uA |
| slow | 0.69608 to 0.69609 V | 0.95226 to 0.95227 V | 1.9994 to 2.0002 uA |
| fast | 0.50758 to 0.50762 V | 0.80864 to 0.80872 V | 2.0825 to 2.0845 uA |

The times are of one core on a machine whose other cores were busy, slow and fast side by side. The frame at 6708e46 took 1426 s at typical on the same machine at the same time as a first run of the new bench, which took 1453 s. The dark pixel, the switch and the extra pause cost about 2%.
