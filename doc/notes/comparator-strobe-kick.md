# Comparator offset from the latch kick at the strobe

## Seen

With the starved latch tail switched by the strobe, the offset bench at typical gave +5.8 mV with nominal models. With the replica latches never strobed it gave +1.2 mV. The mean over 14 mismatch seeds was +6.2 mV and mean plus three sigma was 17.0 mV.

## Cause

When the tail turned on, the latch tail node was pulled to -0.3 V by its gate edge and then charged to about 1.9 V. Through the latch inputs this moved the preamp outputs by up to 60 mV, and the drain overlap of the vref half passed it on to vref in all 638 columns at once. The starved latch integrates over several nanoseconds, so vref moved by about 20 mV while the decision was being made.

## Fix

The latch tail now runs whenever the comparator is enabled, so the tail node is settled before the strobe and only the side nodes move. The cascodes added later keep the rest of the kick off the input pair. With the replica strobed the typical offset is +1.25 mV, and the part due to the strobe is about 0.1 mV.
