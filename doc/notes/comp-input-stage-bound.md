# Comparator: no input stage meets both the offset and the tap load

## Seen

We set out to put a resistively loaded NMOS preamplifier in front of the StrongARM, so
that its input pair could be sized for offset and its input capacitance would not change
between phases. Before building it we measured what a ring tap can carry and what an input
pair costs. Neither a preamplifier nor a reshaped StrongARM pair gets to 1.4 to 1.8 mV of
offset at a load the ring can settle, so the first cut stays. All figures are schematic.

## What a tap can carry

We ran chain_step at slow with every comparator_load replaced by one `cparasitic` of C
on each tap, TP and TN alike. The bench already carries the route from each trim_preamp
to its folder (comp-chain-step-route.md). The figure is the error left at the strobe,
input-referred, after the full-scale steps.

| load on each tap | from −400 mV | from +400 mV |
|---|---|---|
| none | 0.41 mV | 0.31 mV |
| 10 fF | 0.96 mV | 0.61 mV |
| 15 fF | 1.44 mV | 0.74 mV |
| 20 fF | 2.07 mV | 0.80 mV |
| 25 fF | 2.85 mV | 0.77 mV |
| comparator_load, first cut | 2.07 mV | 0.80 mV |

Each run took about 50 s. The 1.25 mV budget allows about 13 fF on a tap. The first cut's
pair in reset acts like 20 fF, as comparator_speed gives for its reset input capacitance.

## What an input pair costs

The comparator_input_cap bench steps the inputs of the cell by 5 mV a side, well after
each strobe edge, and takes the capacitance at INP from the charge. For the first cut:

| corner | differential, compare | common mode, compare | differential, reset | common mode, reset |
|---|---|---|---|---|
| slow | 101 fF | 101 fF | 32 fF | 17 fF |
| tt | 106 fF | 106 fF | 25 fF | 17 fF |

In reset the figure is taken 1.5 ns after the strobe falls, while the tail node is still
drifting and the pair still conducts a little. That is more than the 20 fF of the AC figure,
which comes from the settled operating point.

For other shapes we used small AC decks of the pair alone at slow, 0.8 V common mode and
100 MHz, with the inputs driven differentially. Sizes are per device in µm.

| state | W / L | Cin |
|---|---|---|
| StrongARM pair in reset, tail off, drains at VDDD | 12 / 0.7 | 22.0 fF |
| | 6 / 1.4 | 15.9 fF |
| | 4 / 2.1 | 14.0 fF |
| | 24 / 0.35 | 34.5 fF |
| | 8 / 2 | 26.3 fF |
| | 12 / 1.4 | 30.9 fF |
| pair on, cascoded drains, 10 µA a side | 8 / 1 | 58.7 fF |
| | 16 / 0.5 | 57.1 fF |
| | 4 / 2 | 62.5 fF |
| pair on, cascoded drains, 2.5 µA a side | 8 / 1 | 39.9 fF |
| pair on, 15 kΩ loads, gain 4.4 | 16 / 0.5 | 93.0 fF |

With the channel off, the gate sees little more than its depletion layer and overlaps. The
reset rows fit Cin ≈ 1.6 fF + 0.95 fF/µm × W + 1.07 fF/µm² × WL. Once the channel is on,
the gate costs 5 to 7 fF/µm² even with the Miller term removed, and about 11 fF/µm² behind
a resistive load.

## Cause

Each device has 3.9 mV·µm of threshold mismatch (comp-latch-offset.md), so a pair gives
5.5 mV·µm / √(WL). front_static at slow now gives a ring slope of 1.54 V/V at the ends and
at least 2.0 V/V inside, so the budget asks for 1.4 mV at the ends and 1.8 mV inside. That
means 9 to 15 µm² per device before the latch adds anything.

- A static preamplifier keeps its channel on. At 5 to 7 fF/µm², 9 to 15 µm² put 45 to 105 fF
  on each tap, against the 13 fF that chain_step allows. Within 13 fF it gets about
  2 µm² and 3.9 mV from the pair alone. Note that interp_ring_tau would hide part of this,
  because it steps the common mode and the tail bootstraps Cgs. chain_step moves the taps
  differentially and sees all of it.
- A StrongARM pair in reset is five times cheaper per µm², but 13 fF still buys only about
  8 µm² in a long, narrow device (3 µm / 2.7 µm), which is 1.9 mV from the pair alone.
  Long devices are also slow. We tried 6 µm / 1.4 µm in the cell with comparator_speed at
  slow: 15.1 fF in reset, but 794 ps per decision against 600 ps for the first cut, and the
  differential kick rose from 5.8 to 14.3 mV. The latch NMOS then adds its share
  (6.09 mV in total for the first cut).
- A preamplifier that stores its own offset (output offset storage, zeroed while TRK is
  high) could use a pair of a few fF. But its output pole sits behind the ring's 250 ps,
  and to add less than about a third to the error at the strobe it must stay near 60 ps.
  With a gain of 5 and about 25 fF of latch input, plates and wire, that needs 2.4 kΩ and
  2 mS, some 80 µA a side in weak inversion. We estimate 6 mW for 33 comparators
  against the 1.5 mW that is left. This is an estimate, and we did not build it.

## Compare phase

With the strobe high the pair sits in triode under a decided latch, and the tap sees 100 fF.
A self-timed reset could return the pair to reset as soon as the SR latch has the decision.
We tried one in a scratch netlist: NOR gates read each X node against the opposite latch
output, a NOR latch holds the result until the strobe falls, and an and2 gates the strobe
into the tail and precharge. At slow it decided correctly but took 768 ps at 1 mV instead
of 600 ps and 274 fJ instead of 205 fJ, and the compare-phase load 1.5 ns after the strobe
was still 59 fF while the pair recovered. We did not keep it, because the decision time is
already twice its budget.

## Status

Not fixed. The first cut stays in the cell. The comparator cannot close this budget on its
own. What would close it lies outside the cell:

- an offset trim for each comparator, run by the sequencer on that comparator's own ring
  crossing, which lets the pair stay at the first cut's area;
- more folder current, for a lower source resistance on the ring (about 8.6 mW more for
  three times the tap load, comp-offset-ring-load.md);
- more ring slope at slow, which divides every comparator offset.
