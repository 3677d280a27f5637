# Sequencer decks take twice the time points

## Seen

Ten clocks of the short netlist at tt without mismatch, with the sequencer idle, took
2,596 time points and 257 s of analysis against 1,143 points and 105 s for
hoofold_chain alone (runs build/speed/idle and build/speed/chain). The residual bench of
seed 3 at tt grew to about twice its former wall time on a loaded machine.

## Cause

The extra points sit in the first half nanosecond after each rising edge and from 2.5 to
3 ns after it, where CLK and the four FINE outputs cross the bridge thresholds. Every
crossing schedules a digital event, and each event forces a time point on the analog
solver, after which the step has to grow again.

## Fix

None yet. CI's residual and ramp decks run trim_seq's search written in their control
language with the RTL's timing, and the sequencer itself runs in ``make trim`` and in
``python3 -m hoofold.bench residual_sequencer``, which keeps its cost down by running the
bisection while the frame shifts out. The gap stands in signoff/pending as
sequencer_in_benches.
