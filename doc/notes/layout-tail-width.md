# Layout: trim_preamp tail drawn wide at the same total width

The tail's 23 unit devices cost about 12% of every converter bench, because the
extraction simulates each of them as its own PSP device (a 13-cycle probe of the whole
core took 137 s of CPU as drawn and 120 s with the 23 merged into one by hand). We tried
drawing the tail as four wide devices to cut that. The landed cell keeps the 23 units,
for the reason at the end of this note.

## Seen

The tail of trim_preamp was first redrawn as four devices of 23 µm / 2 µm, the 92 µm of the
23 units it replaced. DRC and LVS passed, but the tail carried 192 µA at tt instead of 117 µA,
and the outputs sat at 0.913 V instead of 1.025 V (operating point of the bias cell and one
extracted trim_preamp, inputs at 0.95 V, DAC off). The range of the `trim_cell` bench
fell by 13 to 24%:

| corner | 23 units of 4 µm (mV) | 4 devices of 23 µm (mV) |
|---|---|---|
| tt | 24.20 | 18.44 |
| slow | 33.08 | 28.70 |
| cold | 19.24 | 15.26 |
| fast | 22.82 | 17.37 |

The cold figure was 0.26 mV above the 15 mV of `trim_range_drawn`.

## Cause

The folder tails met the same effect earlier (chain-tail-fingers.md). VBN comes from a diode
of 4 µm units in the bias cell, and in the kit's PSP model a wide finger carries more current per µm than a 4 µm
one at the same gate voltage. The tail sits near threshold (VBN is 0.30 to 0.38 V over the
corners), so the difference is large. A mirror keeps its ratio only when every finger has the
unit's width, and equal total width is not enough.

## Fix

We kept four devices and set their width from the current instead of the area. An operating
point of the bias cell at its own VBN, with 23 units of 4 µm and with four devices of width W
at a drain of 0.4 V, gives the current of the four devices relative to the 23 units:

| W (µm) | tt | slow | cold | fast |
|---|---|---|---|---|
| 15.0 | 0.963 | 0.928 | 1.019 | 0.969 |
| 15.5 | 1.006 | 0.968 | 1.065 | 1.012 |
| 16.0 | 1.048 | 1.008 | 1.111 | 1.055 |
| 23.0 | 1.685 | 1.602 | 1.805 | 1.703 |

The tail is now four devices of 15.5 µm / 2 µm (62 µm in all), within about 1% of the 23
units at tt and fast. The ratio is no longer fixed by geometry, so it moves with the corner, from
3% low at slow to 6.5% high at cold. The schematic's M3 is w=15.5u m=4 to match, so the
schematic benches see the same devices.

The spread shows in the whole chain. `python3 -m hoofold.bench trim_range` on the extraction
gives:

| corner | range, 23 units (mV) | range, 4 × 15.5 µm (mV) | steps, 23 units (mV) | steps, 4 × 15.5 µm (mV) |
|---|---|---|---|---|
| tt | 21.19 | 21.18 | 2.54 to 2.83 | 2.54 to 2.81 |
| slow | 28.81 | 29.37 | 3.40 to 3.79 | 3.48 to 3.93 |
| cold | 18.11 | 17.77 | 2.06 to 2.17 | 2.01 to 2.09 |

Both step limits were already missed before the change (at least 2.1 mV at cold, at most
3.4 mV at slow), and the wide tail moves them 2% (cold) and 4% (slow) further out.

Four 15.5 µm devices cut the 13-cycle probe by about 11.5% of CPU (106 to 109 s
against 120 to 124 s, old and new side by side twice on a loaded machine). We did not
take the change into this cut. A tail current that moves by −3% to +6.5% against its
mirror with the corner is a poorer design than the 23 units, and the ramps and the
residual seeds of this cut were run on the units. The clean way to the same saving is
to draw the bias diode as wide fingers too, so that the tail is again a plain multiple
of it.
