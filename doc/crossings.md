# Runs at the crossings

The locked corners pair slow process with low supply and fast process with high supply. The specification's ranges also allow the crossings below, which are run outside CI. Each row names the command that made it, run on 2026-12-20 on the schematic.

## Frame

| Crossing | Command | Pixels correct | Index errors | Closest compare | Conversion shift |
|---|---|---|---|---|---|
| ss, -20 C, 3.63 V, vddl 1.08 V | `signoff sim signoff/gelcol.toml frame --corner slow --at vdd=3.63` | 4 | 0 | 37.6 mV | 0.14 mV |
| ff, 85 C, 2.97 V, vddl 1.08 V | `signoff sim signoff/gelcol.toml frame --corner fast --at vdd=2.97 --at vddl=1.08` | 4 | 0 | 33.8 mV | 0.47 mV |

## Blocks

| Block | Crossing | Result | Run |
|---|---|---|---|
| level shifter | ss, -20 C, 1.08 V in, 3.63 V out, 30 seeds | margin 4.35 at mean - 3 sigma, 4.47 lowest | `benches/shifter_crossing.sp` at the slow corner with the ss mismatch library |
| pixel, sink, bias | ss, -20 C, 3.63 V | swing 1.41 V, error 0.059%, lag 0.99 mV, row against conditional reset 0.04 mV | `benches/linearity.sp` and `benches/reset.sp` through the corner header with vdd 3.63 V |
| pixel, sink, bias | ff, 85 C, 2.97 V | swing 1.155 V, error 0.079%, lag 0.66 mV, row against conditional reset 0.10 mV | the same benches with vdd 2.97 V |

The pixel rows were run before the pixel cell lost its own photodiode to the bench photodiode, and the comparator, the sample-and-hold and the passives against tt transistors have not been run at the crossings yet. Those are listed in `signoff/pending`.
