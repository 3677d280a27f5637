Converter model
===============

The model in ``hoofold/model`` computes what the converter decides for a held input, using the
converter's own equations and parameters taken from block runs at one corner. It is what the
linearity, SNDR and SFDR rows of the specification are judged on, because records of 200
mismatch draws or thousands of samples are far too long for transistor runs. The model bench
runs as ``python3 -m hoofold.model --corner slow --seed 1`` (under signoff it takes the corner,
seed, header and netlist from signoff), writes ``parameters.json`` in its run folder and prints
the parameters (the folder curves only in the file) and the figures in its log.

Equations
---------

All levels are differential and input-referred, in mV. One LSB is 12.5 mV, and transition
*j* (1 to 63) ideally lies at −400 + 12.5\ *j* mV.

**Hold.** A sine of amplitude *A* and angular frequency ω, sampled at *t*\ :sub:`n`, is held as

    *x*\ :sub:`n` = *A* / √(1 + (ωτ)²) · sin(ω\ *t*\ :sub:`n` + φ − atan ωτ)

which is the track phase taken as a first-order low pass of time constant τ. The hold's
distortion follows as a static cubic, *y* = *x* + *s a*\ :sub:`3`\ *x*\ ³ with
*a*\ :sub:`3` ≈ 4 · 10\ :sup:`HD3/20` / *A*\ :sub:`m`\ ², where *A*\ :sub:`m` is the held
amplitude at which HD3 was measured and the sign *s* comes from the phase of the third harmonic
against the fundamental in the same run (−1 is compressive). The model solves *a*\ :sub:`3`
exactly, because the cubic also moves the fundamental by 3\ *s a*\ :sub:`3`\ *A*\ ²/4.

**Settling.** The comparators see each sample with part of the step from the previous one
still left. For a step Δ = *y*\ :sub:`n` − *y*\ :sub:`n−1`, the sample is moved back towards
the previous one by *r* · min(1, \|Δ\| / Δ\ :sub:`0`), where *r* and Δ\ :sub:`0` are the
residue and the step size of the step run from the same side (from below or from above). How
the residue scales below the measured step is our assumption, not a run.

**Folders.** Each folder output *F*\ :sub:`f`\ (*v*) is the curve of the front at code 8 with
no mismatch, read from a slow sweep of the whole front. A pair's offset δ and its trim shift
*T*\ (*c*) move only the part of its folder's curve nearest its own tap:

    *F*\ :sub:`f`\ (*v*) = *F*\ :sub:`f`\ :sup:`0`\ (*v* − δ\ :sub:`p` − *T*\ (*c*\ :sub:`p`))

where *p* is the pair of folder *f* whose tap lies nearest *v*. The folder's other pairs lie
400 mV away and are fully switched there, which is what makes the shift local. Pairs are E0,
P0 to P7 and E1 on tap pairs 0 to 9 (−450 + 100\ *p* mV), with F0 = {P0, P4, E1},
F1 = {P1, P5}, F2 = {P2, P6} and F3 = {E0, P3, P7}. *T*\ (8) = 0, and E0 and E1 are not
trimmed.

**Ring.** The comparator inputs draw no DC current, so every tap of a segment is a plain
divider between its two folder nodes:

    *D*\ :sub:`i`\ (*v*) = (1 − *w*\ :sub:`i`) *F*\ :sub:`f`\ (*v*) + *w*\ :sub:`i` *F*\ :sub:`f+1`\ (*v*),
    *f* = ⌊*i*/8⌋, *F*\ :sub:`4` = −*F*\ :sub:`0`

and *w*\ :sub:`i` is the share of the segment's resistance between node 8\ *f* and tap *i*,
from the rsil lengths of ``cells/interp_ring.sch``.

**Comparators.** FINE[*i*] is 1 when *D*\ :sub:`i`\ (*v*) > *c*\ :sub:`i` + *n*, where
*c*\ :sub:`i` is the comparator's offset at its input (positive means it needs a positive ring
difference to flip) and *n* is its noise. Transition *j* is the root of
*D*\ :sub:`i`\ (*v*) = *c*\ :sub:`i` nearest its ideal place, with *i* = (*j* + 28) mod 32. The
read channel's encoder (``hoofold/encoder.py``) turns the 32 bits and the coarse bit into the
code. The coarse bit is taken as *v* > 0, which is exact for any coarse offset below 200 mV.

