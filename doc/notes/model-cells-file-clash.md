# The model bench's cells file overwrote signoff's

## Seen

In the CI run on 26fe5b0 both runs of the model bench at slow stopped at their first block
run: ngspice crashed (signal 11) on hold_hd3 with an empty log. sndr and linearity_yield got
no value, and the planted fault comparator_input_width could catch nothing, because its row
already failed without it.

## Cause

Under signoff a command bench works in `$SIGNOFF_DIR`, where signoff also writes its own
`header.spice` and `cells.spice` (`$SIGNOFF_NETLIST`). The model's block runs wrote their
own `cells.spice` into the same folder, holding an `.include` of `$SIGNOFF_NETLIST`, which
was now that very file. ngspice recursed into it until it crashed. Run by hand, outside
signoff, the folder holds no file of signoff's, so the runs of the model's own tests and of
its hand runs never met it.

## Fix

The block runs write `model_cells.spice` (13422bb). `signoff sim
signoff/hoofold.toml model --corner slow` on the mended commit ran both samples through:
linearity yield 2% and 1.5%, SNDR 34.49 and 34.63 dB, SFDR 43.34 and 43.76 dB. The same
command on a copy with tests/faults/comparator_input_width.patch applied gives SNDR 33.31
and 33.12 dB, below the row's 34 dB. The whole `.ci/run` has not run on the mend.
