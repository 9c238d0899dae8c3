# gelcol

gelcol is the column readout of a high-dynamic-range CMOS image sensor on IHP SG13G2. Each 3.3 V pixel is sampled four times a frame, at Ts, 2Ts, 3Ts and 4Ts after its row reset. At the first three samples a power-gated column comparator checks the held level against Vref, half the design swing below the reset level, and a pixel below Vref is reset at once through its row-gated conditional reset path. A SystemVerilog sequencer records the sample number as the pixel's last-reset index k, and the host scales the fourth sample by the exact window ratio T0/Tk. The linear range grows fourfold (12 dB) while a dim pixel keeps its full integration time.

```
 row, rdrain (3.3 V)      sample, sample_b    comp_en, comp_clk     creset_in (1.2 V)
      |                        |                   |                    |
  +---v---+    col    +--------v---+  hold  +------v------+ decision +-v--------+
  | pixel |---------->| sample and |------->| comparator  |--------->| sequencer|
  |  x2   |     |     | hold, 500f |        | preamp,     |  1.2 V   | (System- |
  +---^---+     |     +------------+  vref->| StrongARM,  |          | Verilog) |
      |         v                           | inverter    |          +----+-----+
   creset   +-------+  vbn, vbc   +------+  +------^------+               |
 (shifter,  | sink  |<------------| bias |---------+ vbp          last-reset index,
  driver)   +-------+             +------+<- iref, bias_en         upper-half bit
```

The drawn column (`gelcol_column`) holds two pixels, the sample-and-hold, the comparator and the `creset` level shifter with its line driver. The two-by-two slice (`gelcol_slice`) adds the column sinks, the bias block and the row and global line drivers. Every device is `sg13_hv_nmos`, `sg13_hv_pmos` or `cap_cmim`. The photodiode is a bench model (`benches/photodiode.sp`), a junction with the kit's diode capacitance and a photocurrent source.

## Results

Every figure below comes from one run, `signoff run signoff/gelcol.toml` through `make test` in a clean clone of commit 1d5e15b on 2026-12-20 (verdict SIGNOFF OPEN), on the schematic: no part is drawn yet, so no row is extracted. The table is the run's `build/signoff/gelcol/spec/table.md`. Rows marked not measured have no bench or model yet and stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-row, two-column slice reads a frame with four photocurrents; pixels whose last-reset index and final level are as expected | at least 4 | 4 | pixels | typical | 4 | 4 | met on the schematic |
| the same frame at every corner | at least 4 | 4 | pixels | typical | 4 | 4 | met on the schematic |
| pixels whose every compared sample lies 25 mV or more from Vref and whose recorded last-reset index is wrong, extracted column | at most 0 | 0 | pixels | typical | 0 | 0 | met on the schematic |
| comparator input offset, mean plus and minus three sigma, fixed-seed mismatch, extracted column, untrimmed | at least -12, at most 12 | 8.1177 | mV | typical, 3sigma of 30 samples | -6.8911 | 8.1177 | met on the schematic |
| correct decision at 20 mV overdrive, either sign, counted from leaving power-down, extracted column | at most 150 | 111.43 | ns | slow | 109.84 | 111.43 | met on the schematic |
| column output swing on transistors | at least 0.4 | 0.605 | V | slow | 0.605 | 0.605 | met on the schematic |
| largest deviation of the column output from a straight-line fit over the swing | at most 1 | 0.17995 | % of swing | slow | 0.17995 | 0.17995 | met on the schematic |
| column output noise excluding pixel reset kTC, estimated from .noise plus the hold capacitor's kT/C | at most 300 | 180.85 | uV rms | fast | 147.75 | 180.85 | met on the schematic |
| average column supply current with the comparator enabled for 10% of the frame | at most 12 | 8.5483 | uA | typical | 8.5483 | 8.5483 | met on the schematic |
| largest difference between the signal the model reconstructs and the transistor result over the four photocurrents | at most 2 |  | % |  |  |  | not measured |
| column current with sink, bias and comparator powered down, at 85 C | at most 100 | 1.3898 | nA | fast temp=85.0 | 0.080774 | 1.3898 | met on the schematic (stretch) |
| failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed sequencer at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing violations of the sequencer from the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| column level after a row reset against a conditional reset of the same pixel | at most 2 | 0.011 | mV | typical | 0.008 | 0.011 | met on the schematic |
| change of the reset level between a reset from the dark level and one from 0.5 V lower | at most 2 | 1.517 | mV | fast | 0.943 | 1.517 | met on the schematic |
| follower current in the noise bench, so that a dead follower fails | at least 1.5, at most 2.5 | 2.0578 | uA | fast | 1.9857 | 2.0578 | met on the schematic |
| level shifter pull-down current over the cross-coupled load it must overcome | at least 2 | 7.3279 | x | slow | 7.3279 | 15.382 | met on the schematic |
| change of the held fourth sample between capture and the end of its conversion | at most 0.5 | 0.216 | mV | fast | 0.1299 | 0.216 | met on the schematic |