**Trim.** For each of P0 to P7 the model runs the sequencer's search on the comparator at the
folder node: start at code 8, with the tap held, keep the lowest code that puts the crossing at
or above the held tap, and stop at 0 or 15 with a flag. The tap is held through the calibration
path, whose sample of a level lies *o*\ :sub:`k` from the sample that INP and INN give of the same
level, so the search compares the crossing with tap + *o*\ :sub:`k`. Each decision carries the
comparator's noise. The crossing then lies between tap + *o*\ :sub:`k` and one step above it, and
the comparator's own offset at the node is trimmed out together with the preamp's.

**Mismatch draws.** A draw takes the ten pair offsets and the 32 comparator offsets from
normal distributions with the sigmas below. The yield uses 200 draws from a fixed seed, and DNL
and INL after trim must stay within ±0.5 LSB, INL against the least-squares line through the 63
transitions. SNDR and SFDR come from a coherent record of 2,048 samples with 1,021 cycles
(124.6 MHz at 250 MS/s) at −0.5 dBFS, converted for each of 100 draws from a fixed seed with its
own trim, noise and hold. The bench prints the median and the worst of the 100.

Parameters and the runs behind them
-----------------------------------

The nine decks in ``benches/model/`` run side by side (three ngspice processes under signoff).
The three offset decks load the kit's mismatch models when the sample has a seed. The other six
get the same header with the mismatch sections swapped for the plain ones, so their curves and
time constants are nominal.

.. list-table::
   :header-rows: 1
   :widths: 24 14 26 36

   * - parameter
     - slow, seed 1
     - deck
     - how
   * - folder curves *F*\ :sub:`f`
     - static INL 0.185 LSB
     - ``front_curves.sp``
     - whole front with comparator input loads, code 8, swept from −480 to +480 mV and back at
       2 mV/ns with the clock stopped in track, both passes averaged
   * - ring weights *w*\ :sub:`i`
     - 0.42 mV worst
     - ``interp_ring`` netlist
     - rsil lengths, checked against the 28 interpolated taps of the same sweep (worst error in
       ring difference)
   * - chain offset sigma
     - 4.42 mV
     - ``chain_offsets.sp``
     - 16 separate preamp1, trim_preamp and folder-pair chains, DC sweep at code 8
   * - trim shift *T*\ (*c*)
     - step 3.45 mV (7 to 8), −31.95 to +28.50 mV
     - ``chain_offsets.sp``
     - the same 16 chains swept at every code, mean move against code 8
   * - edge offset sigma
     - 3.39 mV
     - ``edge_offsets.sp``
     - 16 separate preamp1_edge, trim_preamp (code 8) and folder-pair chains
   * - comparator offset sigma
     - 5.45 mV
     - ``comparator_offsets.sp``
     - 16 separate comparators, bisection over ±64 mV in nine steps, third strobe read
   * - comparator noise
     - 0.31 mV rms
     - ``comparator_noise.sp``
     - .noise of the input stage over the integration window, an estimate because ngspice
       has no periodic noise analysis
   * - hold time constant τ
     - 73.9 ps (57.9 to 103.7), see below
     - ``hold_tau.sp``
     - 63% point of 4 mV steps in track at five levels, mean of both hold nodes
   * - hold HD3
     - −41.2 dBc at 388 mV, compressive
     - ``hold_hd3.sp``
     - 13 held samples of a 115.4 MHz full-scale sine (6 cycles), plain DFT, with the sign of the
       cubic from the phase of bin 5 against bin 6
   * - trim-mode sample offset *o*\ :sub:`k`
     - −3.14 mV at P0, +3.47 mV at P7
     - ``hold_trim.sp``
     - front with the eleven first preamps: each end's tap pair held in trim mode, then the same
       level through INP and INN, both against the live tap pair in mid-hold; P1 to P6 on the
       straight line between the two ends. Added after the other figures of this column; it
       took 40 s at slow (run ``python3 -m hoofold.model --corner slow --seed 1`` on the cut with
       the fingered hold switch, which gives SNDR 34.37 dB and SFDR 42.52 dB)
   * - settling residue
     - 2.10 mV after 156 mV from below, 0.87 mV after 644 mV from above
     - ``chain_step.sp``
     - step onto the P1 crossing, error at the strobe over the ring slope

The folder, ring and hold figures are from the schematic cells. Under signoff every deck gets
the drawn trim_preamp's extraction from ``$SIGNOFF_NETLIST``, and run by hand they use
``build/extracted`` when ``make extract`` has written it. The runs above had no extraction, so
they are schematic throughout.

