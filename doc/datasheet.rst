hoofold datasheet
=================

hoofold is a 6-bit, 250 MS/s folding and interpolating ADC hard macro on IHP SG13G2 for the
read channel of an optical-disc controller. It converts a 0.8 V peak-to-peak differential
input into 32 fine comparator bits and one coarse bit, which the read-channel DSP encodes
into a 6-bit code with one cycle of latency. The offsets of its eight trimmed preamps are
trimmed once on the tester by an on-chip sequencer, and the codes are then held on the
TRIM pins.

Block diagram
-------------

::

   INP/INN ─┬─ bootstrapped sampling switch ─┬─ hold caps ─ 11 preamp1 ─ 10 trim_preamp ─ 4 folder ─ interp_ring ─ 32 comparator ─ FINE[31:0]
            │                                │                 │                                     coarse preamp1 ─ comparator ─ COARSE
   cal taps ┴─ bootstrapped sampling switch ─┘                 └─ DAC codes (TRIM[31:0] or trim_seq)
   REFT/REFB ─ ref_ladder (two rppd strings) ─ taps
   CLK ─ clock_gen ─ track, hold and strobe         TRIM_EN ─ trim_seq ─ CAL_EN, CAL_SEL, DAC codes, TRIM_SO, TRIM_DONE

In conversion the input is sampled on the rising edge of CLK, held on cap_cmim capacitors
and compared against ten reference levels by the first preamps. Each trimmed second preamp
has a differential 4-bit current DAC in its tail, which moves its zero crossing in 15 steps
of 3.14 mV on average at tt. Over the corners the mean step runs from 2.50 mV at cold through
2.98 mV at fast to 4.16 mV at slow (the range from code 0 to 15 over 15, mean of the eight
preamps, trim_range on schematic cells with the extracted trim_preamp in the CI run on
c2ce494). Four folders at folding rate 2 combine the
preamps, and a resistive ring interpolates by 8 between the folder outputs onto 32
StrongARM comparators. The coarse comparator only tells the two ends of the circular fine
code apart, so its offset never moves a code.

Pins
----

==============  =========  ==========================================================================
pin             kind       function
==============  =========  ==========================================================================
INP, INN        analog in  differential input, 0.8 V peak-to-peak, common mode 0.85 V
REFT, REFB      analog in  reference ladder ends, 1.075 V and 0.625 V
IBIAS           analog in  50 µA into a diode-connected NMOS
CLK             digital    250 MHz, 50% duty; samples on the rising edge
TRIM[31:0]      digital    trim code of Pk on TRIM[4k+3:4k]; a higher code moves the crossing up
TRIM_EN         digital    high: the sequencer trims; low: TRIM drives the DACs and the sequencer is reset
FINE[31:0]      digital    fine comparator bits, held for one cycle
COARSE          digital    coarse comparator bit
TRIM_SO         digital    serial frame of the trim result, changes on the falling edge of CLK
TRIM_DONE       digital    high once the frame has been sent, until TRIM_EN drops
VDDA, VDDD      supply     analog and digital supplies, 1.08 to 1.32 V
VSS             supply     ground
==============  =========  ==========================================================================

Operating conditions
--------------------

====================================  =====================================
condition                             range
====================================  =====================================
supply VDDA, VDDD                     1.08 to 1.32 V
temperature                           0 to 85 °C
sample rate                           250 MS/s
input, differential                   ±400 mV (64 LSB of 12.5 mV)
input common mode                     0.85 V, from a 100 Ω differential source
REFT − REFB                           450 mV (1.075 V and 0.625 V)
bias current                          50 µA
====================================  =====================================

The corners below are those the rows are judged at: tt (1.20 V, 27 °C), slow (ss, 1.08 V,
85 °C, worst-case passives), cold (ss, 1.08 V, 0 °C, worst-case passives) and fast (ff,
1.32 V, 0 °C, best-case passives).

Performance
-----------

