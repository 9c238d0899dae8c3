# Comparator operating point with the array replica

## Seen

With the cascodes in the shared n-well at vdda, the operating point of the offset bench failed at typical in 9 of 13 trial input levels. ngspice fell back to a transient operating point and left vbp at 3.09 V instead of 2.40 V, so the preamp had almost no current. One search printed an offset of 1000 mV because the decision was high at both ends. An earlier variant with switches in series with the loads failed the same way at slow.

Without the 638-column replica the same circuit converged at every trial.

## Cause

In power-down the node between each input half and its cascode is held only by two transistors in weak inversion. With the replica at m = 638 Newton iteration did not converge from the default start, and gmin and source stepping did not rescue it.

## Fix

Each cascode sits in its own n-well tied to its source. The operating point then converged at every trial level at typical, slow and fast with the default iteration limit. The offset and decision benches also raise the limit to 1000 iterations as a margin, because a silent transient operating point leaves vbp unsettled and the bench would still print a number. The offset and threshold benches have since gone back to the default limit, because Newton failed there at 1000 iterations as well and gmin stepping found every point (Run time of the comparator mismatch benches, Fix).
