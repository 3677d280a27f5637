# front_static finds no operating point at cold

## Seen

`python3 -m hoofold.spice benches/blocks/front_static.sp --corner cold` on this cut
(ee7f64e, extracted trim_preamp) stopped after 521 s of CPU. True gmin stepping and
source stepping failed at the first point (vhalf = −198 mV), and the transient
operating point ended with "timestep too small" at REFT. A copy of the deck that swept
from 0 V outwards, with the trim codes of the cold search, failed gmin and source
stepping in the same way at 0 V, and we stopped it after 256 s in the transient
operating point.

## Cause

The deck holds the clock low, so track_hold is in track at the operating point. In track
the bootstrap capacitors of the input switches float, their charge is undefined in DC
and the solver wanders. This is the reason given in `hoofold/bench.py` for replacing the
DC sweeps of the residual and trim_range benches by a slow transient sweep.

## Fix

front_static.sp now sweeps in a transient as the converter benches do (schematic cells with
the extracted trim_preamp, no mismatch, every code at 8). The clock is high
for the operating point and the first nanosecond, then stays in track, and half the
input difference sweeps up from −198 mV to +198 mV in 396 ns, then down again after an
`alter` of the source. Each crossing is the mean of the two passes, which cancels a lag
of 1.6 to 2.2 mV a pass. At tt it gives INL +0.095/−0.089 and DNL +0.090/−0.075 LSB,
against +0.095/−0.090 and +0.091/−0.075 from the DC sweep on the earlier cut, and it
runs at every corner in about 60 s of CPU:

| corner | INL (LSB) | DNL (LSB) |
|---|---|---|
| tt | +0.095 / −0.089 | +0.090 / −0.075 |
| slow | +0.159 / −0.162 | +0.149 / −0.068 |
| cold | +0.148 / −0.149 | +0.153 / −0.136 |
| fast | +0.085 / −0.104 | +0.108 / −0.083 |
