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

| figure | limit | tt | slow | cold | bench |
|---|---|---|---|---|---|
| cm_step_mv | 25 | 2.33 | 1.47 | 1.47 | track_hold_pedestal.sp |
| gain_error_pct | 1 | 0.061 | −0.292 | −0.174 | track_hold_pedestal.sp |
| tau_max_ps | 100 | not run | not run | 99.1 | track_hold_tau.sp |
| residual_max_mv (100 mV step) | | not run | not run | 6.39 | track_hold_tau.sp |
| hold_node_ff | | not run | not run | 585 | track_hold_tau.sp |
| hd3_dbc | −48 | not run | not run | −43.6 | track_hold_hd3.sp |
| power_uw (hold, clock_gen, bias) | about 1500 at tt | not run | not run | 590 | track_hold_hd3.sp |
| tap_settle_mv | 1.25 | 6.45 | 7.98 | not run | track_hold_cal.sp |
| trim_vs_normal_mv | 0.5 | 0.71 | 2.21 | not run | track_hold_cal.sp |

The runs are ped6-tt, ped-slow, ped-cold, tau-cold, hd3-cold2, cal-tt and
cal-slow2 in build/runs of the worktree. ped6-tt, ped-slow and cal-tt started with
the clock low, the later runs with the clock high. ped6-tt, ped-slow, tau-cold and
cal-tt ran on the cell before the select start fix (hold-select-start.md). Normal
mode does not depend on the select bootstraps, which are all open while CAL_EN is
low, so their figures hold for the final cell. For cal-tt the earlier select
differs only in its start devices, which worked at tt. The operating point of `track_hold_hd3.sp`
did not converge at cold with KLU (a singular matrix at an internal node of the
clock_gen nand2), so that bench runs with the default solver.

## Open points

HD3 at 120 MHz is −43.6 dBc at cold against −48 dBc, with HD2 at −48.8 dBc and a
held amplitude of 389 mV for 400 mV. The track time constant there runs from 55 ps
at the bottom of the range to 99 ps at the top, and that spread at 120 MHz sets the
distortion. A wider main switch, or more help from the PMOS at the top of the range,
would flatten it at the cost of charge on the hold node. The 100 mV step also leaves
6.4 mV at the sampling edge at cold (residual_max_mv).

The hold nodes end the track phase in trim mode up to 6.4 mV below their taps at
tt, against 1.25 mV. The two nodes of a pair differ by at most 0.7 mV, because the
error comes from the bootstrap supply refill pulling both taps of the pair
(hold-boot-refill.md). The held difference in trim mode is larger than in normal
mode by 0.14 mV at P0 up to 0.71 mV at P7 at tt, against 0.5 mV, and it keeps the
sign of the tap pair. Part of it comes from the supply bus of the higher tap
sagging further (5.5 mV more at P7), which leaves that side's switch less gate
drive, but the cause has not been isolated. A slightly smaller cross cap in the
calibration copy would cancel the gain-like part at one corner. We have not tried
that, because the sag differs between corners. At slow the trim-mode held difference
exceeds the tap pair by up to 1.27 mV (P7), while the normal-mode one falls short of
the input by up to 0.94 mV, so the two differ by up to 2.21 mV at P7 (run
cal-slow2).

The static select bootstraps hold their gates for as long as a code stays, with
nothing to replace what leaks away. The benches keep each code for 20 ns, and a
search keeps a code for a few cycles, so the droop has not been measured.
