# Joined finger gates too close to the strips

## Seen

With the generator's `conn_gates 1`, the multi-finger NMOS of the line driver (`xmn3` with ng=2, `xmn4` with ng=4) failed M2.b. `signoff run build/scratch/leaves.toml --only drc,lvs` gave 32 errors in `gelcol_line_driver`, each a 0.15 um gap between the end of a strip's Metal2 and the Metal2 bar that joins the gates.

## Cause

The bar runs straight across the strips. On the HV NMOS at l=0.45u the strip Metal2 ends 0.15 um below it, although the PMOS at l=0.4u leaves 0.255 um.

## Fix

Every finger is now drawn with its own gate pads (`conn_gates 0`), and each lower pad gets its own Metal2 stub down to the gate's track, where the fingers are joined. The line driver then passed DRC, and LVS merged the fingers into the schematic's ng devices (w=3u ng=2 and w=10u ng=4 for the NMOS, w=8u ng=2 and w=26u ng=8 for the PMOS).
