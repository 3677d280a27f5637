# Edge preamps E0 and E1

## Seen

E0 and E1 are not trimmed, and transitions 1 to 3 and 61 to 63 carry 3/8, 2/8 and 1/8 of
their offsets. With the common preamp1 the untrimmed crossing of E0 on folder node 24 had
a sigma of 4.43 mV (mean −1.88 mV) over seeds 1 to 20 at tt, against 2 mV. This came from
a copy of chain_offset.sp swept on node 24, on the schematic.

## First try

We gave the edge preamps an input pair of four times the area at the same W/L (18 µm /
0.9 µm) and the same current. The sigma fell to 3.03 mV, but front_static at cold went
from ±0.15 to +0.60/−0.63 LSB of INL. The longer devices give the edge preamps another
transfer shape than P0 to P7, and the end segments of the ring, which interpolate between
an edge preamp and a trimmed one, bent with it.

## Fix

preamp1_edge is four copies of preamp1 in parallel: the input devices and the loads at
m = 4 and the tails at 44 units (220 µA each). Gain and shape are those of preamp1, and
front_static at cold gave ±0.153 LSB again, the same as with preamp1 on the edges.
chain_offset.sp now also sweeps E0, and over seeds 1 to 20 at tt it gives a sigma of
2.39 mV for E0 (2.33 mV for P1). The edge preamps draw 0.8 mW more at 1.2 V.

The rest of E0's sigma is mostly the folder pair that E0 drives. With a folder pair of four
times the area on E0 as well (a trial deck, with the first try's longer devices), the sigma
was 2.02 mV. That needs an edge variant of the folder and is not in this cut.
