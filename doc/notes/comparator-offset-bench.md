# Offset bench lost its trial results

## Seen

The first version of the offset bench printed `offset_mv = 1000` at typical with a working comparator, and the log showed that the result of the first trial was not available when the second trial ended.

## Cause

Every transient run opens a new plot in ngspice, and a measure made in one plot is not visible from the next. The bench compared the two search ends after both runs, so the first result was missing and the bracket check failed.

## Fix

Each trial copies its result into a shell variable, returns to the constant plot and destroys the transient plots. The search state lives in the constant plot, which every run can read.
