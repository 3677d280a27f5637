# track_hold: HD3 at cold over its limit

## Seen

`track_hold_hd3.sp` at cold (run hd3-cold2) gives HD3 −43.6 dBc and HD2 −48.8 dBc
at 120 MHz with a full-scale input, against −48 dBc.

## Cause

With the core's loads the hold node is 585 fF at cold, and the track time constant
of `track_hold_tau.sp` runs from 55 ps at 0.65 V to 99 ps at 1.05 V, because the
boosted NMOS loses overdrive to body effect at the top of the range. At 120 MHz that
spread turns into a level-dependent phase error.

## Fix

Not made. The second switch of the calibration path adds its junctions and the
cross and kick caps to the hold node, so the external switch now needs more width,
or more PMOS at the top of the range, to keep its time constant flat.
