# Crosstalk between the pixels of a column through creset

## What was seen

In the frame at the typical corner the 0.25x pixel, whose column neighbour is reset once at 2 Ts, drops 109.3 mV against 100.0 mV predicted, and each photodiode steps up further when its row rises after a `creset` pulse for the other row of its column (gelcol plan review, Review of the first circuit, R18).

`benches/crosstalk.sp` isolates the effect of the neighbour's resets. It holds three columns that share their row and drain lines, each with two pixels, the bench photodiode, its sink and the array loads, and every line is driven through `gelcol_level_shifter` and `gelcol_line_driver` at the frame's tick timing (Ts = 200 ticks). In row 0 of each column sits a dim pixel at a quarter of the saturation current, which the bench takes as 0.24 nA. Its row 1 neighbour (1.5x) is reset never, once at 2 Ts, or at every compare. The bench reads the dim pixel at the column at its four hold instants and prints the largest change of its drop between the three columns as `drop_change_mv`.

Before the fix (commit a3dc9ce, `signoff sim signoff/gelcol.toml crosstalk --corner typical`, one run, no mismatch), the dim pixel dropped as follows.

| Neighbour reset | Sample 1 (mV) | Sample 2 (mV) | Sample 3 (mV) | Sample 4 (mV) |
|---|---|---|---|---|
| never | 15.3 | 42.8 | 70.1 | 97.0 |
| once, at 2 Ts | 15.3 | 42.8 | 64.5 | 91.5 |
| at every compare | 15.3 | 38.1 | 59.9 | 80.9 |

Each reset of the neighbour raises every later sample of the dim pixel by about 5.5 mV at the column, so its drop reads smaller. The frame's 9.3 mV excess has the opposite sign and stays after the fix (see below). `drop_change_mv` was 16.2 mV at typical, 14.6 mV at slow and 18.1 mV at fast, against the specification's 1 mV.

## Cause

The conditional reset of row 1 raises `creset` for the whole column while the drain line of row 0 is idle at vdda. M5 of the row 0 pixel then charges its M4-M5 middle node towards the soft-reset level, while M4 is off and the photodiode is untouched. When row 0 is next selected, M4 shares that charge with the photodiode. Without a reset in the column, the middle node still holds the charge that the photodiode left on it when the row last fell.

The bench shows it at the third select of the dim pixel at typical. The middle node sat at 1.338 V without a neighbour reset and at 1.550 V after one, and the photodiode stepped up by 15.5 mV and 22.0 mV when its row rose. The step grows as the photodiode falls further below the level of the middle node, as the 23.7 to 32 mV steps seen in the frame did.

The schematic made the effect larger than a drawn pixel would. With as and ad left at zero, the kit counts a contacted drain on each side of mid (0.34 um2 and 3.4 um of perimeter in all). A drawn M4-M5 stack has one uncontacted diffusion 0.25 um long between the gates. Giving mid that diffusion alone brought the figure from 16.2 to 12.6 mV at typical (`--at preset=0` at commit a20176b). No practical size takes it under 1 mV, because every reset in the column moves the middle node by some 200 mV.

## Fix

Every operation of the sequencer now opens with a preset of the middle nodes of its row. `creset` is high in every column for three ticks, the drain line of the row is low for the first two of them, and the row rises one tick after `creset` falls. The low drain line empties each middle node to vss, whatever the earlier resets left on it, and the third tick charges it back for a fixed time. Every select therefore shares the same charge with the photodiode. The drain lines of the other rows stay high, and their rows are low, so no photodiode is touched by the preset.

The pattern of an operation moves by four ticks. D and D0 stay at 22 and 41 ticks, because the resets and the holds move together.

| Event, in ticks of the operation | Before | After |
|---|---|---|
| preset (`creset` in every column, `rdrain` low for the first two) | none | 0 to 2 |
| `row` and `sample` rise | 0 | 4 |
| comparator enabled | 20 | 24 |
| hold | 21 | 25 |
| strobe | 22 | 26 |
| decision captured | 24 | 28 |
| conditional `creset` | 25 to 42 | 29 to 46 |
| `row` falls after a compare | 44 | 48 |
| row reset of operation 4 | 44 to 61 | 48 to 65 |
| reset level held, operation 4 | 84 | 88 |
| operation 4 ends | 104 | 108 |
| `row` rises in the row reset of operation 0 | 40 | 44 |

