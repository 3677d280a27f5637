# Layout: rppd loads not seen by LVS

## Seen

The first GDS of trim_preamp passed DRC, but LVS found no rppd in the layout and left OUTP,
OUTN and VDDA without their resistor ends.

## Cause

The kit's Magic writes an rppd without EXTBlock (111/0), even though its output rules list
that layer. The kit's extraction only takes PolyRes with EXTBlock as a resistor, so the bodies
were bare poly.

## Fix

`layout/trim_preamp.tcl` writes a GDS with one cell, `rppd_extblock`, holding a single EXTBlock
rectangle 0.18 µm larger than the resistor's poly on each side, as the kit's output rule would
draw it. The cell is read back after `gds readonly true` and placed over each of the four rppd,
so Magic copies its GDS unchanged. LVS then matched all 25 devices.