Two decks are shortened copies of block benches, and each gives up something for its speed.
``hold_hd3.sp`` converts 13 samples at 115.4 MHz instead of 25 at 120 MHz, which roughly halves
its simulated time (336 s at slow, seed 1, one process each) but measures HD3 at a 4% lower
frequency with a coarser spectrum. It also runs with ``rshunt=1e9``, because the block bench has
no operating point at slow (``doc/notes/model-hold-hd3-operating-point.md``). ``hold_tau.sp``
keeps only the tracking copy of the hold (66 s), so it gives the small-signal time constant and
not the clocked copy's residue after a 100 mV step. It had no operating point at tt with the block
bench's ``rshunt=1e12`` and now runs with ``rshunt=1e9``, after the slow runs below were made
(``doc/notes/model-hold-tau-operating-point.md``). Run again alone at slow with the new shunt it
gives 70.7 ps, and with that value in the seed 1 and seed 2 parameters the model's SNDR and SFDR
move by at most 0.03 dB (34.42 and 34.59 dB SNDR).

The whole bench took 966 s of CPU at slow, seed 1, on a machine shared with other runs. The runs
took (wall time, one process at a time): comparator offsets 346 s, hold distortion 336 s, chain
offsets and trim 111 s, hold time constant 66 s, front curves 45 s, chain step 44 s, edge offsets
10 s and comparator noise 5 s. The model itself (200 yield draws and 100 records) takes about
20 s.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - slow, seed 1
     - slow, seed 2
     - slow, seed 1, planted fault
   * - comparator offset sigma (mV)
     - 5.45
     - 5.27
     - 7.90
   * - linearity_yield_pct (min 99)
     - 2
     - 3.5
     - 0
   * - worst DNL and INL over the 200 draws (LSB)
     - −1.15 and +1.04 (endpoint INL −1.57)
     - +1.09 and +0.93 (endpoint INL +1.35)
     - −1.64 and −1.39 (endpoint INL −1.97)
   * - sndr_db, median of 100 draws (min 34)
     - 34.43 (worst 32.56)
     - 34.56 (worst 32.95)
     - 33.32 (worst 30.76)
   * - sfdr_db, median of 100 draws (stretch, min 45)
     - 43.00 (worst 36.03)
     - 42.67 (worst 37.02)
     - 42.12 (worst 34.31)
   * - SNDR and SFDR without mismatch (dB)
     - 36.49 and 46.90
     - 36.48 and 46.81
     - 36.49 and 46.90

Each column is one whole run of ``python3 -m hoofold.model --corner slow --seed N --jobs 1`` on
the schematic cells, in ``build/model/slow-sN``. The fault column is the same command in a copy
of the project with ``tests/faults/comparator_input_width.patch`` applied and the comparator
netlisted again. The runs took 934 to 966 s of CPU each, on a machine shared with other runs.

The SNDR row is met at slow with little room, and SFDR misses its stretch row. Without mismatch
the record gives 36.5 dB, so the comparator offsets cost about 2 dB of SNDR. The hold's
distortion is compressive (the sign comes from the phase of its HD3), and the static error of the
front bends the other way. In the record without mismatch the third harmonic of the held samples
alone lies at −41.8 dBc and that of the codes at −46.9 dBc, so SFDR there (46.9 dB) is better
than the hold's HD3 would suggest.

With no mismatch the model's static error at slow is DNL +0.141 and INL +0.185 LSB after trim
(0.157 and 0.179 LSB at code 8), against DNL +0.149/−0.068 and INL +0.159/−0.162 LSB that
``doc/error_budget.rst`` gives for ``front_static.sp`` at slow (not rerun here). The difference
of about 0.02 LSB has not been traced. The model interpolates linearly between sweep points about
8 mV apart and averages the two passes at equal input rather than averaging
their crossings, and those are the first places to look.

The planted fault ``tests/faults/comparator_input_width.patch`` draws the comparator's input
pair with w=1.2u for w=12u. At slow it raises the comparator sigma from 5.45 to 7.90 mV at seed 1
and from 5.27 to 8.55 mV at seed 2, and takes the model's SNDR from 34.43 to 33.32 dB and from
34.56 to 32.88 dB, below the limit in both samples (runs ``slow-s1`` and ``slow-s2`` of the
patched copy). A quarter of the width
(w=3u) was tried first. It raised the sigma only to 6.90 mV at seed 1, because most of the
comparator's offset is the latch's, and the median SNDR of 100 draws with that sigma on the seed 1
parameters came out at 33.9 to 34.0 dB for two draw seeds, too close to the limit to fail in every
sample.

