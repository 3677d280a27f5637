# track_hold benches: operating point failed at cold

## Seen

`track_hold_hd3.sp` stopped at cold before the first time point. Gmin stepping and
source stepping both failed, ngspice reported a singular matrix at an internal node
of clock_gen's track nand2 (`xck.x6.net1`), and the transient then gave up at its
initial time point. The same bench also failed with the clock starting high and with
more DC iterations and stepping points. An early `track_hold_pedestal.sp` run failed
the same way while a select bootstrap was closed at DC.

## Cause

Not fully isolated. The decks hold several nodes with no DC path of their own (the
bootstrap islands of a switch in track, and the series node of the nand2 when both
of its NMOS are off at cold), and only the 1 Tohm shunts of `rshunt` tie them down.
The failing cases all used KLU.

## Fix

Every track_hold bench starts with the clock high, so that each bootstrap starts in
hold, where its nodes are driven, and every select is open at DC because the decoder
includes CAL_EN. `track_hold_hd3.sp` runs without KLU, and its operating point
then converges at cold. `track_hold_tau.sp` still starts with the clock low and
converged at cold with KLU.
