# Bias: a trim step that follows the pair's gm

This design was built and run as a first cut, and it is not in the landed bias cell.
Residual seed 3 at tt stopped with it in the trim search (timestep too small at REFT),
and the ramps and the 20 residual seeds of this cut were run on the plain mirror. It is
the next step for the trim step rows (trim_step in signoff/pending).

In this design the DAC unit current Iu of the trimmed preamps comes from a replica of the trim_preamp
input pair, so Iu scales with the pair's transconductance. In the landed cell Iu is a fixed
copy of IBIAS, so the input-referred step 2·Iu/(gm2·A1) follows every change of gm2 and of the
preamp1 gain A1 over the corners (2.17 mV at cold and 3.81 mV at slow in trim_cell).

## Operation

IBIAS still sets VBN through the 10-unit diode M1, and every NMOS current source in bias is a
copy of the same 4 µm / 2 µm unit.

The replica pair M3 and M4 has the trim_preamp pair's geometry (two 2 µm / 0.9 µm fingers a
side, as drawn) and a tail of 23 units (M6), so it runs at the real pair's current density.
Its gates hang from VDDA on a string of two rppd resistors that carries 4 VBN units (M2):

- R2 (12 kΩ) drops the gates to the level of the preamp1 outputs, which drive the real
  pair. The replica tail then sits where the trim_preamp tail sits, and it sags in the same
  way at 1.08 V (0.135 V against 0.129 V at slow).
- R3 (5.5 kΩ) gives a drive V0 of 129 mV between the gates.

M7 and M8 copy the low-side current into the high-side drain, so the diode M9 carries the
difference ΔI, which is gm2·V0 less about 4% of compression. M10 passes 2/9 of it to the
9-unit reference diode M5, and every DAC unit of a trim_preamp mirrors M5. At the trim_preamp
input the step is

    2·Iu/gm2 ≈ 2·V0·(2/9)/9 = 6.3 mV

(6.2 mV from the operating point at tt), and at the converter input it is divided by the
preamp1 gain A1 = gm1·R1. V0 is a current through an rppd and A1 has an rppd load, so the
resistor corner cancels. What is left is the change of gm1 with temperature and process,
which this replica does not see, and the change of the drive current with the supply
(below). A second replica, of preamp1, in front of this one would remove the gm1 term as
well, at the cost of roughly 55 µA more and a larger offset in the drive.

| device | size | current at tt | role |
|---|---|---|---|
| M2 | 4 units | 23.4 µA | drive current |
| R2 | rppd 1 µm × 46.65 µm | | gate level |
| R3 | rppd 1 µm × 21.1 µm | | drive |
| M3, M4 | 2 µm / 0.9 µm, m = 2 | 80.4 and 32.5 µA | replica pair |
| M6 | 23 units | 112.9 µA | replica tail |
| M7, M8 | PMOS 8 µm / 1 µm, m = 6 | 32.5 µA | low-side current and its copy |
| M9 | PMOS 8 µm / 1 µm, m = 9 | 48.0 µA | current difference |
| M10 | PMOS 8 µm / 1 µm, m = 2 | 10.95 µA | 2/9 of the difference |
| M5 | 1 µm / 4 µm, m = 9 | 10.95 µA | DAC reference, Iu 1.22 µA |

Iu itself falls at hot now, as gm2 does. From an operating point of the bias cell alone
(VBD loaded by 1 pF, a deck not kept in the tree) it is 1.22 µA at tt, 0.99 µA at slow,
1.22 µA at cold and 1.35 µA at fast, where the fixed copy gave 1.24, 1.15, 1.14 and 1.34 µA.

The circuit has no loop. IBIAS starts every branch and M2 and R3 force the drive, so no
start-up circuit is needed (no power-up transient was run). The bias cell's pins are unchanged.

## Results

Step and range of the drawn trim_preamp between its preamp1 and folder, with the extracted
trim_preamp (`python3 -m hoofold.spice benches/trim_cell.sp --corner C`). The previous bias
was run from a copy of this tree with cells/bias.sch of commit ee7f64e.

