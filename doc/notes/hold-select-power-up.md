# track_hold: tap selected from power-up had no boosted gate

## Seen

With the static bootstrapped select, the first code of `track_hold_cal.sp` (P0,
selected from the start of the run) left the bootstrap supply bus of the n side
408 mV below its tap and the hold node 21 mV away from it at the end of track (tt,
run caldev1-tt). The next codes were fine. A DC operating point with one select
bootstrap closed also failed to converge in some decks.

## Cause

A select bootstrap charges only while its tap is deselected. The decoder picked a
tap whenever CAL_SEL held its code, so the tap selected at power-up had never been
deselected and its gate stayed at VDDD. The closed bootstrap is also a floating
island at DC.

## Fix

The decoder is now a nand4 with CAL_EN as the fourth input, so every select is
open while CAL_EN is low and each selection starts from a charged cap. The benches
start with CAL_EN low for the first nanosecond. In the converter CAL_EN is low at
power-up, so the first selection of a trim run also starts from a charged cap.
