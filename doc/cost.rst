Simulation cost
===============

Every converter bench runs the transistor netlists in ngspice 45 with the kit's PSP and
r3_cmc models, one thread a run, each run in its own folder. The drawn trim_preamp is
simulated from its extraction (capacitance only), and every other cell from its
schematic. The cost of a transient bench is its count of clock cycles times the CPU time
of one cycle, and the cost of a DC bench is its count of separate sweeps.

Integration
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - bench
     - integration
     - set in
   * - ramp, residual, power, the trim search
     - Gear, ``reltol=2e-3``, ``tran 5p … 0 200p``, KLU, ``rshunt=1e9``
     - ``INTEGRATION`` and ``tran()`` in ``hoofold/bench.py``
   * - static crossings of residual and trim_range
     - the same, with ``tran 5p … 0 4n``: the clock stops in track and the input sweeps
       down to −410 mV, back, up to +410 mV and back at 2 mV a nanosecond
     - ``SWEEP_RATE``, ``SWEEP_MAX_STEP`` and ``sweep_control`` in ``hoofold/bench.py``
   * - agreement, bisection of the whole core
     - the converter's settings above; one sample a halving, read 3.5 ns after its edge
     - ``hoofold/agreement.py`` (``bisection_control``)
   * - agreement, comparators alone at the seed's draws
     - Gear, ``reltol=2e-3``, ``tran 5p 11.5n 0 20p`` for each of ten halvings
     - ``comparator_offsets`` in ``hoofold/agreement.py``
   * - agreement, front crossings
     - the static sweeps' settings, ±470 mV
     - ``front_crossings`` in ``hoofold/agreement.py``
   * - model block runs
     - each deck's own, Gear with ``reltol=1e-4`` or ``1e-5`` (``doc/model.rst``); ``hold_trim.sp``
       takes the converter's settings (16 cycles of the front, 40 s of CPU at slow)
     - ``benches/model/*.sp``
   * - trim_settle
     - the converter's settings; 68 cycles of the short netlist, 3.9 to 4.3 minutes of CPU a
       corner by hand (tt, slow, cold and fast side by side with three other runs) and 5.9 to
       6.6 minutes of wall time a corner in the CI run on c2ce494
     - ``trim_settle_control`` in ``hoofold/bench.py``
   * - trim_sample (by hand)
     - the converter's settings; 92 cycles of the short netlist, 4.0 minutes of CPU at tt
       with nothing else running (run on 68c5e67)
     - ``trim_sample_control`` in ``hoofold/bench.py``
   * - trim_seq in d_cosim (make trim, residual_sequencer)
     - the converter's settings; bridges and the model with 10 ps delays
     - ``spice/hoofold.spice``
   * - trim_cell (``signoff/trim_preamp.toml``)
     - Gear, ``reltol=1e-4``, ``tran 5p 14n 0 20p``, two settling runs
     - ``benches/trim_cell.sp``
   * - track_hold benches
     - Gear, ``reltol=1e-5``, ``vntol=1u``, step limit 5 to 10 ps; hd3 and tau without KLU
     - each deck's first lines
   * - other block benches
     - Gear, ``reltol=1e-4``, each deck's own ``tran``
     - each deck

The converter settings were checked against the first landing's (Gear, default reltol,
40 ps step limit) on one whole bench of each kind before they were used everywhere. The
whole ramp at cold gave the same fewest hits (2), worst DNL (−0.536 against −0.54 LSB)
and trim codes, and residual seed 3 at tt gave 10.19 mV at the input and 8.54 mV held,
against 10.4 and 8.66 mV. Both runs used the first cut's cells. The trapezoidal rule is
not used, because it moved the worst DNL of the cold ramp and stopped at slow with a
timestep too small at REFT. The trim_range sweeps moved by 0.002 mV at cold when their
step went from 1 to 2 mV at the input. Twice the default truncation tolerance
(``trtol=14``) took a fifth off a probe of the core but nothing off a residual seed, and
it moved the trim search by one or two codes, so it is not used either
(``doc/notes/signoff-time-attempts.md``).

Cost of one cycle
-----------------

Each figure is the CPU time of 12 clock cycles after the operating point, at tt, on this
8-core machine while four to six other ngspice runs shared it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - netlist
     - CPU a cycle
     - points a cycle
     - note
   * - hoofold_core, extracted trim_preamp
     - 10.8 s
     - 95
     - 140 s for the run
   * - hoofold_core, schematic trim_preamp
     - 8.5 s
     - 95
     - 110 s for the run
   * - hoofold_chain (short netlist), extracted trim_preamp
     - 6.4 s
     - 97
     - 83 s for the run

The extraction draws every tail, DAC unit and dummy of a trim_preamp as a device of its
own (64 MOS against 25 in the schematic), so the ten cells add about 27% to a cycle of
the whole core. The first landing measured 9.7 s a cycle of the whole core at 147 points
with its settings.

Cost of the converter benches
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - bench
     - what it simulates
     - measured (shared machine)
   * - ramp
     - the search on the short netlist (three clocks a judged code and two more for each
       tap pair, about 66 to 76 cycles), then 306 samples of the whole
       core in four runs side by side, each with three cycles of warm-up
     - 3,512 s of CPU and 30.3 minutes at tt, with a machine load of 7 to 13
   * - residual
     - the static sweep at code 8 (about 210 points) in a deck of its own, then about 66
       to 76 cycles of search and 32 cycles of bisection on the short netlist, 8 more cycles
       for each crossing outside the first window
     - 645 to 889 s of CPU a seed at tt (seeds 7, 10, 11, 13, 14, 16, 18, 19 and 20,
       machine load 7 to 13)
   * - trim_range
     - four static sweeps of about 210 points on the short netlist, one deck each, side
       by side
     - 99 s of CPU and 28 s at tt in four decks, on the cells with the trim_preamp tail on
       VBT that were later reverted; 79 to 98 s at tt, cold and fast in one deck on the
       landed cells
   * - power
     - two runs of 45 cycles of the whole core side by side, each averaging the supplies
       over 32 cycles after 12 of settling and converting those 32 samples
     - 1,156 s of CPU and 9.9 minutes for two runs of 40 cycles (20 settling) at tt on
       the cells with the tail on VBT, machine load 3 to 4, before the settling went to
       12 cycles
   * - agreement
     - a deck that only loads the whole core and shows every device's draw, the 32
       comparators alone and a front sweep at the seed's draws side by side with the model's
       front_curves run, whose curves give the nominal crossings, then 63 transitions of five halvings on the whole core
       in four parts side by side (about 85 cycles each), and a part of seven halvings for
       any transition outside its first window
     - 3,796 s of CPU and 20.3 minutes at tt, seed 1 (run build/bench/agreement-tt-s1b on
       7caea30, two transitions in the wide part, machine load 4 to 6)
   * - model
     - eight block decks, at most three side by side, then the Python model
     - 938 and 966 s of CPU at slow, seeds 1 and 2 (``doc/model.rst``)
   * - sequencer_bench, sequencer_reset, sequencer_flow
     - Verilator and Icarus runs of trim_seq, and the stock flow on two threads
     - under a minute for the two logic benches; about 4 minutes of wall time for the flow
       (``doc/sequencer.rst``)
   * - trim_cell
     - DC sweeps and two 14 ns runs of one trim_preamp with its neighbours
     - about 1 minute of CPU for the whole ``signoff run signoff/trim_preamp.toml``

The block benches' CPU times are printed by ``make review``, ``make static`` and
``make crossings`` in each result file (``cpu_s``). The longest are track_hold_tau
(about 8 minutes), track_hold_cal (18 to 22 minutes) and track_hold_hd3 (about 9.5
minutes). front_static takes about 60 s (two 402 ns sweeps) and the others under 80 s.

The whole run
-------------

``.ci/run`` ran whole six times, each in a fresh clone with an empty HOME on an 8-core
machine. signoff hands the runs of ``signoff/hoofold.toml`` to eight workers in the order
of the rows: the four ramps, the 20 residual seeds, the four trim ranges, the power run,
the model and agreement runs, the sequencer benches and the four trim_settle runs.

.. list-table::
   :header-rows: 1
   :widths: 14 40 12 12 11 11

   * - commit
     - cells and scheduling
     - whole run
     - user CPU
     - spec check
     - fault check
   * - aa6dc40
     - landed cells, power in one 60-cycle run; two other ngspice runs shared the
       machine for the first 15 minutes
     - 84 min 55 s
     - 36,904 s
     - 4,927 s
     - 99 s
   * - 71e78a9
     - trim_preamp tail on VBT (reverted), power in two windows, one deck a sweep code,
       the drawn cell's sign-off alongside; failed, residual seed 2 stopped at 6 minutes
     - 65 min 19 s
     - 28,995 s
     - 3,826 s
     - 49 s
   * - baef20c
     - landed cells with the scheduling of 71e78a9
     - 75 min 29 s
     - 33,389 s
     - 4,427 s
     - 70 s
   * - 26fe5b0
     - with the model, agreement and sequencer benches, the power record of 64 samples and
       the search at three clocks a code; failed (trim_residual on seed 16, and the model
       bench stopped at its first block run, ``doc/notes/model-cells-file-clash.md``)
     - 105 min 1 s
     - 41,924 s
     - 6,156 s
     - 80 s
   * - 166a3f2
     - the hold switches as eight fingers each, the model's ninth deck (hold_trim), the
       mended model bench; passed (hoofold SIGNOFF OPEN, trim_preamp SIGNOFF PASS)
     - 106 min 35 s
     - 46,847 s
     - 5,877 s
     - 454 s
   * - c2ce494
     - trim_seq's two clocks for a new tap pair in every search, the trim_settle row at
       four corners; passed (hoofold SIGNOFF OPEN, trim_preamp SIGNOFF PASS). Nothing else
       ran on the machine, and the CPU is user and system time of the whole machine from
       ``/proc/stat``
     - 55 min 47 s
     - 25,080 s
     - 3,141 s
     - 182 s

Wall times in the run on baef20c, from the start of the spec check:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - bench
     - wall time
   * - ramp
     - 39.4, 39.6, 41.2 and 39.6 minutes at tt, slow, cold and fast, side by side with
       four residual seeds, 20 ngspice runs on 8 cores
   * - residual
     - 13 to 28 minutes a seed; seeds 18 to 20 started after 55 to 59 minutes and ended
       the spec check at 73.8 minutes
   * - trim_range
     - 51 to 57 s a corner
   * - power
     - 7.4 minutes, started after 62 minutes
   * - fault check
     - 70 s, trim_range at four corners on the patched bias

In the run on 26fe5b0 the ramps took about 43 minutes each, the residual seeds 19 minutes
each on average (22,744 s of wall time over the 20), the two agreement seeds about 35 minutes
each and the power run 14 minutes, all side by side on a loaded machine. The model bench's
two runs stopped within a minute, so a whole run with the mended model bench will take about
an hour of CPU more: four runs of about 950 s, two for the rows and two for the planted
fault, or some 8 minutes on eight cores.

In the run on 166a3f2 the ramps took 38 to 40 minutes, the residual seeds 20.5 minutes each on
average (24,578 s of wall time over the 20), the agreement seeds 29 and 22 minutes, the power run
16 minutes and each model run 12 minutes. The fault check took 454 s, because it now runs the
model bench at slow twice for the planted comparator fault.

In the run on c2ce494 the ramps took 21 to 23 minutes, the residual seeds 7.5 to 16.6 minutes
(10.9 minutes on average), the agreement seeds 14.5 and 12.5 minutes, the power run 7 minutes,
each model run 5 minutes, the sequencer flow 3 minutes and each trim_settle run 5.9 to 6.6
minutes, from the times of each run folder's files. Every bench did the same work as on
166a3f2 but for the 16 cycles of tap settling in each search and the trim_settle runs, so the
halved times come from the machine, which ran the earlier runs with other work beside them or
on slower cores; which of the two was not found out.

On baef20c, the four ramps and the 20 residual seeds were 90% of the CPU, and the machine stays full
until the last residual seeds, so the run takes about its CPU time over eight. The
scheduling changes moved the end of the run from the power run to the last residual
seeds and saved under a minute against the landing's CI (76 min 7 s). A cycle is Newton iterations of PSP devices (91% of
the analysis time is device load), so the run gets shorter only with fewer devices or
fewer cycles. The trim_preamp tail on VBT took 9.5% off a core cycle, and its run took
13% less CPU than the one on baef20c (its seed 2 stopped early), but it changed every
mismatch draw and the residual failed (``doc/notes/layout-tail-width.md``). The attempts are in
``doc/notes/signoff-time-attempts.md``.