| corner | step before, mV | step now, mV | range before, mV | range now, mV |
|---|---|---|---|---|
| tt | 2.818 | 2.760 | 24.20 | 23.70 |
| slow | 3.813 | 3.308 | 33.08 | 28.60 |
| cold | 2.174 | 2.325 | 19.24 | 20.61 |
| fast | 2.696 | 2.700 | 22.82 | 22.86 |
| fast_hot_low | 4.880 | 3.906 | 40.94 | 32.68 |
| slow_bcs | 3.965 | 3.049 | 34.51 | 26.43 |
| fast_wcs | 2.370 | 2.722 | 20.06 | 23.09 |

The step's ratio of slow to cold falls from 1.75 to 1.42, and over all seven corners the
step now runs from 2.33 to 3.91 mV instead of 2.17 to 4.88 mV. The code settling in the same
bench is unchanged (code_settle_mv 0.047 at tt and 0.183 at slow, against 0.047 and 0.167).

Trim range of P0 to P7 in the whole chain (`python3 -m hoofold.bench trim_range --corner C`,
about 2.3 minutes of CPU each):

| corner | step min, mV | step max, mV | range, mV |
|---|---|---|---|
| tt | 2.491 | 2.767 | 20.74 |
| slow | 2.940 | 3.280 | 25.00 |
| cold | 2.195 | 2.312 | 19.31 |
| fast | 2.492 | 2.722 | 20.45 |

At tt P1 to P6 lie between 2.72 and 2.77 mV. P0 and P7 give 2.49 mV, because their folders
(F0 and F3) carry an edge preamp's pair as well. The previous bias gave 3.40 to 3.79 mV and a
range of 28.81 mV at slow in the same bench.

Trim residual at tt (`python3 -m hoofold.bench residual --corner tt --seed N`, about
14 minutes each):

| seed | max_error_mv, previous bias | max_error_mv, new bias |
|---|---|---|
| 1 | not run | 2.312 |
| 2 | not run | 1.922 |
| 3 | 1.922 | failed, timestep too small |
| 4 | not run | 2.062 |
| 10 | 3.984 | 2.609 |
| 16 | 3.984 | 1.922 |

Seed 3 stopped in the search transient at 64.1 ns, during the search of P2, with a timestep
too small at node reft. We have not found the cause. The previous bias passes seed 3, but on
other draws (below), so this does not show that the new bias causes it. Until it is found,
the residual row cannot pass with this bias.

The previous bias was run on the same bench and gave the 3.98 mV of signoff/pending again.
The two columns are not the same dies, though. ngspice hands out a seed's draws in the order
the devices are read, and bias is read first, so the new devices shift every later device's
draw. The untrimmed crossings of seed 10, for example, moved by up to 7.8 mV between the two
runs. Only the full 20 seeds of the signoff row compare the two designs.

The planted fault tests/faults/dac_reference_units.patch (M5 at 18 units) halves Iu, and
trim_range at cold falls to 10.01 mV (step 1.14 to 1.20 mV), so spec:trim_range catches it.
`signoff run signoff/trim_preamp.toml` ends in SIGNOFF PASS, with trim_range_drawn from
20.61 mV at cold to 28.60 mV at slow.

## Hazards

- M2's drain sits at 0.79 V at tt, well above the diode's 0.33 V, so the drive current is
  23.4 µA rather than 20 µA, and it moves with the supply: 22.1 µA at 1.08 V and
  24.8 µA at 1.32 V. The step follows it.
- The replica's own offset and the mirror errors move Iu by 3.1% (one sigma, 20 seeds of the
  bias cell alone at tt), against 1.4% for the fixed copy of IBIAS. That error is common to
  all eight preamps of a part (bias-replica-mismatch.md). The corner limits on the step are
  met on the nominal models only, and at slow the largest step (3.28 mV in the chain) is 3.5%
  under its 3.4 mV ceiling, about one sigma of this spread.
- The replica copies the trim_preamp pair and tail as drawn now. If either changes, M3, M4
  and M6 must change with it.
- The bias cell draws 147 µA from VDDA at tt besides IBIAS, against 22 µA before, about
  0.15 mW more at 1.2 V.
