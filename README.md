# hoofold

hoofold is a 6-bit, 250 MS/s folding and interpolating ADC hard macro on IHP SG13G2
for the read channel of an optical-disc controller. A bootstrapped track-and-hold
drives ten first preamps against a dual reference ladder. In trim mode it samples a
calibration tap through a second bootstrapped switch of the same design, onto the same
hold nodes and in the same clock phase, so the trim sees the hold nodes and the chain as
conversion does. The two paths do not give equal samples of one level, though. At slow
they differ by −3.14 mV at P0 and +3.47 mV at P7 (`benches/model/hold_trim.sp` on the
schematic, the model bench of the CI run on c2ce494), and by as much at cold
(hold_trim_mode in `signoff/pending`). Each first preamp feeds a second preamp whose zero
crossing is trimmed in production by a differential 4-bit
current DAC in its tail. Four folders at folding rate 2 drive a resistive ring that
interpolates by 8 onto 32 StrongARM comparators, and a coarse comparator splits the
two ends of the circular fine code. The read-channel DSP encodes the 33 bits, and
`hoofold/encoder.py` encodes them the same way.

```
INP/INN --+-- sampling switch --+-- hold nodes -- 10 preamp1 -- 10 trim_preamp -- 4 folder -- interp_ring -- 32 comparator -- FINE[31:0]
          |                     |       |  \                                      coarse preamp1 -- comparator -- COARSE
cal taps -+-- sampling switch --+       |   TRIM[31:0]
REFT/REFB -- ref_ladder (two rppd strings) -- taps
CLK -- clock_gen -- track/hold and strobe phases
```

Every leaf cell is an xschem schematic in `cells/`, built only from sg13_lv devices
and the kit's rppd, rsil and cap_cmim, with estimated wire loads. trim_preamp, the cell
that carries the trim, is also drawn by a Magic script (`layout/trim_preamp.tcl`), and
every converter bench simulates its extraction. `spice/hoofold_core.spice` wires the
cells into the converter. The port orders and levels are in `doc/blocks.rst`,
and the design review of the plan, with the run behind each finding, is in
`doc/design_review.rst`.

## Results

