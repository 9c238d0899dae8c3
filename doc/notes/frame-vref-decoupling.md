# Frame operating point with the host's vref decoupling

## Seen

Once the frame bench gave `vref` the host source that the comparator benches use (1.5 kOhm, 3 nF of decoupling at the array end, the line and the other columns in four sections), its operating point failed at every try: gmin stepping, source stepping and the transient operating point all stopped with "Timestep too small" on the photodiode junction. The same deck converged in a few seconds with reltol at 1e-3 instead of 1e-4, with the decoupling left out, or with the decoupling as one bench capacitor (`op` in copies of the typical frame deck).

## Cause

The decoupling was 1500 kit MIM units of 2 pF in parallel (`cap_cmim` with m=1500). Each unit has 55 mOhm in series with its capacitor, so the bank puts 37 uOhm, 27,000 S, on an inner node. At reltol 1e-4 the operating-point matrix with that conductance next to the nanoampere currents of the photodiodes does not converge.

## Fix

The frame bench gives the host's 3 nF as one bench capacitor. It is the host's part, outside every block of the IP, and the datasheet states it. The comparator benches keep the MIM bank, because they run at reltol 1e-3 and converge with it.
