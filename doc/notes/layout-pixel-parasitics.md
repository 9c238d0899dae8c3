# Drawn pixel and the frame

## Seen

In the clean-clone run of commit 192dc2d, where every bench simulates the drawn leaves from their extraction, the frame read no pixel within its 2% tolerance at any corner, against two to three of four on the schematic. At typical the reconstructed signals were off by -20.8% (0.25x), +7.1% (0.8x), +7.1% (1.5x) and +14.4% (3x), and the calibration found a saturation photocurrent of 374 pA, against 265 pA on the schematic. Every recorded index was still right (0 index errors, closest compare 35.4 mV at typical, 31.6 mV at slow).

## Cause

The flat extraction of the column (`signoff extract signoff/gelcol_column.toml gelcol_column`) shows that the pixel is not drawn as the schematic assumes:

- M4 and M5 are two separate devices with a contacted drain each on the middle node (as and ad of 0.17 pF-um2 on both sides), not one stack with an uncontacted shared diffusion.
- The middle node carries 1.68 fF of wiring (0.51 fF to `pd0`, 0.64 fF to vss, 0.29 fF to `rdrain0`), about four times its junctions. With it the charge that every select shares with the photodiode grows several times (Photodiode charge lost at every select).
- `pd0` carries 4.38 fF of wiring, 0.77 fF of it to `col`. The column jumps at every row select and couples into the photodiode.

## Fix

Not made yet. The pixel must be redrawn with M4 and M5 as one stack on a shared uncontacted diffusion, the middle node without metal, and the photodiode node kept away from `col`, then the frame run again on the extraction.

The same coupling shows in the reset bench on the extraction: the lag from a start 0.5 V lower is 1.869 mV at typical, 1.548 mV at slow and 2.335 mV at fast, against 2 mV, where the schematic gave 1.19, 0.95 and 1.53 mV (`signoff sim signoff/gelcol.toml reset --corner CORNER`, one run each). The drawn pixel also adds about 4 fF to the photodiode, so the reset bench's light pulse was raised from 12 nA to 13 nA to keep its step between 0.5 and 0.6 V.