Every row of the two sign-off configurations is below, with its limit, the figure at each
corner it is judged at and the source. Transistor figures are ngspice 45 runs of the
schematic cells with the drawn trim_preamp's extraction, from the CI run on commit c2ce494.
Model figures come from the Python model fed by block runs at the same corner, in the same
run.
The margin is taken from the worst corner or seed.

.. list-table::
   :header-rows: 1
   :widths: 26 11 9 9 9 9 10 17

   * - row
     - limit
     - tt
     - slow
     - cold
     - fast
     - margin
     - source
   * - fewest samples in any code, 250 MS/s ramp, trimmed
     - ≥ 3
     - 3
     - 3
     - 3
     - 3
     - 0
     - transistors
   * - trim residual, 20 seeds
     - ≤ 4 mV
     - 3.81 mV
     -
     -
     -
     - 0.19 mV (seed 14)
     - transistors
   * - trim range, smaller side
     - ≥ 15 mV
     - 21.19 mV
     - 28.81 mV
     - 18.11 mV
     - 20.39 mV
     - 3.11 mV
     - transistors
   * - trim range of the drawn cell alone
     - ≥ 15 mV
     - 24.20 mV
     - 33.08 mV
     - 19.24 mV
     - 22.82 mV
     - 4.24 mV
     - extracted cell
   * - supply power, ladder aside
     - ≤ 12 mW
     - 10.98 mW
     -
     -
     -
     - 1.02 mW
     - transistors
   * - linearity yield after trim, 200 draws
     - ≥ 99%
     -
     - 2% and 3% (seeds 1 and 2)
     -
     -
     - missed
     - model
   * - SNDR, near-Nyquist input
     - ≥ 34 dB
     -
     - 34.37 and 34.60 dB (seeds 1 and 2)
     -
     -
     - 0.37 dB
     - model
   * - SFDR (stretch)
     - ≥ 45 dB
     -
     - 42.52 and 43.42 dB
     -
     -
     - missed
     - model
   * - model against transistors, untrimmed levels
     - ≤ 0.15 LSB
     - 0.41 and 0.43 LSB (seeds 1 and 2)
     -
     -
     -
     - missed
     - model and transistors
   * - untrimmed crossing rms (stretch)
     - < 3 mV
     - 4.23 mV
     -
     -
     -
     - missed
     - transistors
   * - sequencer bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     -
     - met
     - logic simulation
   * - sequencer route violations, slack with 5% derate
     - 0, ≥ 0 ns
     - 0
     - 0.231 ns
     -
     - 0.069 ns
     - 0.069 ns
     - stock flow (slow and fast Liberty)
   * - first judged trim-mode sample after a tap change, less the settled one
     - ≤ 0.5 mV
     - 0.003 mV
     - 0.149 mV
     - 0.286 mV
     - 0.010 mV
     - 0.214 mV
     - transistors
   * - DRC errors and LVS of trim_preamp
     - 0, match
     - 0, match
     -
     -
     -
     - met
     - drawn layout

At tt the transistors' own 64-sample record at 121 MHz gives 34.89 dB of SNDR and 41.93 dB
of SFDR (power bench, every code at 8, no mismatch). Before the hold switch was fingered
(26fe5b0) it gave 37.37 and 46.67 dB, and 13 of the 64 codes now differ by one LSB. The
ramps' DNL and INL are +0.343 and +0.446 LSB at tt, −0.333 and +0.367 at slow, +0.343 and
+0.558 at cold and +0.343 and +0.516 at fast. The narrow codes beside each trimmed crossing
get exactly three samples at every corner (ring_kickback in ``signoff/pending``). The
linearity and agreement rows are missed because of the comparator's offset and its behaviour
on the ring. These rows stand in ``signoff/pending`` with their notes.

Power by block
--------------

