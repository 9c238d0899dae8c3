# Comparator threshold moved by the rest of the array

## Seen

The threshold bench (`benches/threshold.sp`) puts the column under test at the far end of the `vref` line, with the other columns in four sections of 160 along it and the line's 1.2 kOhm of Metal2 between them. With only the host's 1.5 kOhm and 2 pF at the near end, `vref` at the far column was still this far above its host value at the strobe (nominal devices, the first compare after a long idle, other columns dark):

| Corner | Vref | At the far column | At the host end |
|---|---|---|---|
| typical | 1.227 V | +2.8 mV | +2.1 mV |
| slow | 0.827 V | +8.2 mV | +6.2 mV |
| fast | 1.650 V | +1.6 mV | +1.2 mV |

The offset bench with the same source read +7.2 mV at slow with the other columns dark, and with them at the bottom of the swing the search ended at the +16 mV end of its bracket.

A run at typical that printed `vref` through the first compare showed a jump of 300 mV at the far column (178 mV at the host end) within 5 ns of enable. It then decayed with a time constant of about 20 ns, and 3.1 mV was left at the strobe. The far end and the host end settled together.

## Cause

All 640 preamps switch on at one edge. The input devices on the `vref` side go from off to saturation while their common node and drains rise, so each column moves about 6 fC onto `vref` at typical. The line holds only the gate capacitance of the array, about 13 pF, so the whole array lifts it by some 300 mV. The 1.5 kOhm source brings it back with a 20 ns time constant, which leaves about e^-5 of the jump at the strobe 100 ns later. The slow corner is worst, with the highest source and line resistance.

No current is left in the line at the strobe with this comparator. With the decoupling below, the far column and the host end agree within 0.01 mV at the strobe.

## Fix

The host must decouple `vref` with 3 nF at the array end, behind a source of 1.5 kOhm or less. The kick then lifts `vref` by Q/C, about 1 to 2 mV, and this decays only over microseconds, so it is nearly the same at every strobe. Every comparator bench (`offset`, `decision`, `threshold`) now gives `vref` exactly this source: `vref_source`, a 1.5 kOhm `rppd` and 1500 units of 2 pF `cap_cmim` at `vref_host`, then the line to the column under test.

Nominal devices, `signoff sim signoff/gelcol.toml threshold --corner CORNER --samples 0`, `vref` at the far column at the strobe of each scene's first compare after a long idle and of the compare 45 ticks later:

| Corner | Dark scene | Bottom of the swing | Half at each |
|---|---|---|---|
| typical | +1.20, +1.06 mV | +0.65, +0.52 mV | +0.92, +0.79 mV |
| slow | +1.75, +1.39 mV | +1.19, +0.86 mV | +1.47, +1.13 mV |
| fast | +1.27, +1.17 mV | +0.65, +0.56 mV | +0.96, +0.86 mV |

The shift stays within the 3 mV that the threshold shift row allows. The offset bench at slow with nominal devices now reads +0.41 mV. The typical and fast rows of this table came from the same deck at reltol=1e-4 and the slow row at reltol=1e-3. The two settings agreed within 0.01 mV at slow.

If you drive `vref` from a source that cannot carry 3 nF, the comparator must move less charge at enable. A trickle current that keeps the preamp biased in power-down would do this, but with it the operating point of the sectioned array did not converge at slow, and it was not pursued.

## Results with mismatch

Each row below is 30 fixed seeds from `signoff sim signoff/gelcol.toml BENCH --corner CORNER --samples 30`, run with the benches at reltol=1e-3 (see the note on the bench operating point). The benches are now at reltol=1e-4, and these runs have not all been repeated there.

| Bench and corner | Samples that ran | Wrong decisions | Latest decision | Largest `vref` shift | Offset, mean and sigma | Mean plus and minus three sigma |
|---|---|---|---|---|---|---|
| threshold, slow (step within 10 ns) | 30 of 30 | 0 | 112.3 ns | 1.80 mV | | |
| threshold, fast | 28 of 30 | 0 | 110.2 ns | 1.33 mV | | |
| offset, slow | 30 of 30 | | | | -0.04 mV, 2.86 mV | -8.63 mV, +8.54 mV |
| offset, typical | 25 of 30 | | | | -0.60 mV, 2.96 mV | -9.48 mV, +8.28 mV |

The offset bench at typical was then repeated at reltol=1e-4. All 30 samples ran, with a mean of -0.66 mV and a sigma of 2.88 mV, so mean plus and minus three sigma is -9.30 mV and +7.98 mV against the specification's 12 mV. The threshold bench at typical and the offset bench at fast have not been run with mismatch.
