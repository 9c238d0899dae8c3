# Line drivers in few fingers

## Seen

The sign-off simulates every drawn leaf from its extraction, and the extraction holds one transistor for each drawn gate finger. `gelcol_line_driver` drew its last two stages in 2, 2, 4 and 8 fingers, so each driver was 20 PSP transistors against 8 in its netlist. The frame carries 10 of them on the slice's lines and one in each column on `creset`, 240 of the 616 transistors that it simulates. The offset bench carries 5 (100 of 255), the threshold bench 5 (100 of 436). A PSP transistor's evaluation is most of the time of every step (the threshold bench spent 19.8 s of a 21.5 s scene loading the matrix), so the run time follows the transistor count.

The column's own driver was the same cell, sized for a 9 pF global line, on a `creset` line of about 1 pF (the review's minor point: it took 11% of the column's area).

## Cause

The fingers kept the driver inside the column's 20 um pitch. The global lines' drivers sit at the array's edge, where a taller cell costs nothing.

## Fix

- `gelcol_line_driver` now serves the row and global lines only, at the array's edge. Its third stage is one finger (3 um and 8 um) and its last stage two (5 um and 13 um): 10 transistors. The leaf is 33.0 um tall instead of 21.5 um. A 13 um HV gate finger adds a few picoseconds of gate delay against its 6 ns edges, and a ngspice run of a shifter and the driver into 9 pF at the slow corner gave 7.0 ns rise and 5.8 ns fall (10 to 90%), as the netlist's comments state.
- `gelcol_creset_driver` is the column's driver, four inverters that end at 2.5 um and 6.5 um (two fingers): 9 transistors. Into 1 pF at the slow corner it gives 3.0 ns rise and 2.6 ns fall. The column is 197.6 um tall instead of 198.4 um.
- The benches that drive a `creset` line (crosstalk, reconstruct and the model's transistor reference) use the new cell.

## Check

The column passes DRC and LVS (`signoff run signoff/gelcol_column.toml`). On nominal devices at typical, one run each with other runs beside them: the threshold bench took 70.3 s against 80.4 s, the offset bench 37.7 s against 41.9 s, and the frame 924 s against 1090 s, meeting all its rows with the same indices.
