# Layout: trim_range_drawn judged on the schematic

## Seen

With preamp1, folder and bias listed as cells with `layout = ""` in
`signoff/trim_preamp.toml`, the trim_cell bench ran, but signoff failed the `trim_range_drawn`
row as "met on the schematic".

## Cause

A row is met only when every listed cell in its deck comes from a layout. preamp1, folder and
bias are not drawn, so the row could not count as extracted although trim_preamp was.

## Fix

Only trim_preamp is listed. The configuration brings the schematics of preamp1, folder and bias
in through `[spice] include`, from `build/netlist/`. The row then passes on the extracted cell
at all four corners.
