# Level shifter margin and chain timing

The level shifter is a cross-coupled pair of long, narrow HV PMOS loads (0.3/3 um) over wide HV NMOS pull-downs (2/0.45 um), with its own HV inverter on vddl for the complement input. The outputs `out` and `out_b` are the latch nodes themselves. The line driver is four tapered HV inverters with a 10/26 um output stage.

## Margin definition

The margin is the drain current of xmn1 with its gate at vddl, over the drain current of xmp1 with its gate at 0 V, both with `out_b` held at vdda/2 and `out` held at 0 V. This is the state of the latch just after `in` rises, before `out` has moved. The shifter bench forces the two outputs through bench resistors and takes both currents from a two-point dc sweep of the input, so the figure belongs to the very devices in the run, mismatch included.

The definition is conservative. The latch turns over once `out_b` falls to about vdda - |Vtp|, where xmp1 carries less current than at mid-rail.

## Results at the corners

Nominal devices, shifter bench with the 9 pF line load:

| Corner | margin | delay_ns | edge_ns | static_na |
|---|---|---|---|---|
| typical (tt, 3.3 V, 27 C, vddl 1.2 V) | 11.47 | 5.29 | 5.35 | 0.0083 |
| slow (ss, 2.97 V, -20 C, vddl 1.08 V) | 7.33 | 6.32 | 6.71 | 3.1e-5 |
| fast (ff, 3.63 V, 85 C, vddl 1.32 V) | 15.38 | 4.76 | 5.16 | 1.07 |

At the slow corner `static_na` is about 3e-5 nA. A row that bounds it from above must list the figure as printed in its bench, because the value is far below any limit in nA.

## Runs at the crossings

The hardest pair for the shifter is ss and -20 C with 1.08 V in and 3.63 V out, where xmp1 gains more current than xmn1 (the plan review, fault R8). These figures came from a copy of the shifter deck that set those supplies itself. That copy is gone: `make crossings` now runs `benches/shifter.sp` at that pair as the corner `slow_high`, with 30 mismatch samples (the deck's `mismatch` parameter at 1).

| Run | margin | delay_ns | edge_ns |
|---|---|---|---|
| ss, -20 C, 3.63 V, 1.08 V, nominal | 4.92 | 5.51 | 5.97 |
| same, 30 mismatch samples, mean | 4.89 | | |
| same, 30 mismatch samples, sigma | 0.181 | | |
| same, 30 mismatch samples, lowest (seed 19) | 4.47 | 5.60 (worst) | 6.07 (worst) |
| same, mean minus 3 sigma | 4.35 | | |
| ff, 85 C, 2.97 V, 1.08 V, nominal | 12.32 | 5.97 | 5.81 |

The required 2x margin is met with mismatch at the crossing. The cells hold no kit resistor or capacitor, so the passives' crossing was not run for them.

## Chain timing

These figures come from a separate run of four chains, each the kit's `sg13g2_buf_2`, a level shifter and a line driver, with their array loads: `comp_en` and `comp_en_b` at 4 pF from one shifter, `comp_clk` at 9 pF, `row` at 3.5 pF, and `creset` at 1 pF. The deck is not kept. Delays are from the 1.2 V input edge at vddl/2 to the line at vdda/2, in ns.

| Line | typical rise | typical fall | slow rise | slow fall | fast rise | fast fall |
|---|---|---|---|---|---|---|
| `comp_en` | 3.90 | 2.24 | 4.57 | 2.98 | 3.60 | 1.92 |
| `comp_en_b` (delay to its opposite edge) | 4.21 | 2.01 | 5.26 | 2.48 | 3.80 | 1.77 |
| `comp_clk` | 5.15 | 3.80 | 6.14 | 4.75 | 4.66 | 3.36 |
| `row` | 4.23 | 2.14 | 4.83 | 2.89 | 4.04 | 1.81 |
| `creset` | 3.54 | 1.36 | 3.95 | 2.00 | 3.45 | 1.09 |

With the strobe scheduled 100 ns after enable, `comp_clk` reaches mid-rail 101.25 ns (typical), 101.58 ns (slow) and 101.06 ns (fast) after `comp_en`, so the skew between the two chains is under 1.6 ns. Note that `comp_en_b` falls about 2 ns before `comp_en` rises at enable and rises about 2 ns after `comp_en` falls at power-down, because the shifter pulls one latch node down before its PMOS lifts the other.

The 10-90% edges at the slow corner are 2.6 ns on `row` and 0.8 ns on `creset`. The `comp_clk` chain draws 1.02 to 1.03 times the load's C times vdda from its supply over a full cycle at every corner, so shoot-through and internal charge together are under 3%.
