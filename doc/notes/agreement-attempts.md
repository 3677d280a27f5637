# Model against transistors: three attempts at 0.15 LSB

The agreement bench (`python3 -m hoofold.agreement`) bisects the 63 untrimmed transitions
of the whole converter at tt for one seed, and compares them with the model fed from block
runs of that seed's own draws: the comparators' offsets from a deck of the 32 fine
comparators alone, and each preamp's crossing shift from a slow sweep of the front with the
clock stopped in track. Every attempt below was judged on the transistor levels of seed 1
(run on 1eedefb, 3,960 s of CPU, resolution 0.028 LSB, with transitions 7 and 50, which
fell outside their first windows, bisected again from ±1.5 LSB in a run of their own), so the
model side could be changed without another transistor run. Seed 2 was not used for any of
them.

## Attempt 1: isolated comparators, static front

Comparators driven through 1 kohm on each input at 0.80 V common mode, offsets by bisection;
front crossings from the track-mode sweep. Largest difference 0.96 LSB at transition 7,
rms 0.26 LSB, and 0.82 LSB without transition 7. The transistors put transition 7 at
−320.85 mV, only 4.5 mV above transition 6, where the model has −308.8 mV; its comparator
(3) has −1.8 mV of offset alone. Over the other transitions the transistors show about
0.8% more gain than the model (0.25 LSB at full scale), and the rest follows the tap
position in each ring segment (taps 1 to 3 low by about 0.15 LSB, taps 5 to 7 high by 0.1
to 0.3 LSB).

## Attempt 2: the front's curves taken while converting

A staircase of 12.5 mV a sample on the short netlist at tt, with the clock running, read
the 32 ring differences 30 ps before each strobe. Those curves differ from the static ones
by about 7 mV of offset and 8 to 15% of slope at the folder nodes, and the model on them
misses by 1.27 LSB. The reading just before the strobe is not the ring the comparators
decide on, so this set-up was dropped.

## Attempt 3: comparators on the ring

A deck of interp_ring with the 32 comparators, the folder nodes driven by a sine pattern
through folder load resistors and the core's strobe buffer, bisected the pattern's phase
for the decision of taps 0 to 3 of one segment. A comparator without mismatch flips at a
ring difference of +7.5 to +8.4 mV there, where the same comparator alone has almost none.
A uniform shift of the comparator offsets in the model moves the two halves of the range
apart, so it acts as a gain: the transistors' data fits a shift of about −5 mV (largest
difference 0.81 LSB, still at transition 7), the opposite sign of what the ring deck gives,
and the +7.5 mV that the ring deck gives makes it 1.19 LSB. The deck took about a minute and a half a tap
on a loaded machine.

## Where it stands

Best figure 0.81 LSB (attempt 3 with the fitted shift), and 0.96 LSB with the bench as
built (attempt 1), against 0.15 LSB. The comparators
decide on a ring that their own strobe kick moves by several millivolts at the folder nodes
(a run of the whole converter at the level of transition 28 showed 19.3 mV before the
strobe and 6.5 mV 100 ps after it), so an offset taken from a comparator alone is not the
threshold it has in the converter. The model needs the comparators' thresholds on the ring
with the seed's draws, which the ring deck of attempt 3 could give once its sign against the
transistors is understood.