Comparison with the error budget
--------------------------------

``doc/error_budget.rst`` bounds the yield at slow below 1% for this cut, and the model gives 2%
for seed 1 and 3.5% for seed 2. Both agree that the comparator decides the row. With every other
term at its slow value from the seed 1 run, and the same 200 draws each time, the model's yield is:

=====================================================  =========  ================================
comparator sigma at the comparator                     yield      median of the worst DNL and INL
=====================================================  =========  ================================
none                                                   100%       0.164 and 0.211 LSB
1.8 mV (0.9 mV at the input for a slope of 2.0 V/V)    100%       0.273 and 0.278 LSB
3.0 mV                                                 81.5%      0.413 and 0.373 LSB
5.45 mV, as measured                                   2%         0.720 and 0.591 LSB
=====================================================  =========  ================================

The model is less pessimistic than the budget's table. The table adds the worst static ring error
to every transition and gives about 85% for the 0.9 mV comparator, where the model uses each
transition's own static error and its own local ring slope and passes all 200 draws, and the
median draw keeps its worst DNL and INL 0.22 LSB inside the limits. The model also carries the
edge preamps through the folder curves, with a sigma of 3.39 mV (seed 1) and 3.60 mV (seed 2) at
slow from its own runs, against the budget's 2.39 mV at tt.

Two terms of the budget are not in the model. The strobe kick on the ring (±0.31 LSB at slow in
``ring_strobe_kick.sp``) is systematic and, by the budget's own reckoning, takes up to 0.3 LSB off
the margins of the 0.9 mV case. The rsil mismatch of the ring is about 0.1 mV. The settling
residue enters the SNDR only, because the yield is a static figure.

What the model leaves out
-------------------------

The model does not carry the strobe kick, the rsil and ladder mismatch, kT/C noise, the
calibration path's own held error in trim mode (``hold_trim_mode`` in ``signoff/pending``), or
any variation of the trim step from preamp to preamp. Its comparator noise is a .noise estimate,
and its hold distortion is a static cubic of the magnitude measured at 115 MHz.

Power bench record at tt
------------------------

``python3 -m hoofold.model power PARAMETERS --codes 9 7 8 8 8 8 8 8`` prints the model's SNDR
and SFDR for the power bench's sine (bin 31 of 64 at 250 MS/s, 0.4 V peak, samples from the
first clock edge after the 12 settling cycles plus the 0.22 ns sampling delay), without
mismatch. PARAMETERS is the parameter file of a tt run without a seed, in which every offset
sigma comes out as zero.

The tt run (``python3 -m hoofold.model --corner tt --jobs 2``, schematic cells, no seed, run
``build/model/tt``) took 810 s of CPU. Its chain and edge sigmas come out as zero, and its
comparator sigma as 0.12 mV, a spread at the 0.25 mV resolution of the bisection. Without
mismatch and at code 8 the model's static INL at tt is 0.102 LSB and its DNL 0.096 LSB, against
INL +0.095/−0.089 LSB for ``front_static.sp`` at tt in the README. The figures for the power
bench's record are:

======================================  ==========  ==========  ==============================
trim codes of P0 to P7                  SNDR (dB)   SFDR (dB)   ideal 6-bit quantizer, SNDR
======================================  ==========  ==========  ==============================
8 everywhere                            37.09       42.81       38.50
9 7 8 8 8 8 8 8 (the tt ramp's codes)   38.30       45.72       38.50
======================================  ==========  ==========  ==============================

A record of 64 samples is short, and its SNDR depends on where the samples fall on the sine. With
the codes of the tt ramp, moving the sampling instant from 0.22 ns to 0 or 0.5 ns after the clock
edge gives 36.26 and 36.02 dB on the model, and 37.33 and 38.84 dB for an ideal quantizer. The power
bench now converts the same record on the transistors and prints its SNDR: 37.37 dB with every
code at 8 (run on ce73a1a), 0.28 dB above the model's 37.09 dB. The model's sampling instant of
0.22 ns is the one taken for that comparison; the power bench does not measure its own. The
model at tt carries no strobe kick, which ``ring_strobe_kick.sp`` puts at ±0.3 LSB at tt.
With the hold switches drawn as eight fingers, the transistors give 34.89 dB on that record
(CI run on 166a3f2). The model gives 36.18 dB on tt parameters from a run on ce24813, 1.29 dB
apart (model_record_tt in ``signoff/pending``).
