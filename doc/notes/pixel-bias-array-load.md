# Bias start-up time with the array load on vbp

## What was seen

The bias was enabled at 1 us with the gates of 638 comparator tails on `vbp` (one `gelcol_comparator` at m=638, as in the array loads) and one sink on vbn and vbc, at the typical corner.

| Time after bias_en rises | vbp (V) | vbc (V) | Sink current (uA) |
|---|---|---|---|
| 10 us | 3.12 | 0 | 0 |
| 20 us | 2.94 | 0 | 0 |
| 40 us | 2.62 | 0.56 | 0.48 |
| 50 us | | | 1.9 |
| 98 us | 2.41 | 0.87 | 2.02 |

vbp came within 10 mV of its final value 87 us after `bias_en` rose in that run, on the bias of its time. The time it takes with today's bias is given in the README, section "Host requirements". When `comp_en` then rose, vbp stepped down by 90 mV (2.410 V to 2.320 V) within a few nanoseconds and was still 2.322 V at the strobe, 100 ns later.

## Cause

The vbp diode carries 1 uA, and the 638 tail gates (w=24u l=2u each) add about 60 pF to its 1 pF of decoupling, so vbp slews at 15 to 20 mV/us and settles with a time constant of several microseconds. vbc is fed by a copy of the vbp diode, so the sink cascode, and with it every column, stays off until vbp has fallen one PMOS threshold below vdda. The step at `comp_en` comes from the tails' drains, which fall from vdda when the drain-side power gates turn on and pull vbp down through the gate-drain capacitance of 638 devices.

## Fix

None in the bias, which has no loop and no start-up circuit and must draw 2 uA in all. A speed-up path would be a start-up circuit in all but name. Instead, the host raises `bias_en` long before the first compare (README, section "Host requirements"), and every bench holds it high from its operating point, so that vbp starts settled. The step at `comp_en` belongs to the comparator and its array load. It cannot be absorbed by a decoupling capacitor of practical size on vbp, because it would need several hundred picofarads.

## Later change

Since the sink lines got their own drive (design note "Sink lines kicked by a select of the whole array"), `vbc` comes from that mirror and no longer waits for `vbp`, and the bias draws about 61 uA for the whole array. The wait for `vbp` before the first compare stands.
