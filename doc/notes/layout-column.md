# Column layout

The column (`gelcol_column`) is drawn by one Magic script, `layout/gelcol_column.tcl`, from the kit's device generators. Each leaf is drawn as its own cell and written as its own GDS, and the column then stacks the leaves in a strip 20 um wide. Every device takes its w, l and finger count from the line that places it, which repeats the size in `cells/`. A change of size in a netlist is therefore one edit in the script.

![Column layout, comparator on the left and pixels on the right](../gelcol_column.png)

## Building and checking

Draw the column and its leaves into `build/gds/`:

```
make layout
```

The target runs Magic in batch with the kit's rc file in a fresh `build/layout/` folder, and then checks that every GDS exists and is not empty. Magic exits 0 even when it writes a 0-byte GDS or cannot read its script, so the check matters. Nothing under `build/` is committed.

Sign off the column (DRC in the kit's KLayout deck, LVS against the column and leaf netlists, and the column row on the extraction at the three corners):

```
signoff run signoff/gelcol_column.toml -j 2
```

`signoff extract signoff/gelcol_column.toml gelcol_column` writes the flat extracted netlist to `build/extracted/gelcol_column.spice` in a few seconds. To check the leaves one by one, list them as cells in a scratch configuration of kind analog under `build/`. The picture above is made by `$PYTHON_EXE doc/layout_png.py` from the column GDS.

## Floor plan

The leaves are stacked from the bottom up. Every leaf is 20 um wide, and the areas are those of each GDS's bounding box.

| Instance | Cell | Height (um) | Area (um2) | Devices |
|---|---|---|---|---|
| `xcomparator` | `gelcol_comparator` | 107.9 | 2129.9 | 42, and two dummies beside the input pair |
| `xsample` | `gelcol_sample` | 34.4 | 679.06 | 2 and the hold capacitor |
| `xshift` | `gelcol_level_shifter` | 17.4 | 343.48 | 6 |
| `xdrive` | `gelcol_line_driver` | 21.5 | 424.41 | 8 |
| `xpixel0` | `gelcol_pixel` | 8.6 | 168.9 | 5 |
| `xpixel1` | `gelcol_pixel` | 8.6 | 168.9 | 5 |
| column | `gelcol_column` | 198.4 | 3916.4 | 69, and the two dummies |

The photodiode is not drawn. `pd` is a port of the pixel, and the benches attach the bench photodiode to it.

## How a leaf is wired

Devices sit in rows, each with its own guard ring. Source and drain strips rise on Metal3 to Metal4 tracks in the channel above their row, and gates and ring taps fall on Metal2 to Metal3 tracks in the channel below. Each row is placed from the number of nets in the channel under it, so the two bands of a channel never meet. The pixel's M4 and M5 are the one exception to the generator: the script paints them as one stack whose two gates share an uncontacted diffusion, so the middle node carries no metal (Drawn pixel and the frame). Within a channel the tracks are ordered by name, by a balance of the comparator's pairs, or, in the pixel, so that `col` and `pd` are never neighbours. The tracks of a net are joined by a Metal5 trunk on one of 38 vertical lanes at 0.52 um pitch, lane 0 at x = 0.38 um.

Nets that pass from leaf to leaf keep the same lane in every leaf, and no leaf that such a net crosses puts anything else on its lane. The comparator, at the bottom, reuses the lanes of `grst`, `col`, `creset_shifted` and `creset`. Their trunks reach the leaf edges, so the leaves join where they abut. The column itself draws only the `col` lane past the shifter and the driver, and the `vddl` lane past the sampler.

| Net | Lane | x (um) | Leaves that use it |
|---|---|---|---|
| `vss` | 0 | 0.38 | all |
| `hold` | 2 | 1.42 | sampler, comparator |
| `grst` | 3 | 1.94 | pixels |
| `col` | 10 | 5.58 | pixels, sampler |
| `creset_shifted` | 34 | 18.06 | shifter, driver |
| `creset` | 35 | 18.58 | driver, pixels |
| `vddl` | 36 | 19.10 | shifter, comparator |
| `vdda` | 37 | 19.62 | all |

Every other port is labelled on its own trunk, in the leaf and again in the column cell, with `port make`.

## Comparator

The input pair is placed as `xdummy_left xm6 xm8 xm9 xm7 xdummy_right` (ABBA between two dummies), each half 7 um wide, and forms the top row with the tail above it, right under the sampler. The dummies have every terminal on vdda, so LVS drops them. The cascodes (`xm10`, `xm11`) sit in their own n-wells, tied to their sources, at mirrored positions. The latch pairs, the reset devices and the output buffers are mirrored about the column centre, with drain and source swapped on the right so that the wiring mirrors too. The two triode loads (`xm12`, `xm13`, l=16u) are each 17.4 um wide, so they are stacked in two identical rows rather than mirrored.

The differential nets take lanes in mirror pairs, and both trunks of a pair are drawn to the same length. In a channel that holds a pair, the tracks are ordered so that both halves see the same neighbours, and other channels keep their tracks in the order of the net names. The lanes beside `hold` are kept empty, and so are the lanes within three pitches of each latch output wherever a trunk would run beside it. The extracted wiring on the pairs is given in the notes "Unequal wiring on the comparator's differential nets" and "Balanced wiring on the comparator's pairs".

## Sample and hold

The capacitor's bottom plate fills the pitch on Metal5, so the `vdda` and `vddl` lanes cross under it on Metal4 and `hold` crosses it on a TopMetal1 strap. The two switches are stacked in separate rows to keep the `col` and `hold` tracks apart (0.36 fF between them in the extraction).

## Results

`signoff run signoff/gelcol_column.toml` ends `SIGNOFF PASS`: no DRC error in the kit's KLayout deck, LVS matched, and 487 fF of wiring capacitance extracted. Antenna and density rules are not run by signoff. The five leaves, listed in a scratch configuration, also pass DRC and LVS each on its own.

The column row runs `benches/column.sp` on the flat extraction. It resets pixel 0, holds its reset level, sets Vref from that level and compares the held sample with a Vref 25 mV below it and then 25 mV above it. It then compares pixel 1 just after its reset and again after 5 us of a 0.5 nA photocurrent, both against the lower reference. The expected decisions are above, below, above and below. The figures below come from that run, with nominal models and no mismatch.

| Corner | Reset level (V) | Pixel 1 dark, from pixel 0 (mV) | Pixel 1 lit, from pixel 0 (mV) | Wrong decisions |
|---|---|---|---|---|
| typical | 1.4335 | -0.89 | -95.8 | 0 |
| slow | 1.0328 | -0.68 | -92.6 | 0 |
| fast | 1.8573 | -0.72 | -98.7 | 0 |

## Open points

- On the drawn leaves the offset row is not met. In 4 to 6 of 30 samples at typical a transient of the search stops with "Timestep too small" just after the strobe, and the last run with the final lanes ended after 28 samples. The samples that finish give -7.40 to 8.59 mV. The note "Balanced wiring on the comparator's pairs" has the figures.
- The latch outputs `out_a` and `out_b` still carry 16.92 and 18.10 fF of wiring, most of the difference being `vss` beside `out_b` under the latch NMOS row. The cascode sources differ by 1.15 fF (14.24 and 15.39 fF).
- `decision` takes 2.44 fF from `set_b`, which switches at every strobe. The frame has not been run with this wiring.
- Antenna rules are not checked.
