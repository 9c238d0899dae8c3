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

The drawn column (`gelcol_column`) holds two pixels, the sample-and-hold, the comparator and the `creset` level shifter with its driver. It is drawn by one Magic script from the kit's device generators, 20 um wide and 197.6 um tall. The two-by-two slice (`gelcol_slice`) adds the column sinks, the bias block and the row and global line drivers. Every device is `sg13_hv_nmos`, `sg13_hv_pmos` or `cap_cmim`. The photodiode is a bench model (`benches/photodiode.sp`), a junction with the kit's diode capacitance and a photocurrent source.

## Using it

You need the tools of a chip machine: ngspice 45 with `d_cosim` and Icarus Verilog's `ivlng` library, Icarus Verilog, Magic, KLayout with its Python module, Tcl, make, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the column and its leaves into `build/gds/` (about 5 s) |
| `make frame` | runs the frame's three frames at the typical corner (1246 s of one core on the frame deck of commit 855670f, with six other runs beside it) |
| `make sim BENCH=offset CORNER=slow` | runs one bench at one corner |
| `make test` | runs the project's tests, draws the layout, then signs off `signoff/gelcol.toml` and `signoff/gelcol_column.toml` |
| `make logic` | runs the sequencer's logic bench and reset test in Icarus into `build/logic/` (about 5 s) |
| `make crossings` | runs the block benches at the crossings of the supply and temperature ranges, outside CI; it ends SIGNOFF FAIL, because the frame at slow_high stops at its own strobe check (`crossings_frame` in `signoff/pending`), and its other 13 rows passed in a fresh clone of 6d28f9f (1523 s) |
| `make reconstruct CORNER=slow` | splits the fourth sample's error into reset, select steps, integration, follower, comparator kick and hold, outside CI (1089 s of one core at slow on a busy machine, commit 46bcd75) |

`make frame` prints one line a pixel for each of the three frames in `build/signoff/gelcol.sim.frame/spec/frame/typical/post.log`: the recorded and expected index, the drop, the reconstructed signal against its prediction (none for the second frame, whose lights change within it), and the distance of the closest compare from `vref` at its strobe. A line a row gives how far `vref` was from its set value at each strobe. The tests print `N passed, N failed` before the sign-off starts.

## Host requirements

The bias block at the array edge draws about 61 uA from `vdda` for the whole array (supply bench at typical, commit 6708e46), because the sink lines `vbn` and `vbc` are held by diodes stiff enough that 640 columns rising together at a select move a column by at most 0.15 mV at the hold (`select` bench at the three corners, commit 6708e46, design note "Sink lines kicked by a select of the whole array"). The supply figure charges each column a 640th of it.

The host drives `vref` from a source of 1.5 kOhm or less and decouples it with 3 nF at the array end. All 640 preamplifiers switch on at one edge and lift `vref` by about 300 mV without the decoupling, and by 1 to 2 mV with it. The host sets Vref half the design swing (0.2 V) below the column reset level of a dark pixel, supplies the 1 uA reference `iref`, and asserts `bias_en` at least 180 us before the first compare. The 1 uA `vbp` diode charges the gates of every preamplifier tail and its dummy, so `vbp` comes within 1 mV of its final value 169 us after `bias_en` rises at typical, 169 us at slow and 177 us at fast. These times come from one run a corner of a copy of the supply bench at commit db2afb3, with the column and the other 638 columns' comparators on `vbp`, `bias_en` rising at 1 us, every other control at rest and the transient run to 801 us.

## Ports

`gelcol_column` is the drawn cell. Levels are those of normal operation.

| Port | Direction | Level | Function |
|---|---|---|---|
| `pd0`, `pd1` | inout | 0.5 to 2.5 V | photodiode nodes of the two pixels |
| `row0`, `row1` | in | 3.3 V | row selects |
| `rdrain0`, `rdrain1` | in | 3.3 V | reset drain lines, low for the first two ticks of every reset and preset |
| `grst` | in | 3.3 V | array flush through M1 |
| `col` | inout | analog | column line, loaded by the sink and the rest of the array |
| `sample`, `sample_b` | in | 3.3 V | the hold capacitor tracks `col` while `sample` is high |
| `comp_en`, `comp_en_b`, `comp_clk` | in | 3.3 V | comparator power and latch strobe |
| `vref` | in | analog | threshold, half the design swing below the reset level |
| `vbp` | in | analog | preamplifier bias from `gelcol_bias` |
| `creset_in` | in | 1.2 V | reset request from the sequencer |
| `creset` | out | 3.3 V | conditional reset line of the column, driven by the column's own shifter and driver |
| `decision` | out | 1.2 V | high when the held level is below `vref` |
| `hold` | out | analog | held sample, to the host's converter |
| `vdda`, `vddl`, `vss` | supply | 2.97 to 3.63 V, 1.08 to 1.32 V, 0 V | analog, logic, ground |

`gelcol_slice` adds the sinks, the bias block and the drivers of the row and global lines. Its ports are the column ports of both columns (suffixes 0 and 1, photodiodes `pd00` to `pd11` by row and column) and these.

