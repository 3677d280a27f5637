# Comparator offset against the ring's time constant

## Seen

comparator_offset over seeds 1 to 20 at slow gives a sigma of 6.09 mV (mean 1.07 mV) for
the first-cut comparator. front_static puts the ring slope at slow between 2.15 and
2.47 V/V inside the range and at 1.65 V/V at the ends, so the comparator adds 2.8 to
3.7 mV at the input against the 0.9 mV budget.

## Cause

We put 10 mV in series with one gate at a time and bisected the offset again at slow
without mismatch (nominal offset 0.01 mV). With a 48 µm / 0.35 µm input pair, a
8 µm / 0.3 µm latch NMOS and a 4 µm tail, the shift at the input was:

| device | shift for 10 mV |
|---|---|
| input NMOS | 10.0 mV |
| latch NMOS | 8.2 mV |
| latch PMOS | 0.7 mV |
| precharge PMOS, X or D | below 0.03 mV |

The latch NMOS has its gate on the precharged X node, so it conducts from the start of
the decision and its threshold sets the X discharge current almost directly. The input
pair builds only about 1.2 of gain on the D nodes before that. We tried to lower this
share without touching the input capacitance, all at slow with the 10 mV source on the
latch NMOS:

| input pair | latch NMOS | tail | shift |
|---|---|---|---|
| 48 / 0.35 | 8 / 0.3 | 4 | 8.2 mV |
| 48 / 0.35 | 16 / 0.3 | 4 | 9.4 mV |
| 48 / 0.35 | 8 / 0.6 | 4 | 10.8 mV |
| 48 / 0.35 | 8 / 0.3 | 2 | 7.1 mV |
| 24 / 0.7 | 8 / 0.3 | 4 | 10.5 mV |
| 24 / 0.35 | 4 / 0.3 | 2 | 7.3 mV |
| 12 / 0.7 | 4 / 0.3 | 2 | 9.0 mV |
| 12 / 0.7 | 16 / 0.3 | 4 | 11.7 mV |

Sizes are in µm. A larger latch device draws less mismatch but hands more of it to the
input, so the latch does not get below about 2.5 mV at the input in any row. Only a larger
input pair helps, and it loads the ring. The reset input capacitance is 20 fF with the
first cut's 12 µm / 0.7 µm pair and 60 fF with 48 µm / 0.35 µm.

The best point we measured keeps the first cut's latch PMOS and uses a 48 µm / 0.35 µm
input pair, 8 µm / 0.3 µm latch NMOS, a 4 µm tail and stronger precharge (below). At slow
it gives:

| figure | first cut | 48 / 0.35 pair | bench |
|---|---|---|---|
| offset sigma, 20 seeds | 6.09 mV | 2.84 mV | comparator_offset |
| decision at 1 mV | 600 ps | 629 ps | comparator_speed |
| reset input capacitance | 20 fF | 60 fF | comparator_speed |
| energy per decision | 205 fJ | 431 fJ | comparator_speed |
| ring tau, comparators in reset | 234 ps | 537 ps | interp_ring_tau |
| ring tau, strobe held high | 757 ps | 1039 ps | interp_ring_tau |

Even this point leaves 1.3 mV over 2.15 V/V, and it puts the ring at twice its time
constant. The cell therefore keeps the first cut's sizes.

## Hazard: D-node precharge with a wide input pair

With the 48 µm pair and the first cut's 0.5 µm precharge devices, the D nodes ended the
reset phase at 0.80 and 0.85 V at slow instead of at the supply, 47 mV apart in the
direction of the last decision. The wide pair leaks through the off tail at 85 °C. The
comparator then repeated its last decision on the alternating ±1 mV of comparator_speed,
whose measures failed. Precharge devices of 1 µm on X and 2 µm on D restore the reset.
The first cut resets its D nodes to 1.076 V and is not affected. Any larger input pair
needs its precharge sized with it.

## What would close it

The ring's time constant scales with the tap capacitance times the folder's source
resistance, and the slope with the folder transconductance times that resistance. Carrying
three times the input capacitance at the same slope would take about three times the folder
current. We estimate that at about 8.6 mW more, far beyond the 12 mW limit. An offset trim per comparator, run by
the trim sequencer on the ring crossings, or a comparator that stores its offset during
reset, would meet the budget without loading the ring.
