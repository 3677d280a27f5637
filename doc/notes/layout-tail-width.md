# Layout: trim_preamp tail as four wide devices on a bias line of its own

The tail's 23 unit devices cost about a tenth of every converter bench, because the
extraction simulates each of them as its own PSP device. We drew the tail as four devices
of 23 µm / 2 µm on VBT, a new line of the bias cell whose diode is one finger of the same
size, and ran the whole CI on it. The landed cells keep the 23 units, because that run
found the trim path failing under the mismatch draws of the new netlist (the last section).
The first two tries fed wide tail devices from VBN, whose diode is made of 4 µm units, and
neither held its ratio over the corners.

## First tries on VBN

Four devices of 23 µm / 2 µm, the 92 µm of the 23 units, passed DRC and LVS, but the tail
carried 192 µA at tt instead of 117 µA. In the kit's PSP model a wide finger carries more
current per µm than a 4 µm one at the same gate voltage, and the tail sits near threshold
(VBN is 0.30 to 0.38 V over the corners), so the difference is large. The folder tails met the
same effect earlier (chain-tail-fingers.md).

Four devices of 15.5 µm / 2 µm brought the current back to within about 1% at tt and fast,
but the ratio was no longer fixed by geometry and moved from 3% low at slow to 6.5% high at
cold. We did not take that version.

## Bias line of its own (commit 3fd5378, reverted)

A mirror keeps its ratio only when every finger has the same width and length, so the tail's
diode has to be drawn like the tail. The bias cell gets one more branch, and VBN, VBD and the
devices M1 to M5 that make them are as they were:

| device | type | W / L | role |
|---|---|---|---|
| M6 | sg13_lv_pmos | 10.3 µm / 1 µm | copy of the 10 µA reference from mirror_gate, like M3 and M4 |
| M7 | sg13_lv_nmos | 23 µm / 2 µm, one finger | diode on the new output VBT |

Each trim_preamp tail is four fingers of M7's size, so it carries four times M7's current.
The width of M6 sets the current, and 10.3 µm gives 115.9 µA at tt. The area-equal 23 µm keeps
the 92 µm of the old units and their current per µm. The wide fingers need less gate voltage
for it (VBT is 0.27 to 0.33 V over the corners, VBN 0.30 to 0.38 V). The cell's VBN pin is unchanged and is wired to VBT in `spice/hoofold_core.spice`
(both `hoofold_core` and `hoofold_chain`), in `benches/trim_cell.sp` and in the block benches.
Preamp1, preamp1_edge and the folders stay on VBN.

The tail current of one extracted trim_preamp on its bias cell (operating point, inputs at
0.95 V, VBD at 0 so the DAC is off), with main at 5c558be as the old cell. The probe was a
throw-away deck in `build/probe` of branch tailbias:

| corner | 23 units on VBN (µA) | 4 × 23 µm on VBT (µA) | new / old |
|---|---|---|---|
| tt | 117.14 | 115.92 | 0.990 |
| slow | 113.71 | 105.74 | 0.930 |
| cold | 112.38 | 103.06 | 0.917 |
| fast | 121.19 | 127.89 | 1.055 |

The tail is now a fixed multiple of its diode, but the diode's current is not a fixed share of
IBIAS. It comes from the 10 µA reference that M2 copies from VBN, and M2's drain sits at
mirror_gate (0.43 V at cold to 0.75 V at fast) while M1's sits at VBN. The same probe with a
sense source in each branch shows where the spread comes from:

| corner | M2 (µA) | M7 (µA) | tail / M7 | VBT (V) | tail node (V) |
|---|---|---|---|---|---|
| tt | 11.06 | 27.90 | 4.15 | 0.287 | 0.374 |
| slow | 10.37 | 26.04 | 4.06 | 0.296 | 0.331 |
| cold | 10.23 | 25.62 | 4.02 | 0.330 | 0.342 |
| fast | 11.83 | 29.97 | 4.27 | 0.266 | 0.411 |

M6 copies M2 at 2.50 to 2.53 over the corners, and the tail copies M7 at 4.02 to 4.27 because
its drain sits up to 0.15 V above its gate. The old tail saw only that second effect. Most of
the spread is the reference's, and VBD takes its current from the same reference, so the tail
and the DAC unit current Iu now move together. A low tail at slow and cold comes with a low Iu.

## Results

