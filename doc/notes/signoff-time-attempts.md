# Whole CI run: attempts at 60 minutes

The whole `.ci/run` must end within 60 minutes on the 8-core machine, about 20,000 s of
CPU. Nearly all of it is signoff's spec check of `signoff/hoofold.toml`, whose runs go to
eight workers in the order of the rows: the four ramps, the 20 residual seeds, the four
trim ranges and the power run. The ramp and the residual are 90% of the CPU, and the
machine stays full until the last few runs, so the run time is close to the CPU time over
eight.

| attempt | change | run | whole run |
|---|---|---|---|
| 1 | Gear with `reltol=2e-3` and a 200 ps step limit, the ramp in four parts side by side, transient sweeps in place of every DC analysis | `.ci/run` on aa6dc40, and the CI of the landing on 5c558be | 84 min 55 s and 36,904 s of CPU (two other ngspice runs shared the machine for its first 15 minutes); 76 min 7 s in the landing's CI |
| 2 | `trtol=14`, twice the default truncation tolerance | 12 cycles of the core at tt, then residual seeds 10 and 16 and the cold ramp's search | not taken, see below |
| 3 | trim_preamp tail as four wide devices on a bias line of its own, power in two windows side by side, one deck a code for the static sweeps, the drawn cell's sign-off alongside the converter's | `.ci/run` on 71e78a9 | 65 min 19 s and 28,995 s of CPU, spec check 3,826 s, fault check 49 s; failed, because residual seed 2 stopped early (below) |

## Attempt 2

A cycle of the core costs Newton iterations, not time points: the device load is 91% of
the analysis time (`rusage all`, 12 cycles of the core at tt), at 4.6 to 5.9 iterations
a point. The probes, four at a time on a shared machine:

| setting | CPU (s) | iterations | points (rejected) |
|---|---|---|---|
| as landed | 168 | 6,475 | 1,393 (316) |
| `vntol=1e-5 abstol=1e-10` | 173 | 6,391 | 1,393 (316) |
| `itl4=30` | 180 | 6,475 | 1,393 (316) |
| `trtol=10` | 158 | 5,497 | 1,136 (233) |
| `trtol=14` | 126 to 154 | 5,320 | 907 (162) |
| `trtol=20` | stopped with a timestep too small at REFT | | |
| clock as a tanh of a sine, no breakpoints | 177 | 6,321 | 1,083 (341) |
| the same with `trtol=14` | 159 | 5,470 | 499 (101) |

`itl4` changes nothing, so the rejected points fail the truncation test and not Newton.
The smooth clock halves the points but each takes twice the iterations. `trtol=14` was
then run on whole benches. Residual seed 10 at tt took 802 s of CPU against 763 s as
landed, and its search ended on other codes for four of the eight preamps (P1 4 against
5, P2 11 against 10, P5 10 against 8, P6 7 against 8). The cold ramp's search ended one
code up on P1 and P2. A looser truncation test moves the held and trimmed levels by a
millivolt or more, and it saves nothing on the short netlist, so the setting was dropped.

## Attempt 3

The extraction simulates each unit of trim_preamp as a PSP device of its own, and the ten
cells are about 40% of the devices of the core. Drawing the tail as four fingers on the
VBT line (`layout-tail-width.md`) takes 19 devices out of each cell and cut a 12-cycle
probe of the core by 9.2 and 9.6% in two side-by-side pairs, with the same iterations.
The rest of the attempt changes only how the runs share the machine. The power run is
the last job of the spec check, and it used to run alone at the end for about 10
minutes, so it now runs its two 20-cycle windows side by side, after 12 cycles of
settling each. The two windows gave 10.98 mW between them at tt after 20 cycles of
settling, within 0.2% of each other. The trim range's four sweeps, which the planted
bias fault also runs at every corner after the spec check, now run side by side and give
the same figures (21.33 mV at tt). And `make test` starts the drawn cell's sign-off
alongside the converter's, because it needs only a minute.

The whole run on 71e78a9 took 13% less CPU than the later one on the landed cells, and
still 65 minutes. It failed: with the tail redrawn, every device drew other mismatch,
residual seed 2 stopped with a timestep too small at REFT as the select of tap pair 7
started, and seed 1 gave 4.44 mV (`layout-tail-width.md`). Seed 2's run ended after 6
minutes, so a passing run of the same cells would have taken a little longer. The tail
went back to the 23 units.

The scheduling changes stay. On the landed cells the whole run took 75 min 29 s and
33,389 s of CPU (`.ci/run` on baef20c), against 76 min 7 s in the landing's CI, because
the run now ends with the last residual seeds instead of the power run. The target is
still missed, so it stays in `signoff/pending` (signoff_time). What is left is fewer
devices: the ten extracted trim_preamps and the sixteen static select bootstraps of
track_hold are most of the short netlist, and a smaller count there changes every
mismatch draw, so it has to wait until the calibration path holds over more draws
(trim_path_draws).

## The run with the model, the agreement and the sequencer

The CI run on 26fe5b0 added the model bench, the agreement bench at two seeds, the sequencer's
benches and flow, the power record of 64 samples and the search at three clocks a code. It
took 105 minutes 1 second and 41,924 s of CPU (spec check 6,156 s), with the model bench
stopping early (doc/notes/model-cells-file-clash.md); with it mended, about 8 minutes more
are to be expected. The agreement bench alone needs about 3,800 s of CPU a seed, and the
d_cosim decks that the issue asked for in the residual and ramp benches would roughly double
the residual's 20 seeds (doc/notes/trim-cosim-time-points.md), so they stay out of CI.

## The run with the fingered hold switch

The CI run on 166a3f2 passed. It took 106 min 35 s and 46,847 s of user CPU (spec check
5,877 s, fault check 454 s). It added 28 devices to track_hold, the model's ninth deck
(40 s at slow) and the mended model bench, which also runs twice more in the fault check.
No change in this run aimed at the time, so the 60-minute target stays missed, as recorded
in signoff/pending (signoff_time).
