# Sink lines kicked by a select of the whole array

## What was seen

Between operations no row is selected, so every sink pulls its column to the floor, and at each select all 640 columns rise together. The `select` bench puts 638 replica columns (a pixel follower, a sink and 2.2 pF each) in four sections along the `vbn` and `vbc` lines, with the column under test at the far end, and compares it with the same array whose other columns stay selected. With the bias block as it was, at typical (the bias of 8a0209c in the bench of 6708e46):

| At the hold, 1.05 us after the select | Other columns rise | Other columns settled |
|---|---|---|
| column under test | 1.2138 V | 1.2673 V |
| `vbn` | +40 mV | |
| `vbc` | +449 mV | |
| sink current | | 2.03 uA |

The column sat 54 mV low at the hold, more than the index row's 25 mV margin, and still 13 to 21% of its sink current high 2.9 us after the select.

## Cause

The sinks' gate-drain capacitance couples every column's rise into `vbn` and `vbc`. On `vbn` it meets about 50 pF of sink gates and a 1 uA diode, which recovers with a time constant near 1.6 us. `vbc` was held by a diode at 1 uA with a twentieth of the reference's density, weaker still. A sink whose gates sit high draws more current, and the follower of the column under test then drops more.

## Fix

`vbn` and `vbc` are driven by their own diodes at about 30 uA each, fed from the reference through a mirror with its own PMOS diode, so that the preamplifiers' turn-on kick on `vbp` does not reach the sinks. Each diode keeps the density of the one it replaces, so the sink current and the cascode's headroom stay where they were (2.00 to 2.09 uA, `vbc` 0.26 to 0.30 V above `vbn`). The 61 uA that the bias now draws (supply bench at typical, 6708e46) serves the whole array, 0.1 uA a column, and the supply bench charges the column a 640th of it. Decoupling alone would have needed about 3 nF on each line (4 mm2 of MIM) for the same result.

| Corner (runs of 6708e46) | Column move at the hold | `vbn` move | `vbc` move | Sink current |
|---|---|---|---|---|
| typical | 0.074 mV | 0.040 mV | 0.009 mV | 2.05 uA |
| slow | 0.041 mV | 0.024 mV | 0.005 mV | 2.00 uA |
| fast | 0.147 mV | 0.074 mV | 0.047 mV | 2.09 uA |

A diode of 16 times the reference left 0.7 mV at fast, and 8 times left 0.6 mV at typical, so 32 times was kept for margin. The own row `select_move` holds the column's move within 1 mV at every corner.