DRC passes with no violation, and LVS matches 25 devices and 13 ports
(`signoff run signoff/trim_preamp.toml` on this branch). The lock check was not applicable,
because a worktree has no `../shared/lock`. The cell is 94.3 µm × 47.4 µm (4,476 µm²), taller
than the 15.5 µm version because the tail band sets the height.

`trim_range_drawn` from the same run, with the figures of the 23 units from
layout-trim_preamp.md:

| corner | range, 23 units (mV) | range, VBT (mV) | step, 23 units (mV) | step, VBT (mV) |
|---|---|---|---|---|
| tt | 24.20 | 24.33 | 2.82 | 2.83 |
| slow | 33.08 | 34.13 | 3.81 | 3.93 |
| cold | 19.24 | 20.18 | 2.17 | 2.28 |
| fast | 22.82 | 22.15 | 2.70 | 2.62 |

`python3 -m hoofold.bench trim_range --corner C` on the extraction, run on this branch and
on main at 5c558be:

| corner | range, main (mV) | range, VBT (mV) | steps, main (mV) | steps, VBT (mV) |
|---|---|---|---|---|
| tt | 21.19 | 21.33 | 2.54 to 2.83 | 2.56 to 2.85 |
| slow | 28.81 | 28.74 | 3.40 to 3.79 | 3.45 to 3.90 |
| cold | 18.12 | 18.93 | 2.06 to 2.17 | 2.17 to 2.31 |
| fast | 20.39 | 20.05 | 2.48 to 2.72 | 2.43 to 2.63 |

Every range stays above the 15 mV of the limits. The steps move against the tail current, up by
under 1% at tt, 1.5% to 3% at slow and 5% to 6.5% at cold, and down by 2% to 3.5% at fast. Cold now meets its floor of 2.1 mV,
and slow, which already missed its ceiling of 3.4 mV, misses it by a little more.

## Cost

We ran 12 cycles of `hoofold_core` at tt (a 121 MHz sine of 0.2 V, every trim code at 8,
`rusage all` after the transient) on main at 5c558be and on this branch, two pairs side by
side on a machine shared with other work, from a throw-away script in `build/probe`.

| run | CPU, main (s) | CPU, VBT (s) | transient iterations, main | transient iterations, VBT |
|---|---|---|---|---|
| first pair | 185.4 | 168.4 | 6,475 | 6,474 |
| second pair | 191.3 | 172.9 | 6,475 | 6,474 |

The wide tail saves 9.2% and 9.6% of a cycle with the same time steps. The two devices that
bias gains are negligible next to the 190 that the ten cells lose. The 11.5% quoted
earlier came from another deck, 13 cycles of the cost study's `cycles.sp`, on the 15.5 µm
version.

## Whole run

`.ci/run` on 71e78a9, which carried this tail, gave 3 hits in every code of the ramp at
all four corners, but the residual failed. Each device draws its mismatch in the order of
the netlist, so the two devices added to bias and the 19 taken out of each trim_preamp gave
every seed a new draw.

- Seed 2 stopped with a timestep too small at 144.08 ns, "trouble with node reft". A rerun
  of its deck with the select nodes saved shows the moment: pick6 had just begun to rise,
  so the static bootstrap of tap pair 7 (the select for P6) was starting and pulling its
  bottom plate up to TA7. The search loop then kept reading the last values of the dead
  analysis, which is why the log shows P6 walked down to code 0 with its flag set. The
  bench saw the error line in the log and failed, as it should.
- Seed 1 ran through and gave 4.44 mV, on P6, whose search had kept code 8.
- Seeds 3 to 8 gave 2.61 to 3.56 mV. P6 was the worst preamp in seeds 1, 3 and 7, at
  −4.44, −3.56 and −2.69 mV. An error below zero means the search, which keeps the lowest
  code whose crossing is at or above the tap, saw the tap through the calibration path
  differently from the bisection's level through INP and INN.

A closer look at seed 2 (`hold-select-start-draws.md`) found the stop to be a trap of the
solver. The select's control latch flips with positive feedback, and the same draw runs
through that moment with a 20 ps step bound or a tighter reltol, starting the select as
well as seeds 1 and 3 do. Any draw can put a step there, so the benches need a step bound
around each CAL_SEL change before a netlist that reorders the devices can be trusted. The
−4.44 mV of seed 1 is not explained by the select's start, and it points at the open item
hold_trim_mode under mismatch. The tail change did not touch that path. It only drew
other samples, and the 20 seeds of the landed netlist happen to contain no draw this bad.
The change was reverted until the benches and the calibration path hold over more draws,
and the finding is listed in `signoff/pending` (trim_path_draws).
