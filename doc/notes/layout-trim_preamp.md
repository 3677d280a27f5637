# Drawn trim_preamp

![trim_preamp layout](../img/trim_preamp_layout.png)

The cell is drawn by `layout/trim_preamp.tcl`, which `make layout` runs in Magic to write
`build/layout/trim_preamp.gds`. Every device comes from the kit's Magic generators except the
four `sg13g2_inv_1`, which are read from the kit's standard-cell GDS with `gds readonly true`.
The schematic is unchanged apart from its two 20 fF route loads, which now belong to the
level above (the route from the cell to the folder is not part of the cell).

## Floorplan

The cell is 94.3 µm wide and 28.4 µm tall (2,685 µm²). From the bottom up it holds four bands:

| band | devices | arrangement |
|---|---|---|
| tail | M3, 23 units of 4/2 µm | one row centred on the pair's axis, a dummy at each end |
| pair | M1, M2 as two 2/0.9 µm units each | A B B A with a dummy at each end |
| pair | R1, R2 (rppd 1 × 11.34 µm) | side by side left of the pair, a dummy rppd on each side |
| pair | eight steering switches, four inverters | right of the pair, inverters abutted on the same VSS |
| DAC | M10 to M13, 15 units of 1/4 µm | one row of 17 slots, a dummy at each end |

The DAC slots are numbered 1 to 15, and slot s carries the bit given by its count of trailing
zeros (slot 8 is bit 0, slots 4 and 12 bit 1, slots 2, 6, 10, 14 bit 2, the odd slots bit 3).
Every bit then has its centroid on slot 8, the cell's axis, which is also the axis of the pair
and the tail.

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
13 ports matched. It took 63 s on this machine, of which KLayout's DRC is about 50 s. The
extracted netlist (capacitance only) holds 203 fF of wiring, of which 141 fF is on VSS. The
nets that matter:

| net | wiring capacitance |
|---|---|
| OUTP | 7.5 fF |
| OUTN | 9.1 fF (1.2 fF of it to OUTP) |
| INP, INN | 2.1, 1.6 fF |
| tail | 33 fF |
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
| tt | 24.20 | 2.82 | 0.047 | 0.59 |
| slow | 33.08 | 3.81 | 0.17 | 0.55 |
| cold | 19.24 | 2.17 | 0.098 | 0.55 |
| fast | 22.82 | 2.70 | 0.014 | 0.33 |

The same bench on the schematic (`signoff sim --schematic`) gives a range of 23.96, 32.53, 18.98
and 22.58 mV, a step of 2.79, 3.75, 2.14 and 2.67 mV, and 0.35, 0.23, 0.34 and 0.18 mV after the
input step (tt, slow, cold, fast). The layout moves the range by about 1% and adds about 0.2 to
0.3 mV of settling error after a full-scale step, mostly from the 33 fF on the tail and the
output wiring.

These ranges are larger than those of the `trim_range` bench (19.8 mV at tt, 17.4 at cold),
because that bench finds the crossing on the ring, where the neighbouring folders add slope.
trim_cell looks at the cell's own output, as the `trim_range_drawn` row asks.

## Planted fault

`tests/faults/layout_switch_output.patch` straps the OUTN switch of every bit to the OUTP
track, as a copied line would. LVS reports four extra switch drains on OUTP and four missing on
OUTN.