| Port | Direction | Level | Function |
|---|---|---|---|
| `row0_in`, `row1_in`, `rdrain0_in`, `rdrain1_in`, `grst_in` | in | 1.2 V | row and flush controls from the sequencer |
| `sample_in`, `comp_en_in`, `comp_clk_in` | in | 1.2 V | global controls from the sequencer |
| `creset0_in`, `creset1_in` | in | 1.2 V | reset requests of the two columns |
| `bias_en_in` | in | 1.2 V | bias enable from the host |
| `row0`, `row1`, `rdrain0`, `rdrain1`, `grst`, `sample`, `sample_b`, `comp_en`, `comp_en_b`, `comp_clk`, `creset0`, `creset1` | out | 3.3 V | driven lines, for the rest of the array |
| `iref` | in | 1 uA | reference current from the host |
| `vref` | in | analog | threshold from the host |
| `vbp` | out | analog | preamplifier bias, for the rest of the array |
| `vbn`, `vbc` | out | analog | sink biases, for the rest of the array |

## Timing

The sequencer runs on a 20 MHz clock (50 ns ticks). Every operation of a row opens with a preset of that row's M4-M5 middle nodes: `creset` is high in every column for ticks 0 to 2 and the row's `rdrain` is low for ticks 0 and 1. Without it a middle node keeps the charge that conditional resets of the other rows left on it, and shares it with its photodiode at the next select.

| Tick | Operations 1 to 3 | Operation 4 |
|---|---|---|
| 0 to 2 | preset | preset |
| 4 | `row` and `sample` rise | `row` and `sample` rise |
| 24 | comparator enabled | comparator enabled |
| 25 | hold | hold |
| 26 | strobe | strobe |
| 28 | decision captured | decision captured, upper-half bit |
| 29 to 46 | `creset` where the decision said below, `rdrain` low for the first two ticks | |
| 48 | `row` falls | comparator off after the host's conversion, row reset in every column (48 to 65) |
| 68 to 88 | | reset level tracked and held for the host's delta-reset sample |
| 108 | | `row` falls |

The conversion windows are the parameters `CONVERT_TICKS` and `RESET_CONVERT_TICKS` (20 ticks each by default). The integration windows are Tk = (4 - k) Ts - D after a conditional reset and T0 = 4 Ts - D0 after a row reset, with D = 22 and D0 = 41 ticks at the default windows.

The frame bench compresses the frame to Ts = 11 us (220 ticks, the shortest multiple of ten ticks that two rows 110 ticks apart allow) and reads three frames back to back from one start pulse. The first has photocurrents of 0.25, 0.8, 1.5 and 3 times saturation (expected indices 0, 3, 2 and 3), and the third exchanges them so that every pixel changes from bright to dark or from dark to bright. The lights change within the second frame, at row 0's second capture. Each frame's reference is the reset level sampled 22 ticks into the next frame, and a soft reset level follows the light (about 11 mV at the column between 0.25 and 3 times saturation at typical), so a change of light lands in the drop of one frame whenever it comes. The second frame carries it, and the score judges that frame on its indices alone (design note "Light changes between back-to-back frames"). The bench takes its schedule (Ts, D, D0 and the captures) from the co-simulated sequencer's own printer, through `build/rtl/gelcol_schedule.spice`, which `make rtl` writes. The saturation level, the photocurrent that moves the column by 0.4 V in T0, comes from a calibration column beside the first frame: a row 0 pixel on the slice's own lines that is never reset, whose holds at row 0's first and second compare give its rate. The first frame's lights are set before its rows reset from a quick estimate on a pixel of its own, and are reported in units of the calibrated level, within 1.2% of their nominal values at typical, slow and fast (runs of a555489, design note "Frame calibration from two samples"). Vref is set half the swing below the column level of a dark pixel of the bench, which is soft-reset through M4-M5 in the first microsecond with `rdrain` low for its first two ticks, as every row reset is, and read 300 ns after its reset ends. It is set at 1.3 us, before the first row reset, so it does not follow the frame's lights. The compressed frame reaches its first compare 12 us later, under three time constants of the host's decoupling, so the bench closes a 10 Ohm switch across the host's source until 2 us. Every compare then sees the 1.5 kOhm source alone. The bench reads `vref` at each row's strobe, where `comp_clk` reaches the comparators, and the index row judges every compare against that value (design note "Vref in the frame").

## Sequencer

`rtl/gelcol_sequencer.sv` runs the schedule as five launch lanes, one for each operation kind (the row reset and operations 1 to 4). Each lane keeps its own countdown, row, frame and store entry, because every row passes the operations in the same order. Row r starts operation k of frame f at r ROW_SPACING + (4f + k) Ts after the row-reset pass starts. A `start` pulse while idle flushes the array (`grst` high for exactly `FLUSH_TICKS`), runs the row-reset pass, and then runs `frames` frames back to back, with `busy` high until the last operation 4 has ended. Operation 4's row reset is the next frame's row reset, so a frame lasts exactly 4 Ts and only the first frame after a flush has a row-reset pass. A `frames` of 0 runs until `rst_n` falls. The operation pattern is that of the timing table above.

### Schedule rules

Every parameter set is checked when the sequencer is elaborated, and a set that breaks a rule fails to build in Icarus and in Yosys's `read_slang`:

- No two operations overlap, over their whole length from the preset to the tick after the row falls, checked modulo 4 Ts across the frame wrap. Operations 1 to 3 last 49 ticks, the row reset 68 and operation 4 69 ticks plus both conversion windows (109 at the defaults).
- The row-reset pass overlaps neither itself nor any operation of the first frames.
- The rows of one operation fit in 4 Ts (ROWS x ROW_SPACING at most 4 Ts).
- The store words of a compare are written before its operation ends, and read back before operation 4 ends, so at most 20 words a row.
- A store entry is handed out again only after its row's operation 4.

