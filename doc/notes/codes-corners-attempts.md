# codes_corners: attempts

The row asks for at least three samples in every code of the 250 MS/s ramp at every
corner. With 4.5 samples per LSB a code gets three samples only if it is at least about
0.67 LSB wide, so the row fails where the DNL reaches about −0.33 LSB with the ramp's
phase against it.

| attempt | change | run | fewest hits, worst DNL |
|---|---|---|---|
| 1 | first landing: even ring, first-cut track_hold, codes start at 8 | ramp in the first landing's CI | 2 at cold (−0.54 LSB) and fast (−0.55 LSB), 3 at tt and slow |
| 2 | ring graded from the front's DC sweeps at all four corners, edge preamps at four times the area with longer devices, drawn trim_preamp | `python3 -m hoofold.bench ramp --corner cold` | 2, −0.527 LSB; the edge preamps bent the end segments (front_static at cold +0.60/−0.63 LSB of INL), see chain-edge-preamp.md |
| 3 | edge preamps as four copies of preamp1, one-path track_hold with a common-mode step of 1.5 to 2.3 mV | `python3 -m hoofold.bench ramp --corner C`, one corner at a time | 3 at every corner: tt −0.324 LSB, slow −0.319 LSB, cold +0.358/−0.321 LSB, fast −0.329 LSB |

The static sweep alone leaves codes of at least 0.86 LSB at cold, so what takes the
ramp below three samples there is dynamic: the chain leaves 2.07 mV at the strobe at slow
after a full-scale step (chain_step), and the ring's time constant in the compare phase
is 727 to 904 ps (interp_ring_tau). Attempt 3 is the first one with the common-mode step
of the hold nodes removed, which the first landing's review found moves P0's output by
20 mV within a cycle, and it meets the row at every corner. The margin is thin: the
narrowest codes sit at −0.32 to −0.33 LSB, right at the edge of three samples, so a
change anywhere in the chain can take a corner back to two. Measured from the ring
crossings at cold, the narrowest code is 0.651 LSB, below the 0.667 LSB that three
samples need, and the ramp gets three only with its phase. The cause is the strobe's
kick on the ring (`chain-ramp-dynamic-cold.md`), which is listed in signoff/pending as
ring_kickback.
