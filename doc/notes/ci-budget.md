# CI time over its aim

## Seen

The clean-clone run of 6069c8a took 50.4 minutes on 8 cores and 20,867 core-seconds for `signoff/gelcol.toml`. CI aims at 30 minutes and at a budget of 12,000 core-seconds for every configuration, the logic and the flow included. The threshold (8,630) and offset (4,678) samples and the frame (3,894) take 82% of it, the model bench and its two planted faults another 10%.

## Cause

Every bench spends most of its time evaluating PSP transistors, once a Newton iteration each. The mismatch rows need 90 runs of each comparator bench, and each run carries the column under test, the array's replicas along the `vref` line, the bias with the other columns' sinks, and the shifters and line drivers of the global lines, about 250 (offset) and 440 (threshold) transistors. The frame carries about 600 for 106 us.

## Attempts

1. Comparator benches (design note "Run time of the comparator mismatch benches"): no compare in the reset-level run and no pixel reset in the trials, latches held through the operating point, the default Newton limit, 8 trials in the offset search, steps held within 2 ns only through the compares, KLU. The offset sample went from 73 s to 55 s and the threshold sample from 144 s to 94 s on a lightly loaded machine.
2. Fewer transistors (design note "Line drivers in few fingers"): the global line drivers drawn in few long fingers (20 transistors each to 10), and the column's `creset` line driven by a cell of its own (9). Single runs at typical took 13% less (threshold), 10% less (offset) and 15% less (frame).
3. Simulator settings, on copies of the typical decks with mismatch: a relative tolerance of 1e-3 took the threshold sample from 87 s to 62 s, but moved offsets by 0.3 to 0.5 mV and stopped one of three offset samples, so it was dropped. Without the 2 ns steps through the compares the threshold sample took 8 to 10% less and moved `vref` at the strobe by 0.03 to 0.06 mV, so the steps stay. Skipping Newton before gmin stepping (`noopiter`) and node sets on the bias did not stop the failures below and were not timed further. The truncation tolerance of 50 that the comparator benches ran at turned out to stop samples at the strobe (design note "Comparator benches stopped at the strobe"), and the gear method at its default tolerance that they now need took 179 s a threshold sample and 92 s an offset sample in the whole run of 0ca5e1c, against 96 s and 52 s in the run of 6069c8a, far more than the second attempt gained.

## Where it stands

The clean-clone run of d08c587 took 30.4 minutes and 13,381 core-seconds, the column's own bench included, and the run of e0937e2, with the same comparator and frame decks, 37.0 minutes and 16,400 (README, section CI time). Its comparator decks are those of the run of 0ca5e1c, which took 73.5 minutes and 31,822 core-seconds, and their samples took 67 s (threshold) and 33 s (offset) in the run of d08c587 against 179 s and 92 s there, so the machine's load moves the total by a factor of two. The frame runs at a charge tolerance of 1e-16 since commit 1669665, which took single frame runs from 9 to 11 minutes a corner to 16 to 18 (design note "The simulator's shunt hid a leak from the photodiode"). What remains is the number of transistor runs that the rows ask for: 30 mismatch samples of two comparator benches at three corners, and a frame at three corners. Fewer samples, fewer corners or a coarser `vref` line would be a weaker check, so the item stays open in `signoff/pending` (`ci_budget`) with its best figure, 13,381 core-seconds in the run of d08c587.