Two rows at a spacing of 110 ticks therefore need Ts of at least 219 ticks, and one row needs 109.

### Index store

Each compare's decisions are registered at the capture and written into the index store one word a tick after it, through a narrow port: an entry, a column word, a mask of one bit a column and an index of two bits a column. Operation 1 writes every column (index 1 where it resets, 0 elsewhere), and operations 2 and 3 write only the columns that reset, so the store never needs clearing. Operation 4 reads its entry back word by word and presents each word with the upper-half bits of its own compare on the result port. The store holds min(ROWS, floor(3 Ts / ROW_SPACING) + 1) entries of ceil(COLS / WORD_COLUMNS) words, and entries are handed out by a running count of operations 1, never by row number. `rtl/gelcol_index_store.sv` is the store as flip-flops with one write and one read port and a read a tick after its address, as from an SRAM.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk`, `rst_n` | in | 1 | 20 MHz clock, asynchronous reset |
| `start` | in | 1 | flush and run, taken only while `busy` is low |
| `frames` | in | `FRAME_BITS` | frames to run from `start`, 0 to run until reset |
| `decision` | in | `COLS` | comparator outputs, sampled at each capture |
| `grst`, `sample`, `comp_en`, `comp_clk` | out | 1 | global controls |
| `row`, `rdrain` | out | `ROWS` | row selects and reset drains, `rdrain` high at rest |
| `creset` | out | `COLS` | reset requests of the columns |
| `busy` | out | 1 | high from `start` until the last operation has ended |
| `store_write`, `store_read` | out | 1 | store strobes |
| `store_entry`, `store_word` | out | entry and word bits | store address |
| `store_mask` | out | `WORD_COLUMNS` | columns written |
| `store_index` | out | 2 `WORD_COLUMNS` | indices written |
| `store_read_index` | in | 2 `WORD_COLUMNS` | indices read, a tick after `store_read` |
| `result_valid` | out | 1 | one tick for each word of operation 4 |
| `result_row`, `result_word` | out | row and word bits | row and word presented |
| `result_index` | out | 2 `WORD_COLUMNS` | last-reset indices of the word, column c in bits 2c and 2c + 1 |
| `result_upper` | out | `WORD_COLUMNS` | upper-half bits of the word |

### Product schedule

A 480 x 640 array runs operations in slots of 340 ticks (17 us), rows 4 slots apart (`ROW_SPACING` = 1360) and Ts of 481 slots (`SAMPLE_TICKS` = 163540). The 1920 operations of a frame then fill 1924 slots, a frame lasts 32.7 ms (30.6 frames/s) and the store holds 361 entries of 20 words of 64 bits. In the product the store is four of the kit's 2048 x 64 SRAM macros, whose bit mask serves as the write mask, or the host's frame memory behind the same port.

### Schedule constants

Benches read the schedule from the sequencer instead of copying it. Build the printer with the parameters you need and run it with `+gelcol_schedule`:

```
iverilog -g2012 -Pgelcol_schedule.SAMPLE_TICKS=220 -o schedule.vvp rtl/gelcol_schedule.sv rtl/gelcol_sequencer.sv
vvp -n schedule.vvp +gelcol_schedule
```

It prints "name = value" lines, among them `ts_ticks`, `conditional_ticks` (22), `row_ticks` (41), `reset_sample_ticks` (22), `store_depth`, `store_words`, and the capture of every row's operations 1 to 4 in the first frame (`capture_row0_operation1`), in ticks from the clock edge that takes `start`.

The co-simulation wrapper `benches/gelcol_sequencer_cosim.sv` runs two rows and two columns at Ts = 220 ticks and a spacing of 110, three frames back to back from each `start`, and its outputs hold each pixel's index and upper-half bit from its row's latest operation 4.

`tests/sequencer.test` elaborates rejected and accepted parameter sets in Icarus and `read_slang`, the product's set among them, and runs `tests/cases/gelcol_sequencer_frames.sv` for three back-to-back frames at five sizes, one with eight rows on seven store entries. The bench checks every index and upper-half bit against its forced decisions, the length of `grst`, that no two rows are selected together, and that `busy` falls once within a limited number of ticks.

## Column model

`model/gelcol_column_model.sv` is a real-number SystemVerilog model of `gelcol_column` for a host's chip-level simulation in Icarus Verilog (`iverilog -g2012`). Each photocurrent discharges its photodiode through the junction's capacitance against voltage. A soft reset sets the photodiode to a level that falls with the photocurrent, and a flush sets it to the flush level. Every row fall and rise moves the photodiode by the charge of the select cycle, and the follower puts the selected pixel on `col`. The sampler tracks `col`, takes the preamplifier's turn-on kick while it tracks, and adds its hold step when `sample` falls. The comparator decides at the strobe with its offset and delay, and keeps the decision until the next strobe. The model takes every time from the control lines, so its integration windows are exactly T0 = 4 Ts - D0 and Tk = (4 - k) Ts - D of the sequencer that drives it. A deselected pixel moves by the residual crosstalk at every conditional reset of the other pixel.

### Ports

The ports follow `gelcol_column`, with the photocurrents in place of the photodiode nodes. The complementary lines `sample_b` and `comp_en_b` and the supplies are left out.

