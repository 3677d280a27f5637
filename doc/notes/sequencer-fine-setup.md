# trim_seq: thin setup margin from FINE at the slow corner

## Seen

The first routed run of the stock flow (RTL of 8a4b26a, by hand) met timing with only
0.125 ns of setup slack at the slow Liberty corner. The worst path ran from fine[16]
through about ten gates into the code registers. FINE arrives 3.9 ns after its sampling
edge and is captured at 6 ns, so the whole 2.1 ns window went to that logic. Writing
the next state in the RTL as two outcomes selected by FINE (de91420) gave 0.198 ns,
because synthesis merged the selection back into the logic.

## Cause

The next code, the stop and the flag were all worked out after the FINE bit was known,
from the code, the direction and the fold. Every one of those steps sat between the port
and the registers.

## Fix

Both outcomes of a judgement now depend on the state only, and they are registered on
the settling edge, 4 ns before the judging edge (12 more flip-flops). FINE then passes a
comparator mux, an XNOR for the fold and the final selection. That gave 0.285 ns. The
worst path was then an o21ai_1 driving eight flag enables with a 0.7 ns slope, which the
flow left alone because it passed its 0.05 ns setup margin. With SETUP_SLACK_MARGIN at
0.4 the flow resized it, and setup slack at slow is 0.566 ns. The hold slack, 0.057 ns
at fast on the reset synchroniser, did not move.
