Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each
finding below was worked as a concrete failing case, and the plan was changed to
remove it. The table keeps, for each finding, the test or run that covers it and
what that run gave. Figures name their bench and corner. They come from schematic
simulation, with the drawn trim_preamp's extraction where a bench uses it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - A DAC unit of 4 µA against a 100 µA tail steered the chain fully 32 mV from
       each crossing, so the interpolated taps of a segment crossed at 4.6, 11 and
       22 mV instead of 12.5, 25 and 37.5 mV (INL −1.2 LSB).
     - high
     - Iu near 1% of the tail, chain linear over ±130 mV at codes 0, 8 and 15.
     - ``benches/blocks/chain_linearity.sp`` and ``front_static.sp``. Iu is 1.1% of the
       tail at tt, and the DAC adds no nonlinearity of its own: the chain deviates 14.0,
       14.0 and 14.3 mV from a straight line over ±130 mV at codes 0, 8 and 15 at tt. The
       folders compress their outputs away from each crossing, so the ring's crossings
       bunched towards the folder nodes. With the graded ring, front_static gives static
       INL of ±0.09 LSB at tt, ±0.167 at slow, ±0.153 at cold and up to 0.106 at fast.
       Open at slow, cold and fast, in signoff/pending as chain_linearity.
   * - R2
     - At slow, eight comparator inputs of about 30 fF on each folder output and
       100 µA pairs gave a ring time constant of 0.6 to 1 ns, and 6 to 18% of a large
       step was left at the strobe.
     - high
     - Folder pairs at 300 µA, hold phase of at least 2.3 ns, per-stage time
       constants, power budget 9.8 mW.
     - ``benches/blocks/chain_step.sp`` at slow, now on the drawn ring with a comparator
       input stage on every tap and the core's route loads. After a full-scale step from
       −400 mV, 2.76 mV is left at the strobe (1.73 mV from +400 mV) on this cut, against
       1.25 mV (2.07 and 0.80 mV on the earlier cut of the front).
       The ring settles slowly behind the comparators' input capacitance
       (``doc/notes/comp-input-stage-bound.md``). Open, in signoff/pending as chain_settling.
   * - R3
     - At cold with one input at 0.60 V, a plain transmission gate had its NMOS off
       and its PMOS without overdrive, so Ron varied tenfold over the swing.
     - high
     - Bootstrapped NMOS gate on both sampling paths, common mode 0.85 V, HD3
       budget −48 dBc.
     - ``benches/blocks/track_hold_tau.sp`` and ``track_hold_hd3.sp`` on the one-path
       track_hold, with the core's loads on the hold nodes (772 fF with the edge
       preamps). The largest track time constant over 0.65 to 1.05 V is 99.6 ps at cold,
       at the top of the range. HD3 at 120 MHz is −43.6 dBc at cold against −48 dBc (run
       with preamp1 on the edge taps),
       because the second switch and the cancelling caps load the hold node and the time
       constant now runs from 54 ps at the bottom of the range to 99.6 ps at the top
       (``doc/notes/hold-hd3-cold.md``). The time constant is met, HD3 is open, in
       signoff/pending as hold_hd3.
   * - R4
     - At cold, with P0 and E0 gates near 0.6 V, the NMOS tail of preamp1 had at
       most 50 mV.
     - medium
     - Common mode 0.85 V, and each preamp1 tail within 20% of nominal with both
       gates at 0.625 V at cold.
     - ``benches/blocks/preamp1_tail.sp`` at cold. The tail runs at 0.91 of nominal at cold (50.6 of 55.6 µA). Met.
   * - R5
     - The agreement bench let the model draw its own offsets while the transistors
       used the seed's draws (0.4 LSB apart).
     - high
     - The model takes the seed's own figures, and the tap crossings come from the
       folder transfer curve.
     - model_agreement row: ``python3 -m hoofold.agreement`` feeds the model the
       comparator offsets and preamp crossing shifts of block runs at the seed's own draws,
       copied device by device from the whole converter's deck with ``show``. On seed 1 at
       tt the largest difference is 0.96 LSB against 0.15, after three recorded attempts
       (``doc/notes/agreement-attempts.md``). Open, in signoff/pending.
   * - R6
     - A search that stopped on either side of the tap left a two-sided residual
       (sigma s/√3) and raised INL from 1.6 to 2.1 mV.
     - medium-high
     - The search keeps the lowest code that puts the crossing at or above the tap.
     - The search in ``hoofold/bench.py`` does this; residual row. In the residual bench at tt with no mismatch, the search stops on the lowest code at or above the tap in calibration mode, but the sampled crossings then lie up to 8.6 mV away, because the calibration switches stay closed while the input is sampled. Over the 20 seeds of the CI run the worst error is 11.8 mV. The trim_residual row is missed and listed in signoff/pending.
   * - R7
     - An offset beyond 7.5 steps made a wrapping 4-bit counter never flip and never
       finish, and the flip direction inverts for P4 to P7.
     - medium
     - Stop at code 0 or 15 with a saturation flag, sign set by the fold.
     - ``rtl/trim_seq.sv`` stops at 0 and 15 with a flag and takes the sign from the fold.
       sequencer_bench has cases at both ends and both folds (failures 0), and the planted
       fault counter_wraps, a counter that wraps, gives 77 failures there.
   * - R8
     - At cold the step was 2.00 to 2.04 mV for a 2.6 mV typical step, so the range
       was 15.0 mV with no margin.
     - medium
     - Step 2.75 mV at tt, at least 2.1 mV at cold and at most 3.4 mV at slow.
     - trim_range row at every corner, on the extracted trim_preamp, and the
       trim_range_drawn row of ``signoff/trim_preamp.toml``. trim_range gives 21.19,
       28.81, 18.12 and 20.39 mV at tt, slow, cold and fast, with steps of 2.54 to 2.83,
       3.40 to 3.79, 2.06 to 2.17 and 2.48 to 2.72 mV (``python3 -m hoofold.bench
       trim_range`` with the transient static sweeps). The cell's own range on its
       extraction (``benches/trim_cell.sp``) is 24.2, 33.1, 19.2 and 22.8 mV. Met. The
       step stays below 2.1 mV at cold and above 3.4 mV at slow, in signoff/pending as
       trim_step.
   * - R9
     - At a true yield of exactly 99%, two samples of 200 draws both pass only 46% of
       the time.
     - medium
     - Design for 99.75%; INL against the least-squares line.
     - linearity_yield row of the model (``python3 -m hoofold.model``), INL against the
       least-squares line: 2% and 1.5% at slow for seeds 1 and 2 (``signoff sim`` of the
       model bench), against 99%, because of the comparator's offset (signoff/pending).
   * - R10
     - 400 cycles at 6 to 8 s each exceeded signoff's 30-minute default.
     - medium
     - The search runs on the short netlist, the ramp has about 4.5 samples per LSB
       and sets ``minutes``, and runs as two halves side by side.
     - codes rows. The ramp bench runs the search on the short netlist and then 306
       samples of the whole core in four ngspice runs side by side, with ``minutes = 60``.
       With the integration of ``doc/cost.rst`` one whole ramp at cold took 16.5 minutes
       and 2,500 s of CPU on the schematic trim_preamp, and 23.6 minutes and 4,190 s on its
       extraction, on a machine shared with other runs. The first landing's ramp took 36
       minutes at cold in CI. L6 below gives the whole signoff run.
   * - R11
     - With tap pair k for Pk, P0 sat on −450 mV and never flipped within its range.
     - medium
     - Pk sits on tap pair k + 1.
     - residual row, whose search reads every P\ *k* on tap pair k + 1. In the residual
       bench at tt, seed 3, every P\ *k* flipped within its range (codes 10 9 8 6 9 6 7 10,
       none saturated), and the same held for the whole ramp at cold (codes 9 7 7 8 8 8 8 8).
   * - R12
     - Shared folder loads carrying three pairs put the ring common mode near 0.55 V
       at slow and cold.
     - medium
     - Ring common mode at least 0.70 V at slow and cold.
     - ``benches/blocks/folder_cm.sp`` at slow and cold. The ring common mode is 0.728 V
       at both, with the folders' PMOS sources at 300 µA a side
       (``doc/notes/chain-folder-cm.md``). Met.
   * - R13
     - Untrimmed E0 and E1 put 3/8 of their offset on transitions 1 and 63, which
       the budget left out, and yield fell to 99.0%.
     - medium
     - E0 and E1 sized for 2 mV untrimmed sigma, and carried in the model.
     - ``benches/blocks/chain_offset.sp`` at tt, seeds 1 to 20. E0 and E1 now use
       preamp1_edge, four copies of preamp1 at four times the current. E0's untrimmed sigma
       is 2.39 mV against 4.43 mV with preamp1, and 2 mV is not yet reached
       (``doc/notes/chain-edge-preamp.md``). Open, in signoff/pending as edge_preamp_sizing.

