# The strobe's kick moves the ring crossings in the ramp at cold

The 32 fine comparators decide on the ring taps a few hundred ps after STB rises.
When STB rises, the input pair of every comparator forms its channel and draws its gate
charge from its tap. The charge grows with the gate's level, so every ring difference
shrinks at once. The folders then pull their own taps (TP0, TP8, TP16, TP24 and
their TN pairs) back faster than the ring can restore the taps between them, and for the
few hundred ps in which the comparators integrate, every interpolated tap is pulled
towards the level of its nearer folder tap. Each interpolated crossing therefore moves
towards the crossing of its nearer folder tap, by up to 0.31 LSB on average and 0.40 LSB
at worst. The two codes on either side of a folder tap's crossing lose up to a quarter of
their width in the ramp (0.65 LSB against 0.88 LSB in the static sweep).

## What was run

Everything ran at cold (ss, 1.08 V, 0 °C, worst-case passives) without mismatch, from
this branch with the extracted trim_preamp.

| run | how | result |
|---|---|---|
| trim search | `bench.run_search` on the short netlist | codes 9 6 7 8 8 8 8 8, no flag |
| whole ramp | the four parts of `bench.ramp_part`, called through `bench.convert` with the ring, hold, strobe, track and latch nodes saved | 306 samples, fewest hits 3 (codes 3, 4, 11, 20, 27, 28, 35, 36, 43, 51, 59), DNL +0.358/−0.321 LSB, worst INL +0.551 LSB |
| static sweep, trimmed | the front of `front_static.sp` in a transient, the clock held in track after an operating point in hold, input swept up and back over ±425 mV in 8.5 µs a leg | DNL +0.157/−0.130 LSB, narrowest code 0.870 of the mean width, lag below 0.3 mV |
| static sweep, code 8 | the same sweep with every code at 8 | INL +0.139/−0.146 LSB, DNL +0.153/−0.128 LSB, narrowest code 0.872 |

The code-8 sweep agrees with the DC sweep figures of `front_static` at cold (INL ±0.153
LSB, DNL −0.141 LSB), so the trimmed sweep was taken as the static reference. The
`front_static` DC sweep itself finds no operating point at cold on this cut
(`front-static-cold-operating-point.md`).

For each ramp sample we took the held difference (HP − HN) and every ring difference
at the instant STB crosses mid-rail, 100 ps before it and 100 to 500 ps after it. The
crossing of every tap was interpolated between the two samples on either side of its
zero, so it is found to well under the ramp's 2.78 mV step.

## What it showed

Code widths in LSB of 12.5 mV, from the crossings of the whole ramp:

| taken from | narrowest code | widest code |
|---|---|---|
| static sweep | 0.853 | 1.135 |
| ring 100 ps before the strobe | 0.845 | 1.148 |
| ring 100 ps after the strobe | 0.672 | 1.331 |
| ring 200 ps after the strobe | 0.651 | 1.401 |
| ring 500 ps after the strobe | 0.748 | 1.271 |
| comparator decisions (to one ramp step) | 0.667 | 1.333 |

Up to the strobe the ring follows the static sweep. In held-value terms every crossing is
within ±0.56 mV of its static place, and from one code to the next the difference changes
by at most 0.017 LSB. Settling residue from the previous sample, the ring's time constant
and the hold nodes' common-mode step leave no trace in the ramp, because a ramp moves
the input by only 2.78 mV a sample.

Once STB rises, the crossings move in a pattern that repeats on every ring segment.
With k the tap's place after its folder tap, the mean shift 200 ps after the strobe over
the seven or eight segments of the ramp is:

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| shift at the input (mV) | +0.05 | −2.83 | −3.87 | −2.83 | +0.16 | +2.97 | +3.92 | +2.72 |

The folder taps (k = 0) and the middle taps (k = 4) do not move, and the taps between
them move towards the folder tap. The narrow codes of the ramp are the codes between
k = 7 and k = 0 and between k = 0 and k = 1. Four fifths of the shift is there 100 ps
after the strobe, and half of it is still there after 500 ps. The decisions follow the
ring 100 to 300 ps after the strobe, as transitions 4 to 11 on the first segment show:

| transition | static (mV) | ring before strobe | ring +200 ps | decided |
|---|---|---|---|---|
| 4 | −342.81 | −2.35 | −2.35 | −3.03 |
| 5 | −331.27 | −2.41 | −5.12 | −6.23 |
| 6 | −320.09 | −2.37 | −6.02 | −6.30 |
| 7 | −308.51 | −2.27 | −4.91 | −3.99 |
| 8 | −296.35 | −2.12 | −2.06 | −2.26 |
| 9 | −284.19 | −1.97 | +0.82 | −0.53 |
| 10 | −272.50 | −1.88 | +2.03 | +1.66 |
| 11 | −260.90 | −1.83 | +1.19 | +1.17 |