| Port | Type | Function |
|---|---|---|
| `row[1:0]`, `rdrain[1:0]` | logic in | row selects and reset drains of pixels 0 and 1 |
| `grst` | logic in | array flush |
| `creset` | logic in | the column's reset request (`creset_in`) |
| `sample`, `comp_en`, `comp_clk` | logic in | track, comparator power and strobe |
| `photocurrent0`, `photocurrent1` | real in | photocurrent of each pixel, in A |
| `vref` | real in | threshold, in V |
| `col` | real out | column line, in V, at `FLOOR_LEVEL` with no row selected |
| `hold` | real out | held sample, in V |
| `decision` | logic out | high when the held level is below `vref` |

### Parameters

Every parameter is a module parameter in SI units, except the decision delay and the time step in ns. The model bench measures each one at its corner on the netlists that the sign-off simulates.

| Parameter | Meaning | Measured on |
|---|---|---|
| `CAPACITANCE`, `CAPACITANCE_SLOPE`, `CAPACITANCE_CURVE`, `CAPACITANCE_AT` | photodiode node capacitance C + slope (V - at) + curve (V - at)^2 | a deselected pixel discharged by 5 nA from a flush above the reset level |
| `RESET_LEVEL`, `RESET_SLOPE` | photodiode level at the end of a soft reset, lower by the slope times the photocurrent | pixels reset at 0 to 3 times saturation on the sequencer's schedule |
| `FLUSH_LEVEL` | photodiode level after the flush | the same run |
| `DARK_DROP1` to `DARK_DROP4` | dark drop at `col` between the reset sample and a sample one to four selects after a reset, without the turn-on kick | dark pixels with indices 3 to 0 |
| `DESELECT_SLOPE`, `SELECT_SLOPE` | select charge beyond the dark one, per volt of signal at the row fall and at the rise | never-reset pixels at 0.5 and 1 times saturation, every select; the bench fits the fall alone and sets `SELECT_SLOPE` to 0, because the two signals of one cycle move together |
| `FOLLOWER_GAIN`, `FOLLOWER_OFFSET` | `col` = gain pd + offset | a DC sweep of a pixel with its photodiode driven, over the swing below the reset level |
| `FLOOR_LEVEL` | `col` with no row selected | the dark pixel's column between operations |
| `HOLD_STEP`, `HOLD_SLOPE`, `HOLD_AT` | hold step, step + slope (`col` - at) | sampler and comparator on a column driven through 20 kOhm |
| `TURN_ON_KICK`, `TURN_ON_SLOPE` | preamplifier turn-on kick left on `hold`, kick + slope (`col` - at) | the same run, with and without the enable |
| `TURN_OFF_KICK` | step of `hold` when the comparator is switched off while holding | the same run |
| `COMPARATOR_OFFSET` | `decision` is `hold` < `vref` + offset | the same run, 0.75 to 6 mV either side |
| `DECISION_DELAY` | strobe to `decision` | the same run, 20 mV either side |
| `CROSSTALK_STEP` | step of a deselected pixel at each conditional reset of the other | never-selected pixels beside a pixel reset never and three times |
| `TIME_STEP` | integration step, 10 ns | set by the host |

### Using it in a host's simulation

Run the model bench at the corner you need, for example `make sim BENCH=model CORNER=slow`. It writes `gelcol_model_parameters.svh` into its run folder, `build/signoff/gelcol.sim.model/spec/model/slow/`, which defines the parameter list `GELCOL_MODEL_PARAMETERS` and the threshold it used as `VREF`. `make` reports an error while a row of the bench is missed, as `model_dim` is at typical and slow, and the file is written all the same. Put that folder on the include path and instantiate one model per column:

```systemverilog
`include "gelcol_model_parameters.svh"

gelcol_column_model `GELCOL_MODEL_PARAMETERS column (
    .row(row), .rdrain(rdrain), .grst(grst), .creset(creset[c]),
    .sample(sample), .comp_en(comp_en), .comp_clk(comp_clk),
    .photocurrent0(light0[c]), .photocurrent1(light1[c]), .vref(vref),
    .col(), .hold(hold[c]), .decision(decision[c])
);
```

`model/gelcol_model_bench.sv` is a complete example: one row of columns under `gelcol_sequencer`, each column either deciding for itself or told which compares reset it.

### Reconstruction with the offset by index

The host converts `hold` at the fourth capture (V4) and again after the row reset of operation 4 (Vreset). A pixel with last-reset index k has integrated for Tk (T0 for k = 0), but the reset sample is held R = 22 ticks after its reset ends, so the drop covers R ticks less than the window. A dark pixel also reads a drop of its own, the offset of its index, which the select cycles make negative: a dark pixel that is never reset ends its frame 3.2 to 3.5 mV above its reset sample. The host reconstructs

S = (Vreset - V4 - offset(k)) (T0 - R) / (Tk - R)

where offset(k) is the dark drop of index k at the same corner, turn-on kick included. The model bench prints it as `offset_k0_mv` to `offset_k3_mv`.

The offsets of the model bench's runs of commit 855670f, one a corner, are these, in mV at the column:

| Index | Typical | Slow | Fast |
|---|---|---|---|
| 0 | -3.517 | -3.155 | -3.368 |
| 1 | -2.634 | -2.437 | -2.393 |
| 2 | -1.947 | -1.827 | -1.747 |
| 3 | -1.260 | -1.213 | -1.098 |

### The model bench

