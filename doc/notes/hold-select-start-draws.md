# track_hold: select start of tap pair 7 and the stop of residual seed 2

Each calibration select in track_hold has a static bootstrap of its own. While the tap
is deselected, MST charges the cap `CS*` to VDDD and MSR and MSO hold the select gate
at ground. When `pick*` rises, MSJ lifts the bottom plate towards the tap and the kick
device MSK, helped by the kick cap `CSK*`, pulls `sctl*` down against the keeper MSC.
MSA, MSC and MSG then flip like a latch, and MSA connects the select gate to the top
plate. On 71e78a9 the residual bench's seed 2 stopped at 144.08 ns with "Timestep too
small ... trouble with node reft" just as the select of tap pair 7 (P6) started
(layout-tail-width.md). We reran that moment to find out whether the circuit or the
solver was at fault.

## Seen

All runs use a copy of the rerun deck of the CI's seed 2 (short netlist of 71e78a9
with the extracted trim_preamp, tt with mismatch), cut after the first step of the P6
search at code 8, with every node of select 6 saved. Only the change in the table was
made to each copy. The runs live in /work/probe3 outside the repository, one folder
per run, and were run through `hoofold.spice.run` with one thread each, two at a time.
The five runs on seed 2 found the same codes for P0 to P5 (9, 7, 5, 8, 8, 8) as the
earlier rerun of the deck, so they reached the P6 step in the same state.

| run | change to the deck | seed | P6 selected at | outcome |
|---|---|---|---|---|
| r1_repeat | none | 2 | 143.5 ns | stopped at 144.077 ns, step 2.5e-22 s, "trouble with node reft", as in CI |
| r2_step20p | idle PWL source with a corner every 20 ps from 143 to 146 ns | 2 | 143.5 ns | ran through to 151.5 ns |
| r3_reltol1m | reltol 1e-3 instead of 2e-3 | 2 | 143.5 ns | ran through to 151.5 ns |
| r4_seed1 | header with seed 1 | 1 | 127.5 ns | ran through to 135.5 ns |
| r5_tmax20p | maximum step 20 ps instead of 200 ps in the `tran` line | 2 | 143.5 ns | ran through to 151.5 ns |
| r6_seed3 | header with seed 3 | 3 | 143.5 ns | ran through to 151.5 ns |
| r7_currents | as r2_step20p, with `ids` of MST, MSA, MSJ, MSB, MSK and MSC saved | 2 | 143.5 ns | ran through to 151.5 ns, nodes as in r2_step20p |

Every run that got through gave the same start. The figures are taken from the moment
CAL_SEL changes to the end of the run, and side p is on TA7, side n on TB7. The values
where the select gate passes 0.5 V are interpolated between saved points. Only
r2_step20p and r5_tmax20p have points closer than 20 ps through the flip of the
select latch, so the slopes of the other runs are averages over 50 to 100 ps and come
out lower. r5_tmax20p agrees with r2_step20p within 3 mV on every level in the table
(select gate 0.845 and 0.868 V above its tap), and its sctl6 falls at up to 8.3 and
8.5 V/ns.

| figure | r2_step20p | r3_reltol1m | r4_seed1 | r6_seed3 |
|---|---|---|---|---|
| pick6 at 10 % and 90 %, after the CAL_SEL change (ps) | 442 and 699 | 457 and 723 | 510 and 742 | 535 and 721 |
| highest pick6 (V) | 1.244 | 1.262 | 1.264 | 1.262 |
| lowest pick6_n (V) | −0.130 | −0.066 | −0.058 | −0.046 |
| highest stop6_p before sgate6_p reaches 0.5 V (V) | 1.330 | 1.304 | 1.318 | 1.319 |
| cap voltage when the select gate passes 0.5 V, p and n (V) | 1.067, 1.067 | 1.078, 1.078 | 1.075, 1.074 | 1.077, 1.077 |
| cap voltage at the end, p and n (V) | 0.843, 0.866 | 0.851, 0.875 | 0.848, 0.869 | 0.850, 0.872 |
| select gate above its tap at the end, p and n (V) | 0.844, 0.867 | 0.852, 0.876 | 0.849, 0.870 | 0.852, 0.873 |
| fastest fall of sctl6 between saved points, p and n (V/ns) | 9.4, 9.8 | 6.6, 6.8 | 5.1, 5.2 | 3.5, 3.8 |
| lowest sbot6 and sgate6 (V) | −0.022 | −0.022 | −0.022 | −0.020 |
| REFT (V) | 1.0726 to 1.0727 | 1.0726 to 1.0727 | 1.0726 to 1.0727 | 1.0726 to 1.0727 |
| current out of the REFT source (mA) | 2.26 to 2.44 | 2.26 to 2.45 | 2.26 to 2.44 | 2.26 to 2.44 |

At its last accepted point r1_repeat sat where the runs that got through were at the
same time. The values of r2_step20p and r3_reltol1m are interpolated to 144.077 ns.

