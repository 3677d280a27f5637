Trim sequencer
==============

trim_seq (``rtl/trim_seq.sv``) trims the eight second preamps P0 to P7 on the tester.
While TRIM_EN is high it feeds each preamp its own threshold through the calibration
path, searches that preamp's 4-bit DAC code on the decisions of one fine comparator, and
then shifts the codes out on TRIM_SO. The tester writes them to TRIM[31:0] and drops
TRIM_EN, and from then on TRIM drives the DACs. The block runs on CLK alone, and TRIM_EN
doubles as its reset, so it needs no pin of its own.

Ports
-----

=========  ===  =====  ========================================================================
port       dir  width  meaning
=========  ===  =====  ========================================================================
clk        in   1      CLK, 250 MHz. The converter samples on its rising edge, and CLK high is hold
trim_en    in   1      TRIM_EN. Low holds the sequencer in reset (asserted at once, let go on the
                       second falling edge of CLK)
fine       in   32     FINE[31:0] from the comparator latches
trim       in   32     TRIM[31:0], the tester's codes, Pk on trim[4k+3:4k]
dac_code   out  32     codes on the DACs: the search codes while trim_en is high, trim otherwise
cal_en     out  1      CAL_EN, high while a preamp is being searched
cal_sel    out  3      CAL_SEL[2:0] = k, so tap pair k + 1 is sampled
trim_so    out  1      TRIM_SO, the serial frame
trim_done  out  1      TRIM_DONE, high from the clock after the frame until trim_en drops
=========  ===  =====  ========================================================================

Operation
---------

With TRIM_EN low the sequencer is idle. dac_code follows trim, and cal_en, trim_so and
trim_done are low.

When TRIM_EN rises, the third falling edge of CLK puts on cal_en with cal_sel = 0 and code
8 for P0. With tap pair k + 1 selected, the ideal input of Pk is exactly its threshold, so
comparator 8(k mod 4) tells us on which side of the tap Pk's crossing lies. P0 to P3
cross that comparator rising, so the crossing is at or above the tap when its FINE bit is
0. P4 to P7 cross it falling, and the crossing is at or above the tap when the bit is 1.

The search keeps the lowest code that puts the crossing at or above the tap. From code 8,
it steps down while the crossing is above and, at the first code where it is not, steps
back up one code and stops. If the crossing is not above at code 8, it steps up until it
is and stops there. Two examples, with the crossing given relative to the tap at code 8
in trim steps:

==========  ==================  ==========
crossing    codes judged        kept
==========  ==================  ==========
+1.3        8, 7, 6             7
−2.4        8, 9, 10, 11        11
==========  ==================  ==========

The search of a preamp ends at code 0 if the crossing is still above there, or at 15 if
it is still not above, and that preamp's saturation flag is set. It judges 2 to 9 codes a
preamp at 3 clocks a code, and the first code waits 2 clocks more for the new tap pair, so a
preamp takes 8 to 29 clocks. Once a preamp stops, the next one's select and code 8 go on at
the same edge. After P7 stops, cal_en drops and the input path returns to INP and INN, while
the search codes stay on the DACs as long as TRIM_EN is high. A whole trim, from TRIM_EN
rising to TRIM_DONE, takes between 109 and 277 clocks (0.44 to 1.11 µs).

Timing
------

Every register is clocked on the falling edge of CLK. FINE of a sample is out 3.3 ns after
its sampling edge at tt and 3.9 ns at slow, and it cannot change before the next strobe,
6.3 ns after that edge. The falling edge 6 ns after the sampling edge therefore catches
it with about 2 ns of setup and 0.3 ns of hold, and we change the code on that same edge.

A code put on at a falling edge has only the track phase before the next rising edge, so
the sample taken there has not settled to the new code. We ignore that settling sample
and judge the code on the sample after it, 6 ns after the change, whose FINE is
registered 12 ns after the change. Each code therefore takes three clocks. For a code put
on at the falling edge t:

