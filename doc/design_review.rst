Design review
=============

The plan was reviewed by reading and hand calculation before any design work,
for faults in normal operation, at limits and mode changes, and against the
budgets. A second reading of the plan and the specification added three cases
(C1 to C3). Each fault below has a failing case, a fix, and the test or run that
covers it. A test named here that does not exist yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A row reset through M1 and a conditional reset through M4-M5 end at
       different levels (the stack carries half the current in weak
       inversion, 18 mV lower at the photodiode), so a k = 3 pixel
       reconstructs about 19% high.
     - serious
     - Every reset goes through M4-M5 with the same length (18 ticks) and
       ends with ``creset`` falling while ``row`` is high. M1 only flushes the
       array at the start of a frame.
     - ``reset`` bench, row ``reset_match`` (row against conditional reset
       within 2 mV, every corner). The frame checks the final levels of the
       0.8x and 1.5x pixels.
   * - R2
     - The strobe was scheduled at the 150 ns limit, so the latch and output
       inverter took the decision to 153-158 ns.
     - serious
     - Hold 50 ns after enable, strobe at 100 ns, capture at 200 ns (ticks 20,
       21, 22 and 24).
     - ``decision`` bench through the real shifters and line drivers with the
       sequencer's tick spacing, both signs at 20 mV, row ``decision_time``.
   * - R3
     - Integration windows after a reset are about 1.1 us shorter than the
       sample spacing, so 4/(4-k) reads 12% low at k = 3 with Ts = 10 us.
     - serious
     - Reconstruct with the exact windows T0/Tk. The sequencer derives D and
       D0 from its own schedule (22 and 41 ticks). The held reset level
       trails its reset by Ds = 22 ticks, so the measured spans are Tk - Ds
       and T0 - Ds.
     - Frame score tests ``frame-exact-window`` and
       ``frame-late-reset-sample``, and the frame bench. The model's
       photocurrent sweep is not built yet.
   * - R4
     - The noise bench measured either a dead column (photodiode floating) or
       took in the excluded reset noise (weak-inversion reset pole).
     - serious
     - Hold the photodiode at its reset level from a bench source through a
       kit resistor and 10 pF, print the node level and the follower current,
       and add kT/Ch once.
     - ``noise`` bench, rows ``output_noise`` and ``noise_follower``.
   * - R5
     - The two-column slice left the global lines unloaded, so a bare shifter
       into 9 pF reached mid-rail 450 ns after the strobe and 640 input pairs
       kicked ``vref`` by 136 mV.
     - serious
     - A ``gelcol_line_driver`` on every global line and on the ``creset``
       column line. Benches load each line with the rest of a 480 x 640
       array, ``vref`` and ``vbp`` with replicas at m = 638.
     - ``frame`` and ``decision`` benches with the array loads.
   * - R6
     - The preamp turn-off kick moved the converted fourth sample by 11 to
       17 mV.
     - moderate
     - ``comp_en`` stays high through the conversion of the fourth sample.
     - ``frame`` bench figure ``conversion_shift_mv``, own row
       ``frame_conversion`` (0.5 mV).
   * - R7
     - A pixel that passes the 3Ts compare just above Vref falls 2.1 times as
       far by 4Ts, past a 0.4 V swing at the slow corner.
     - moderate
     - Linear range of 0.48 V at every corner as a design target.
     - ``linearity`` bench prints the deviation over 0.48 V
       (``range_048_pct``). The logic bench with a light step is not built
       yet.
   * - R8
     - Level shifters sized at the easier supply pair fail to flip under
       mismatch at ss, -20 C, 1.08 V in and 3.63 V out.
     - moderate
     - Shifters sized for at least a 2x current ratio at that pair with
       3-sigma mismatch.
     - ``shifter`` bench, row ``shifter_margin`` at the three corners, and
       ``make crossings`` with 30 mismatch samples at that pair, outside CI.
   * - R9
     - The dynamic range left out the soft-reset noise, so it read 63 and
       75 dB instead of 60 and 72 dB.
     - moderate
     - State the range with the reset noise, at a named temperature, from
       the measured noise.
     - Datasheet, not written yet.
   * - C1
     - A soft reset that ends in weak inversion keeps a memory of its start
       level, so a pixel that goes from bright to dark reads a ghost for many
       frames.
     - serious
     - M5's drain is a row line (``rdrain``) pulled to vss for the first two
       ticks of every reset, so every soft reset starts from far below.
     - ``reset`` bench figure ``lag_mv``, row ``reset_lag`` (2 mV). Frames
       with a change of light are not in the frame bench yet.
   * - C2
     - No run holds the 13 mV left for hold step, kicks and reset shifts
       together with the permitted comparator offset at 25 mV from Vref.
     - serious
     - Count index errors only where every compared sample lies 25 mV or
       more from Vref, and print the smallest margin of the frame.
     - ``frame`` bench figures ``index_errors`` and ``index_margin_mv``.
       Extracted runs with Vref shifted 12 mV against each decision wait for
       the drawn column.
   * - C3
     - The fixed schedule gives the host about 1 us to convert each sample,
       19 steps of a single-slope converter at 20 MHz.
     - moderate
     - Both conversion windows are sequencer parameters
       (``CONVERT_TICKS``, ``RESET_CONVERT_TICKS``), and D0 follows from them.
     - The sequencer's own bench is not built yet.