`make sim BENCH=model CORNER=CORNER` runs `model/model_bench.tcl` at one corner on the netlists that the sign-off gives it, the drawn leaves from their extraction. It first simulates the blocks that set the parameters: the follower sweep, the photodiode discharge, the sampler and comparator around Vref, and a column run of dark and lit pixels on the sequencer's schedule with every decision forced, which gives the reset levels, the select charge, the dark drops and the crosstalk. Every deck solves its operating point with a 1 TOhm shunt on every node and lifts the shunt 1 ns into its transient (design note "The simulator's shunt hid a leak from the photodiode"). Saturation, the photocurrent that moves the column by the 0.4 V swing over the drop of a never-reset pixel, comes from the measured capacitance and follower gain, and Vref lies half the swing below the dark reset level. The transistor reference is a short column run with 0.25, 0.8, 1.5 and 3 times saturation and 0.05 and 0.1 times saturation, one pixel a column with its sink, sampler, comparator and `creset` shifter and driver, the bias block, and every other line from a source. Its schedule is the one that `gelcol_sequencer` drives in Icarus with the expected decisions forced, and the bench fails if the transistor comparator decides another index. The model then runs under the sequencer on the same lights, deciding for itself, and on 80 lights from 0.05 to 4 times saturation. Every signal is reconstructed as above.

| Figure | Row | Typical | Slow | Fast |
|---|---|---|---|---|
| `error_pct`, largest difference from the transistors over the frame's four lights | `model_agreement`, at most 2% | 1.221 | 1.331 | 0.837 |
| `quarter_error_pct`, difference from the transistors for the never-reset pixel at 0.25 times saturation | `model_never_reset`, at most 2% | 1.221 | 1.331 | 0.837 |
| `linearity_pct`, largest deviation of the model's sweep from a straight line, of full scale | `model_linearity`, at most 1% | 0.438 | 0.472 | 0.411 |
| `dim_error_mv`, largest difference from the transistors at 0.05 and 0.1 times saturation | `model_dim`, at most 0.5 mV | 0.728 | 0.879 | 0.338 |
| `reference_dim_error_mv`, the transistors' dim signal against light times swing | none | 0.772 | 1.018 | 0.308 |

The figures come from `signoff sim signoff/gelcol.toml model --corner CORNER` on commit 855670f, one run a corner, and `error_pct` is at its largest for the never-reset pixel at every corner. The model reads the dim pixels low at typical and slow, so `model_dim` stands in `signoff/pending` (design note "Dim pixels and the select charge"). One corner took 105 to 109 s in those runs, its decks one after another on one core, with other runs beside them. The planted faults `sink_extra_digit` and `sink_cascode_gate` run the bench again at every corner, and only the second is found, at slow. The first stands in `signoff/pending`.

## Sequencer logic bench

`tests/logic/logic_bench.tcl` is the `logic` command bench of `signoff/gelcol.toml`. It builds `gelcol_sequencer` and `gelcol_index_store` in Icarus around the column model, one model for every two rows of a column, and runs the self-checking bench `tests/logic/gelcol_logic_bench.sv` at four sizes, then the reset test `tests/logic/gelcol_reset_test.sv`. It prints `failures`, which the row `logic_bench` holds at 0, and `reset_unknowns`, which the row `logic_reset` holds at 0. No corner bears on it, so it runs once. Run it with `make logic`, or with `signoff sim signoff/gelcol.toml logic --corner typical`. By hand, set `SIGNOFF_DIR` to any empty folder and run `tclsh tests/logic/logic_bench.tcl` from the project's root.

The model takes fixed parameters from `tests/cases/logic_model_parameters.svh`, a copy of the parameter file of the model bench's typical-corner run of commit 855670f, with that run's saturation current and dark offsets by index added. Nothing in the bench runs ngspice, and the file is not refreshed when the cells change. The model ignores `rdrain`, so this bench does not check the reset drains.

### Runs

The lights and expected results of every run are in `tests/cases/logic_scenes.txt`, one line a pixel and frame. Lights are given in units of the saturation of the run's own schedule. The bench reads the row reset's span from the schedule that the sequencer prints with `+gelcol_schedule`, and scales the model run's saturation (0.29047 nA over 737 ticks) to it.

| Run | Rows, columns (word) | Ts, spacing (ticks) | Frames | What it holds |
|---|---|---|---|---|
| `slice` | 2, 6 (6) | 220, 110 | 3, back to back | the frame's four photocurrents in row 0 and again mixed in row 1's word, held samples 25 mV either side of Vref, a light step that gives k = 1, then every light changed with bright pixels turned dark |
| `sweep` | 2, 8 (3) | 220, 110 | 1 | 0.25 to 4 times saturation in steps of 0.25, over three store words |
| `long` | 2, 2 (2) | 260, 130 | 2 | conversion windows of 30 and 26 ticks in operation 4 |
| `deep` | 5, 2 (2) | 550, 440 | 2 | five rows in flight against four store entries |

A schedule of two rows at Ts 200 and spacing 110, whose operations clash across the frame wrap, is built as well, and must fail to elaborate with the sequencer's own overlap message.

### Checks

Every scene line gives one check, printed as it is judged with its name, the recorded index and upper-half bit, what the model did, and PASS or FAIL. A pixel passes when all of these hold:

| Condition | Applies to |
|---|---|
| The recorded index is the operation of the pixel's last reset before the fourth sample, and the upper-half bit is the comparator's fourth decision inverted | every line |
| The index and upper-half bit are the expected ones | lines that give them |
| The held sample of the named compare lies 20 to 30 mV from Vref | `threshold` and one `light_step` pixel |
| The drop less the dark offset of the recorded index lies within the tolerance (2%) of the drop that the model's photocurrent predicts over the measured window | lines with a tolerance |

