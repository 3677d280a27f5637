# trim_seq flow: report_worst_slack takes no corner

## Seen

The hook that writes each corner's worst slack into the final report stopped the flow's
last step with STA-0562 (`report_worst_slack -corner is not a known keyword or flag`).

## Cause

The OpenSTA inside this OpenROAD counts corners as scenes. Its `report_worst_slack`
reports over every corner and takes only -min, -max and -digits.

## Fix

`flow/trim_seq/corner_slack.tcl` calls `worst_slack -max -corner NAME` and
`worst_slack -min -corner NAME`, which still accept a corner, and formats the numbers
itself.
