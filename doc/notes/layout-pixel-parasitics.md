# Drawn pixel and the frame

## Seen

In the clean-clone run of commit 192dc2d, where every bench simulates the drawn leaves from their extraction, the frame read no pixel within its 2% tolerance at any corner, against two to three of four on the schematic. At typical the reconstructed signals were off by -20.8% (0.25x), +7.1% (0.8x), +7.1% (1.5x) and +14.4% (3x), and the calibration found a saturation photocurrent of 374 pA, against 265 pA on the schematic. Every recorded index was still right (0 index errors, closest compare 35.4 mV at typical, 31.6 mV at slow).

## Cause

The flat extraction of the column (`signoff extract signoff/gelcol_column.toml gelcol_column`) shows that the pixel is not drawn as the schematic assumes:

- M4 and M5 are two separate devices with a contacted drain each on the middle node (as and ad of 0.17 pF-um2 on both sides), not one stack with an uncontacted shared diffusion.
- The middle node carries 1.68 fF of wiring (0.51 fF to `pd0`, 0.64 fF to vss, 0.29 fF to `rdrain0`), about four times its junctions. With it the charge that every select shares with the photodiode grows several times (Photodiode charge lost at every select).
- `pd0` carries 4.38 fF of wiring, 0.77 fF of it to `col`. The column jumps at every row select and couples into the photodiode.

## Fix

The layout script now draws M4 and M5 by hand as one stack, from the shapes of the generator's two-finger device with the middle contact removed, so the two gates share one uncontacted diffusion 0.25 um long (the Gat.b1 minimum). The select device sits next to the `col` lane and the photodiode devices away from it, and the tracks are ordered so that `col` and `pd` never run side by side and `pd` sits next to `grst` rather than `row`. DRC and LVS of the column pass, and the pixel's extraction (`signoff extract signoff/gelcol.toml gelcol_pixel`) gives:

| Net pair | Before (fF) | After (fF) |
|---|---|---|
| middle node, all wiring | 1.68 | 0.012 |
| `pd` to `col` | 0.77 | 0.108 |
| `pd` to `row` | not recorded | 0.065 |
| `pd`, all wiring | 4.38 | 3.46 |

The middle node's junctions are now those of the schematic (0.0625 pF-um2 on each side). The reset lag on the extraction is 0.989 mV at typical, 0.792 mV at slow and 1.273 mV at fast (`signoff sim signoff/gelcol.toml reset --corner CORNER`, one run each), within its 2 mV. The frame figures on the redrawn pixel are in Photodiode charge lost at every select.

Before the redraw, the same coupling showed in the reset bench: the lag from a start 0.5 V lower was 1.869 mV at typical, 1.548 mV at slow and 2.335 mV at fast, where the schematic gave 1.19, 0.95 and 1.53 mV. The drawn pixel then added about 4 fF to the photodiode, so the reset bench's light pulse was raised from 12 nA to 13 nA to keep its step between 0.5 and 0.6 V.
