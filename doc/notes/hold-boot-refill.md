# track_hold: bootstrap supply bus, tap error against trim-mode pedestal

## Seen

The calibration bootstrap draws its charge from its own bus (`boot_p`, `boot_n`),
which is picked from the same tap as the signal bus. Two ways of refilling that bus
were tried in `track_hold_cal.sp` at tt, for P0 to P2 in trim mode (trim part of the
bench only, runs caldev2-tt and caldevA-tt). The trim-mode pedestal is compared
with the normal-mode pedestal of `track_hold_pedestal.sp` on the same cell,
interpolated to the tap levels.

| refill | hold node against tap at end of track (mV) | bus below tap (mV) | trim against normal pedestal (mV) |
|---|---|---|---|
| 1 kohm rppd and 2 pF | −1.2 to −2.6 | 55 to 67 | −0.7 to −1.4 |
| select only, 4 pF | −2.4 to −6.0 | 6 to 13 | −0.2 to −0.6 |

## Cause

The bootstrap takes about 0.2 pC from its bus at every track start, mostly the
charge of the boosted gate, and returns none of it, so the bus carries about 50 uA
on average. A slow refill keeps that current steady, but the bus then sits 55 to 67
mV below the tap, the calibration switch gets that much less gate drive than the
external switch on the same level, and it leaves a different pedestal. A fast refill
keeps the bus near the tap, but the tap then gives up most of the charge during the
track phase. The ladder is a chain of 44 ohm segments and 1 pF caps, so such a kick
decays only slowly, and both hold nodes end the track phase a few millivolts low.
The error is mostly common mode, because both taps of a pair sit at the same
distance from their string ends and carry nearly the same charge.

## Fix

We kept the fast refill, because the trim depends on the held difference and the
common-mode error of the hold nodes cancels in it. The tap error at the end of
track is therefore still over its 1.25 mV limit (see hold-one-path.md). Precharging the
switch gate from VDDD, so that the bottom plate supplies only the part above VDDD,
would about halve the charge. A reservoir of some tens of picofarads would spread the
refill over many cycles. Neither has been tried.
