# Magic in batch: placing the first device and the leaves

## Seen

In the first trial script the first `magic::gencell` after `cellname rename (UNNAMED) t1` and `load t1` built its device but placed it in no cell of the layout. Only the second and later devices appeared in `t1`. Later, when the column placed its leaves, a plain `getcell` would have put each leaf by its bounding box, which starts 0.13 to 0.35 um right of the leaf's origin because of the wells.

## Cause

After `load` the box tool has no box yet, and the generator then places the first instance against the wrong edit cell. `getcell` aligns the lower-left corner of a cell's bounding box with the box, not the cell's origin.

## Fix

The script sets a box (`box values 0 0 0 0`) right after every `load`, and places each leaf with `getcell CELL child 0 0 parent 0 Y`, which puts the leaf's origin at (0, Y). The column's lanes then line up with every leaf's lanes, and LVS matched the column at the first try.

Note also that `signoff run` uses every core unless you give `-j`. Give `-j 2` or less on a shared machine.
