# Chain step on the drawn ring

## Seen

chain_step used a ring estimate of 64 rsil units of 100 Ω with 30 fF on every tap. At slow
it left 1.54 mV at the strobe after a full-scale step from −400 mV, with a slope of
1.91 V/V at the P1 crossing. With the interp_ring cell and a comparator input stage in
reset on every tap (comparator_load), it leaves 2.02 mV, and the step from +400 mV leaves
0.78 mV. The slope at P1 is 2.40 V/V, and the step from −400 mV settles to 0.1 LSB after
2.49 ns.

## Cause

The drawn ring has 174 Ω units on average, not 100 Ω, so each segment is 1.39 kΩ and the
mid-segment taps charge more slowly. The same longer segments are what give the higher
slope. The grading is not the cause. The same bench with 64 equal 24 µm units gives
2.03 mV.

## Status

The bench now runs on the drawn ring, so its figure follows the ring from here on. The miss
is open. A shorter ring would settle faster but lower the slope, which the comparator's
offset cannot afford (see comp-offset-ring-load.md).
