# trim_seq judged each code on its settling sample

## Seen

trim_seq put a code on at a falling edge t and took its decision from FINE registered at
t + 8 ns. That FINE belongs to the sample taken at t + 2 ns, only one track phase after
the code (and, for a new preamp, the select) changed. The converter lets each code settle
for one whole cycle, so that sample is still moving and its decision cannot be trusted.
sequencer_bench passed because its chain model counted a sample as settled once the code
was on from the start of its track phase.

## Cause

The settling cycle was counted from the falling edge where the code goes on to the next
falling edge. That interval holds only the track phase of the sample at t + 2 ns, and
that sample was then taken as the one after the settling cycle. The bench model was
written with the same reading, so it could not see the slip.

## Fix

A code now takes three clocks. The falling edges at t + 4 and t + 8 ns register both
outcomes of the judgement from the state and ignore FINE, and the edge at t + 12 ns
selects on FINE of the sample at t + 6 ns and puts on the next code. The FINE path is
the same short selection as before, and the flow's slack did not move by more than
0.03 ns. A whole trim now takes 93 to 261 clocks.

The bench now gives the opposite of the settled decision for any sample taken less than
one period after its code or select moved, and checks that every code is held three
clocks. The old RTL fails it with 1074 failures, 35 of them wrong codes on the DACs.
