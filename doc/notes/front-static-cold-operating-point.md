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

## Workaround

For `chain-ramp-dynamic-cold.md` we ran the same front, loads and trim pins in a
transient. The clock starts high, so the operating point is found in hold, and drops into
track after 1 ns. Half the input difference then runs from −212.5 mV to +212.5 mV
and back, 8.5 µs a leg, and each crossing is the mean of the two legs. With every code
at 8 this gives INL +0.139/−0.146 LSB, DNL +0.153/−0.128 LSB and a narrowest code of 0.872
of the mean width, against ±0.153 LSB and −0.141 LSB from the DC sweep on an earlier cut.
The lag between the legs is 0.28 mV at most, and the run takes about 160 s of CPU.

The bench itself is unchanged. `make static` needs the same move to a transient sweep
before it runs at cold again.
