Transition error budget at slow
===============================

The linearity row of the specification is judged after trim at the slow corner (ss,
1.08 V, 85 °C, worst-case passives). A transition is the input at which one comparator
flips, and its error is the distance from −400 + 12.5\ *j* mV after the gain and offset
of the least-squares line are removed. Every term below is input-referred, at slow,
from the schematic (with the drawn trim_preamp where the bench uses it), and names the
run behind it. The hand calculation at the end shows whether DNL and INL within ±0.5 LSB
(6.25 mV) can reach the 99.75% of draws that the design targets.

Contributors
------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - term
     - sigma or bound
     - run
   * - comparator offset
     - 6.09 mV at the comparator
     - ``comparator_offset.sp`` at slow, seeds 1 to 20
   * - ring slope
     - 1.63 to 2.44 V/V
     - ``front_static.sp`` at slow, no mismatch
   * - comparator offset at the input
     - 2.5 to 3.7 mV
     - the two rows above, 3.0 mV for the typical slope of 2.0 V/V inside the range
   * - trim quantization
     - 0.81 to 0.96 mV (step/√12)
     - step 2.81 to 3.33 mV (``python3 -m hoofold.bench trim_range --corner slow``), with the residual between 0 and one step above the tap
   * - edge preamp share
     - 0.90 mV at transitions 1 and 63
     - E0 sigma 2.39 mV (``chain_offset.sp`` at tt, seeds 1 to 20) times 3/8, and 0.60 and 0.30 mV at transitions 2 and 62, 3 and 61
   * - comparator noise
     - 0.14 mV
     - 277 µV rms at the comparator (``comparator_noise.sp`` at tt, a .noise estimate) over 2.0 V/V
   * - ring resistor mismatch
     - about 0.1 mV
     - hand estimate from the kit's rsil mismatch (1.2% over the square root of the area in µm², 21 to 30 µm² a unit), not simulated
   * - static ring error
     - INL ±0.167 LSB, DNL +0.152 and −0.067 LSB
     - ``front_static.sp`` at slow, no mismatch, code 8, as a DC sweep on the earlier cut
       of the front; the transient sweep of this cut gives INL +0.159/−0.162 and DNL
       +0.149/−0.068 LSB
   * - settling at the strobe
     - 2.76 mV after a full-scale step
     - ``chain_step.sp`` at slow, a dynamic error that a static sweep does not see
   * - strobe kick on the ring
     - +0.315 and −0.312 LSB of crossing shift
     - ``ring_strobe_kick.sp`` at slow, no mismatch: the comparator input pairs pull the
       interpolated taps towards the folder taps while they decide
       (``doc/notes/chain-ramp-dynamic-cold.md``)

The trim removes each trimmed preamp's own offset, so preamp mismatch reaches the
transitions only through the residual between 0 and one step. Its mean of half a step is
common to every transition near a trimmed node and falls into the least-squares offset.
A transition between two folder nodes carries a weighted sum of their two residuals, so
its sigma lies between 0.68 and 0.96 mV.

Hand calculation
----------------

For INL we add the random terms of one transition in quadrature and take the worst static
INL as a fixed shift. For DNL the comparator offsets of two neighbouring transitions are
independent (they sit on different comparators), while the trim residuals of neighbours
are almost fully correlated and drop out. A transition fails with probability
2·Q(margin/σ), and a part fails when any of its 63 transitions or 62 codes does.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - case
     - σ(INL)
     - INL margin
     - σ(DNL)
     - DNL margin
     - yield bound
   * - this cut: 3.0 mV comparator at the input, static ring ±0.167 LSB
     - 3.2 mV (0.26 LSB)
     - 0.333 LSB (1.3 σ)
     - 4.3 mV (0.34 LSB)
     - 0.348 LSB (1.0 σ)
     - below 1%
   * - comparator at its 0.9 mV budget, static ring as now
     - 1.33 mV (0.107 LSB)
     - 0.333 LSB (3.1 σ)
     - 1.3 mV (0.10 LSB)
     - 0.348 LSB (3.4 σ)
     - about 85%
   * - comparator at 0.9 mV, static ring at its ±0.1 LSB budget
     - 1.33 mV (0.107 LSB)
     - 0.4 LSB (3.75 σ)
     - 1.3 mV (0.10 LSB)
     - 0.4 LSB (3.9 σ)
     - about 98.2%

The bound takes the worst static error at every transition, so it is pessimistic. At slow
the worst static errors sit at the folder nodes and in the two end segments
(``doc/notes/chain-ring-grading.md``), and the plan's Monte Carlo of these terms, which uses
each transition's own error, put the third case at 99.9%. That Monte Carlo was not rerun
here. The strobe kick found after this table was drawn up is not in it. It is systematic
and repeats on every ring segment, so it adds to the static ring error at each transition
and takes the margins of the second and third cases down by up to 0.3 LSB. Either way,
the first-cut comparator is far from any yield. Its offset
must come down by a factor of about three before the ring's static error matters, and
``doc/notes/comp-input-stage-bound.md`` shows that no input stage within the ring's
settling budget gets there. The comparator needs an offset correction of its own (a
per-comparator trim run by the sequencer, or an offset-storing preamplifier) before the
linearity row at slow can be met. The model checks this table once it is built.
