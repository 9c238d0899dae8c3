# Shifter bench lost its transient figures

## Seen

The first run of the shifter bench (benches/shifter.sp) at the typical corner measured every delay, edge and idle current, but printed `delay_ns`, `edge_ns` and `static_na` empty. The log showed `vector input_rise is not available` after the contention step. Only `margin = 11.47` came out.

## Cause

The contention step runs a `dc` analysis after the transient. ngspice opens a new plot for it, and the vectors that `meas` and `let` made in the transient plot are out of reach from there.

## Fix

The bench now works out the transient figures before the `dc` step and keeps them as `set` variables, which belong to no plot. It also checks every measure that a figure rests on, and prints no figure when one of them failed. The next typical run printed all four figures (`margin = 11.47`, `delay_ns = 4.85`, `edge_ns = 3.90`, `static_na = 0.013`, with the first, larger line driver).
