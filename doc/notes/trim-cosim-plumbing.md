# Sequencer in d_cosim: three traps of the plumbing

## Seen

The first probe of `trim_sequencer` ran to its end with every DAC pin, CAL_EN and TRIM_SO
flat at 0 V and no error. The log only said "Cannot open shared library
$ROOT/build/cosim/trim_seq_cosim.so" and "d_cosim failed to load simulation binary".
Before that, a first try of the wrapper with one input and one output vector (38 bits
each way) could not work, and after a successful build the DAC pins still sat at code 0
through the operating point.

## Cause

- ngspice expands `$ROOT` in `.include` paths but not in the `simulation` string of a
  model, and a d_cosim instance that cannot load its library is only a warning. The
  bridges then run with no model behind them.
- The Verilator shim of d_cosim sets and reads port bits with a plain `1 << n`, so a
  vector wider than 32 bits does not work. With two vectors each way, vlnggen puts the
  6-bit ones ahead of the 32-bit ones whatever their order in the module.
- A d_cosim output is unknown during the operating point, so every dac_bridge gives its
  low level there. The DACs start at code 0 and step to the tester's code 8 within about
  70 ps of the transient's start, and CAL_EN and CAL_SEL start low, which they would do
  anyway.

## Fix

- `make cosim` writes `build/cosim/trim_seq_cosim.spice`, a single model line with the
  library's absolute path, and `spice/hoofold.spice` includes it through `$ROOT`.
  `run_sequencer` in `hoofold/bench.py` fails a run whose log shows either message.
- `cosim/trim_seq_cosim.v` carries a 6-bit control and a 32-bit trim vector in, and a
  6-bit status and a 32-bit DAC vector out. `make cosim` checks the port order that
  vlnggen wrote into its headers against the one that the netlist's pin lists assume.
- The step to code 8 lies 15 ns before trim mode starts, inside the warm-up cycles that
  the benches already run.
