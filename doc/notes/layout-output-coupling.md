# Layout: coupling between OUTP and OUTN

## Seen

The first extraction of trim_preamp gave 11 fF between OUTP and OUTN, with 17 to 19 fF of
wiring on each output. D0 also coupled 1.3 fF into OUTP.

## Cause

OUTP and OUTN ran on neighbouring Metal2 tracks in both channels that they use, and their
port stubs ran side by side to the cell's left edge, next to the D0 stub. For a differential
signal a bridging capacitance counts twice, so the 11 fF loaded each output like 22 fF more.

## Fix

The signal ports are now labelled on their tracks instead of running to the edge. The switches
moved beside the pair, so the outputs share one set of tracks and need no trunks. The tracks are
ordered so that tail or a bit net lies between OUTP and OUTN, and OUTN keeps a free track from
the VSS strip. OUTP now carries 7.5 fF, OUTN 9.1 fF, and 1.2 fF lies between them.
