# Bias: first replica cut, step too large and replica drains near triode

A failure met while building the replica reference of `bias-step-tracking.md`, which is
not in the landed bias cell.

## Seen

The first cut of the replica DAC reference gave a trim step of 3.11 mV at tt in trim_cell
instead of about 2.75 mV, with 3.62 mV at slow and 2.59 mV at cold. At slow the replica's
high-side device sat at 0.34 V drain to source against a saturation voltage of 0.32 V. The
replica's gates sat 34 mV below the trim_preamp inputs at tt (22 to 42 mV over the corners),
so its tail sat 34 mV below the real one.

## Cause

The drive string was sized from a hand estimate of the rppd sheet resistance. It gave 138 mV
of drive, so 80 of the 111 µA tail went to one side, and the gate level came out too low.
The PMOS loads were 4 µm / 1 µm units at 12 µA each with 0.25 V of overdrive, which put the
replica drains 0.62 V below VDDA and left the pair little room at 1.08 V.

## Fix

The PMOS units are now 8 µm / 1 µm and there are more of them (6 for each side of the low-side
mirror, 9 for the difference), so each carries 4 to 6 µA at 0.43 to 0.52 V. The replica pair
then keeps at least 0.15 V above its saturation voltage at tt, slow, cold and fast. R2 was cut
so that the replica's gates sit within 13 mV of the trim_preamp inputs at those corners, and
R3 was set for a step of 2.76 mV at tt. The drive stayed near 130 mV, because a smaller drive
makes the replica's own offset a larger share of Iu (bias-replica-mismatch.md).
