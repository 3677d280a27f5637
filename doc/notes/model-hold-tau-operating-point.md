# Model bench: the hold time constant deck had no operating point at tt

## Seen

`benches/model/hold_tau.sp`, the tracking copy of `track_hold_tau.sp` with its `rshunt=1e12`,
ran at slow (mean time constant 73.9 ps, seeds 1 and 2 of the model bench) but stopped at tt
with "timestep too small, trouble with node reft" before its first time point
(`python3 -m hoofold.model --corner tt`).

## Cause

Not traced. It is the same kind of failure as the hold distortion deck at slow
(`model-hold-hd3-operating-point.md`): the bootstrap nodes of track_hold have no DC path of their
own, and 1 TΩ to ground is not enough for the solver at every corner.

## Fix

The deck runs with `rshunt=1e9`, as the converter benches do. It then ran at tt (mean 55.4 ps)
and at slow (mean 70.7 ps, 55.2 to 98.6 ps). The time constant at slow moved by 3.2 ps with the
shunt. The shunt also sets the charge of the floating bootstrap nodes at the start, which is the
likely reason, but that was not checked. In the model that changes SNDR and SFDR at slow by at most 0.03 dB (seed 1 and 2 parameters with
only the time constant replaced).