============  ==========================================================================
time          event
============  ==========================================================================
t             code goes on
t + 2 ns      settling sample, whose decision is never used
t + 4 ns      FINE of the sample taken before t is ignored
t + 6 ns      the sample that judges the code is taken
t + 8 ns      FINE of the settling sample is ignored
t + 9.9 ns    FINE of the judged sample is out (slow)
t + 12 ns     FINE is registered and the next code goes on
t + 12.3 ns   earliest change of FINE, at the next strobe
============  ==========================================================================

The events at t + 4, t + 8 and t + 12 ns are falling edges of CLK, and the samples are
taken on rising edges. FINE reaches the registers through a short path only. Both outcomes
of a judgement are worked out from the state and registered on the two ignored edges, and
the FINE bit just selects between them at t + 12 ns.

The first code of every preamp goes on together with cal_sel (and for P0, cal_en), and the
calibration path needs several samples to follow a new tap pair. The select switch of the
new tap is only just closed when the track phase begins, and through it the hold nodes
close about eight ninths of the step left on each sample at cold. A step of 100 mV between
tap pairs still leaves 9.50 mV on the sample at t + 6 ns at cold and 0.14 mV on the one at
t + 14 ns (P1, trim_settle without and with the two clocks, runs
``build/bench/trim_settle-cold-before`` and ``build/bench/trim_settle-cold``, schematic cells
with the extracted trim_preamp). The
sequencer therefore waits ``TAP_SETTLE_CLOCKS`` = 2 clocks before that code's three, judges
it on the sample at t + 14 ns and registers the decision at t + 20 ns.

============  ==========================================================================
time          event
============  ==========================================================================
t             cal_sel (and for P0, cal_en) and code 8 go on
t + 2 ns      first sample of the new tap pair
t + 6 ns      second sample
t + 10 ns     third sample
t + 14 ns     the sample that judges code 8 is taken
t + 20 ns     FINE is registered and the next code goes on
============  ==========================================================================

The ``trim_settle`` bench (``python3 -m hoofold.bench trim_settle``) holds the held
difference of the judged sample to within 0.5 mV of the settled one at every corner. On
the short netlist without mismatch (schematic cells with the extracted trim_preamp) it gave 0.003 mV at tt, 0.149 mV at slow, 0.286 mV at
cold and 0.010 mV at fast, largest on P0 after cal_en rises at slow and cold and on P7 at tt
and fast (runs ``build/bench/trim_settle-CORNER`` on 58f07dd, and the same in the CI run on
c2ce494).

Frame
-----

After P7, TRIM_SO carries a start bit and 40 data bits, one a clock, and idles low
before and after them. TRIM_SO changes on the falling edge of CLK, and a tester samples
it on the rising edge half a period later. TRIM_DONE rises on the clock after the last
bit, together with TRIM_SO returning low.

=============  ==========================================================
bit sent       content
=============  ==========================================================
0              start bit, 1
1 + 4k + j     bit j of the code of Pk (k = 0 to 7, j = 0 to 3, LSB first)
33 + k         saturation flag of Pk
=============  ==========================================================

Verification
------------

Three command benches in ``hoofold/sequencer.py`` cover the block, and each prints its
figures as ``name = number`` lines. They work in ``$SIGNOFF_DIR``, or by hand in
``build/sequencer/BENCH``.

``sequencer_bench`` (``python3 -m hoofold.sequencer bench``) builds
``benches/sequencer/sequencer_bench.cpp`` around the RTL in Verilator. Its model gives
each preamp an offset and a trim step, and FINE of a sample comes from the code on
dac_code and the selected tap at the slow corner's 3.9 ns. At the next strobe FINE turns
to noise. A sample taken less than one period after its code moved, or less than three
after cal_en or cal_sel moved, gives the opposite of the settled decision, so a sequencer
that judges the settling sample, or the first code of a preamp too early, gets those codes
wrong. Only the observing comparator carries a decision, and the other 31 bits
are noise. The bench counts every check that fails. It checks:

- the codes on the DACs and in the frame against the search rule, and the flags,
- that each preamp starts at code 8, steps by one code and holds each code three clocks,
  and its first code five,
