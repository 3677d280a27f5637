# Trim on the sequencer: codes judged on the sample right after the change

## Seen

`make trim CORNER=tt SEED=3` (schematic, extracted trim_preamp, run build/trim/tt-s3 on
trim_seq.sv of 8a4b26a) decoded a clean frame with codes 9 6 4 8 7 8 8 8 and no flags.
The residual bench of the control-language search, run in the same worktree before the
change (build/ref-s3), gave 5 6 4 8 7 8 11 8 for the same seed and corner. P0 was left
10.7 mV above its tap, where the old search left it 0.2 mV above, and P6 6.3 mV below
where the old one left it 1.9 mV above. The residual bench on the sequencer (run
build/new-s3, same RTL) repeated these codes and errors to 0.01 mV, and its untrimmed
crossings and tap levels agree with build/ref-s3 to 0.002 mV, so the draws are the same.
The ramp's search on the sequencer at tt without mismatch (run build/new-search-tt, RTL
of c8f40ed) gave 9 7 7 8 8 8 8 8 against 9 7 8 8 8 8 8 8 from the old search.

## Cause

The sequencer changes CAL_EN, CAL_SEL and the code on a falling edge and registers FINE
on the falling edge two cycles later. That FINE belongs to the sample taken 2 ns after
the change, at the end of the same track phase. A probe of the first 14 cycles of trim
mode on the same seed (run build/speed/settle) shows how far that sample is from
settled when the tap pair changes:

| Sample | Time after the change | Held difference | Tap pair |
|---|---|---|---|
| First of P0 | 2 ns | −321.6 mV | −346.7 mV |
| Second of P0 | 6 ns | −345.6 mV | −346.7 mV |
| First of P1 | 2 ns | −259.0 mV | −247.6 mV |
| Second of P1 | 6 ns | −247.3 mV | −247.6 mV |

P0's first sample sat 25 mV above its tap, so code 8 was judged below and the search went
up to 9. The control-language search read the sample taken 3.5 ns after its change, which
was close enough for every preamp of this seed.

## Fix

trim_seq now judges each code on the sample after its settling sample and registers that
decision three clocks after the change (``doc/notes/sequencer-code-timing.md``), and the
search written in the control language of the residual and ramp decks follows the same
timing. With it the ramp's searches on the short netlist give 8 7 8 8 8 8 8 8 at tt, 6 6 7 8
8 8 10 9 at slow, 7 6 7 8 8 8 8 8 at cold and 7 7 7 8 8 9 9 8 at fast (runs
build/bench/search3-C on 0c43d7f), where the earlier search gave 9 7 8 8 8 8 8 8, 9 6 7 8 8
8 8 8, 9 6 7 8 8 8 8 8 and 7 7 7 8 8 8 8 8. P0 moves most, because its search starts with
the change of the tap pair.
