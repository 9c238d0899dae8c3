# Runs at the crossings

The locked corners pair slow process with low supply and fast process with high supply. The specification's ranges also allow the crossings below, which `make crossings` runs outside CI from `crossings/gelcol_crossings.toml`. Its limits repeat the specification's and the project's own rows.

| Corner | Process | Analog supply | Logic supply | Temperature | Passives |
|---|---|---|---|---|---|
| `slow_high` | ss | 3.63 V | 1.08 V | -20 C | wcs |
| `fast_low` | ff | 2.97 V | 1.08 V | 85 C | bcs |
| `passives_wcs` | tt | 3.3 V | 1.2 V | 27 C | wcs |
| `passives_bcs` | tt | 3.3 V | 1.2 V | 27 C | bcs |

## Results

Every figure except the reset rows comes from one run, `signoff run crossings/gelcol_crossings.toml -j 3` in a clean clone of commit 38a5df3 on 2026-12-21 (20 minutes, with other work on the machine). That configuration simulates every block from its schematic, with nominal devices except where a row names samples, and its table is `build/signoff/gelcol_crossings/spec/table.md`. In that run the reset bench gave no figure, because its light pulse was sized for the drawn pixel (Reset bench light pulse on the schematic pixel). The reset rows come from `signoff sim crossings/gelcol_crossings.toml reset --corner CORNER` at each crossing, one run each, with the bench of commit 4dde2a1. The offset and threshold rows come from `signoff sim crossings/gelcol_crossings.toml offset threshold --corner CORNER` at each crossing, one run each, in a clean clone of commit 51f26a3, where both benches run on the trapezoidal method (Run time of the comparator mismatch benches, Second round). Against the run of 38a5df3 the largest offset moved from 5.16 to 5.15 mV and the smallest from 0.28 to 0.25 mV, and the largest and smallest moves of `vref` stayed 2.14 and 1.20 mV.

| Block | Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator | input offset, nominal devices | -12 to 12 mV | 5.15 mV | slow_high | 0.25 mV | 5.15 mV | met (commit 51f26a3) |
| comparator | decision at 20 mV overdrive from leaving power-down | at most 150 ns | 112.6 ns | fast_low | 110.0 ns | 112.6 ns | met |
| comparator | wrong decisions 25 mV either side of Vref under the whole array | 0 | 0 | every crossing | 0 | 0 | met (commit 51f26a3) |
| comparator | move of `vref` at the far column at the strobe | at most 3 mV | 2.14 mV | slow_high | 1.20 mV | 2.14 mV | met (commit 51f26a3) |
| sample-and-hold, pixel, sink | column noise estimate | at most 300 uV | 180.9 uV | fast_low | 148.2 uV | 180.9 uV | met |
| pixel | row reset against conditional reset | at most 2 mV | 0.019 mV | slow_high | 0.009 mV | 0.019 mV | met (commit 4dde2a1) |
| pixel | reset lag from 0.5 to 0.7 V lower | at most 2 mV | 1.44 mV | fast_low | 1.22 mV | 1.44 mV | met (commit 4dde2a1) |
| pixel, sink | column output swing | at least 0.4 V | 1.22 V | fast_low | 1.22 V | 1.43 V | met |
| pixel, sink | deviation from a straight line over 0.4 V | at most 1% | 0.058% | passives_bcs | 0.054% | 0.058% | met |
| pixel | crosstalk through `creset` | at most 1 mV | 0.001 mV | fast_low | 0 mV | 0.001 mV | met |
| sink lines | move of the column at the hold when the other 638 columns rise at the same select | at most 1 mV | 0.136 mV | fast_low | 0.042 mV | 0.136 mV | met (commit 6708e46) |
| level shifter | pull-down current over the load, nominal | at least 2 | 4.92 | slow_high | 4.92 | 12.32 | met |
| level shifter | the same with mismatch, 30 samples | at least 2 | 4.47 | slow_high, sample 19 | 4.47 | 5.44 | met |
| whole slice | frame, pixels within 2% with the right index | 4 | | slow_high | | | not measured (commit 855670f) |
| whole slice | the same in the frame with every light changed | 4 | | slow_high | | | not measured (commit 855670f) |
| whole slice | wrong indices 25 mV or more from Vref | 0 | | slow_high | | | not measured (commit 855670f) |

The sink-line row comes from `signoff sim crossings/gelcol_crossings.toml select --corner CORNER` at each crossing, one run each, with the bias and the bench of commit 6708e46 (Sink lines kicked by a select of the whole array). The shifter's mismatch row no longer sets a `mismatch` parameter, which no kit model read; its 30 samples take their mismatch from the sign-off's seeds as before.

The frame runs at slow_high only, where the level shifters are weakest (1.08 V in, 3.63 V out, ss and -20 C), because one frame takes 12 to 20 minutes of one core. In a clean clone of commit a555489 it met all three rows: the worst pixel read -1.83% and the closest compare lay 34.1 mV from Vref. Since the frame runs three frames back to back it stops at its own check that each strobe lies 50 to 100 ns before its capture. In `signoff sim crossings/gelcol_crossings.toml frame --corner slow_high` on commit 855670f row 1's first strobe lay 100.12 ns before its capture, and on the frame deck of 609598e 100.49 ns. The capture, read where `comp_clk_in` falls, moved by several nanoseconds from compare to compare in that run of 609598e (93.6 to 100.9 ns leads, with the check made to print instead of stop). The frame rows stand in `signoff/pending` as `crossings_frame`.

At commit 88d4297 the column missed its swing and linearity at slow_high (0 V and 1.13%). The linearity bench then had no photodiode on the pixel, so the column was measured while it ramped near the sink's slew limit (Linearity bench without its photodiode). With the photodiode the column meets both rows at every crossing.
