# track_hold: one sampling path for both modes

Each hold node now has two identical bootstrapped switches. The external switch
samples INP or INN, and the calibration switch samples the selected tap. Both are
gated by TRK through the same cells (a nand2_2 with CAL_EN or its complement, then
buf_8, the late and settle inverters and the bottom-plate nor2), so in trim mode
the tap is sampled on the same phase, with the same device sizes and pedestal
cancellation, as INP and INN are in normal mode. The switch of the idle
path is held open and loads the hold node in both modes alike. The trim therefore
sets each preamp crossing against a sample of its tap taken the way the converter
samples the input, and no longer against a static tap.

## Sampling switch

| device | size | purpose |
|---|---|---|
| MS | 24 um NMOS, boosted gate | main switch |
| MP | 16 um PMOS | top of the input range |
| MD | 1 um PMOS dummy, after the edge | small part of the PMOS charge |
| CB | 18 um square cap_cmim | bootstrap cap |
| CQ | 29 fF cap_cmim from the settle clock | cancels the common-mode step |
| CX | 6 fF cap_cmim from the other side's boosted gate | cancels the overlap charge that follows the input |
| CH | 61 fF cap_cmim | hold cap |

The bootstrap itself is the one of the first cut (see front-blocks.md). The
pedestal is cancelled in two parts. The kick caps CQ return a fixed charge, and the
cross caps CX return a charge that follows the other input, which cancels the
compression that the overlap charge of both switches leaves (hold-gain-overlap.md).

## Tap select

The select NMOS of every tap and side has a static bootstrap of its own. While the
tap is deselected its cap charges to VDDD, and when the tap is picked the cap lifts
the select gate to about the tap plus VDD, where it stays for as long as the code
does. A plain transmission gate was 17 kohm at 0.675 V at cold
(hold-select-gate.md). The decoder includes CAL_EN, so each selection starts from
a charged cap (hold-select-power-up.md).

The calibration bootstrap takes its charge from a bus of its own (`boot_p`,
`boot_n`) with a 4 pF reservoir, fed from the same tap through a second select
NMOS on the same boosted gate. The signal bus (`cal_p`, `cal_n`) then carries only
the channel charge of the switch and the recharge of the hold node. The refill of
the reservoir still pulls the tap during the track phase (hold-boot-refill.md).

## Results

Schematic netlist, no mismatch. Each bench carries the core's loads on the hold
nodes (11 preamp1, 60 fF of wire per node), the ladder from REFT and REFB sources,
clock_gen, and a 50 ohm source per input. The figures are the worst over the input
range (0.65 to 1.05 V on each input, or the eight tap pairs).

RESULTS_TABLE