Review of the first circuit
---------------------------

The first circuit, the whole slice on the schematic, was reviewed again by
reading its cells, benches and logic and by short runs of single benches. The
faults below were found. The sequencer's faults (R15 to R17 and R19 to R21)
were mended by its rework with the index store.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - The rest of the array moves the threshold through ``vref``. At the
       slow corner with the other columns dark the offset read +17 mV,
       because 640 preamps switching on together lifted ``vref`` by about
       300 mV and the host's 1.5 kOhm left 18 mV of it at the strobe.
     - serious
     - The host decouples ``vref`` with 3 nF at the array end behind
       1.5 kOhm or less, which the datasheet states. The kick then lifts
       ``vref`` by 1 to 2 mV, almost the same at every strobe.
     - ``threshold`` bench, rows ``threshold_shift`` (3 mV),
       ``threshold_errors`` and ``threshold_decision``, 30 samples at every
       corner, with the other columns dark, at the bottom of the swing and
       half at each.
   * - R11
     - The offset and decision benches set Vref by a formula, 0.6 V at slow
       and 1.8 V at fast, where the column sits near 0.83 V and 1.65 V, and
       ran mismatch only at typical.
     - serious
     - Every comparator bench measures the column's reset level in the same
       run and sets Vref half a swing below it.
     - Own rows ``comparator_offset_slow`` and ``comparator_offset_fast``
       (30 samples each), and ``threshold_decision`` for the decision time
       under mismatch.
   * - R12
     - The frame let comparator and gain errors through: its closest
       compare was 34 mV from Vref, the final-level tolerance of 20 mV
       became 8% of a reconstructed signal, and the operating-point shunt
       took 2% of the dim photocurrent.
     - moderate
     - The reconstructed signal is judged within 2%, or 1 mV at the column
       where that is larger. The frame lifts its shunt after the operating
       point, and gmin is lowered, because the junctions' gmin leaked as
       much again. The 25 mV compares are on the threshold bench. The
       tighter judgment showed the charge that every select moves into the
       photodiode, which the drawn stack and its narrow devices reduce
       (Photodiode charge lost at every select).
     - Frame score tests ``frame-tolerance`` (1% passes, 3% fails) and
       ``frame-tolerance-floor``, the ``frame`` bench.
   * - R13
     - The ``vbp`` droop came back with the comparator revert, 92 mV at the
       strobe at typical.
     - moderate
     - The dummy that returns the tail's channel charge is restored, and the
       supply bench loads ``vbp`` with the array.
     - ``supply`` bench with the array replica on ``vbp``, which prints
       ``vbp`` at the strobe.
   * - R14
     - The frame bench did not finish in 25 minutes on a busy machine.
     - serious
     - The calibration runs beside the first frame on a calibration column
       of the slice's own lines, and a quick estimate on a pixel of its own
       sets the first frame's lights, so the frame ends at 106.3 us instead
       of 129.5 us. The frame keeps ngspice's default truncation tolerance
       and is solved with KLU on the trapezoidal method, which a tighter
       reference showed nearer than gear. It takes 12 to 15 minutes of one
       core a corner on the extraction, over the 10 minutes aimed at (Frame
       calibration from two samples, Calibration beside the first frame;
       Frame over its time limit in a whole run, Integration method).
       A maximum step of 100 ns instead of 20 ns stopped the co-simulation
       with a time reversal in the Icarus interface, so the step stays. The
       offset and threshold benches run on the trapezoidal method from
       preset global lines, at a third to a quarter of their former time a
       sample (Run time of the comparator mismatch benches, Second round),
       and the reconstruction bench, which gates no row, runs outside CI.
     - The whole CI run, with its time in the README: 24.1 minutes on 8
       cores for the clean-clone run of 33859af, each frame corner 11.8 to
       12.3 minutes of one core in it, and 22.5 minutes for the run of
       30a954a.

   * - R15
     - The sequencer hangs for some schedule parameters.
     - serious
     - The schedule runs in lanes of slots, rows and operations, and every
       rule (no overlap modulo 4 Ts, the row-reset pass, the store's words)
       is checked at elaboration, so a set that breaks one fails to build
       in Icarus and in ``read_slang``.
     - ``tests/sequencer.test``: long conversion windows and three rows at
       Ts 220 fail to elaborate. The ``logic`` bench's long windows and
       more rows than entries.
   * - R16
     - The index store does not scale to 480 x 640.
     - serious
     - An index store behind a narrow port (entry, column word, mask,
       index), flip-flops in the slice, four 2048 x 64 SRAM macros or the
       host's memory in the product (361 entries of 20 words of 64 bits).
     - ``tests/sequencer.test`` with eight rows on seven entries and the
       product's set, and the ``flow`` bench at the slice's size.
   * - R17
     - A frame lasts 5 Ts.
     - moderate
     - Operation 4's row reset starts the next frame, and only the first
       frame after a flush has a row-reset pass. A product frame lasts
       32.7 ms (30.6 frames/s).
     - The frame bench's three back-to-back frames at every corner.
   * - R18
     - A conditional reset moved the other pixel of its column: the 0.25x
       pixel whose neighbour was reset once dropped 9% more.
     - serious
     - Every operation opens with a preset of its row's M4-M5 middle nodes,
       so every select shares the same charge with the photodiode. M4 and
       M5 are drawn as one narrow stack, so that charge stays small.
     - ``crosstalk`` bench and row (1 mV) at every corner, and the
       ``light_change`` frame.
   * - R19
     - Back-to-back frames clash at the bench's schedule across the frame
       wrap.
     - serious
     - Overlaps are checked modulo 4 Ts. Operation 4 lasts 109 ticks from
       its preset, so two rows 110 ticks apart need Ts of at least 219
       ticks, not 210, and the slice runs at 220.
     - ``tests/sequencer.test`` rejects Ts 200, 210 and 218 and accepts
       219. The frame bench's three back-to-back frames, and the ``logic``
       bench's frames across the wrap.
   * - R20
     - The index store loses indices without a write mask.
     - serious
     - Operation 1 writes every column, and operations 2 and 3 only the
       columns that reset, through the store's mask.
     - The ``logic`` bench's mixed indices in a row word and bright frame
       before a dark one, the frame's third frame with every light
       changed, and the planted fault ``first_compare_mask``.
   * - R21
     - The product's store is one row short.
     - serious
     - min(rows, floor(3 Ts / spacing) + 1) entries, 361 for the product,
       handed out by a running count of operations 1.
     - ``tests/sequencer.test`` (the product's set elaborates with 361
       entries, eight rows share seven) and the ``logic`` bench's size
       with more rows than entries.
   * - R22
     - Decoupling at the array edge leaves the far columns 5 to 7 mV off
       when current still flows in the ``vref`` line at the strobe.
     - serious
     - With the comparator as it is, no current is left in the line at the
       strobe, and the far column and the host end agree within 0.01 mV.
     - ``threshold`` bench with the line's 1.2 kOhm and the other columns
       in four sections along it, the column under test at the far end.
   * - R23
     - The frame's time budget was not credible.
     - moderate
     - The calibration frame is gone, the calibration runs beside the first
       frame, and the frame's time is measured.
     - The CI run's recorded time in the README (24.1 minutes, 33859af).

Review of the drawn column
--------------------------

The drawn column, with every row met at every corner on the extracted leaves,
was reviewed by reading its cells, layout script, benches and configurations,
by a clean-clone CI run on another machine, by listing its GDS and extraction,
and by short runs. R25 was a suspicion that a run cleared. Faults still open
are listed in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - The drawn column does not abut: no shape reaches its left or right
       edge, so 640 columns do not connect, and no clock-like line crosses
       ``hold``, ``vref``, ``pd`` or the latch in the extraction.
     - serious
     - Open. Every array line is to cross the column edge to edge on its own
       track in the leaf it passes.
     - Listed (``array_tile``): a two-column cell with DRC and LVS, and the
       binding rows on the re-extracted leaves.
   * - R25
     - The offset search was suspected of pairing each trial with its
       kindest scene.
     - none
     - None. With the pairing swapped at fast, same 30 seeds, the 3-sigma
       band narrowed from -10.82..+6.94 to -10.49..+6.73 mV, so the pairing
       as landed reads the worse band.
     - The run with the pairing swapped.
   * - R26
     - The column bench drives the drawn column from ideal sources, without
       the 3 nF, the ``vref`` line or the array, with an ideal load on
       ``decision`` and no mismatch.
     - moderate
     - Open.
     - Listed (``column_bench``).
   * - R27
     - The converter's load on ``hold`` is unspecified and no bench loads it.
     - moderate
     - Open. The host requirements are to state at most 20 fF and 0.25 fC.
     - Listed (``converter_load``).
   * - R28
     - The README's results table did not keep the run's status words.
     - moderate
     - The README's table is the run's ``spec/table.md`` as written, and a
       sentence beside it names the leaves that each bench simulates from
       their extraction. Drawing the sink and the bias, and taking the
       standard cells from the kit's layouts, is open.
     - The README's table. Listed (``drawn_sink_bias``).
   * - R29
     - A pixel far above saturation forward-biases its photodiode into the
       substrate, because nothing holds ``pd`` above ground between flushes.
     - serious (product)
     - Open. ``grst`` is to rest at an anti-blooming level between flushes.
     - Listed (``blooming``).
   * - R30
     - The latch pair sits off the comparator's axis, and the ``vddl`` trunk
       runs beside one half only.
     - minor
     - Open.
     - Listed (``latch_symmetry``).
   * - R31
     - CI outgrows its aim on a slower machine.
     - moderate
     - CI is budgeted in core-seconds, and the README records each bench's
       core-seconds from the last whole run beside its wall time. The line
       drivers are drawn in few fingers, which took 10 to 15% off the
       comparator benches and the frame. The run of 0ca5e1c, with the
       logic and flow benches and three frames, took 73.5 minutes and
       31,822 core-seconds, most of it the comparator samples at gear's
       default truncation tolerance (design note "CI time over its aim").
       The budget is still open (``ci_budget``).
     - The README's record of the last whole run (section CI time).
   * - R32
     - At each select 640 columns rise from the floor together and kick
       ``vbn`` and ``vbc`` through the sinks' gate-drain capacitance. A
       column sat 54 mV low at the hold at typical.
     - serious
     - ``vbn`` and ``vbc`` are driven by their own diodes at about 30 uA from
       a mirror of the reference (design note "Sink lines kicked by a select
       of the whole array"). The column now moves 0.04 to 0.15 mV. The
       bias draws about 61 uA for the whole array, and the supply bench
       charges the column a 640th of it, where it used to count the whole
       2 uA block and the 1 uA reference as the column's own.
     - ``select`` bench and row ``select_move`` (1 mV) at every corner. The
       frame and threshold benches carry the other columns' sinks along the
       lines and print ``vbn``, ``vbc`` and the sink current at each hold.
   * - R33
     - A planted fault on a leaf stops being caught once the leaf is drawn,
       because the sign-off simulates the extraction of the unchanged GDS.
     - moderate
     - The sink is still a netlist, so its fault still takes effect. A fault
       on a drawn leaf must patch the layout script and rebuild the layout.
     - The sign-off's faults check. Listed with the drawn sink
       (``drawn_sink_bias``).
   * - R34
     - A pixel that is never reset read 1.1 to 1.9 mV high at 0.05 and 0.1
       times saturation at typical and fast, and up to 1.1 mV low at slow.
     - moderate
     - Most of it was the simulator's charge tolerance, under which the
       0.25 fF M4-M5 middle node wandered between selects. The rest is a
       dark drop by index (-3.52 to -1.10 mV over the corners), which the
       model carries and the host subtracts before it scales the drop
       (design note "Dim pixels and the select charge"). The frame runs at
       a charge tolerance of 1e-16. The model still reads dim pixels 0.73
       and 0.88 mV low at typical and slow against its own 0.5 mV row,
       which is listed (``gelcol:spec:model_dim``).
     - The ``model`` bench's transistor points at 0.05 and 0.1 times
       saturation, row ``model_dim``, at every corner.
   * - R35
     - The frame judged its first compares against a Vref that had not
       settled: at row 0's first strobe ``vref`` was 9.4 mV low at typical,
       48.7 mV low at slow and 16.4 mV high at fast against the scored
       value, and it followed row 0's light by about 9 mV.
     - serious
     - Vref is set at 1.3 us from a dark pixel of the bench, before the
       first row reset, and the host's decoupling is precharged until 2 us.
       The bench reads ``vref`` at every strobe, and the score judges each
       compare against it (design note "Vref in the frame"). ``vref`` was
       within 0.05 mV of its set value before the first enable at every
       corner (runs of 629c196).
     - The frame's per-pixel report with ``vref`` at every strobe, and
       ``reset_index`` judged against it, at every corner.
   * - R36
     - Every deck's 1 TOhm shunt, in fit and reference alike, hid the
       slice's never-reset pixel reading 2.7 to 4.1% below the model.
     - serious
     - Shunt lifted 1 ns after the operating point. Model refitted.
     - Row ``model_never_reset`` and the frame, every corner.

Minor points of the newest table
--------------------------------

Done in the files they name: the noise bench says that its estimate adds
the hold capacitor's kT/C to a ``.noise`` run with the sampler closed; the
frame scorer refuses Inf, NaN and hexadecimal numbers; the shifter bench no
longer sets a mismatch switch that no kit model reads; the threshold bench
reads ``vref`` where ``comp_clk`` reaches the comparator; the notes' "gain
near 8" and "power-up flush only" follow the netlists; every ``.ends`` line
names its cell. The ``creset`` line has its own driver, sized for its 1 pF
(``gelcol_creset_driver``, design note "Line drivers in few fingers"), and
the column is 0.8 um shorter.