## Blocks

| Cell | File | Contents |
|---|---|---|
| `gelcol_pixel` | `cells/gelcol_pixel.spice` | flush M1, follower M2, row select M3, reset path M4 (row) and M5 (creset) to the `rdrain` line |
| `gelcol_sink` | `cells/gelcol_sink.spice` | cascoded NMOS sink, 2 uA |
| `gelcol_bias` | `cells/gelcol_bias.spice` | mirrors of the host's 1 uA reference for `vbn`, `vbc` and `vbp`, power-gated |
| `gelcol_sample` | `cells/gelcol_sample.spice` | transmission gate and 500 fF `cap_cmim` |
| `gelcol_comparator` | `cells/gelcol_comparator.spice` | PMOS-input preamplifier, StrongARM latch, output inverter on `vddl` |
| `gelcol_level_shifter` | `cells/gelcol_level_shifter.spice` | cross-coupled 1.2 V to 3.3 V shifter |
| `gelcol_line_driver` | `cells/gelcol_line_driver.spice` | tapered 3.3 V chain for array lines |
| `gelcol_column` | `cells/gelcol_column.spice` | two pixels, sampler, comparator, `creset` shifter and driver |
| `gelcol_slice` | `cells/gelcol_slice.spice` | two columns, sinks, bias, row and global drivers |
| `gelcol_sequencer` | `rtl/gelcol_sequencer.sv` | row schedule, compare, conditional reset and index store |

Each `rdrain` row line is pulled to vss for the first two ticks of every reset, so that every soft reset starts from far below the reset level and leaves no image lag.

## Timing

The sequencer runs on a 20 MHz clock (50 ns ticks). Operations 1 to 3 of a row raise `row` and `sample` at tick 0, enable the comparator at tick 20, hold at tick 21, strobe at tick 22 and capture the decision at tick 24. A column whose decision says below gets `creset` for ticks 25 to 42, with `rdrain` low for the first two, and `row` falls at tick 44. Operation 4 keeps the comparator enabled while the host converts the fourth sample, then resets the row in every column and tracks the reset level for the host's delta-reset sample. The conversion windows are the parameters `CONVERT_TICKS` and `RESET_CONVERT_TICKS` (20 ticks each by default). The integration windows are Tk = (4 - k) Ts - D after a conditional reset and T0 = 4 Ts - D0 after a row reset, with D = 22 and D0 = 41 ticks at the default windows.

The benches compress the frame to Ts = 10 us. A frame bench run first reads a calibration frame with no conditional reset, takes the reset level and the saturation photocurrent from it, then sets Vref and the four photocurrents (0.25, 0.8, 1.5 and 3 times saturation, expected indices 0, 3, 2 and 3) for the measured frame.

## Using it

You need the tools of a chip machine: ngspice 45 with `d_cosim` and Icarus Verilog's `ivlng` library, Icarus Verilog, Tcl, make, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the frame at the typical corner and show its result:

```
make frame
```

Run the tests, then the whole sign-off:

```
make test
```

`make sim BENCH=offset CORNER=slow` runs one bench at one corner. The tests print `N passed, N failed` before the sign-off starts.

## Documents

- `doc/design_review.rst`: the review of the plan, with each fault, its fix and the test that covers it.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
- `signoff/pending`: every row and part not met or not built yet.