The power bench at tt converts a full-scale 121 MHz sine on the whole transistor netlist
and averages the supplies over 64 samples (CI run on c2ce494, as on 166a3f2): 8.74 mW from VDDA and 2.24 mW
from VDDD, 10.98 mW in all against the specification's 12 mW. The reference ladder draws
about 1 mA a string from REFT and is not counted. The bench does not split the supplies by
block, so the split below is the plan's budget from each block's bias current, given only
as a guide.

=====================================  ===========
block (plan's budget, 1.2 V)           mW
=====================================  ===========
11 preamp1 at 120 µA                   1.6
10 trim_preamp at 115 µA               1.4
12 folder pairs at 300 µA              4.3
33 comparators and latches             1.0
track-and-hold, clock_gen, bias        1.5
total of the budget                    9.8
measured, VDDA and VDDD                10.98
=====================================  ===========

Trim procedure
--------------

The tester trims every part once, at 1.2 V and 27 °C, the conditions at which the trim
residual is measured, with a clean CLK running. The trimmed crossings move with supply and
temperature after the trim, most at 1.08 V and 85 °C.

1. Hold the input at any level and drive TRIM[31:0] to anything. Raise TRIM_EN.
2. The sequencer takes over the calibration path. For each of P0 to P7 in turn it samples
   that preamp's own tap pair through a sampling switch of the same design as the input's,
   onto the same hold nodes and through the same chain, searches its code from 8 and keeps
   the lowest code that puts the crossing at or above the tap. Each judged code takes three clocks, and the first code of each preamp
   two more, while the calibration path settles to the new tap pair. A whole trim takes 109
   to 277 clocks.
3. Sample TRIM_SO on rising edges of CLK. The frame is a start bit of 1, then the 32 code
   bits (P0 first, least significant bit first), then the 8 saturation flags (P0 first).
   TRIM_SO idles low, and TRIM_DONE rises on the clock after the last flag.
4. A set flag means that preamp's search ended at code 0 or 15, and the part fails trim.
   Otherwise write the 32 code bits to TRIM[31:0] as they came and drop TRIM_EN.

==========  ===================================================================
frame bit   content
==========  ===================================================================
0           start bit, 1
1 to 32     code of P0 (bits 1 to 4, LSB first) to P7 (bits 29 to 32)
33 to 40    saturation flags of P0 to P7
==========  ===================================================================

``make trim CORNER=tt SEED=3`` runs this procedure in ngspice on the transistor netlist
with the sequencer's RTL in d_cosim (Verilator), decodes the frame, writes the codes to
the TRIM pins and measures every trimmed crossing at the input. At tt without mismatch it
read codes 7 7 7 8 8 9 8 8 with no flag, and the trimmed crossings lie 0.09, 1.66, 1.66,
1.66, 1.66, 2.59, 1.66 and 1.66 mV from their taps, to the bisection's 0.31 mV (schematic
cells with the extracted trim_preamp, ``make trim CORNER=tt`` on 58f07dd). The residual
bench's search, written in the control language of its deck, gave the same codes on the
same netlist.

Plots
-----

.. figure:: img/linearity_slow.png

   DNL and INL after trim of the median model draw at slow, and the larger of the worst DNL
   and INL of each of the 200 draws that the yield row counts (model, parameters from the
   block runs at slow, seed 1).

.. figure:: img/spectrum_tt.png

   Spectrum of the power bench's 64-sample record at 121 MHz, tt, no mismatch, every code
   at 8 (transistors, schematic cells with the extracted trim_preamp, run on ce73a1a).

.. figure:: img/trim_range.png

   Crossing move of P0 to P7 at the input against trim code at every corner, mean and
   spread of the eight preamps, from the static sweeps at codes 0, 7, 8 and 15
   (``python3 -m hoofold.bench trim_range``, transistors with the extracted trim_preamp).

.. figure:: img/trim_preamp_layout.png

   The drawn trim_preamp, 94.3 × 28.4 µm, from ``layout/trim_preamp.tcl``.
