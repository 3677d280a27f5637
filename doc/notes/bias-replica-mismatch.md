# Bias: replica mismatch tripled the spread of Iu

A failure met while building the replica reference of `bias-step-tracking.md`, which is
not in the landed bias cell.

## Seen

With 86 mV of drive and a difference diode of 3 units, Iu at tt spread by 4.2% (one sigma,
20 mismatch seeds of the bias cell alone, 1.11 to 1.31 µA). The fixed copy of IBIAS that it
replaced spread by 1.4% (1.21 to 1.28 µA). The error is the same for all eight trimmed
preamps of a part, so a part with a high Iu has a larger step, and a larger trim residual,
at every preamp.

## Cause

The replica pair's offset adds directly to the drive. Two 2 µm / 0.9 µm fingers a side give
about 2.9 mV across the pair with the kit's 3.9 mV·µm, which was 3.4% of 86 mV. The drive
current (2 units against the 10-unit IBIAS diode) and the PMOS mirrors, whose errors act on a
difference of currents, added the rest.

## Fix

The drive went up to 129 mV, which puts the pair's share at 2.3%. The current difference is
then about 4% short of gm·V0, but the step's ratio between corners did not change (slow to tt 1.20
at 86 mV, 1.20 at 129 mV in trim_cell). The drive current doubled to 4 units, and the PMOS
mirrors grew to 6 + 6 and 9 + 2 units of 8 µm / 1 µm. The spread of Iu fell to 3.1% (20
seeds, 1.13 to 1.28 µA). A replica of twice the size would bring it near 2%, for about
115 µA more.