The predicted drop is the light in units of saturation times 0.4 V, scaled by the pixel's window against the row reset's span. The window runs from the end of the pixel's last reset to the fourth hold, less the time from operation 4's row reset to the reset sample, all taken from the sequencer's own edges. Each run also checks that no two rows are selected at once and that no pixel's result comes twice in a frame. A pixel without a result when the run stops, at a count of clocks, fails.

A frame's light is set at the previous frame's fourth capture, so the row reset that starts the frame already sees it. The reset sample, 22 ticks into the next frame, then holds part of the next frame's light, so a frame whose light changes after it is checked for its index and bit only. In the `deep` run each two rows have their own model and their own hold, which leaves out the coupling of rows that share a column.

The reset test starts with `rst_n` high, pulls it low and releases it, then starts a frame and resets again in its middle. At each reset and ten clocks after it, every output bit of the sequencer is checked on its own, and the count of unknown bits is printed.

The bench exits non-zero when Icarus is missing, a build or run fails (the clashing schedule excepted), the sequencer prints no schedule, a scene line is garbled, or a run reports fewer checks than its scene holds. `tests/logic_log.test` tests the scene reader, the check count, the reset count and the span.

### Planted fault

`tests/faults/first_compare_mask.patch` makes operation 1 write the index store through the mask of the columns that reset, as operations 2 and 3 do. Applied to a copy of commit fd77208 and run by hand, the bench printed `failures = 19`: every never-reset pixel read an unknown index in the first frames and a stale 2 or 3 after a bright frame. The sign-off's own fault check was not run on it.

## Sequencer through the stock flow

The `flow` bench takes the sequencer and a flip-flop index store (`flow/gelcol_logic.sv`) through the kit's stock OpenROAD flow at two rows by two columns and times the routed block at the slow and fast corners with a 5% derate. Its settings, the die-size trials and the timing script are in `doc/flow.md`. Run it as the sign-off does with `signoff sim signoff/gelcol.toml flow`, or at another size by hand:

```
SIGNOFF_DIR=build/flow16 tclsh flow/flow_bench.tcl -rows 16 -cols 16 -sample-ticks 1870 -row-spacing 440
```

| Size | Ts, spacing (ticks) | Cells after synthesis | Die | Setup slack | Hold slack | Violations | Run time |
|---|---|---|---|---|---|---|---|
| 2 x 2 | 220, 110 | 1,475 | 53,329 um2 | 37.188 ns | 0.072 ns | 0 | 660 s |
| 16 x 16 | 1870, 440 | 4,311 | 154,701 um2 | 37.260 ns | 0.067 ns | 0 | 2,133 s |

The two-by-two row is `signoff sim signoff/gelcol.toml flow` at commit fc14a67 and the 16-by-16 row the command above at 60% utilization, started at b173981 with `CORE_UTILIZATION=60 PLACE_DENSITY=0.72` set, both on one core with other work on the machine. The 16-by-16 run is outside CI.

## Layout

![The drawn column, comparator at the left and the two pixels at the right](doc/gelcol_column.png)

`gelcol_column` is 20 um wide and 197.6 um tall (3900.6 um2), drawn by `layout/gelcol_column.tcl` from the kit's device generators. From the bottom of the column up: the comparator (107.9 um), the sample-and-hold (34.4 um), the shifter (17.4 um), the `creset` driver (20.7 um) and the two pixels (8.6 um each). The pixel's M4 and M5 are the one part that the script paints itself, as one stack whose gates share an uncontacted diffusion, so that their middle node carries no metal. The comparator's input pair is drawn as four halves in ABBA order between two dummies. The design note "Column layout" describes the floor plan, the routing lanes and how to check a leaf. The picture is made by `$PYTHON_EXE doc/layout_png.py` from the GDS.

## Results

