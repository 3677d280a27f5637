# track_hold: plain tap select left the calibration sample 12 mV off

## Seen

The first version of the rebuilt cell selected the tap pair with a 16 um NMOS and
32 um PMOS transmission gate per tap, one for the signal bus and one for the bus that
feeds the calibration bootstrap. In `track_hold_cal.sp` at tt the hold nodes ended
the track phase up to 5.8 mV from their taps, and the held difference in trim mode
was 8.7 to 12 mV smaller than the same level sampled from INP and INN (P0 to P2 and
P5 to P7, run cal1-tt).

## Cause

At the low taps neither device of the gate has much drive. A DC run of that gate
gives 1.8 kohm at 0.675 V at tt and 16.6 kohm at cold, against 175 ohm at 1.025 V
at cold. The signal bus then cannot follow the tap within a track phase after the
switch's own charge, and the bootstrap bus sags by the average bootstrap current
times that resistance.

## Fix

Each select NMOS now has a static bootstrap of its own (`CS*`, `MS*`), charged
while the tap is deselected and closed onto the tap when it is picked. Its gate
then sits near the tap plus VDD for as long as the code stays, so every tap sees
about the same low resistance at every corner. The bootstrap runs once per
selection and draws nothing from the tap afterwards. The signal select (`MY*`) and
the bootstrap supply select (`MQ*`) share that gate.
