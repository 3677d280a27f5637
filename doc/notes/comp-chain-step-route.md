# chain_step lost the trim_preamp route load in the merge

## Seen

After the merge of the chain branch, chain_step at slow left 1.35 mV at the strobe after the
step from −400 mV and 0.24 mV from +400 mV, against 2.02 and 0.78 mV in
chain-step-real-ring.md, with the same ring and comparator loads.

## Cause

The 20 fF route load from each trim_preamp to its folder left the trim_preamp cell when the
cell was drawn, and hoofold_core now carries it as wire loads. chain_step instantiates
trim_preamp by hand and did not get the loads, so the folder inputs were 20 fF a side
lighter than in the converter. It also still used preamp1 for E0 and E1, where
hoofold_core now has preamp1_edge.

## Fix

chain_step carries the same 20 fF a side on every trim_preamp output and uses
preamp1_edge for E0 and E1. At slow it now leaves 2.07 mV from −400 mV and 0.80 mV from
+400 mV (49 s), in line with the figures before the merge.
