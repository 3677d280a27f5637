# Drawn trim_preamp

![trim_preamp layout](../img/trim_preamp_layout.png)

The cell is drawn by `layout/trim_preamp.tcl`, which `make layout` runs in Magic to write
`build/layout/trim_preamp.gds`. Every device comes from the kit's Magic generators except the
four `sg13g2_inv_1`, which are read from the kit's standard-cell GDS with `gds readonly true`.
The schematic follows the drawing in two places. Its two 20 fF route loads now belong to the
level above (the route from the cell to the folder is not part of the cell), and its tail M3 is
w=23u m=4, the four wide devices that are drawn.

## Floorplan

The cell is 94.3 µm wide and 47.4 µm tall (4,476 µm²). From the bottom up it holds four bands:

| band | devices | arrangement |
|---|---|---|
| tail | M3, four devices of 23/2 µm | one row centred on the pair's axis, two on each side, a dummy at each end |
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
of 23 µm / 2 µm with a dummy of the same size at each end, and the extraction holds 49
devices instead of 68 (45 MOS instead of 64, and the four rppd). The whole core runs about
9.5% faster for it (layout-tail-width.md).

A wide finger carries more current per µm than the 4 µm units of the VBN diode, so the tail
no longer takes VBN. Its VBN pin is wired to VBT, a line of the bias cell whose diode is one
23 µm / 2 µm finger, and the tail is four times that diode (see layout-tail-width.md).

The tail devices are 23 µm tall, so the tail band sets the cell's height, and the space on
either side of the tail row is empty.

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
extracted netlist (capacitance only) holds 178 fF of wiring, of which 117 fF is on VSS. The
nets that matter:

| net | wiring capacitance |
|---|---|
| OUTP | 7.5 fF |
| OUTN | 9.1 fF (1.3 fF of it to OUTP) |
| INP, INN | 2.1, 1.6 fF |
| tail | 20 fF |
| bit3, bit2, bit1, bit0 | 30, 23, 13, 4.7 fF |

## trim_cell bench

`benches/trim_cell.sp` places the cell as P1 of the core. It is driven by preamp1 on tap pair 2
from the hold nodes (50 Ω, 660 fF each) and loads pair A of folder F1, whose pair B is P5 and
whose pair C is tied as in the core. VBN, VBD and VBT come from the bias cell. The crossings are
the hold-node differences at which the cell's output difference is zero, swept in 0.5 mV steps.
The settling figures are the output error 2.3 ns after the change, divided by the DC gain from
the hold nodes to the cell's output, so they are in mV at the converter's input. The code change
is 7 to 8 (all four bits switch) with the input on the code 8 crossing. The input step runs from
+400 mV to the code 8 crossing (650 mV) with 50 ps edges.

Extracted layout, `signoff run signoff/trim_preamp.toml` on branch tailbias (tail on VBT),
no mismatch:

| corner | range (mV) | step (mV) | settling after code change (mV) | settling after input step (mV) |
|---|---|---|---|---|
| tt | 24.33 | 2.83 | 0.047 | 0.59 |
| slow | 34.13 | 3.93 | 0.17 | 0.50 |
| cold | 20.18 | 2.28 | 0.10 | 0.52 |
| fast | 22.15 | 2.62 | 0.013 | 0.34 |

With the tail as 23 units of 4 µm on VBN the same run gave a range of 24.20, 33.08, 19.24 and
22.82 mV (tt, slow, cold, fast). The range follows the tail current and Iu, which now come
from the same reference in the bias cell.

The same bench on the schematic (`signoff sim signoff/trim_preamp.toml trim_cell --schematic`
on branch tailbias) gives a range of 24.09, 33.64, 19.92 and 21.91 mV, a step of 2.80, 3.87,
2.25 and 2.59 mV, and 0.34, 0.20, 0.31 and 0.18 mV after the input step (tt, slow, cold, fast).
The layout moves the range by 1% to 1.5% and adds 0.15 to 0.3 mV of settling error after a
full-scale step.

These ranges are larger than those of the `trim_range` bench (21.3 mV at tt, 28.7 at slow and
18.9 at cold on branch tailbias), because that bench finds the crossing on the ring, where the
neighbouring folders add slope.
trim_cell looks at the cell's own output, as the `trim_range_drawn` row asks.

## Planted fault

`tests/faults/layout_switch_output.patch` straps the OUTN switch of every bit to the OUTP
track, as a copied line would. LVS reports four extra switch drains on OUTP and four missing on
OUTN.