The table is `build/signoff/gelcol/spec/table.md` of the clean-clone run of `.ci/run` at commit e0937e2 on 2026-12-23, as the sign-off wrote it. That run took 37.0 minutes (2220 s) on 8 cores and ended SIGNOFF OPEN for `signoff/gelcol.toml`, where only the items of `signoff/pending` are open, and SIGNOFF PASS for `signoff/gelcol_column.toml`. In every bench of `signoff/gelcol.toml` the pixel, the sample-and-hold, the comparator, the level shifter, the line driver and the `creset` driver are simulated from their extraction, and the sink, the bias and the kit's standard cells (`sg13g2_buf_1`, `sg13g2_buf_2`, `sg13g2_inv_1`) from their netlists. The sign-off labels a row extracted only when every cell of its bench comes from a layout, so every transistor row reads "on the schematic". The model rows compare the model with transistor runs of the same leaves, and the logic and flow rows carry no such label.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two-row, two-column slice reads a frame with four photocurrents; pixels whose last-reset index and final level are as expected | at least 4 | 4 | pixels | typical | 4 | 4 | met on the schematic |
| the same frame at every corner | at least 4 | 3 | pixels | fast | 3 | 4 | missed on the schematic |
| pixels whose every compared sample lies 25 mV or more from Vref and whose recorded last-reset index is wrong, extracted column | at most 0 | 0 | pixels | typical | 0 | 0 | met on the schematic |
| comparator input offset, mean plus and minus three sigma, fixed-seed mismatch, extracted column, untrimmed | at least -12, at most 12 | -10.4 | mV | typical, 3sigma of 30 samples | -10.4 | 7.9471 | met on the schematic |
| correct decision at 20 mV overdrive, either sign, counted from leaving power-down, extracted column | at most 150 | 127.02 | ns | slow | 122.93 | 127.02 | met on the schematic |
| column output swing on transistors | at least 0.4 | 0.925 | V | slow | 0.925 | 0.925 | met on the schematic |
| largest deviation of the column output from a straight-line fit over the swing | at most 1 | 0.098544 | % of swing | slow | 0.098544 | 0.098544 | met on the schematic |
| column output noise excluding pixel reset kTC, estimated from .noise plus the hold capacitor's kT/C | at most 300 | 186.22 | uV rms | fast | 151.7 | 186.22 | met on the schematic |
| average column supply current with the comparator enabled for 10% of the frame | at most 12 | 6.262 | uA | typical | 6.262 | 6.262 | met on the schematic |
| largest difference between the signal the model reconstructs and the transistor result over the four photocurrents | at most 2 | 1.3312 | % | slow | 0.8374 | 1.3312 | met on the schematic |
| column current with sink, bias and comparator powered down, at 85 C | at most 100 | 1.987 | nA | fast temp=85.0 | 0.10215 | 1.987 | met on the schematic (stretch) |
| failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack of the routed sequencer at the slow and fast corners with a 5% derate | at least 0 | 37.188 | ns | typical | 37.188 | 37.188 | met |
| worst hold slack of the routed sequencer at the slow and fast corners with a 5% derate | at least 0 | 0.072 | ns | typical | 0.072 | 0.072 | met |
| routing violations of the sequencer from the stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| column level after a row reset against a conditional reset of the same pixel | at most 2 | 0.015 | mV | slow | 0.004 | 0.015 | met on the schematic |
| change of the reset level between a reset from the dark level and one from 0.5 V lower | at most 2 | 1.279 | mV | fast | 0.777 | 1.279 | met on the schematic |
| follower current in the noise bench, so that a dead follower fails | at least 1.5, at most 2.5 | 2.0855 | uA | fast | 2.0019 | 2.0855 | met on the schematic |
| level shifter pull-down current over the cross-coupled load it must overcome | at least 2 | 7.3279 | x | slow | 7.3279 | 15.382 | met on the schematic |
| pixels whose last-reset index and reconstructed signal are as expected in the third of three back-to-back frames, every light changed bright to dark or dark to bright within the second | at least 4 | 4 | pixels | typical | 4 | 4 | met on the schematic |
| change of the held fourth sample between capture and the end of its conversion | at most 0.5 | 0.04 | mV | fast | 0.0345 | 0.04 | met on the schematic |
| largest change of a dim pixel's drop when the other pixel of its column is reset never, once or at every compare | at most 1 | 0.002 | mV | fast | 0.001 | 0.002 | met on the schematic |
| wrong decisions with the held sample 25 mV above and below Vref, the rest of the array dark, at the bottom of the swing and half at each, far end of the vref line | at most 0 | 0 | compares | typical sample 1 | 0 | 0 | met on the schematic |
| latest decision of the threshold bench, counted from leaving power-down | at most 150 | 127.57 | ns | slow sample 16 | 121.94 | 127.57 | met on the schematic |
| largest move of vref at the far end of its line at the strobe, caused by the rest of the array, with the host source the datasheet requires | at most 3 | 1.947 | mV | fast sample 29 | 0.7171 | 1.947 | met on the schematic |
| comparator input offset at the slow corner, mean plus and minus three sigma, fixed-seed mismatch | at least -12, at most 12 | -9.5691 | mV | slow, 3sigma of 30 samples | -9.5691 | 8.7891 | met on the schematic |
| comparator input offset at the fast corner, mean plus and minus three sigma, fixed-seed mismatch | at least -12, at most 12 | -11.463 | mV | fast, 3sigma of 30 samples | -11.463 | 7.5095 | met on the schematic |
| move of the column at the hold when the other 638 columns rise from the floor at the same select, against the settled level, far end of the sink lines | at most 1 | 0.147 | mV | fast | 0.0407 | 0.147 | met on the schematic |
| largest deviation of the model's reconstructed signal from a straight line, 0.05 to 4 times saturation | at most 1 | 0.4716 | % of full scale | slow | 0.411 | 0.4716 | met on the schematic |
| difference between the signal the model reconstructs and the transistor result for the never-reset pixel at a quarter of the swing, transistor reference with no shunt on any node | at most 2 | 1.3312 | % | slow | 0.8374 | 1.3312 | met on the schematic |
| largest difference between the model's reconstructed signal and the transistor result at 0.05 and 0.1 times saturation, at the column | at most 0.5 | 0.879 | mV | slow | 0.338 | 0.879 | missed on the schematic |

The column's own configuration, `signoff run signoff/gelcol_column.toml`, ended SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck, an LVS match, 0 wrong decisions of the extracted column at every corner, and the planted layout fault caught.

