# Tail mirrors drawn as single wide fingers

## Seen

The first chain bench ran every folder at 1.44 mA instead of 0.92 mA, and the folder outputs sat near 0.33 V. Each folder tail carried about 480 µA where 300 µA was meant, and the PMOS sources that should lift the outputs delivered 7 µA.

## Cause

The tails were single fingers (W = 120 µm, ng = 1) mirrored from a 20 µm diode. In the kit model a 120 µm single finger carries 630 µA against 370 µA for the same width in eight fingers, so the width ratio did not set the current ratio. At L = 1 µm the output conductance added another 36% between the diode's 0.31 V and a drain at 1.2 V.

## Fix

Every NMOS current source is now a copy of one unit, 4 µm / 2 µm at 5 µA, scaled with m. The IBIAS diode is 10 units, a preamp1 tail 11, a trim_preamp tail 23 and a folder tail 58. The PMOS sources in the folder are likewise copies of their 3 µm / 0.3 µm diode. The longer L still leaves about 4% per 100 mV of drain voltage, so the unit counts were set from currents measured in the chain at tt rather than from the ratio alone.
