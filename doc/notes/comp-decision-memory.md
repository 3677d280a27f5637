# A comparator's decision depends on the sample before it

Found while building the agreement bench, at tt on seed 1 of the whole converter (schematic
cells, extracted trim_preamp).

## What was seen

The first agreement runs bisected transitions in pairs, taking turns, so that each sample of
transition 7 followed a sample near transition 8, 12.5 mV higher. Transition 7 (comparator 3)
came out at −320.85 mV that way, both in the pair (7, 8) and in the pair (7, 50). Bisected on
its own, where each sample follows one at almost the same input, it lies at −314.40 mV.
Transition 8 moved by only 0.5 mV between the two ways (−301.40 and −301.90 mV). So comparator
3 decided "above" at −315 mV whenever its previous decision had been "above" by a clear margin:
its threshold moves by about 6.5 mV at the input (0.5 LSB), about 15 mV at the comparator for
the ring slope there, towards the previous decision.

## Cause

Not found yet. The chain settles a 12.5 mV step to well under 0.1 mV by the strobe
(chain_step.sp leaves 0.35 to 0.7% of a full-scale step), so the memory lies in the
comparator or in the ring around it: charge left on the StrongARM's internal nodes or in the
SR latch after reset, or the strobe kick of the previous decision still on the ring. One
comparator of one seed was measured, and no block bench of the comparator covers a decision
that follows a large one of the other sign.

## Fix

None yet. The agreement bench now bisects each transition on its own (one sample a halving,
the next level put on 3.5 ns after each sample's edge), as a slow sweep would, and the effect
stands in signoff/pending as comparator_memory. A comparator bench that alternates a large
input with a small one of the other sign, at every corner, is the next step; in a fast
signal the memory acts as a dynamic error, and it would lower the SNDR of the transistors.