Second review
-------------

Three more cases were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - S1
     - The transistor rows run a search written in their benches, and the sequencer
       is only checked around the model. If its RTL reads FINE one cycle early, code
       9 acts on the decision for code 8 and the error reaches two steps (5.5 mV).
     - high
     - FINE is read on the CLK rising edge two cycles after a code is applied, and
       ``make trim`` runs trim_seq through d_cosim against the transistor chain.
     - trim_seq registers FINE on the falling edge 6 ns after its sample and judges a code
       on the sample after its settling sample, three clocks a code
       (``doc/notes/sequencer-code-timing.md``). sequencer_bench gives a sample less than a
       period after a change the wrong decision, and the earlier RTL that judged the
       settling sample fails it with 1,074 failures. ``make trim CORNER=tt SEED=3`` runs
       trim_seq in d_cosim against the transistor chain (65 minutes on a loaded machine,
       commit 0c43d7f): a clean frame with codes 5 6 4 8 7 8 11 8, no flag, and every
       trimmed crossing 0.20 to 1.92 mV from its tap at the input, the codes that the search
       of the residual bench gives for that seed.
   * - S2
     - The serial trim output had no marked first bit, so a tester that counts back
       from TRIM_DONE one clock off reads every code shifted by a bit (code 8 read as 4).
     - medium
     - TRIM_SO idles low, sends a start bit of 1 and then the 40 bits, and TRIM_DONE
       rises on the clock after the last bit.
     - trim_seq sends the start bit, the 32 code bits and the 8 flags, idles low and
       raises TRIM_DONE on the clock after the last bit. sequencer_bench checks the frame
       and its timing, and ``make trim`` decodes it from the transistor run and fails on a
       frame it cannot decode.
   * - S3
     - The agreement run fed the model the preamp crossings of the very sweep it is
       compared with, so a model error in preamp offsets, or a wrong slope for the
       comparator offset, would pass unseen.
     - medium
     - Model parameters come from block runs of the seed's own device draws, and
       comparator offsets are kept in both sets of transition levels.
     - The agreement bench never uses its transistor sweep on the model side. The
       comparator offsets enter the model's levels, and the transistors have them by
       construction. The row is still missed (0.96 LSB on seed 1, R5 above).