The last three columns are in mV against the static crossing, and a decided
transition is only known to within one ramp step (±1.4 mV).

Track starts 370 ps after the strobe, when the shift is already in place, so the strobe
against the end of track is not the cause. The comparators took a median of 390 ps to
decide and up to 1.17 ns for an input near zero. Comparator 31 did not decide before the
strobe fell on one sample (168), so its SR latch kept the previous decision.

The held difference differs from the input by +2.3 mV at −340 mV and by −0.8 mV at
+200 mV. This is a smooth gain error of about 0.6% and moves no single code. The hold
nodes also swing by about 16 mV differentially in the first 0.7 ns after the sampling
edge and settle by 2.5 ns.

## Confirming the cause

Part 0 of the ramp (samples 0 to 75, codes 1 to 13) was run again with two changes to the
comparator netlist that are not meant as designs:

| comparator | shift at +200 ps, mean over each k | narrowest code (ring +200 ps) | narrowest code (decisions) |
|---|---|---|---|
| as drawn | −3.9 to +3.9 mV | 0.670 | 0.667 |
| input pair behind ideal unity-gain buffers | below 0.05 mV | 0.872 | 0.889 |
| a copy of the input pair with source and drain on an ideal copy of STB, so its channel is on in reset and goes at the strobe | −1.75 to +0.82 mV, against the sign above | 0.891 | 0.889 |

With the kick taken away from the ring, the ramp's codes are as wide as the static
ones, which confirms the cause.

## Bench

`benches/blocks/ring_strobe_kick.sp` puts the ring and its 32 comparators behind four
1 kΩ folder sources and turns the folder pattern in half-LSB steps over one segment. For
each step it strobes once and reads every tap just before the strobe and 200 ps after it,
and prints the largest crossing shift. It takes about a minute. The cold figure matches
the ramp's mean shift at k = 2 and 6, and the copy of the input pair takes it to ±0.009 LSB.

| corner | tt | slow | cold | fast |
|---|---|---|---|---|
| crossing shift (LSB) | +0.316/−0.288 | +0.315/−0.312 | +0.312/−0.309 | +0.200/−0.206 |

The kick is there at every corner, so the ramps at tt, slow and fast carry it as well.
Those ramps were not run here.

## Fix

There is no fix in the cells on this branch. What we tried, with the comparator netlist
changed for the run only:

| change | crossing shift (ring_strobe_kick, cold) | part 0 of the ramp | cost |
|---|---|---|---|
| none | ±0.31 LSB | narrowest code 0.667 decided, 0.670 on the ring at +200 ps | decision at 1 mV 650 ps at cold, 600 ps at slow (comparator_speed) |
| channel copy on STB, as above | ±0.009 LSB | 0.889 decided | reset input capacitance 122.7 fF against 20.0 fF at cold, and chain_step at slow leaves 22.2 mV from −400 mV and 12.1 mV from +400 mV against 2.76 and 1.73 mV |
| 2 kΩ in series with each gate | ±0.13 LSB at the gates | 0.667 decided (code 11 with three samples) | decision at 1 mV 704 ps at cold |
| 5 kΩ in series with each gate | ±0.057 LSB at the gates, ±0.068 LSB 400 ps after the strobe | 0.889 decided on codes 4 to 13 | decision at 1 mV 754 ps at cold and 690 ps at slow; median decision in the ramp 456 ps against 390 ps, and 2 samples of one comparator undecided when the strobe fell against 1 |

The channel copy fixes the ramp but keeps the compare-phase load on the ring through
hold, which the chain's settling cannot afford. A series resistor keeps each
comparator's gate charge local for the first few hundred ps. Each gate then follows its
own tap, the gate difference keeps its zero where the tap has it, and the ring sees the
charge only after the decision. With 5 kΩ the decided shifts of part 0 stay within
1.5 mV, against 3.9 mV. The ring itself still bends, by up to 2.8 mV at +200 ps, but
the comparators no longer see it.

We then ran the other three parts with 5 kΩ, with the same trim codes, for the whole
ramp at cold. The fewest hits is still 3, but only on code 3, which the static sweep
already leaves 0.853 LSB wide. Every other code has four samples or more, the decided
widths of codes 4 to 62 lie between 0.889 and 1.111 LSB, and no decided transition moves
more than 2.35 mV from the ring's crossing before the strobe. The worst DNL is −0.321 LSB
(code 3) and the worst INL 0.499 LSB, against +0.358 and 0.551 LSB as drawn. The
resistors were ideal, so the parasitic capacitance of a drawn resistor is not in these
figures.

The resistor costs 90 to 100 ps of decision time at 1 mV, and the decision already
misses its 300 ps target at slow (signoff/pending, comparator_speed), so we did not put
it in the cell. Its noise (5 kΩ a side) was not simulated. If the comparator's owner
takes it, the next runs are comparator_speed, comparator_noise and comparator_offset at
every corner, ring_strobe_kick, and the whole ramp at every corner.
