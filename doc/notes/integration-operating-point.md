# Converter benches: operating point with the one-path track-and-hold

## Seen

With the one-path track_hold merged, the whole ramp at tt stopped in its first part:
"Transient op failed, timestep too small ... trouble with node reft", with the input at
−425 mV. Starting every transient with the clock high cured the whole core, but the trim
search on the short netlist then failed the same way at tt with the input at 0 V, in the
demo and in the first CI attempt (ramp search and several residual seeds).

## Cause

The bootstrap caps of the two sampling switches and of the tap selects form islands with
no DC path of their own. Only the rshunt resistors tie them down, and at 1 Tohm the
operating point of the whole converter was ill-conditioned: whether it converged
depended on the clock level, the input and the netlist.

## Fix

The benches start the clock high for a transient, so that every bootstrap starts in hold
where its nodes are driven, and low for DC sweeps (the source has a separate dc value),
so that the hold nodes track. With rshunt at 1 Gohm the transients converged on the whole
core at all four corners and inputs from −425 to +400 mV, and on the short netlist at all
four corners and for seeds 1, 3, 7, 12 and 19 at tt, but the next CI attempt stopped in
the residual's DC sweep of seed 2 at tt. With 10 Mohm the DC sweeps then moved, because in a DC sweep the sampling switch's
boosted gate has no drive and the hold node follows the input only through the PMOS of
the switch, which a 10 Mohm shunt pulls off. The untrimmed crossing of P0 left its window
for several seeds. The trim search of the demo also ran every code to 0 or 15, because
the static bootstraps of the tap selects hold their gates for the whole search of a
preamp, and 10 Mohm (120 nA at 1.2 V) drained them.

Transients now take 1 Gohm, which is of the order of hot junction leakage, and DC sweeps
take 100 Gohm. For seed 2 at tt the untrimmed crossings with 10, 100 and 1000 Gohm agree
within 0.02 mV, and the demo's search at tt gives codes 9 7 8 8 8 8 8 8 again. The residual
bench runs its DC sweeps in a deck of their own and passes the tap levels to its transient
as numbers. The droop of the held select gates from real leakage over a whole trim is not
simulated.

## Static crossings by transient

The DC sweeps kept failing after that. Seed 7 at tt did not finish the residual's sweep
within 30 minutes and seed 13 failed its operating point, trim_range at slow did not
finish in 21 minutes, and the post-session CI run timed out at 120 minutes, five residual
seeds and the slow trim range among the runs that hung. A DC analysis is the wrong tool
here: in track the bootstrap capacitors of track_hold float, so the boosted gate of the
sampling switch, and with it the hold node, is fixed only by whatever shunt the solver
is given.

The static crossings are now taken in a transient of the short netlist. The clock is
high for the operating point and the first nanosecond, so every bootstrap is charged in
hold, and then stays in track. The input then sweeps from 0 V down to -410 mV, back, up
to +410 mV and back, at 2 mV of input a nanosecond, and the crossing of each preamp is
the mean of the two passes through it, which cancels the chain's lag (1.9 to 2.4 mV a
pass). The bootstrap charge is held for the whole sweep, as in a real track phase.

| run | DC sweep | transient sweep |
|---|---|---|
| residual seed 1, tt, untrimmed crossings of P0 to P5 | -342.791, -250.627, -148.852, -45.995, 51.353, 148.918 mV | -342.803, -250.634, -148.859, -46.010, 51.348, 148.908 mV |
| trim_range, tt | 21.3 mV | 21.19 mV, 131 s of CPU |
| trim_range, slow | did not finish | 28.81 mV, 125 s of CPU |

The two methods agree within 0.02 mV. A 4 ns step limit in place of 2 ns moved the trim
range at tt by 0.0005 mV and the smallest step by 0.0013 mV, at 79 s of CPU in place of
131 s, so the benches take 4 ns. The runs are `python3 -m hoofold.bench trim_range
--corner tt` and `--corner slow`, and the untrimmed sweep of `residual --seed 1`, all
with the extracted trim_preamp.
