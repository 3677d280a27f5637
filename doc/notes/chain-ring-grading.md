# Ring crossings and the folders' shape

## Seen

front_static, the DC sweep of the whole front at code 8 without mismatch, gave these
static errors on the first cut, whose ring has 64 equal rsil units of 24 µm:

| corner | INL max | INL min | DNL max | DNL min | ring slope min (V/V) |
|---|---|---|---|---|---|
| tt | +0.197 | −0.191 | +0.117 | −0.137 | 2.51 |
| slow | +0.242 | −0.260 | +0.149 | −0.161 | 1.66 |
| cold | +0.317 | −0.304 | +0.195 | −0.218 | 2.64 |
| fast | +0.226 | −0.219 | +0.135 | −0.154 | 2.37 |

INL and DNL are in LSB of the least-squares line through transitions 1 to 63.

## Cause

The folder outputs are read at the comparators on the folder nodes (0, 8, 16 and 24).
They compress away from their crossings. At tt, F0 has 2.9 V/V at its crossing, about
2.2 V/V 100 mV away, and flattens at 312 mV. A tap between two folder nodes is exactly
the resistive mix of the two node voltages, because the comparators draw no DC current
(the sweep reproduces every tap from its two nodes to 3 nV). With compressive folders,
every interpolated crossing is pulled towards the nearer node. At tt the codes next to
a folder crossing are 10.7 mV wide and the codes mid-segment 13.8 mV, so the crossings
bunch towards the folder nodes, the pattern that saturating folders give. The ring slope
follows the same shape. It is highest at the nodes (2.97 V/V at tt) and lowest
mid-segment (2.51 V/V).

The first tap of a segment should sit at a resistive fraction of 0.143 at tt, 0.132 to
0.138 at slow, 0.152 at cold and 0.145 at fast, against 1/8 on an even ring. The folder
shape changes with the corner, so no grading is right everywhere.

## Fix

Each segment keeps 192 µm of rsil (1.39 kΩ at tt), so the folder nodes see the same
load as before and their DC curves do not move. Within a segment, the eight lengths were
set by a minimax over the DC sweeps of all four corners, with one set of fractions per
tap. The resistors next to a folder node are now 26 to 30 µm long and those
mid-segment 21 to 22 µm. The TP and TN halves are graded alike, so each comparator still
sees a differential mix of two folder outputs.

front_static on the graded ring gives:

| corner | INL max | INL min | DNL max | DNL min | ring slope min (V/V) | run time |
|---|---|---|---|---|---|---|
| tt | +0.093 | −0.091 | +0.092 | −0.075 | 2.51 | 40 s |
| slow | +0.160 | −0.161 | +0.149 | −0.068 | 1.65 | 62 s |
| cold | +0.161 | −0.160 | +0.161 | −0.145 | 2.63 | 33 s |
| fast | +0.086 | −0.106 | +0.110 | −0.085 | 2.37 | 37 s |

Only tt meets ±0.1 LSB.

## Where the compression comes from

A sweep of the P1 chain at code 8 compares each stage with its own tangent at the crossing,
100 mV to either side:

| stage | tt | cold |
|---|---|---|
| preamp1 output | 0.98 | 0.92 to 0.97 |
| trim_preamp output | 0.90 to 0.93 | 0.85 to 0.86 |
| folder node on the ring | 0.81 to 0.82 | 0.74 |

The trim_preamp and the folder pair each take about half of the compression, and both
compress more at cold, where the chain gain is highest.

## Still open

At slow, what is left does not come from interpolation. The folder nodes themselves sit up
to 0.12 LSB from the line (P3 at −0.12 and P4 at +0.07 LSB), and the end segments, which
lean on the edge preamps E0 and E1, compress (ring slope 1.65 V/V at transition 63,
against 2.15 to 2.47 V/V inside). A grading can only place the taps between the nodes,
so these need the chain itself: a more linear folder over ±100 mV of its crossing, and
more headroom for preamp1 at the ends of the range. At cold the grading that suits slow
leaves 0.16 LSB, because the folders compress more there.
