# Model bench: the hold distortion deck had no operating point at slow

## Seen

`benches/blocks/track_hold_hd3.sp` at slow stops before its first time point with
"timestep too small, trouble with node xck.clkb", and so did the model's shortened copy
of it (`benches/model/hold_hd3.sp`) while it kept the block deck's `rshunt=1e12`. Both
were run with `python3 -m hoofold.spice ... --corner slow` on the schematic cells.

## Cause

The transient operating point starts the clock high, and with only 1 TΩ from each node to
ground the latch nodes of clock_gen have no usable DC path at ss, 1.08 V and 85 °C, so
the solver finds no path to a solution. The same failure is listed for
`track_hold_tau.sp` at slow in `signoff/pending` (crossings).

## Fix

The model's copy runs with `rshunt=1e9`. That is 1 GΩ from every node, a leakage of about
1 nA at 1 V, which discharges the 80 fF hold capacitors with a time constant of 80 µs,
far longer than the 64 ns of the record. The deck then ran at slow with HD3 −41.2 dBc at
115 MHz. The block deck in `benches/blocks/` is unchanged.

The model's time constant deck (`benches/model/hold_tau.sp`) keeps only the tracking copy
of the hold, which has no clock_gen, and it ran at slow with its own options.
