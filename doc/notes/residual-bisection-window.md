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

The near window now ends at +4.0 mV. A crossing below the limit is bracketed to 0.31 mV and
reported below it. A crossing above the limit is bisected again in the wide window to 0.125 mV
and reported above it. The bench can then no longer put a crossing near the limit on the wrong
side of it. Seed 14 is judged by the next whole run.
