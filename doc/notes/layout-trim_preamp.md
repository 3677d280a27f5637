# Drawn trim_preamp

![trim_preamp layout](../img/trim_preamp_layout.png)

The cell is drawn by `layout/trim_preamp.tcl`, which `make layout` runs in Magic to write
`build/layout/trim_preamp.gds`. Every device comes from the kit's Magic generators except the
four `sg13g2_inv_1`, which are read from the kit's standard-cell GDS with `gds readonly true`.
The schematic follows the drawing in two places. Its two 20 fF route loads now belong to the
level above (the route from the cell to the folder is not part of the cell), and its tail M3 is
w=15.5u m=4, the four wide devices that are drawn.

## Floorplan

The cell is 94.3 µm wide and 39.9 µm tall (3,769 µm²). From the bottom up it holds four bands:

| band | devices | arrangement |
|---|---|---|
| tail | M3, four devices of 15.5/2 µm | one row centred on the pair's axis, two on each side, a dummy at each end |
| pair | M1, M2 as two 2/0.9 µm units each | A B B A with a dummy at each end |
| pair | R1, R2 (rppd 1 × 11.34 µm) | side by side left of the pair, a dummy rppd on each side |
| pair | eight steering switches, four inverters | right of the pair, inverters abutted on the same VSS |
| DAC | M10 to M13, 15 units of 1/4 µm | one row of 17 slots, a dummy at each end |

The DAC slots are numbered 1 to 15, and slot s carries the bit given by its count of trailing
zeros (slot 8 is bit 0, slots 4 and 12 bit 1, slots 2, 6, 10, 14 bit 2, the odd slots bit 3).
Every bit then has its centroid on slot 8, the cell's axis, which is also the axis of the pair
and the tail.

## Tail

The tail was first drawn as 23 units of 4 µm / 2 µm, copies of the units of the VBN diode in the
bias cell. Every unit came out of the extraction as its own PSP instance, and with ten cells in
the core they made up a good part of every converter bench's CPU time. It is now four devices
of 15.5 µm / 2 µm with a dummy of the same size at each end, and the extraction holds 49
devices instead of 68 (45 MOS instead of 64, and the four rppd). A 13-cycle probe of the whole converter (the `cycles.sp` deck of the
cost study) took 120 and 124 s of CPU with the old extraction and 109 and 106 s with the new
one, run side by side in pairs on the same machine, with the same transient steps to within
0.6% (5,735 iterations and 1,264 timepoints against 5,767 and 1,265).

The four devices are narrower than the 23 µm that would keep the total at 92 µm. A wide finger
carries more current per µm than the 4 µm diode units, and 62 µm gives the 115 µA of the 23
units at tt. The price is a ratio that moves with the corner, from 3% low at slow to 6.5% high
at cold (see layout-tail-width.md).

The tail devices are 15.5 µm tall, so the tail band now sets the cell's height, and the space
on either side of the tail row is empty.

## Wiring

Each row has a channel of horizontal Metal2 tracks below it for drains and sources, and one
above it for gates. A device terminal drops to its own track on a Metal1 strap with one via, so
the straps of one row never share a channel with those of another. Vertical Metal3 trunks join
the same net across channels (tail, the four bit nets, VSS and the inverter pins). The lowest
track of every lower channel is VSS, laid over a ptap strip that ties the substrate.

The pair and the switches share the OUTP, OUTN and VSS tracks, so the outputs need no trunk.
OUTP and OUTN never run on neighbouring tracks (see layout-output-coupling.md). VBN, VBD and VDDA
reach the left edge and D0 to D3 the right edge, while INP, INN, OUTP and OUTN are labelled
where they are to keep their wiring short.

The rppd needs an EXTBlock that Magic does not write, so the script writes a one-shape GDS cell
with it and places that over each resistor (see layout-rppd-extblock.md).

## Results

`signoff run signoff/trim_preamp.toml` passes DRC with no violation and LVS with 25 devices and
13 ports matched, as before the tail was redrawn, because LVS merges parallel devices. The
extracted netlist (capacitance only) holds 168 fF of wiring, of which 108 fF is on VSS. The
nets that matter:

| net | wiring capacitance |
|---|---|
| OUTP | 7.5 fF |
| OUTN | 9.1 fF (1.2 fF of it to OUTP) |
| INP, INN | 2.1, 1.6 fF |
| tail | 16 fF |
| bit3, bit2, bit1, bit0 | 30, 23, 13, 4.7 fF |

## trim_cell bench

`benches/trim_cell.sp` places the cell as P1 of the core. It is driven by preamp1 on tap pair 2
from the hold nodes (50 Ω, 660 fF each) and loads pair A of folder F1, whose pair B is P5 and
whose pair C is tied as in the core. VBN and VBD come from the bias cell. The crossings are
the hold-node differences at which the cell's output difference is zero, swept in 0.5 mV steps.
The settling figures are the output error 2.3 ns after the change, divided by the DC gain from
the hold nodes to the cell's output, so they are in mV at the converter's input. The code change
is 7 to 8 (all four bits switch) with the input on the code 8 crossing. The input step runs from
+400 mV to the code 8 crossing (650 mV) with 50 ps edges.

Extracted layout, `signoff run`, no mismatch:

| corner | range (mV) | step (mV) | settling after code change (mV) | settling after input step (mV) |
|---|---|---|---|---|
| tt | 24.04 | 2.80 | 0.046 | 0.62 |
| slow | 33.76 | 3.89 | 0.17 | 0.54 |
| cold | 18.57 | 2.10 | 0.095 | 0.59 |
| fast | 22.72 | 2.68 | 0.014 | 0.34 |

With the tail as 23 units of 4 µm the same run gave a range of 24.20, 33.08, 19.24 and
22.82 mV (tt, slow, cold, fast). The range follows the tail current, which the wide devices
set a few percent differently at each corner.

The same bench on the schematic (`signoff sim --schematic`) gives a range of 23.81, 33.16, 18.26
and 22.48 mV, a step of 2.77, 3.82, 2.06 and 2.66 mV, and 0.36, 0.22, 0.37 and 0.18 mV after the
input step (tt, slow, cold, fast). The layout moves the range by about 1% and adds about 0.2 to
0.3 mV of settling error after a full-scale step.

These ranges are larger than those of the `trim_range` bench (21.2 mV at tt, 29.4 at slow and
17.8 at cold), because that bench finds the crossing on the ring, where the neighbouring
folders add slope.
trim_cell looks at the cell's own output, as the `trim_range_drawn` row asks.

## Planted fault

`tests/faults/layout_switch_output.patch` straps the OUTN switch of every bit to the OUTP
track, as a copied line would. LVS reports four extra switch drains on OUTP and four missing on
OUTN.
