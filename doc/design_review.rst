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
       −400 mV, 2.07 mV is left at the strobe (0.80 mV from +400 mV), against 1.25 mV.
       The ring settles slowly behind the comparators' input capacitance
       (``doc/notes/comp-input-stage-bound.md``). Open, in signoff/pending as chain_settling.
   * - R3
     - At cold with one input at 0.60 V, a plain transmission gate had its NMOS off
       and its PMOS without overdrive, so Ron varied tenfold over the swing.
     - high
     - Bootstrapped NMOS gate on both sampling paths, common mode 0.85 V, HD3
       budget −48 dBc.
     - ``benches/blocks/track_hold_tau.sp`` at slow and cold, and
       ``track_hold_hd3.sp``. The largest track time constant over 0.65 to 1.05 V is 61.7 ps at slow and 60.0 ps at cold. HD3 is −79.7 dBc at tt and −77.1 dBc at slow. Met.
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
     - model_agreement row, not built yet (signoff/pending). See also case S3 below.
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
     - The bench search stops at 0 and 15, flags it and takes the sign from the
       fold. The sequencer cases and the logic fault wait for trim_seq.
   * - R8
     - At cold the step was 2.00 to 2.04 mV for a 2.6 mV typical step, so the range
       was 15.0 mV with no margin.
     - medium
     - Step 2.75 mV at tt, at least 2.1 mV at cold and at most 3.4 mV at slow.
     - trim_range row at every corner, on the extracted trim_preamp, and the
       trim_range_drawn row of ``signoff/trim_preamp.toml``. trim_range gives 17.55 mV at
       cold and 24.33 mV at slow, with steps of 2.00 and 2.81 to 3.33 mV
       (``python3 -m hoofold.bench trim_range``). The cell's own range on its extraction
       (``benches/trim_cell.sp``) is 24.2, 33.1, 19.2 and 22.8 mV at tt, slow, cold and
       fast. Met. The step at cold stays below 2.1 mV, in signoff/pending as trim_step.
   * - R9
     - At a true yield of exactly 99%, two samples of 200 draws both pass only 46% of
       the time.
     - medium
     - Design for 99.75%; INL against the least-squares line.
     - linearity_yield row, not built yet (signoff/pending).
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
     - The bench search reads FINE at that edge. trim_seq and ``make trim`` are not
       built yet (signoff/pending).
   * - S2
     - The serial trim output had no marked first bit, so a tester that counts back
       from TRIM_DONE one clock off reads every code shifted by a bit (code 8 read as 4).
     - medium
     - TRIM_SO idles low, sends a start bit of 1 and then the 40 bits, and TRIM_DONE
       rises on the clock after the last bit.
     - Not built yet: the rule stands in the trim_seq row of signoff/pending.
   * - S3
     - The agreement run fed the model the preamp crossings of the very sweep it is
       compared with, so a model error in preamp offsets, or a wrong slope for the
       comparator offset, would pass unseen.
     - medium
     - Model parameters come from block runs of the seed's own device draws, and
       comparator offsets are kept in both sets of transition levels.
     - Not built yet: the rule stands in the model_agreement row of signoff/pending.
