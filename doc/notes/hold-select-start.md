# track_hold: select bootstraps did not close at slow

## Seen

In `track_hold_cal.sp` at slow the signal and supply buses followed only the taps
near 0.675 V (P0 on the p side, P6 and P7 on the n side). For every other code the
buses were left floating, the supply buses ran down to about 0 V, and the held
difference was off by up to 521 mV (run cal-slow). A deck that steps CAL_SEL with
the clock stopped showed the same at slow and passed at tt.

## Cause

At selection the kick NMOS (`MSK*`) pulls the gate of the top switch down to the
bottom plate, against the keeper (`MSC*`), which stays on until the select gate
rises. The start NMOS lifts the bottom plate to about VDDD minus a threshold, so
the kick device is left with little gate drive for taps above that level. At slow
(ss, 1.08 V, 85 C) a 1 um kick device lost to the 0.5/0.3 um keeper.

## Fix

The kick device is now 4 um, its coupling cap (`CSK*`) 4 um square and the keeper
0.5/0.6 um. The stepping deck then puts every tap on its bus within 10 uV at slow
and at cold.
