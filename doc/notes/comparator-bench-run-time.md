# Run time of the comparator mismatch benches

## Seen

The offset and threshold benches run 30 mismatch samples for each of their rows and took most of the sign-off's simulation time. Copies of the typical decks with `rusage` after every transient showed where the iterations went.

| Run | Offset bench | Threshold bench |
|---|---|---|
| reset-level run | 7362 iterations, 3236 of them in the operating point | 7937 iterations, 1439 of them in the operating point |
| one trial or scene | about 6160 iterations, 2310 of them in the operating point | about 14,500 iterations, 1600 of them in the operating point |
| whole sample | about 62,000 iterations in 9 trials | about 52,000 iterations in 3 scenes |

## Cause

The reset-level run also stepped through the compares, because the sequencer sources start at time zero in every run, and nothing read them. The trials and scenes likewise stepped through the pixel reset at 50, 100, 200 and 1000 ns, which only the reset-level run reads.

Newton failed from the default start in every operating point, and the limit of 1000 iterations spent 900 more of them before gmin stepping took over. Gmin stepping then found the point, with the set-reset latch of each comparator in whichever state the path of the search left it.

In the threshold scenes the 2 ns step limit put a time point at least every 2 ns through the 2 us between the operations. The limit cannot simply be raised. With 10 ns, `vref` at the far end of its line moved by up to 23 uV at the strobe (bottom scene at typical), against 2 uV with 2 ns, both measured from a run at 0.5 ns. Longer steps between enable and strobe, where the preamps settle and the array kicks `vref`, cost that accuracy, while longer steps in the idle between the operations did not.

## Fix

- Each bench has two delays, `compare_delay` and `pixel_delay`. The reset-level run moves the compares past its end, and the trials and scenes move the pixel reset past theirs.
- Every decision latch is held high through the operating point by `.ic`, as every trial and scene of the unchanged benches started it in the column under test. The operating point then no longer depends on how it is found, and the benches run at the default Newton limit of 100 iterations. The latches of the other columns started either way before, and their state moves the offset of the column under test by under 1 uV (typical sample 1).
- The offset search starts from plus and minus 12.8 mV and takes 8 trials, so its result is 0.1 mV wide, against 0.0625 mV before. A search that ends at an edge of the bracket takes 9 more trials over the next 51.2 mV outside it, so that a sample beyond the bracket reads its own offset rather than the edge, which would hide part of it from the three-sigma figure.
- The threshold scenes take steps of up to 10 ns, and a source with a corner every 4 ns from 10 ns before each enable to 142 ns after it keeps the step within 2 ns through the compares. They stop at the end of the second power-down edge, 1 ns after the last capture, and use the KLU solver, which is 4 to 11% faster on this circuit.

## Check

Both versions of each deck ran side by side at typical with nominal devices, on an otherwise lightly loaded machine.

| Bench | Before | After |
|---|---|---|
| offset | 61,946 iterations, 73 s | 40,699 iterations, 55 s |
| threshold | 52,027 iterations, 144 s | 33,565 iterations, 94 s |

The figures were compared with those of the unchanged benches on nominal devices and on samples 1 to 4 at every corner (`signoff sim signoff/gelcol.toml offset threshold --corner CORNER --samples 4`). Every offset lies within 0.07 mV of the old one, inside the 0.1 mV resolution. A finer search at typical put the flip point at -0.8021 mV before and -0.8065 mV after. The threshold decisions are the same, the decision times lie within 10 ps and `vref_shift_mv` within 1 uV. The reset level reads 0.15 to 0.45 mV higher than before, because the reset-level run no longer runs a compare before the reading. Vref follows it, and the offset is measured from Vref.

Mismatch samples 15, 24 and 27 of the threshold bench at the fast corner, which stopped with "Timestep too small" at reltol=1e-3, ran through at reltol=1e-4 with both versions, with 0 wrong decisions. The 30-sample runs of either bench were not repeated with the change.

## Not done

