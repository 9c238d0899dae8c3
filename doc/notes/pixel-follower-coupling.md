# Reset lag through the follower's gate capacitance

## What was seen

With the rdrain flush in place and the follower M2 at w=2u l=1u, `benches/reset.sp` printed `lag_mv` = 6.9 mV at the typical corner, against the 2 mV limit. The reset level rose with the depth of the start level. An earlier run showed the same effect more plainly: two pixels flushed to 0 V and then reset identically ended 60 mV apart at pd (2.384 V and 2.443 V) when one column started at 1.3 V and the other at 0 V.

## Cause

During the two-tick flush the follower is off and the column only falls at the sink's slew rate (2 uA into 2.2 pF, about 90 mV in 100 ns), so the column still holds most of its previous signal level when the soft reset starts. As pd rises again the follower drives the column back up to the reset level, and the rising source couples charge into pd through Cgs of M2 (about 4 fF for 2 um2 of gate against 20 fF of photodiode). The reset transistor can only pull up, so that charge is never removed. A bright pixel has a lower column and receives more charge.

## Fix

M2 was reduced to w=1u l=0.5u, which keeps W/L but cuts its gate area by four. The lag then fell to 0.88 mV (typical), 0.87 mV (slow) and 0.55 mV (fast). A middle size, w=1.4u l=0.7u, gave 1.9 mV at typical and was rejected as too close to the limit. The price is flicker noise: the follower's 1/f part at the hold rose from 43 uV to 85 uV, and the total noise estimate at the typical corner from 148 uV to 163 uV, well inside 300 uV.
