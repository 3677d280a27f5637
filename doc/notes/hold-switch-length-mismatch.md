# track_hold: the trim-mode sample missed the normal-mode sample by up to 2.3 mV

## Seen

After the search was made to judge codes as trim_seq does, trim_residual gave 4.31 mV on
seed 16 at tt (P2 at code 10) in the CI run on 26fe5b0, against 4 mV
(`trim-residual-three-clocks.md`). The search can only leave a crossing between the tap and
one step above it, as the tap is seen through the calibration path. The residual is measured
through INP and INN. So the two paths' samples of one level must agree within about
4 mV − 2.83 mV, the largest step at tt.

A diagnostic deck on the short netlist (hoofold_chain, codes at 8) held each tap pair in trim
mode for three samples, then put INP and INN on the live tap pair for two. In mid-hold it read
the held difference against the live tap pair in each mode. This is the deck that
`python3 -m hoofold.bench trim_sample` now runs. At tt, on the landed track_hold, the
difference d (trim mode less normal mode, settled sample) was:

| sample | P0 | P2 | P4 | P7 |
|---|---|---|---|---|
| no mismatch | +0.96 | +0.33 | +0.04 | −0.72 |
| seed 16 | +2.31 | +1.87 | +1.72 | +0.85 |
| seed 10 | +1.39 | +0.90 | +0.49 | −0.43 |

## Cause

There are two parts.

- **A slope across the taps, with no mismatch.** The tap dips while the calibration bootstrap
  refills its bus (`hold-boot-refill.md`), and the refill grows with the tap's voltage. The
  held difference therefore has 0.24% less gain in trim mode than through INP and INN.
- **An offset that each seed sets.** It is the same for all eight tap pairs, +1.55 mV on
  seed 16 and +0.44 mV on seed 10. The kit draws each MOS device's length with a 2 nm sigma,
  whatever its width. That is 1.5% of the channel charge of the 24 um, 0.13 um main switches,
  and the four of them (external and calibration, p and n) each leave their own share on the
  hold nodes. On seed 16 the four lengths were 124.8, 134.4, 129.1 and 123.6 nm. Setting only
  those four lengths back to 130 nm (by `alter` on the seed-16 deck) took d on P2 from
  +0.07 to −1.04 mV, against −1.46 mV without any mismatch. Setting every MOS device of
  track_hold back to its nominal value did no better (−1.19 mV).

## Fix

- **The main switches.** Each is now drawn as eight 3 um fingers, and each finger is a device
  of its own, so that each draws its own length. The pedestal that length mismatch leaves then
  falls by √8. In layout, a 24 um switch is fingers anyway.
- **The cross caps of the calibration path** (CX_cal) went from 6.0 to 6.8 fF. Their kick
  follows the other side's tap, so the extra 0.8 fF restores the 0.24% of gain.
- **Not taken:** a kick-cap imbalance that offsets the trim-mode sample by half a step, so that
  the search rounds instead of truncating. It worked on the deck (−1.36 mV with no mismatch),
  but it moves every trimmed crossing down by half a step, about 0.1 LSB. The ramps pass
  codes_corners with only three samples in the narrow codes beside each trimmed crossing
  (ring_kickback in signoff/pending), so they would no longer pass.

After the fix the trim_sample deck gives, at tt:

| sample | P0 | P2 | P4 | P7 |
|---|---|---|---|---|
| no mismatch | −0.02 | −0.15 | +0.09 | +0.11 |
| seed 16 | +0.25 | +0.05 | −0.03 | −0.24 |
| seed 10 | −0.02 | −0.15 | +0.09 | +0.11 |
| seed 3 | +0.27 | +0.08 | +0.05 | −0.15 |
| seed 7 | −0.33 | −0.44 | −0.43 | −0.54 |

With eight more devices in each path, every seed now draws other values than before, so
seed 16 of this table is no longer the failing draw.

`benches/model/hold_trim.sp` gives the same difference at P0 and P7, with no mismatch and for
the model: +0.07 and −0.06 mV at tt, −3.14 and +3.47 mV at slow, −3.10 and +3.47 mV at cold,
and +0.48 and −0.56 mV at fast. The gain of the trim path away from tt is not mended. It stays
in signoff/pending (hold_trim_mode), and the model now takes it into its search at the run's
corner.

## What the fix cost

The CI run on 166a3f2 (with the fingers) showed two costs:
- **Tracking time constant.** The model's `hold_tau.sp` deck at slow, seed 1, rose from a mean
  of 73.9 ps and 103.7 ps at the worst level to 80.9 and 115.7 ps, against 100 ps.
- **The transistors' 64-sample record at tt** (codes at 8) fell from 37.37 to 34.89 dB SNDR.
  13 of the 64 codes moved by one LSB. The model gives 36.18 dB on that record, on tt
  parameters from a run on ce24813, 1.29 dB apart against the 1 dB aimed at.

The likely cause is the netlist: each finger is a device with its own source and drain junctions
and no areas given, while drawn fingers share their diffusions. This was not checked, and
track_hold_tau.sp was not rerun. Junction areas for shared diffusions, or a wider switch, are the
next steps. Both costs stand in signoff/pending as hold_tau_fingers and model_record_tt.

The cross-cap fix matches the trim path's gain at tt only. Its cause, the tap dip from the
bootstrap refill, is left in place. At slow and cold the trim-mode sample is still off by −3.1
and +3.5 mV at P0 and P7 (hold_trim_mode).
