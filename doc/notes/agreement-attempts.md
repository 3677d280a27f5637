# Model against transistors: three attempts at 0.15 LSB

The agreement bench (`python3 -m hoofold.agreement`) bisects the 63 untrimmed transitions
of the whole converter at tt for one seed, and compares them with the model fed from block
runs of that seed's own draws: the comparators' offsets from a deck of the 32 fine
comparators alone, and each preamp's crossing shift from a slow sweep of the front with the
clock stopped in track. Every attempt below was judged
on the transistor levels of seed 1, so the model side could be changed without another
transistor run. Seed 2 was not used for any of them. The levels come from the bench as it
now stands (run build/bench/agreement-tt-s1b on 7caea30 with the bisection of each
transition on its own: 3,796 s of CPU, 20 minutes on a shared machine, resolution 0.028 LSB,
two transitions bisected again from the wide window). An earlier run that bisected the
transitions in pairs, taking turns, gave the same levels within 0.5 mV except transition 7,
which moved by 6.4 mV with the sample before it (``doc/notes/comp-decision-memory.md``).

## Attempt 1: isolated comparators, static front

Comparators driven through 1 kohm on each input at 0.80 V common mode, offsets by bisection;
front crossings from the track-mode sweep. Largest difference 0.50 LSB (transition 14), rms
0.23 LSB. The transistors show about 0.8% more gain than the model (0.25 LSB at full scale),
and the rest follows the tap position in each ring segment (taps 1 to 3 low by about 0.15
LSB, taps 5 to 7 high by 0.1 to 0.3 LSB).

## Attempt 2: the front's curves taken while converting

A staircase of 12.5 mV a sample on the short netlist at tt, with the clock running, read
the 32 ring differences 30 ps before each strobe. Those curves differ from the static ones
by about 7 mV of offset and 8 to 15% of slope at the folder nodes, and the model on them
misses by 0.97 LSB. The reading just before the strobe is not the ring the comparators
decide on, so this set-up was dropped.

## Attempt 3: comparators on the ring

A deck of interp_ring with the 32 comparators, the folder nodes driven by a sine pattern
through folder load resistors and the core's strobe buffer, bisected the pattern's phase
for the decision of taps 0 to 3 of one segment. A comparator without mismatch flips at a
ring difference of +7.5 to +8.4 mV there, where the same comparator alone has almost none.
A uniform shift of the comparator offsets in the model moves the two halves of the range
apart, so it acts as a gain: the +7.5 mV that the ring deck gives makes the largest
difference 0.71 LSB, and the transistors' data fits a shift of about −4 mV instead (0.37
LSB), the opposite sign. The deck took about a minute and a half a tap on a loaded machine.

## Where it stands

Best figure 0.50 LSB with the bench as built (attempt 1), against 0.15 LSB. The comparators
decide on a ring that their own strobe kick moves by several millivolts at the folder nodes
(a run of the whole converter at the level of transition 28 showed 19.3 mV before the
strobe and 6.5 mV 100 ps after it), so an offset taken from a comparator alone is not the
threshold it has in the converter. The model needs the comparators' thresholds on the ring
with the seed's draws, which the ring deck of attempt 3 could give once its sign against the
transistors is understood.