- The reset level cannot be read once for all samples, because each sample is its own ngspice run and the reset level moves by about 10 mV between samples.
- Nodesets from a solved operating point let Newton converge in 12 to 210 iterations, but only with 60 to 130 of them, and a small change of the set made Newton fail again. Source stepping failed, and KLU made the offset operating points longer.
- A larger `trtol` (14) or the trapezoidal method saved 13% and 18% of the threshold iterations, but moved the decision times by 8 and 22 ps, and a looser tolerance has stopped fast-corner samples before.
- Neither bench reaches one minute of one core a sample on a machine where the old threshold bench took 2.5 minutes. Almost all of what is left is the eight trials of the offset search and the two compares of each threshold scene, and a longer step through a compare moves the figures.

## Second round

### Seen

The clean-clone run of `.ci/run` at commit cd16d46 took 48 minutes on 8 cores, over the 30 minutes aimed at. With the changes above, one offset sample still took about 100 s and one threshold sample about 130 s of one core (copies of the typical decks, `rusage` after every transient, gear at the default truncation tolerance), and the two benches ran 180 samples.

### Cause

- In an offset trial, about 1590 of 5390 Newton iterations went to the operating point, because gmin stepping starts the level shifters and line drivers of the global lines from nothing.
- Each compare took about 1100 accepted time points, most of them in the few nanoseconds around the enable, hold and strobe edges. The step there was set by gear's truncation error at the default tolerance. Neither a larger `trtol` with gear nor reltol=1e-3 was usable: the first saved little, and the second stopped mismatch samples with "Timestep too small" (see above).

### Fix

- Both benches start the global lines and the shifter outputs at the levels their drivers give before the first compare (`.ic`). The operating point of an offset trial then takes about 360 iterations instead of 1590.
- Both benches use the trapezoidal method with a truncation tolerance of 50. A threshold scene then takes about 4300 Newton iterations and 1180 time points instead of 10,300 and 3140 (typical, nominal devices).
- The offset search ends with trials a few tens of microvolts from the flip point, where the latch sits near its balance. There the plain trapezoidal method stopped with "Timestep too small" at typical sample 6 (0.1 mV from the flip) and fast sample 23 (0.05 mV from it), and a rerun of the failed trial with gear is no way out, because the sign-off counts any run that printed the stop as failed. The offset bench therefore damps the method slightly (`xmu=0.45` instead of 0.5), and both samples then ran through.

### Check

One sample on one otherwise idle core: the offset bench went from about 100 s to 26 to 32 s, the threshold bench from about 115 to 130 s to 48 s. On single seeds the figures agreed with gear within the resolution of each: at typical seeds 3, 9 and 14 the undamped method gave the offsets of gear (-0.85, 2.25 and -2.25 mV) and the damped one -0.75, 2.25 and -2.25 mV; typical sample 6 read -6.15 mV with gear and damped, fast sample 23 3.65 mV with gear and 3.75 mV damped, one 0.1 mV step of the search apart. The threshold scene at typical gave the same decisions, decision times within 0.1 ns and `vref` at the strobe within 0.01 mV.

Then 30 samples at every corner (`signoff sim signoff/gelcol.toml offset threshold --corner CORNER --samples 30`), against the clean-clone run of cd16d46 with gear:

| Row | Corner | Gear (cd16d46) | Trapezoidal |
|---|---|---|---|
| offset, mean -3 sigma .. +3 sigma | typical | -9.88 .. 7.26 mV | -9.84 .. 7.33 mV |
| | slow | -9.12 .. 8.05 mV | -9.09 .. 8.12 mV |
| | fast | -10.84 .. 6.90 mV | -10.82 .. 6.94 mV |
| threshold wrong decisions | every corner | 0 | 0 |
| latest decision | typical, slow, fast | at most 126.7 ns over the corners | 123.7, 126.4, 122.3 ns |
| vref shift at the strobe | typical, slow, fast | at most 1.17 mV over the corners | 0.81, 1.17, 0.80 mV |

The offset rows above come from the offset bench with `xmu=0.45`; the threshold rows from the plain trapezoidal method, which ran every one of its 90 samples through.

### Left

The frame kept gear at first; runs against a tighter reference later moved it to the trapezoidal method at the default tolerance (Frame over its time limit in a whole run, Integration method).