Review of the first landing
---------------------------

The first landing was reviewed from its netlists, its pending list and waveforms of the
whole converter (L), and the revised plan was then read by a reader who had no part in
it (V). Each finding below names the run that covers it in this cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - L1
     - The trim set each crossing with a separate calibration path held closed, while
       the converter samples through the external switch. The trimmed crossings sat
       11.8 mV from their taps at worst over 20 seeds.
     - high
     - One sampling path: an identical bootstrapped switch on the same hold nodes,
       gated by TRK through the same cells, behind bootstrapped tap selects.
     - residual row over 20 seeds at tt, and ``benches/blocks/track_hold_cal.sp``.
       The first cut gave 10.2 mV for seed 3. Once the search judged codes as trim_seq
       does, the CI run on 26fe5b0 gave 4.31 mV on seed 16. The cause was the length
       mismatch of the single 24 um hold switches, which each path left on its own sample,
       together with a gain error of the trim path
       (``doc/notes/hold-switch-length-mismatch.md``). With the switches drawn as eight
       fingers and the calibration cross caps at 6.8 fF, ``signoff sim signoff/hoofold.toml
       residual --corner tt`` on 3d78a48 gave 2.27 to 3.98 mV over seeds 1 to 20, all new
       draws, and the bench's near window now ends at the limit
       (``doc/notes/residual-bisection-window.md``). ``benches/model/hold_trim.sp`` gives
       a trim-mode sample within 0.07 mV of the normal one at tt, but −3.14 and +3.47 mV at P0
       and P7 at slow (limit 0.5 mV). Open, in signoff/pending as hold_trim_mode.
   * - L2
     - The hold nodes stepped 75 mV in common mode at every sampling edge, which each
       preamp1 pair saw as a differential input.
     - high
     - Common-mode step at most 25 mV and held difference within 1% of the input.
     - ``benches/blocks/track_hold_pedestal.sp``: the worst common-mode step over the
       input range is 2.33 mV at tt and 1.47 mV at slow and cold. Met.
   * - L3
     - Comparator offset sigma 4.95 mV over a ring slope of 2.4 to 3.5 V/V left 1.4 to
       2 mV at the input on the 28 untrimmed comparators.
     - high
     - Comparator sigma over ring slope at most 0.9 mV at slow.
     - ``benches/blocks/comparator_offset.sp`` at slow, seeds 1 to 20: 6.09 mV, over
       1.63 to 2.44 V/V (front_static at slow), so 2.5 to 3.7 mV at the input. A
       larger StrongARM pair reached 2.84 mV but doubled the ring's time constant, and
       no input stage within the ring's settling budget reaches the target
       (``doc/notes/comp-offset-ring-load.md``, ``comp-input-stage-bound.md``). The
       first-cut comparator stays. Open, in signoff/pending as comparator_offset, with
       the hand yield bound in ``doc/error_budget.rst``.
   * - L4
     - Static ring INL of ±0.19 LSB at tt and ±0.31 LSB at cold, DNL down to −0.23 LSB.
     - high
     - Static INL and DNL within ±0.1 LSB at every corner, closed with L3.
     - ``benches/blocks/front_static.sp`` (``make static``) on the graded ring. INL
       +0.095/−0.090 at tt, ±0.167 at slow, ±0.153 at cold and +0.085/−0.104 at fast
       from its DC sweep on the earlier cut of the front. On this cut, as a transient
       sweep, +0.095/−0.089, +0.159/−0.162, +0.148/−0.149 and +0.085/−0.104.
       DNL +0.091/−0.075, +0.152/−0.067, +0.155/−0.141 and +0.107/−0.083. Met at tt
       only. The folders compress away from their crossings and the compression changes
       with the corner, so one grading cannot fit every corner
       (``doc/notes/chain-ring-grading.md``). The ramps of this cut give 3 hits at every
       corner, so codes_corners is met (``doc/notes/codes-corners-attempts.md``), but the
       comparators' kick on the ring at the strobe narrows the codes next to each folder
       tap to 0.651 LSB at cold in the ramp, below the 0.667 LSB that three samples need
       (``doc/notes/chain-ramp-dynamic-cold.md``, ring_kickback in signoff/pending).
   * - L5
     - The residual bench reported the crossing at the hold nodes.
     - medium
     - The bisection gives the crossing at the converter's input.
     - ``hoofold/bench.py`` residual: ``max_error_mv`` is the input-referred error of the
       trimmed crossing against its tap pair, and ``max_held_error_mv`` is printed beside it.
   * - L6
     - The whole signoff run took 76 of CI's 120 minutes with half the specification built.
     - medium
     - Every transient bench states its integration, and the whole run stays within 60
       minutes on 8 cores.
     - ``doc/cost.rst``. Gear with reltol 2e-3 and a 200 ps step limit gave, for the
       whole ramp at cold, the first landing's fewest hits (2), worst DNL (−0.536 against
       −0.54 LSB) and trim codes, and for residual seed 3 at tt 10.19 mV at the input and
       8.54 mV held against 10.4 and 8.66 mV. The extracted trim_preamp adds about 27% to a
       cycle of the whole core. The whole run still takes over 60 minutes after three
       attempts (``doc/notes/signoff-time-attempts.md``, signoff/pending, signoff_time): a
       looser truncation test moved the trim codes, and a trim_preamp tail of fewer devices
       changed every mismatch draw and exposed a weak calibration path (trim_path_draws).
   * - L7
     - Rows R10 to R12 of this table carried a pasted paragraph in place of their runs.
     - low
     - Rewrite them.
     - Rewritten above with their own runs.
   * - L8
     - ``make demo`` printed nothing for eight minutes and compared its codes with an
       ideal that ignored the sampling delay.
     - low
     - Print each step with its run time, and take the ideal at the measured instant.
     - ``make demo`` prints each step as it starts and as it ends with its run time (at
       tt the search took 350 s and gave codes 9 7 8 8 8 8 8 8), measures the sampling
       delay from CLK's rise to TRK's fall in its own run (0.149 ns at tt), and compares
       the codes with the ideal taken at that instant. Its last run was stopped during
       the conversion, so no code table is quoted here.
   * - L9
     - A near-Nyquist sine on the transistors at tt gave 34.3 dB of SNDR against 36.7 to
       38.5 dB for an ideal quantizer on the same samples.
     - high
     - The chain settles to 0.1 LSB at the strobe, and the model carries the residue.
     - The power bench now converts one coherent record of 64 samples at 121 MHz from its
       two windows and prints its SNDR: 37.37 dB and SFDR 46.67 dB at tt, no mismatch, all
       codes at 8 (run on ce73a1a). The model on the same record gave 37.09 dB
       (``python3 -m hoofold.model power`` with the tt parameters, doc/model.rst), 0.28 dB
       apart. With the hold switches as eight fingers, the CI run on 166a3f2 gives 34.89 dB
       and 41.93 dB on the transistors. The model with tt parameters from a run on ce24813
       gives 36.18 dB, 1.29 dB apart against the 1 dB aimed at. This is open in
       signoff/pending as model_record_tt. At slow the model gives 34.37 and 34.60 dB
       (median of 100 draws, seeds 1 and 2, CI run on 166a3f2), so the sndr row is met with
       0.37 dB of room. chain_step at slow still leaves 2.76 mV (R2 above).
   * - V1
     - Mismatch draws follow a netlist's device order, so a block deck or the chain gives
       a device other draws than the whole core for the same seed.
     - high
     - Every mismatch figure comes from the deck it is applied to or compared with.
     - The residual bench runs trim_seq's search (written in the deck's control language
       with the RTL's timing) and its bisection in one deck, and ``make trim`` does the same
       with trim_seq itself in d_cosim. The agreement bench copies every device's drawn delvto, factuo, w and l (and each
       resistor's nsmm_rsh, nsmm_w and nsmm_l) from a deck of the whole converter into its
       block decks, and checks in each bisection run that four devices show the same draw
       as that deck.
   * - V2
     - A Monte Carlo of the plan's terms gave 27% yield with the measured comparator.
     - high
     - Comparator sigma over ring slope at most 0.9 mV at slow, with its input
       capacitance in the ring's time constant.
     - ``doc/error_budget.rst`` and L3. The hand bound is below 1% for this cut.
   * - V3
     - The plan's own counts gave about 32,700 s of CPU for CI, and the agreement run
       located a transition only to ±0.11 LSB.
     - high
     - About 20,000 s of CPU for the whole run; the agreement bench prints its resolution.
     - ``doc/cost.rst`` and L6 for the CPU. The agreement bench bisects every transition in
       a window of ±0.45 LSB around a first guess from its block runs with five halvings
       (0.028 LSB), falls back to ±1.5 LSB and seven halvings where the guess misses, and
       prints its resolution. Seed 1 at tt took 3,960 s of CPU.
   * - V4
     - FINE is out 3.9 ns after its sampling edge at slow, 0.1 ns before the next rising
       edge.
     - medium
     - The sequencer registers FINE on the falling edge 6 ns after its sampling edge.
     - trim_seq registers FINE on the falling edge. The stock flow run of
       ``python3 -m hoofold.sequencer flow`` gives 0.231 ns of slack at slow and 0.069 ns at
       fast with a 5% derate, both hold, and 0.594 ns of setup slack at slow
       (``doc/sequencer.rst``).
   * - V5
     - A 3% sampling gain error would spend 10.5 mV of the trim range at P0 and P7.
     - medium
     - Held difference within 1% of the input.
     - ``benches/blocks/track_hold_pedestal.sp``: the gain error is 0.061% at tt,
       −0.292% at slow and −0.174% at cold. Met. No preamp saturated in the residual run
       at tt, seed 1, on this track_hold.
   * - T1
     - Each preamp's first code was judged 6 ns after its tap pair changed, up to 20 mV from
       settled at cold.
     - high
     - Two more clocks for a new tap pair.
     - trim_settle row at every corner.