| node at 144.077 ns (V) | r1_repeat | r2_step20p | r3_reltol1m |
|---|---|---|---|
| pick6 | 0.604 | 0.583 | 0.627 |
| sbot6_p | 0.063 | 0.054 | 0.070 |
| stop6_p | 1.239 | 1.239 | 1.238 |
| sctl6_p | 0.669 | 0.751 | 0.613 |
| sgate6_p | 0.013 | −0.011 | 0.046 |
| TA7 | 0.965 | 0.965 | 0.965 |
| REFT | 1.0726 | 1.0726 | 1.0726 |

The `show` of the 24 select-6 devices after the stop in r1_repeat gave terminal
voltages of up to 1.7e76 V, and NaN values in 22 of them. That is the last Newton iterate the
solver tried, not a state of the circuit.

## Cause

The stop is a numerical trap of the solver. Three things point that way. The same draw
runs through the same moment with a 20 ps step bound, whether only near the start
(r2_step20p) or over the whole run (r5_tmax20p), and with a tighter reltol
(r3_reltol1m), and the nodes there do what they do in seeds 1 and 3. The step
was cut down to 2.5e-22 s, where every capacitor pins its node, and Newton still did
not converge, because its iterate had already run off to 1e58 V and more. And REFT
is most likely named only because of the order of the nodes. The convergence test of
ngspice reports the first node in its list that fails, and in this deck REFT is the
first node that no source sets (VDDA, VDDD, VSS and reft_source come before it). Once
every node of the iterate has diverged, REFT is the one that gets named. We did not
print the node list to confirm the order. REFT itself stayed at 1.0726 V, and its
source current moved by less than 0.2 mA, in every run.

The last accepted point, 144.077 ns, is where the select latch starts to flip. In
r2_step20p `sctl6_p` falls from 0.75 to 0.20 V between 144.08 and 144.18 ns, at up to
9.8 V/ns, while `sgate6_p` starts to rise. The nodes of that loop (`stop6`, `sgate6`,
`sctl6`, `sbot6`) hang on caps and on devices that change state during the flip, and
the flip is positive feedback. r1_repeat reached 144.077 ns with an 86 ps step and the
bench allows 200 ps, so the next try could cover the whole flip at once. We think that
Newton, started from the predicted point of such a step, lost its way and never came
back. We could not see the size of the rejected steps. r3_reltol1m crossed the flip
with steps of 59 and 46 ps and r4_seed1 with steps of 83 and 68 ps, and both got
through. So whether a run stops depends on where its steps happen to fall, and a new
mismatch draw moves them. Every select has the same latch, and the starts of P0 to
P5 went through in every run, so tap pair 7 is just where this draw's steps broke.

The runs also show some real behaviour of the select, none of which stops the
circuit. The top plate rises up to 0.13 V above VDDD before the select gate reaches
0.5 V, while MST still has its gate low, so MST runs backwards into VDDD. In
r7_currents that lasts from 144.05 to 144.30 ns, with a peak of 61 uA, and takes
7.1 fC from the p side and 6.8 fC from the n side. On a cap of about 290 fF that is
24 mV, small next to the 95 and 89 fC that MSA passes to the select gate. The
PSP `ids` is a magnitude, so we took its direction from the node voltages. The cap
ends at 0.84 to 0.88 V and the select gate as much above its tap, rather than the
"about the tap plus VDD" of hold-one-path.md. For select 5, after 16 ns on P5 in
r2_step20p, the same figure is 0.86 V on TA6 and 0.87 V on TB6, so tap pair 7 is not
weaker than its neighbour. `pick6` overshoots VDDD by up to 64 mV and `pick6_n` dips
to −0.13 V, coupled through CSK6 and the gates of MSK and MSJ, so the drains of the
decoder's output devices are forward biased by that much for a moment. Within the
select itself no junction is forward biased by more than 0.03 V. The bottom plate and
the select gate go no lower than −0.022 V, the top plate dips to 1.173 V just before
the start, and `sctl6` rises at most 22 mV above the top plate. We think the slow
`pick6` edge comes from the nand4_1, which has to pull down both kick caps, but we did
not check that.

Seeds 1, 2 and 3 start the select within 8 mV of each other, with the select gate
0.844 to 0.852 V above TA7. The two solver settings on seed 2 differ by as much
(r2_step20p and r3_reltol1m). The start therefore does not explain why P6 was the
worst preamp in seeds 1, 3 and 7, nor seed 1's −4.44 mV. We ran only the first step
of the P6 search and did not look at the held level.

## Fix

Not mended. These runs call for no change to the circuit. The change we would try is
in the residual bench, a bound of 20 ps on the step for the first nanosecond after
each CAL_SEL change, for example with an idle breakpoint source as in r2_step20p. To
151.5 ns, r2_step20p took 5 min 48 s of wall time and r5_tmax20p, with the bound over
the whole run, took 7 min 3 s. A tighter reltol (r3_reltol1m, 5 min 41 s) also got
through, but it changes every step of the run and guards no particular moment. We
have not changed the bench. It is part of the sign-off, and every seed's trim would
then have to be shown unchanged in a whole run. Turning MST off before the bottom
plate rises would stop the backflow into VDDD, but it would win only about 24 mV of
gate drive (r7_currents), and we have not tried it. Most of the drop from 1.2 V to
0.84 V is the charge the select gates take, so a larger `CS*` would be the way to more
drive, if the trim needs it.