- that no output moves on a rising edge,
- the frame's timing, and normal mode before and after each trim.

Its 12 cases are offsets inside the range on both folds, crossings exactly on a tap, both
range ends with and without saturation, offsets far beyond the range, six random draws
(fixed seed) and a TRIM_EN that drops in the middle of a search.

``sequencer_reset`` (``python3 -m hoofold.sequencer reset``) runs
``benches/sequencer/sequencer_reset.sv`` in Icarus. It holds TRIM_EN low with known
inputs and counts the output bits that are x or z after four clocks, and again four and
24 clocks after TRIM_EN rises.

``sequencer_flow`` (``python3 -m hoofold.sequencer flow``) runs ``flow/trim_seq/flow.sh``,
the stock ORFS flow for ihp-sg13g2 up to ``finish``, in ``flow/`` under the run folder.
The flow's ``lvs`` target is left out because it fails as installed. The flow repairs and
reports the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners, and
``flow/trim_seq/corner_slack.tcl`` writes the worst setup and hold slack of each corner
into its final report. The figures are the router's DRC count from its metrics and, for
each corner, the worse of setup and hold.

The constraints in ``flow/trim_seq/trim_seq.sdc`` use a 4 ns clock and a 5% derate, late
and early. FINE has an input delay of 3.9 ns (max) and 2.3 ns (min) on the rising edge,
with a multicycle of 2 for setup, so setup is checked at the falling edge 6 ns after the
sample and hold at the falling edge before it. TRIM and TRIM_EN change only while the
tester sets up a trim or a conversion, so they get a one-period bound and no hold check.
Every output must be valid half a period after its falling edge, which leaves the DAC
switches and the track_hold select the hold phase.

Results
-------

Each bench below was run once by hand on the RTL with ``TAP_SETTLE_CLOCKS`` = 2 (commit
58f07dd), from the project's root, in its default folder under ``build/sequencer/``. The
slacks are in ns.

========================================  =====  ==========================
figure                                    limit  result
========================================  =====  ==========================
sequencer_bench.failures                  0      0 (12 cases)
sequencer_reset.unknown_outputs           0      0 (3 checks)
sequencer_flow.route_violations           0      0
sequencer_flow.slack_slow_ns              ≥ 0    0.231 (hold; setup 0.594)
sequencer_flow.slack_fast_ns              ≥ 0    0.069 (hold; setup 1.360)
========================================  =====  ==========================

The routed block has 75 registers and 570 cells without fill, 9,509 µm² of cells in a
die of 38,858 µm². The kit has no falling-edge flip-flop, so every register is a
``dfrbpq_1`` behind a clock inverter, and the tree builder copies those inverters to the
leaves (80 of them). On 89724b1, before the tap's settling clocks, the worst hold path at
both corners was the reset synchroniser's shift from one stage to the next, and FINE had
0.40 ns of hold slack at fast and 0.55 ns of setup slack at slow, from OpenSTA on the final
database with its SPEF. These paths were not looked at again. The whole flow bench took
1 minute 45 seconds on two threads.

The RTL before the tap's settling clocks (8033f5e), which judged the first code of each
preamp on the sample 6 ns after the change, prints failures = 312 on this bench: 192 codes
and 24 flags are wrong, and the first code of every preamp is held three clocks, not five.

With ``tests/faults/counter_wraps.patch`` applied to a copy of the RTL of 58f07dd (it
applies with an offset of eight lines), the code counter wraps at 0 and 15 instead of
stopping with the flag, and sequencer_bench prints failures = 75. The nine cases in which some preamp
saturates never finish their search, and each wrap shows as a step of 15 codes.

The RTL of 36a2257, which judged each code on its settling sample, prints failures = 1074
on the bench of 89724b1. Most of these are codes held two clocks, but 35 codes on the
DACs and 31 flags are wrong as well. A variant that holds each code three clocks but
selects on the settling sample's FINE fails on the codes and flags alone (264 failures),
so the chain model catches that mistake without the hold check.