The figures below are from the CI run on commit c2ce494 (`.ci/run` on a fresh clone with an
empty HOME, this machine's 8 cores), unless a row names another run. The transistor rows
simulate schematic cells with the drawn trim_preamp's extraction in every converter bench
(trim_range_drawn is on the extraction alone), the model rows come from the Python model fed by
block runs at the same corner, and the sequencer rows from logic simulation and the stock flow.
The limits are the specification's.

| row | limit | tt | slow | cold | fast | source |
|---|---|---|---|---|---|---|
| codes_typical and codes_corners: fewest hits in any code, 250 MS/s ramp, trimmed | at least 3 | 3 (DNL +0.343, INL +0.446 LSB) | 3 (DNL −0.333, INL +0.367 LSB) | 3 (DNL +0.343, INL +0.558 LSB) | 3 (DNL +0.343, INL +0.516 LSB) | transistors |
| trim_residual: largest input-referred crossing error after trim, 20 seeds | at most 4 mV | 3.81 mV (seed 14; the other 19 seeds 2.28 to 3.53 mV) | | | | transistors |
| trim_settle: first judged trim-mode sample after a change of tap pair, less the settled one | at most 0.5 mV | 0.003 mV | 0.149 mV | 0.286 mV | 0.010 mV | transistors |
| trim_range: smaller side of the smallest preamp | at least 15 mV | 21.19 mV | 28.81 mV | 18.11 mV | 20.39 mV | transistors |
| trim_range_drawn: the same on the drawn cell alone | at least 15 mV | 24.20 mV | 33.08 mV | 19.24 mV | 22.82 mV | extracted cell |
| power: supply power, ladder aside | at most 12 mW | 10.98 mW | | | | transistors |
| linearity_yield: DNL and INL within ±0.5 LSB, 200 draws | at least 99% | | **2% and 3%** (seeds 1 and 2) | | | model |
| sndr: near-Nyquist input | at least 34 dB | 34.89 dB on the transistors' 64-sample record | 34.37 and 34.60 dB (seeds 1 and 2, median of 100 draws) | | | model (slow) |
| sfdr (stretch) | at least 45 dB | 41.93 dB on the transistors' record | 42.52 and 43.42 dB | | | model (slow) |
| model_agreement: untrimmed transition levels, model against transistors | at most 0.15 LSB | **0.41 and 0.43 LSB** (seeds 1 and 2, resolution 0.028 LSB) | | | | model and transistors |
| offset_sigma (stretch): untrimmed crossing rms | below 3 mV | 4.23 mV (mean of seeds 1 to 20) | | | | transistors |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0, 0 | | | | logic |
| sequencer_route, sequencer_slack_slow, sequencer_slack_fast | 0 violations, slack ≥ 0 | 0 violations, 0.231 ns at slow and 0.069 ns at fast | | | | stock flow |

The CI run on c2ce494 took 55 minutes 47 seconds and 25,080 s of CPU (user and system
time of the whole machine over the run), and it exited 0. hoofold gave SIGNOFF OPEN (spec check
3,141 s, with linearity_yield and model_agreement open in `signoff/pending`; faults 3 of 3
caught, 182 s). trim_preamp gave SIGNOFF PASS, and pytest gave 111 passed.

The main hold switches are eight fingers each and the calibration cross caps 6.8 fF, so that
the trim-mode sample of a tap follows the normal-mode sample of the same level under mismatch
(`doc/notes/hold-switch-length-mismatch.md`). trim_seq judges the first code of each preamp
only once the calibration path has settled to the new tap pair, two clocks later than the
other codes (`doc/notes/trim-first-sample-settling.md`).

The static ring error of the front without mismatch (`make static`) is +0.095/−0.089 LSB of
INL at tt, +0.159/−0.162 at slow, +0.148/−0.149 at cold and +0.085/−0.104 at fast. The trimmed preamp is
drawn in 2,685 µm² (94.3 × 28.4 µm) with 203 fF of wiring capacitance, DRC-clean and
LVS-matched, and `doc/img/trim_preamp_layout.png` shows it. The datasheet is
`doc/datasheet.rst`.

Rows that are not met, budgets of the plan that this cut misses, and parts of the
specification that are not built yet are listed in `signoff/pending`, which CI prints at
the end of every run. The largest open item is the comparator's offset (5.45 mV sigma at
slow in the model's block run against a budget of 0.9 mV at the input), which keeps the
linearity yield at 1.5 to 2% until each comparator gets an offset correction of its own.

## Set-up and use

The project needs the tools of this machine: ngspice 45 with the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, xschem, Magic, KLayout and netgen, Verilator, Icarus Verilog,
Yosys and the stock OpenROAD flow in `$FLOW_HOME`, Python 3.11, and `signoff`, the
project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A
run that ends in `SIGNOFF OPEN` has failed only rows that stand in `signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | netlists the cells, runs the trim search at tt, converts a short full-scale sine on the whole core and prints the codes, with a plot in `build/demo/demo.png` |
| `make test` | what CI runs: the Python tests, then `signoff run` on `signoff/hoofold.toml` with `signoff/trim_preamp.toml` alongside, then the open items |

Both make their own Python environment in `build/venv` from `requirements.txt` and
build the netlists, the layout and the sequencer's d_cosim library first. Outside CI:

| command | what it does |
|---|---|
| `make trim CORNER=tt SEED=3` | the production trim on the short top in one ngspice deck: trim_seq in d_cosim searches, its frame is decoded, the codes go on TRIM[31:0] and every trimmed crossing is bisected at the input; `SEED` is optional |
| `make model` | the model's block runs at slow, seed 1, and its yield and spectrum |
| `make agreement SEED=1` | the untrimmed transition levels of the whole converter at tt against the model |
| `make sequencer` | trim_seq's Verilator bench, Icarus reset test and stock-flow run |
| `make review`, `make static`, `make crossings` | the block benches behind the design review, the static sweep of the front at every corner, and each block's shortest bench at slow, cold and the three crossings that CI does not run (ff at 1.08 V and 85 °C, ss with best-case passives, ff with worst-case passives); `-j` runs them side by side |
| `make layout`, `make extract` | draw trim_preamp and extract it for benches run by hand |

A single block bench runs as `python3 -m hoofold.spice benches/blocks/BENCH.sp --corner
slow`, and a converter bench as `python3 -m hoofold.bench residual --corner tt --seed 3`.

## Benches

| bench | netlist | what it prints |
|---|---|---|
| ramp | trim search on the short netlist, then a 250 MS/s ramp of 4.5 samples per LSB on the whole core, 2 LSB over range at each end, in four parts side by side | `min_code_hits`, the trim codes |
| residual | short netlist: static crossings at code 8, the trim search, then a bisection of each trimmed crossing at the converter's input | `max_error_mv` (input-referred), `max_held_error_mv`, `untrimmed_rms_mv` |
| trim_range | short netlist, static crossing of every P*k* at codes 0, 7, 8 and 15 | `range_mv`, the smaller side of the smallest preamp from the midpoint of codes 7 and 8 |
| power | whole core, near-Nyquist full-scale sine (121 MHz) in two runs side by side, each settling 12 cycles and then converting 32 samples while the supplies are averaged, the second with the sine where the first's window ended | `supply_mw`, and `sndr_db` and `sfdr_db` of the 64-sample record |
| model | block runs of the model at the corner and seed, then 200 model draws and a 2,048-sample spectrum (`doc/model.rst`) | `linearity_yield_pct`, `sndr_db`, `sfdr_db` |
| agreement | whole core, untrimmed: every transition bisected at the input, against the model fed from block runs of the seed's own draws | `max_error_lsb`, `resolution_lsb` |
| sequencer_bench, sequencer_reset, sequencer_flow | trim_seq in Verilator around a model of the chain, in Icarus, and through the stock OpenROAD flow (`doc/sequencer.rst`) | `failures`, `unknown_outputs`, `route_violations`, `slack_slow_ns`, `slack_fast_ns` |
| trim_settle | short netlist, codes at 8: CAL_EN, then each CAL_SEL, changed on a falling edge as trim_seq changes them, and each tap pair held for eight samples, read in mid-hold | `first_sample_max_mv`, the sample that trim_seq judges first after the change less the last one |
| trim_sample (by hand) | short netlist, codes at 8: each tap pair held in trim mode for eight samples, then the same level through INP and INN for two, read in mid-hold against the live tap pair | `trim_sample_settled_pK_mv`, the settled trim-mode sample less the normal-mode one |
| trim_cell (`signoff/trim_preamp.toml`) | the extracted trim_preamp between a preamp1 and a folder input, DC crossings at codes 0, 7, 8 and 15 and settling at 250 MS/s | `range_mv`, `step_mv`, the settling errors |

The short netlist (`hoofold_chain`) keeps the four comparators at m = 0, which
observe the eight trimmed preamps, and loads every other ring tap with the input
stage of a comparator in reset. `spice/hoofold.spice` joins the core and trim_seq into
the macro (`hoofold`) and the short netlist and trim_seq into `hoofold_chain_top`, with
the sequencer in d_cosim behind XSPICE bridges. Those decks take about twice the time
points of the netlists without the sequencer (`doc/notes/trim-cosim-time-points.md`), so
the residual and ramp benches of CI run trim_seq's search as written in the control
language of their decks, with the RTL's timing (three clocks a code, and two more before the
first code of each preamp), and `make trim`
and `python3 -m hoofold.bench residual_sequencer` run the sequencer itself.

The static crossings come from a transient, not from a DC analysis. The clock stops in
track after its first nanosecond, and the input sweeps slowly down through the crossings
of P0 to P3 and back, then up through those of P4 to P7 and back. Each crossing is the
mean of its two passes, which cancels the chain's lag. In a DC analysis the bootstrap
capacitors of the sampling switches float, so the switch gates have no defined voltage
and the solver fails for some seeds and corners.
