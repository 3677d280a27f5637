# trim_residual misses 4 mV on seed 16 with the sequencer's timing

## Seen

In the CI run on 26fe5b0 the residual bench, whose search now judges each code on the sample
after its settling sample (three clocks a code, as trim_seq does), gave 4.31 mV on seed 16
at tt, against 4 mV. The search put P2 at code 10, and its crossing at the input lies 4.31 mV
above the tap (3.52 mV in the held difference). P2's untrimmed crossing was 0.64 mV below the
tap. Seeds 1 to 15 and 17 to 20 stay within 3.98 mV (worst seeds 10 and 12). The landed search,
which judged the sample 3.5 ns after each change, gave 3.98 mV for seed 16 in the CI run on
baef20c.

## Cause

The trim is judged on a sample of the calibration tap taken through the trim-mode path, and
the residual is measured through INP and INN. The two differ by the held error of trim mode
(0.71 mV at tt in track_hold_cal.sp, hold_trim_mode in signoff/pending), and a search that
keeps the lowest code at or above the tap leaves up to one step (2.5 to 2.8 mV at tt) above
it. Together they pass 4 mV on P2 of this seed. The earlier search judged a sample that had
not fully settled after the change of tap pair (doc/notes/trim-sequencer-first-sample.md),
which moved its codes at random against this error.

## Fix

The cause was only partly the held error of trim mode with no mismatch. On seed 16 the trim-mode
sample lay 1.9 mV above the normal-mode sample of the same tap pair at P2. Most of that came from
the length mismatch of the single 24 um main switches, and the rest from a gain error that the tap
dip leaves (`hold-switch-length-mismatch.md`). The main switches are now eight 3 um fingers, and
the calibration path's cross caps restore its gain at tt. The difference is then within 0.6 mV on
four seeds. The trim step is unchanged.