In the run of e0937e2 the frame reads every reconstructed signal of its first and third frames within 2% of its prediction at typical and slow (worst -1.89% and +1.70%). At fast the never-reset pixel at 0.25 times saturation reads -2.13% in the first frame and -2.00% in the third, so `frame_corners` stands in `signoff/pending`. Every select lifts a dark photodiode by 0.6 to 1 mV at the column, which the host removes as the offset of index 0 and the frame's score does not; in copies of the frame with two black columns that measured those offsets, one run a corner, the 0.8x pixel with k = 3 read more than 2% high at typical and slow once they were taken off (design note "The simulator's shunt hid a leak from the photodiode"). In the second frame, whose lights change within it, every index equals the ideal comparator's, and one compare lies 5.0 to 6.4 mV from `vref` (the figure `index_margin_mv`), so it does not count towards the index row. Each corner's per-pixel errors are in `build/signoff/gelcol/spec/frame/CORNER/post.log` of a run, and the design note "Photodiode charge lost at every select" tells how the select steps shaped them. Before the pixel's M4-M5 stack was redrawn and narrowed, the same frame on the extraction read no pixel within 2% at any corner (design note "Drawn pixel and the frame"). The schematic figures at the crossings of the supply and temperature ranges are in "Runs at the crossings".

### CI time

Each bench's core-seconds below come from `tclsh scripts/bench_seconds.tcl build/signoff/gelcol/spec` on the run of e0937e2, which counts every deck of a run folder from its file to the last line of its log, and a command bench that runs no deck (logic, flow) from its command to its log. Every run is one single-threaded process, so its wall time is its core time. The faults' runs are counted the same way in their own folders, and the column bench of `signoff/gelcol_column.toml` in `build/signoff/gelcol_column/spec`.

| Bench | Runs | Core-seconds |
|---|---|---|
| threshold | 90 | 7325 |
| frame | 3 | 3721 |
| offset | 90 | 3607 |
| flow | 1 | 370 |
| model | 3 | 296 |
| crosstalk | 3 | 200 |
| decision | 3 | 171 |
| supply | 1 | 70 |
| shifter | 3 | 21 |
| reset | 3 | 19 |
| select | 3 | 10 |
| leakage | 3 | 6 |
| logic | 1 | 3 |
| linearity | 1 | 2 |
| noise | 3 | 2 |
| fault `sink_extra_digit` | 3 | 252 |
| fault `sink_cascode_gate` | 3 | 251 |
| fault `first_compare_mask` | 1 | 4 |
| fault `sink_swapped_digits` | 3 | 2 |
| all of `signoff/gelcol.toml` | | 16332 |
| column bench of `signoff/gelcol_column.toml` | 3 | 68 |

That is 37.0 minutes against the 30 minutes that CI aims at, and 16,400 core-seconds with the column's bench against a budget of 12,000. The run of d08c587 took 30.4 minutes and 13,381 core-seconds on the same comparator and frame decks (the later commits changed the noise bench's comment, the reconstruct diagnostic outside CI and text), with threshold and offset samples of 67 s and 33 s against 81 s and 40 s here, so the machine's speed from run to run made that difference. The comparator samples are 67% of the total. They integrate with gear at its default truncation tolerance (design note "Comparator benches stopped at the strobe"). The item stands in `signoff/pending` (`ci_budget`), with the attempts in the design note "CI time over its aim".

## Blocks

| Cell | File | Contents |
|---|---|---|
| `gelcol_pixel` | `cells/gelcol_pixel.spice` | flush M1, follower M2, row select M3, reset path M4 (row) and M5 (creset) to the `rdrain` line |
| `gelcol_sink` | `cells/gelcol_sink.spice` | cascoded NMOS sink, 2 uA |
| `gelcol_bias` | `cells/gelcol_bias.spice` | mirrors of the host's 1 uA reference for `vbn`, `vbc` and `vbp`, power-gated, with `vbn` and `vbc` held by 30 uA diodes |
| `gelcol_sample` | `cells/gelcol_sample.spice` | transmission gate and 500 fF `cap_cmim` |
| `gelcol_comparator` | `cells/gelcol_comparator.spice` | PMOS-input preamplifier, StrongARM latch, output inverter on `vddl` |
| `gelcol_level_shifter` | `cells/gelcol_level_shifter.spice` | cross-coupled 1.2 V to 3.3 V shifter |
| `gelcol_line_driver` | `cells/gelcol_line_driver.spice` | tapered 3.3 V chain for the row and global lines, at the array's edge |
| `gelcol_creset_driver` | `cells/gelcol_creset_driver.spice` | tapered 3.3 V chain for a column's `creset` line |
| `gelcol_column` | `cells/gelcol_column.spice` | two pixels, sampler, comparator, `creset` shifter and driver |
| `gelcol_slice` | `cells/gelcol_slice.spice` | two columns, sinks, bias, row and global drivers |
| `gelcol_sequencer` | `rtl/gelcol_sequencer.sv` | row schedule, compare, conditional reset, index store port |
| `gelcol_index_store` | `rtl/gelcol_index_store.sv` | last-reset indices of the rows in flight, as flip-flops |
| `gelcol_column_model` | `model/gelcol_column_model.sv` | real-number model of `gelcol_column` for a host's simulation |

Each `rdrain` row line is pulled to vss for the first two ticks of every reset, so that every soft reset starts from far below the reset level and leaves no image lag.

## Documents

- `doc/design_review.rst`: the reviews of the plan and of the first circuit, with each fault, its fix and the test that covers it.
- `doc/notes/`: design failures met on the way, each with its cause and fix. The note "Column layout" describes the column layout.
- `doc/crossings.md`: the runs at the crossings of the supply and temperature ranges.
- `signoff/pending`: every row and part not met or not built yet.