Note that operation 4 now ends two ticks before the next row's operation at ROW_SPACING = 110. CONVERT_TICKS plus RESET_CONVERT_TICKS must therefore stay at or under 41 ticks (45 before), or operation 4 is cut off and the sequencer hangs (gelcol plan review, Review of the first circuit, R15).

The pixel keeps its devices and sizes. M4 and M5 now state the junctions of the drawn stack: the photodiode and `rdrain` sides keep the kit's contacted values (0.17 um2, 1.68 um), and mid is 0.125 um2 and 1.5 um, half given to each device.

After the fix (commit a20176b, `signoff sim signoff/gelcol.toml crosstalk --corner CORNER`, one run each, no mismatch):

| Corner | Before (mV) | After (mV) |
|---|---|---|
| typical | 16.2 | 0.000 |
| slow | 14.6 | 0.0001 |
| fast | 18.1 | 0.000 |

The other pixel rows still hold on the fixed pixel.

| Row | Figure | Typical | Slow | Fast |
|---|---|---|---|---|
| reset_match | mV | 0.014 | 0.010 | 0.007 |
| reset_lag | mV | 1.19 | 0.945 | 1.528 |
| output_swing (slow only) | V | | 0.58 | |
| output_linearity (slow only) | % of swing | | 0.200 | |
| output_noise | uV rms | 163.2 | 147.7 | 180.8 |
| noise_follower | uA | 2.023 | 1.986 | 2.058 |

The swing at slow fell from 0.605 to 0.58 V. The linearity bench has no photodiode on pd, so the smaller mid takes a larger share of the charge that M5 injects at the end of the reset, and the dark column starts 25 mV lower there. With the photodiode in place (reset bench) the reset level moved by 0.3 mV.

The frame reads every pixel correctly on the new schedule (`signoff sim signoff/gelcol.toml frame --corner CORNER` after `make rtl`).

| Corner | Pixels correct | Index errors | 0.25x drop (mV) | Predicted (mV) | Closest compare (mV) |
|---|---|---|---|---|---|
| typical | 4 | 0 | 109.3 | 100.0 | 37.2 |
| slow | 4 | 0 | 108.0 | 100.0 | 37.6 |
| fast | 4 | 0 | 110.9 | 100.0 | 36.8 |

## What remains

The 0.25x pixel of the frame still reads 9.3 mV high at typical, exactly as before the fix, so that excess is not crosstalk. The crosstalk bench does not show it. With the dim pixel at 0.929 times the saturation current (`--at dim_light=0.929`, the frame's calibration light over its saturation current) it dropped 325.2 mV against 89.3 mV at 0.25. The frame's calibration applied to those two points puts the 0.25x drop about 2 mV above its prediction. The rest lies in parts of the frame that the bench leaves out, such as the sample-and-hold, the comparator and the 1 TOhm operating-point shunt on the photodiode, and is not yet traced.

The held fourth sample now moves by 0.012 mV (typical), 0.009 mV (slow) and 0.016 mV (fast) during its conversion, against 0.13 to 0.22 mV before. signoff takes the typical and slow values as printed without their unit prefix and reports the `frame_conversion` row as not measured at those corners, so that row is unmet until the frame bench entry lists `conversion_shift_mv` under `as_printed`. The cause of the smaller shift has not been looked at.

The preset fixes the charge that each select adds, but not its size. A dark pixel now gains about 2.5 mV at the column at every select at slow, so its drop at the fourth sample reads -9.3 mV (`--corner slow --at dim_light=0`). Without the preset the same figure lay between +3.7 mV (no reset in the column) and -4.3 mV (a reset at every compare). Because the step depends on the number of selects since the last reset, it must be covered in the column model together with the pull of each select towards the preset level. The extra `creset` edges cost about 0.2 uA per column at 480 rows and 30 frames/s, from 1 pF per line.
