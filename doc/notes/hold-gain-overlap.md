# track_hold: held difference 2 % small once the common-mode step was cancelled

## Seen

With the kick caps (`CQ_*`) raised from 19 to 30 fF, the common-mode step of the
hold nodes at tt fell from −19 to −23 mV to +2.3 to +3.9 mV, but the held
difference came out 2.0 % smaller than the input at every level from 100 to 400 mV
(`track_hold_pedestal.sp`, runs ped1-tt and ped2-tt). With 19 fF the error had
looked smaller only because the stretch that the common-mode step causes on the
unequal preamp loads hid part of it.

## Cause

The overlap charge of each switch follows its own input. The boosted NMOS gate
falls from the input plus VDD, so it removes more charge from the higher node. The
PMOS gate rises from 0 to VDD and releases a lower node earlier, so the lower node
gets more of its overlap charge. Both compress the held difference. The 8 um PMOS dummy, switched after the
sampling edge, adds to it, because its channel charge also grows with the input.

## Fix

The dummy is now 1 um (−1.3 %, run ped3-tt). A 6 fF cap_cmim (`CX_*`) from each
boosted gate to the opposite hold node then adds a charge that follows the other
input, which cancels the rest. The kick caps went to 29 fF to take back the
common-mode charge of the cross caps. At tt the held difference is within 0.18 mV
of the input from −400 to +400 mV and the common-mode step is at most 2.3 mV
(run ped6-tt).
