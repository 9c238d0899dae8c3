# Offset samples whose operating point fails

## Seen

In the clean-clone run of commit 192dc2d (`make test` through `.ci/run`), mismatch sample 12 of the offset bench at the typical corner printed an offset of -15.97 mV, the end of its search bracket, while the other 29 samples lay between -5.5 and +6.4 mV. Its log shows that the operating point failed (gmin stepping, source stepping and the transient operating point), that `vref_host` was not a number, and that every later measure failed, so the search ran on nothing and ended at one end of the bracket.

## Cause

The host's 3 nF of decoupling on `vref` is 1500 kit MIM units of 2 pF in parallel, which puts 37 uOhm in series with the bank, as the frame bench showed first (Frame operating point with the host's vref decoupling). An operating point of sample 12's deck alone, with `op` in place of the control section, failed the same way with the MIM bank and converged at once with one 3 nF bench capacitor (vref 1.200 V, vbp 2.411 V).

## Fix

Not made yet. The comparator benches (offset, decision, threshold) should give the host's 3 nF as one bench capacitor, as the frame does, and the offset bench should stop when its reset-level measure fails instead of searching on nothing. A 30-sample run of the offset bench at typical with that change was stopped for time after 17 samples, all of which converged (-6.53 to +2.28 mV). The samples draw other mismatch values once the MIM bank is gone, because its instances draw too, so the slow and fast rows must be run again with the change before it lands. Until then the typical offset row stands in `signoff/pending`.
