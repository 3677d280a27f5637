# Trim: each preamp's first code judged before the calibration path had settled

## Seen

trim_seq puts CAL_EN (for P0) or the next CAL_SEL on at a falling edge together with the
preamp's first code, and judged that code on the sample taken 6 ns later. The residual and
ramp decks of CI put CAL_EN and P0's first code on at a rising edge instead, 2 ns earlier,
so their P0 was judged on a sample taken 8 ns after the change, and they never met what
trim_seq meets.

The `trim_settle` bench changes CAL_EN and CAL_SEL on falling edges as trim_seq does and
compares the held difference of the first judged sample of each tap pair with the last of
eight. With the first code judged 6 ns after the change (the bench of 8033f5e, short netlist
of schematic cells with the extracted trim_preamp, codes at 8, no mismatch; at slow and cold the same bench with its `TAP_SETTLE_CLOCKS` set to
0), the first sample lay from the settled one by:

| corner | P0 (CAL_EN rises) | P1 to P7 (CAL_SEL changes) | run |
|---|---|---|---|
| tt | +0.89 mV | −0.17 to −0.61 mV | build/bench/trim_settle-tt-before |
| slow | +13.06 mV | −3.03 to −5.26 mV | build/bench/trim_settle-slow-before |
| cold | +20.50 mV | −5.24 to −9.50 mV | build/bench/trim_settle-cold-before |

The limit is the plan's 0.5 mV for the trim-mode sample.

## Cause

A probe deck of the first eight samples after each of the first three tap changes (tt,
slow and cold, no mismatch, run by hand in /tmp and not kept) showed where the time goes.
At cold the select switch of the new tap closes only about 1.5 ns after CAL_SEL changes,
as the cal path's track phase begins, and the hold nodes then follow the tap through the
select switch and the calibration switch in a track phase of about 0.9 ns. Each sample
closes only about eight ninths of the step left, which puts the path's time constant near
0.45 ns. After a 100 mV step the samples at 6, 10 and 14 ns lay 9.5, 1.2 and 0.12 mV from
the settled level (P1), and after P0's 350 mV step from the idle input 20.4, 2.2 and
0.25 mV. At tt each sample leaves about a thirtieth, so the sample at 6 ns lay 0.3 to
0.9 mV off. The tap pairs are disturbed too, by the charge that the boot bus and the hold
nodes take from them (at cold 9.7 to 13.8 mV on the first sample and 0.8 to 1.3 mV on the
second), but less than the hold nodes, so the path and not the ladder sets the pace.

## Fix

trim_seq waits `TAP_SETTLE_CLOCKS` = 2 clocks after each change of tap pair before the
three clocks of the first code, so that code is judged on the sample taken 14 ns after the
change. The benches' search follows the same timing (`TAP_SETTLE_CLOCKS` in
`hoofold/bench.py`, checked against the RTL by `tests/test_search_timing.py`), and
`trim_settle` is a row at every corner against 0.5 mV. With the wait it gave 0.003 mV at
tt, 0.149 mV at slow, 0.286 mV at cold and 0.010 mV at fast (largest on P0 at slow and cold, on P7 at tt and fast;
runs build/bench/trim_settle-CORNER on 58f07dd, and the same in the CI run on c2ce494).

A whole trim takes 16 clocks more (109 to 277). The benches' searches take 16 cycles more
each, about 100 s of CPU on the short netlist, for the 20 residual seeds and four ramps.

Not taken: a select path fast enough to settle within one track phase. It needs the
select switches several times wider, with larger static bootstrap capacitors to keep
their gate drive, on all sixteen taps, which loads the ladder and the calibration bus with
their junctions and gate charge.
