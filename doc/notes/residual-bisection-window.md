# residual: a crossing 0.17 mV from the limit was reported inside it

## Seen

On the cut with the fingered hold switch (3d78a48), `signoff sim signoff/hoofold.toml residual
--corner tt` gave 3.98 mV on seed 14 (P4 at code 8). The other 19 seeds gave 2.27 to 3.64 mV.
The near window of the bisection ran from −1.0 to +4.5 mV around the tap in four halvings. So
3.98 mV is the middle of the last bracket, 3.81 to 4.16 mV, and the crossing may lie on either
side of the 4 mV limit.

A rerun of that seed with signoff's header and netlist and seven halvings, which would have
settled the question, did not give an answer. The bisection of P3 left its near window, and
every later preamp's bisection ended outside both windows. The run then stopped at 381 ns with a
timestep too small at CLK. An input within a few tens of microvolts of a comparator's threshold
is the likely cause, as the comparator then resolves too slowly, but this was not checked.

## Fix

The near window now ends at +4.0 mV. A crossing below 3.69 mV is bracketed to 0.31 mV and
reported below the limit. Every decision of the near bisection says "below" for a crossing in
its top bracket (3.69 to 4.0 mV) just as for one beyond the limit. Both are therefore bisected
again in the wide window to 0.125 mV, and each is reported on its own side of the limit. The
bench can no longer put a crossing near the limit on the wrong side of it.

In the CI run on 166a3f2, seed 14 went to the wide window and gave 3.81 mV (P4). The crossing
therefore lies between 3.75 and 3.88 mV, inside the limit.
