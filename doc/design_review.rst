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
       ``shifter_crossing`` with 30 seeds outside CI.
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
