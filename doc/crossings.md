# Runs at the crossings

The locked corners pair slow process with low supply and fast process with high supply. The specification's ranges also allow the crossings below, which `make crossings` runs outside CI from `crossings/gelcol_crossings.toml`. Its limits repeat the specification's and the project's own rows.

| Corner | Process | Analog supply | Logic supply | Temperature | Passives |
|---|---|---|---|---|---|
| `slow_high` | ss | 3.63 V | 1.08 V | -20 C | wcs |
| `fast_low` | ff | 2.97 V | 1.08 V | 85 C | bcs |
| `passives_wcs` | tt | 3.3 V | 1.2 V | 27 C | wcs |
| `passives_bcs` | tt | 3.3 V | 1.2 V | 27 C | bcs |

## Results

All figures come from one run, `signoff run crossings/gelcol_crossings.toml -j 2` in a clean clone of commit 88d4297 on 2026-12-21 (33 minutes, with other work on the machine). That configuration simulates every block from its schematic, with nominal devices except where a row names samples. Its table is `build/signoff/gelcol_crossings/spec/table.md`.

| Block | Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator | input offset, nominal devices | -12 to 12 mV | 0.41 mV | slow_high | -0.03 mV | 0.41 mV | met |
| comparator | decision at 20 mV overdrive from leaving power-down | at most 150 ns | 112.5 ns | fast_low | 110.0 ns | 112.5 ns | met |
| comparator | wrong decisions 25 mV either side of Vref under the whole array | 0 | 0 | every crossing | 0 | 0 | met |
| comparator | move of `vref` at the far column at the strobe | at most 3 mV | 1.94 mV | slow_high | 1.09 mV | 1.94 mV | met |
| sample-and-hold, pixel, sink | column noise estimate | at most 300 uV | 180.7 uV | fast_low | 148.1 uV | 180.7 uV | met |
| pixel | row reset against conditional reset | at most 2 mV | 0.015 mV | slow_high | 0.005 mV | 0.015 mV | met |
| pixel | reset lag from 0.5 V lower | at most 2 mV | 1.32 mV | fast_low | 1.14 mV | 1.32 mV | met |
| pixel, sink | column output swing | at least 0.4 V | 0 V | slow_high | 0 V | 1.07 V | missed |
| pixel, sink | deviation from a straight line over 0.4 V | at most 1% | 1.13% | slow_high | 0.40% | 1.13% | missed |
| pixel | crosstalk through `creset` | at most 1 mV | 0.001 mV | slow_high | 0 mV | 0.001 mV | met |
| level shifter | pull-down current over the load, nominal | at least 2 | 4.92 | slow_high | 4.92 | 12.32 | met |
| level shifter | the same with mismatch, 30 samples | at least 2 | 4.47 | slow_high, sample 19 | 4.47 | 5.44 | met |

The column misses its swing and linearity at ss, -20 C and 3.63 V. There the dark column sits at 1.306 V and the photodiode at 2.280 V, and the largest deviation from a straight-line fit over 0.4 V is 1.13%, so the bench counts no swing at all. At the locked slow corner (2.97 V) the same bench gives 0.58 V and 0.20%. The case is not mended yet and stands in `signoff/pending`.

The offset bench in that commit still carried the other columns in four sections along the `vref` line. It now carries them as one replica at the far end, and the threshold bench keeps the sections. The frame has not been run at the crossings in this revision of the design.
