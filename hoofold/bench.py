"""Transistor benches of the converter: trim search, residual, trim range, ramp and power.

Inside signoff each runs as a command bench and takes its models and cells from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Run by hand it makes its own corner header."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import encoder, measure, record, spice
from .spice import ROOT, SpiceError

PERIOD = 4e-9
FIRST_EDGE = 3e-9
CM = 0.85
LSB = 12.5e-3
PREAMPS = 8
WARMUP_CYCLES = 3

# Integration of every converter transient. Gear with reltol 2e-3 and a 200 ps step limit
# took half the CPU of reltol 1e-3 and 40 ps on a whole ramp at cold and gave the same
# codes (doc/cost.rst). The trapezoidal rule is not used: it moved the worst DNL of that
# ramp and stopped at slow with a timestep too small.
INTEGRATION = "method=gear reltol=2e-3"
TRAN_STEP, TRAN_MAX_STEP = "5p", "200p"


# Every node has a 1 Gohm resistor to ground (rshunt), which ties down the bootstrap islands
# of track_hold that have no DC path of their own. That is of the order of junction leakage
# when hot. 10 Mohm let the static select bootstraps droop, and the trim search then ran
# every code to its end.
RSHUNT = "1e9"


def tran(stop):
    return f"tran {TRAN_STEP} {stop:.4e} 0 {TRAN_MAX_STEP}"


def tap_mv(k):
    """Ideal threshold of preamp Pk."""
    return -350.0 + 100.0 * k


def observing_comparator(k):
    return 8 * (k % 4)


def rising(k):
    return k < 4


class Setup:
    """Where the models and cells come from, and where the runs go."""

    def __init__(self, corner, seed, folder):
        self.corner, self.seed, self.folder = corner, seed, Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.includes = f'.include "{header}"\n.include "{netlist}"\n'
        else:
            self.vdd = float(spice.corners()[corner]["vdd"]) if corner in spice.corners() else None
            (self.folder / "header.spice").write_text(spice.corner_header(corner, seed))
            (self.folder / "cells.spice").write_text(spice.cell_includes())
            self.includes = f'.include "{self.folder / "header.spice"}"\n.include "{self.folder / "cells.spice"}"\n'
        kit = spice.pdk_root() / spice.KIT_CELLS
        self.includes += f'.include "{kit}"\n'
        self.includes += "".join(f'.include "{ROOT / "spice" / name}"\n'
                                 for name in ("hoofold_core.spice", "comparator_load.spice", "hoofold.spice"))

    def deck(self, title, body):
        return f"* {title}\n{self.includes}.options {INTEGRATION} klu rshunt={RSHUNT}\n{body}\n.end\n"


# Tops that carry the sequencer, and the path of the core inside each
SEQUENCER_TOPS = {"hoofold_chain_top": "xdut.xchain", "hoofold": "xdut.xcore"}


def core_path(top):
    return SEQUENCER_TOPS.get(top, "xdut")


def stimulus(setup, top, source=None, clock="run"):
    """Supplies, references, bias, clock and input around the device under test. The clock
    runs, or with clock="track" it stops in track after the first nanosecond."""
    vdd = setup.vdd
    if clock == "run":
        clock_source = f"vclk clk_source 0 dc 0 pulse({vdd} 0 {FIRST_EDGE - 2.025e-9:.4g} 50p 50p 1.95n 4n)"
    elif clock == "track":
        clock_source = f"vclk clk_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)"
    else:
        raise ValueError(f"unknown clock {clock!r}")
    lines = [
        "* supplies and references",
        f"vdda VDDA 0 {vdd}",
        f"vddd VDDD 0 {vdd}",
        "vss VSS 0 0",
        "vreft reft_source 0 1.075",
        "rreft reft_source REFT 1",
        "vrefb refb_source 0 0.625",
        "rrefb refb_source REFB 1",
        "ibias VDDA IBIAS 50u",
        "",
        "* 250 MHz clock, 50 ps edges, 50 ohm. A transient starts it high, so that its",
        "* operating point is found in hold, where every bootstrap node of track_hold is driven.",
        clock_source,
        "rclk clk_source CLK 50",
        "",
        "* input: 100 ohm differential source around 0.85 V; vdiff sets half the difference",
        f"vcm cm 0 {CM}",
        f"vdiff inp_source cm {'dc 0' if source is None else source}",
        "einn inn_source cm inp_source cm -1",
        "rinp inp_source INP 50",
        "rinn inn_source INN 50",
        "",
        "* trim codes start at 8 and calibration select at 0, through 1 kohm",
    ]
    for index in range(32):
        level = vdd if index % 4 == 3 else 0
        lines += [f"vtrim{index} trim{index}_source 0 dc {level}", f"rtrim{index} trim{index}_source TRIM{index} 1k"]
    pins = ["INP INN REFT REFB IBIAS CLK", " ".join(f"TRIM{i}" for i in range(32))]
    if top in SEQUENCER_TOPS:
        lines += ["", "* trim mode off, through 1 kohm", "vtrim_en trim_en_source 0 dc 0", "rtrim_en trim_en_source TRIM_EN 1k"]
        pins.append("TRIM_EN")
    else:
        for name in ("cal_en", "cal_sel0", "cal_sel1", "cal_sel2"):
            lines += [f"v{name} {name}_source 0 dc 0", f"r{name} {name}_source {name.upper()} 1k"]
        pins.append("CAL_EN CAL_SEL0 CAL_SEL1 CAL_SEL2")
    if top in ("hoofold_chain", "hoofold_chain_top"):
        pins.append("FINE0 FINE8 FINE16 FINE24")
    else:
        pins.append(" ".join(f"FINE{i}" for i in range(32)) + " COARSE")
    if top in SEQUENCER_TOPS:
        pins.append("TRIM_SO TRIM_DONE")
    pins.append("VDDA VDDD VSS")
    instance = "xdut " + "\n+ ".join(pins) + f" {top}"
    if top in SEQUENCER_TOPS:
        instance += f" vdd={vdd}"
    lines += ["", instance]
    return "\n".join(lines)


def code_alters(k, code_expression, vdd):
    """Control lines that put a code on the trim pins of Pk."""
    bits = [f"({code_expression} - 2*floor(({code_expression})/2))",
            f"(floor(({code_expression})/2) - 2*floor(({code_expression})/4))",
            f"(floor(({code_expression})/4) - 2*floor(({code_expression})/8))",
            f"floor(({code_expression})/8)"]
    return [f"alter vtrim{4 * k + b} dc = {vdd}*{bit}" for b, bit in enumerate(bits)]


def fixed_code_alters(k, code, vdd):
    return [f"alter vtrim{4 * k + b} dc = {vdd if code >> b & 1 else 0}" for b in range(4)]


def select_tap(setup, k):
    """Control lines that put CAL_SEL on tap pair k + 1."""
    return [f"alter vcal_sel{b} dc = {setup.vdd if k >> b & 1 else 0}" for b in range(3)]


def advance(time_expression):
    return [f"let until = {time_expression}", "delete all", "stop when time > $&until", "resume"]


# As trim_seq does, the search puts a code on at a falling edge of CLK, lets the sample after
# it settle, and reads the decision of the sample after that on the falling edge 6 ns after
# its sampling edge, three clocks after the change, where it puts the next code on. The first
# code of each preamp, which goes on with a new tap pair, waits TAP_SETTLE_CLOCKS more, as
# trim_seq's TAP_SETTLE_CLOCKS does.
SEARCH_READ_AFTER_EDGE = 2e-9
SEARCH_CLOCKS = 3
TAP_SETTLE_CLOCKS = 2


def search_control(setup, k):
    """trim_seq's search for Pk: each code settles one cycle and is judged on the next sample. It
    keeps the lowest code that puts the crossing at or above the tap, and stops at code 0 or 15
    with a flag."""
    vdd = setup.vdd
    comparator = observing_comparator(k)
    above = f"1 - bit" if rising(k) else "bit"
    lines = [f"* search of P{k}", "alter vcal_en dc = " + str(vdd)] + select_tap(setup, k)
    lines += ["let code = 8", "let direction = 0", "let done = 0", "let flag = 0", "let steps = 0",
              f"let edge = edge + {TAP_SETTLE_CLOCKS}*period", "while done eq 0"]
    lines += ["  " + line for line in code_alters(k, "code", vdd)]
    lines += [f"  let edge = edge + {SEARCH_CLOCKS}*period"] + ["  " + line for line in advance(f"edge + {SEARCH_READ_AFTER_EDGE}")]
    lines += [f"  let bit = v(fine{comparator})[length(time)-1] gt {vdd / 2}",
              f"  let above = {above}",
              "  let steps = steps + 1",
              "  if direction eq 0",
              "    if above eq 1",
              "      let direction = 1",
              "    else",
              "      let direction = 2",
              "    end",
              "  end",
              "  if direction eq 1",
              "    if above eq 1",
              "      if code eq 0",
              "        let flag = 1",
              "        let done = 1",
              "      else",
              "        let code = code - 1",
              "      end",
              "    else",
              "      let code = code + 1",
              "      let done = 1",
              "    end",
              "  else",
              "    if above eq 1",
              "      let done = 1",
              "    else",
              "      if code eq 15",
              "        let flag = 1",
              "        let done = 1",
              "      else",
              "        let code = code + 1",
              "      end",
              "    end",
              "  end",
              "end"]
    lines += code_alters(k, "code", vdd)
    lines += [f"let code_p{k} = code", f"let flag_p{k} = flag", f"let steps_p{k} = steps",
              f"echo trim_code_p{k} = $&code", f"echo trim_flag_p{k} = $&flag", f"echo trim_steps_p{k} = $&steps"]
    return lines


def timing_vectors():
    """Clock period and the first edge after the warm-up. They must be made before any analysis,
    because ngspice keeps a vector in the plot that was current when it was made."""
    return [f"let period = {PERIOD}", f"let edge = {FIRST_EDGE + WARMUP_CYCLES * PERIOD}"]


def start_transient(after_edge=None):
    """The transient up to the rising edge after the warm-up, or after_edge seconds past it."""
    until = "edge" if after_edge is None else f"edge + {after_edge}"
    return [f"let until = {until}", "stop when time > $&until", tran(FIRST_EDGE + 400 * PERIOD)]


def start_search():
    """Up to the falling edge after the warm-up, where trim_seq puts CAL_EN and P0's first code on."""
    return start_transient(SEARCH_READ_AFTER_EDGE)


def searches(setup):
    lines = []
    for k in range(PREAMPS):
        lines += search_control(setup, k)
    return lines


def parse_search(text):
    found = spice.figures(text)
    codes, flags = [], []
    for k in range(PREAMPS):
        if f"trim_code_p{k}" not in found:
            raise SpiceError(f"the search printed no code for P{k}")
        codes.append(int(round(found[f"trim_code_p{k}"])))
        flags.append(int(round(found[f"trim_flag_p{k}"])))
    return codes, flags


def run_search(setup):
    """Trim codes of P0 to P7 from trim_seq's search, written in the control language, on the
    short netlist."""
    body = stimulus(setup, "hoofold_chain")
    body += "\n.save v(fine0) v(fine8) v(fine16) v(fine24)\n"
    control = ["set noaskquit"] + timing_vectors() + start_search() + searches(setup)
    deck = setup.deck("trim search on the short netlist", body + "\n.control\n" + "\n".join(control) + "\n.endc")
    text = spice.run(deck, setup.folder / "search", "search", minutes=60)
    return parse_search(text)


# trim search on the sequencer

# The deck looks at the pins half a nanosecond after each rising edge. TRIM_SO, TRIM_DONE and
# CAL_EN change on falling edges, so they are steady there.
PIN_READ_AFTER_EDGE = 0.5e-9

# Reset release and at most 9 codes for each preamp, with the tap pair's settling before the first
SEARCH_CYCLES = 8 + PREAMPS * (9 * SEARCH_CLOCKS + TAP_SETTLE_CLOCKS)
FRAME_BITS = 41
FRAME_CYCLES = FRAME_BITS + 2
SEQUENCER_MODEL = ROOT / "build" / "cosim" / "trim_seq_cosim.spice"


class FrameError(SpiceError):
    pass


def decode_frame(so, done):
    """Codes and flags of P0 to P7 from TRIM_SO and TRIM_DONE sampled once a clock from any time
    before the frame. The frame is a start bit of 1, 32 code bits and 8 flags, P0 first and LSB
    first, and TRIM_DONE rises on the clock after the last bit."""
    so, done = [int(bit) for bit in so], [int(bit) for bit in done]
    if len(so) != len(done):
        raise ValueError("TRIM_SO and TRIM_DONE need one sample each a clock")
    start = next((index for index, bit in enumerate(so) if bit), None)
    rise = next((index for index, bit in enumerate(done) if bit), None)
    if start is None or (rise is not None and rise <= start):
        where = "before TRIM_DONE rose" if rise is not None else f"in {len(so)} clocks"
        raise FrameError(f"no start bit on TRIM_SO {where}")
    if rise is not None and rise < start + FRAME_BITS:
        raise FrameError(f"TRIM_DONE rose after {rise - start} of the {FRAME_BITS} frame bits")
    if len(so) < start + FRAME_BITS:
        raise FrameError(f"the frame stops after {len(so) - start} of its {FRAME_BITS} bits")
    if rise != start + FRAME_BITS:
        raise FrameError(f"TRIM_DONE missing on the clock after the last of the {FRAME_BITS} frame bits")
    bits = so[start + 1:start + FRAME_BITS]
    codes = [sum(bits[4 * k + b] << b for b in range(4)) for k in range(PREAMPS)]
    return codes, bits[4 * PREAMPS:]


def start_trim_mode(setup):
    return ["* trim mode", f"alter vtrim_en dc = {setup.vdd}"]


def wait_control(setup, node, level, limit, name):
    """Step one clock at a time until the node is high (level 1) or low (level 0), for at most
    limit clocks. The deck prints NAME_seen and NAME_cycles."""
    compare = "gt" if level else "lt"
    lines = [f"* wait for {node} {'high' if level else 'low'}", f"let {name}_cycles = 0", "let waiting = 1",
             "while waiting eq 1", "  let edge = edge + period"]
    lines += ["  " + line for line in advance(f"edge + {PIN_READ_AFTER_EDGE}")]
    lines += [f"  let {name}_cycles = {name}_cycles + 1",
              f"  let {name}_seen = v({node})[length(time)-1] {compare} {setup.vdd / 2}",
              f"  if {name}_seen eq 1",
              "    let waiting = 0",
              "  end",
              f"  if {name}_cycles ge {limit}",
              "    let waiting = 0",
              "  end",
              "end",
              f"echo {name}_seen = $&{name}_seen",
              f"echo {name}_cycles = $&{name}_cycles"]
    return lines


def check_wait(found, name, what):
    if found.get(f"{name}_seen") != 1:
        cycles = found.get(f"{name}_cycles")
        raise SpiceError(f"{what}" + (f" within {int(cycles)} clocks" if cycles is not None else ", the deck stopped before it"))


def dac_code_control(setup):
    """Print the code on each preamp's DAC pins as dac_code_pK."""
    lines = ["* codes on the DAC pins"]
    for k in range(PREAMPS):
        bits = [f"{1 << b}*(v(xdut.dac{4 * k + b})[length(time)-1] gt {setup.vdd / 2})" for b in range(4)]
        lines += [f"let dac_code_p{k} = " + " + ".join(bits), f"echo dac_code_p{k} = $&dac_code_p{k}"]
    return lines


def dac_saves():
    return " ".join(f"v(xdut.dac{i})" for i in range(32))


def frame_samples(setup, path):
    """TRIM_SO and TRIM_DONE from a wrdata file, read after each rising edge from the start of
    trim mode on."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"cannot read the frame {path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 2:
        raise SpiceError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, not TRIM_SO and TRIM_DONE")
    time, so, done = table[:, 0], table[:, 1], table[:, 3]
    first = FIRST_EDGE + WARMUP_CYCLES * PERIOD + PIN_READ_AFTER_EDGE
    reads = np.arange(first, time[-1] + 1e-12, PERIOD)
    return np.interp(reads, time, so) > setup.vdd / 2, np.interp(reads, time, done) > setup.vdd / 2


def check_dac_codes(found, codes):
    """The codes of the frame must be those that were on the DACs."""
    held = [found.get(f"dac_code_p{k}") for k in range(PREAMPS)]
    if None in held:
        raise SpiceError("the deck printed no DAC code for " + ", ".join(f"P{k}" for k in range(PREAMPS) if held[k] is None))
    if [int(round(code)) for code in held] != list(codes):
        raise SpiceError(f"the frame gives codes {' '.join(map(str, codes))} but the DACs held "
                         + " ".join(str(int(round(code))) for code in held))


def run_sequencer(setup, deck, folder, name, minutes):
    """Run a deck that holds the sequencer. A missing library is only a warning to ngspice,
    which then simulates the bridges with no model behind them."""
    if not SEQUENCER_MODEL.is_file():
        raise SpiceError(f"no {SEQUENCER_MODEL} (run make cosim)")
    text = spice.run(deck, folder, name, minutes)
    if "d_cosim failed" in text or "Cannot open shared library" in text:
        raise SpiceError(f"ngspice could not load the sequencer, see {Path(folder) / (name + '.log')}")
    return text


def run_search_on_sequencer(setup):
    """Trim codes and flags of P0 to P7 from the sequencer's search on the short netlist."""
    body = stimulus(setup, "hoofold_chain_top") + "\n.save v(trim_so) v(trim_done)\n"
    control = ["set noaskquit"] + timing_vectors() + start_transient() + start_trim_mode(setup)
    control += wait_control(setup, "trim_done", 1, SEARCH_CYCLES + FRAME_CYCLES, "done")
    control += ["wrdata frame.txt v(trim_so) v(trim_done)"]
    deck = setup.deck("trim search on the short netlist", body + "\n.control\n" + "\n".join(control) + "\n.endc")
    folder = setup.folder / "search"
    found = spice.figures(run_sequencer(setup, deck, folder, "search", minutes=60))
    check_wait(found, "done", "TRIM_DONE did not rise")
    return decode_frame(*frame_samples(setup, folder / "frame.txt"))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def arguments(name, argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m hoofold.bench {name}")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    seed = os.environ.get("SIGNOFF_SEED")
    parser.add_argument("--seed", type=int, default=int(seed) if seed else None)
    parser.add_argument("--dir", type=Path, default=Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    args = parser.parse_args(argv)
    if args.dir is None:
        args.dir = ROOT / "build" / "bench" / f"{name}-{args.corner}{'-s%d' % args.seed if args.seed else ''}"
    if "SIGNOFF_HEADER" not in os.environ and args.corner not in spice.corners():
        parser.error(f"unknown corner {args.corner!r}; the corners are {', '.join(spice.corners())}")
    return args


# residual

# The search leaves the crossing between the tap and one step above it, so the bisection starts
# in a window just wider than that and falls back to a wide one when the crossing is not inside.
# The near window ends at the specification's 4 mV, so that a crossing within a bisection step
# of the limit is never reported on the wrong side of it: one beyond it is bisected again in the
# wide window (doc/notes/residual-bisection-window.md).
NEAR_WINDOW_MV, NEAR_STEPS = (-1.0, 4.0), 4
WIDE_WINDOW_MV, WIDE_STEPS = (-16.0, 16.0), 8
READ_AFTER_EDGE = 3.5e-9
HOLD_PROBE_AFTER_EDGE = 2.0e-9


# Static crossings. The clock stops in track and the input is swept slowly down and back
# up through the crossings of P0 to P3, then up and back down through those of P4 to P7.
# The mean of the two passes cancels the chain's lag. A DC analysis cannot take the place
# of this sweep: in track the bootstrap capacitors of track_hold float, so their charge,
# and with it the switch's gate, is undefined in DC and the solver wanders.
SWEEP_SPAN = 0.205
SWEEP_RATE = 1e6
SWEEP_START = 6e-9
SWEEP_MAX_STEP = "4n"


def sweep_legs():
    """Start and end times of the four legs: down to -SWEEP_SPAN, back, up to +SWEEP_SPAN, back."""
    leg = SWEEP_SPAN / SWEEP_RATE
    return [(SWEEP_START + index * leg, SWEEP_START + (index + 1) * leg) for index in range(4)]


def sweep_source():
    legs = sweep_legs()
    points = [(0, 0), (SWEEP_START, 0)] + [(end, level) for (_, end), level in
                                           zip(legs, (-SWEEP_SPAN, 0, SWEEP_SPAN, 0))]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def sweep_control(setup, code, name, taps=False, core="xdut"):
    """One quasi-static sweep with every trimmed preamp at one code. It writes the input, the
    four observed ring differences and, with taps, the tap pair levels to NAME.txt."""
    lines = []
    for k in range(PREAMPS):
        lines += fixed_code_alters(k, code, setup.vdd)
    stop = sweep_legs()[-1][1]
    lines += [f"tran {TRAN_STEP} {stop:.6e} 0 {SWEEP_MAX_STEP}", "let vin = v(inp_source) - v(cm)"]
    columns = ["vin"]
    for node in (0, 8, 16, 24):
        lines.append(f"let ring{node} = v({core}.tp{node}) - v({core}.tn{node})")
        columns.append(f"ring{node}")
    if taps:
        for k in range(PREAMPS):
            lines.append(f"let tap{k} = v({core}.xfront.ta{k + 1}) - v({core}.xfront.tb{k + 1})")
            columns.append(f"tap{k}")
    return lines + [f"wrdata {name}.txt " + " ".join(columns)]


def sweep_saves(taps=False, core="xdut"):
    saves = ["v(inp_source)", "v(cm)"] + [f"v({core}.tp{node}) v({core}.tn{node})" for node in (0, 8, 16, 24)]
    if taps:
        saves += [f"v({core}.xfront.ta{tap}) v({core}.xfront.tb{tap})" for tap in range(1, 9)]
    return ".save " + " ".join(saves) + "\n"


def sweep_crossings(path, taps=False):
    """Crossings of P0 to P7 at the input in mV, the lag between the two passes of each, and,
    with taps, the tap pair levels in mV at the start of the sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"cannot read the sweep {path}: {error}") from None
    signals = 1 + 4 + (PREAMPS if taps else 0)
    if table.shape[1] != 2 * signals or table.shape[0] < 100:
        raise SpiceError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, "
                         f"not a whole sweep of {signals} signals")
    time, values = table[:, 0], table[:, 1::2]
    vin = values[:, 0]
    legs = sweep_legs()
    crossings, lags = [], []
    for k in range(PREAMPS):
        ring = values[:, 1 + k % 4]
        passes = []
        for first, last in (legs[0], legs[1]) if k < 4 else (legs[2], legs[3]):
            window = (time >= first) & (time <= last)
            try:
                passes.append(2e3 * measure.zero_crossing(vin[window], ring[window], tap_mv(k) / 2e3))
            except measure.MeasureError as error:
                raise SpiceError(f"P{k} in {path}: {error}") from None
        crossings.append(sum(passes) / 2)
        lags.append(abs(passes[1] - passes[0]) / 2)
    levels = None
    if taps:
        at = int(np.searchsorted(time, SWEEP_START))
        levels = [1e3 * values[at, 5 + k] for k in range(PREAMPS)]
    return crossings, lags, levels


def run_sweeps(setup, codes, folder, title, taps=False, top="hoofold_chain"):
    """Quasi-static sweeps of the short netlist, one deck for each code, side by side. With the
    sequencer's top the tester's TRIM pins reach the DACs through it, in its reset."""
    core = core_path(top)
    body = stimulus(setup, top, sweep_source(), clock="track") + "\n" + sweep_saves(taps, core)

    def sweep(code):
        control = ["set noaskquit"] + sweep_control(setup, code, f"sweep_c{code}", taps, core)
        deck = setup.deck(f"{title}, code {code}", body + "\n.control\n" + "\n".join(control) + "\n.endc")
        if top in SEQUENCER_TOPS:
            run_sequencer(setup, deck, Path(folder) / f"c{code}", "sweeps", minutes=30)
        else:
            spice.run(deck, Path(folder) / f"c{code}", "sweeps", minutes=30)
        return sweep_crossings(Path(folder) / f"c{code}" / f"sweep_c{code}.txt", taps)

    with ThreadPoolExecutor(len(codes)) as pool:
        return dict(zip(codes, pool.map(sweep, codes)))


def bisection_loop(setup, k, steps, core="xdut"):
    """Each step reads the held difference in mid-hold and the decision after the strobe,
    and keeps the held level of the last step on each side of the crossing."""
    comparator = observing_comparator(k)
    input_above = "bit" if rising(k) else "1 - bit"
    lines = ["let step = 0", f"while step lt {steps}",
             "  let middle = (low + high)/2",
             "  alter vdiff dc = middle/2",
             "  let edge = edge + period"]
    lines += ["  " + line for line in advance(f"edge + {HOLD_PROBE_AFTER_EDGE}")]
    lines += [f"  let held = v({core}.xfront.hp)[length(time)-1] - v({core}.xfront.hn)[length(time)-1]"]
    lines += ["  " + line for line in advance(f"edge + {READ_AFTER_EDGE}")]
    lines += [f"  let bit = v(fine{comparator})[length(time)-1] gt {setup.vdd / 2}",
              f"  if {input_above} eq 1",
              "    let high = middle",
              "    let held_high = held",
              "  else",
              "    let low = middle",
              "    let held_low = held",
              "  end",
              "  let step = step + 1",
              "end"]
    return lines


def bisection_control(setup, k, core="xdut", tap=None):
    """Bisection of the trimmed crossing of Pk at the converter's input, through the external
    path, around its tap pair level (mV, the variable tap_pK unless given). The input changes
    during track, after the previous decision is out, so each step takes one cycle. The held
    difference at the crossing is kept as well."""
    tap = tap or f"$tap_p{k}"
    window = lambda bounds: [f"let low = ({tap} + {bounds[0]})/1000", f"let high = ({tap} + {bounds[1]})/1000",
                             "let first_low = low", "let first_high = high", "let held_low = 0", "let held_high = 0"]
    lines = [f"* bisection of P{k}"] + window(NEAR_WINDOW_MV) + bisection_loop(setup, k, NEAR_STEPS, core)
    lines += ["let outside = (low eq first_low) + (high eq first_high)", "if outside gt 0"]
    lines += ["  " + line for line in window(WIDE_WINDOW_MV) + bisection_loop(setup, k, WIDE_STEPS, core)]
    lines += ["end",
              f"let crossing_p{k} = 1000*(low + high)/2",
              f"let held_crossing_p{k} = 1000*(held_low + held_high)/2",
              f"let unbracketed_p{k} = (low eq first_low) + (high eq first_high)",
              f"echo input_crossing_p{k} = $&crossing_p{k}",
              f"echo held_crossing_p{k} = $&held_crossing_p{k}",
              f"echo unbracketed_p{k} = $&unbracketed_p{k}"]
    return lines


def residual_saves(core):
    saves = ["v(fine0) v(fine8) v(fine16) v(fine24)", f"v({core}.xfront.hp) v({core}.xfront.hn)",
             "v(trim_so) v(trim_done) v(xdut.cal_en)", dac_saves()]
    return ".save " + " ".join(saves) + "\n"


def residual_figures(found, codes, flags, lags):
    """Input-referred errors of the trimmed, held and untrimmed crossings against the tap pairs."""
    errors, held, untrimmed = [], [], []
    for k in range(PREAMPS):
        for name in (f"held_crossing_p{k}", f"input_crossing_p{k}", f"untrimmed_crossing_p{k}", f"tap_p{k}", f"unbracketed_p{k}"):
            if name not in found:
                raise SpiceError(f"the residual run printed no {name}")
        errors.append(found[f"input_crossing_p{k}"] - found[f"tap_p{k}"])
        held.append(found[f"held_crossing_p{k}"] - found[f"tap_p{k}"])
        untrimmed.append(found[f"untrimmed_crossing_p{k}"] - found[f"tap_p{k}"])
    figures = {f"trim_code_p{k}": codes[k] for k in range(PREAMPS)}
    figures |= {f"error_p{k}_mv": errors[k] for k in range(PREAMPS)}
    figures |= {f"untrimmed_p{k}_mv": untrimmed[k] for k in range(PREAMPS)}
    figures |= {f"tap_error_p{k}_mv": found[f"tap_p{k}"] - tap_mv(k) for k in range(PREAMPS)}
    figures |= {f"held_error_p{k}_mv": held[k] for k in range(PREAMPS)}
    unbracketed = [k for k in range(PREAMPS) if found[f"unbracketed_p{k}"] > 0]
    if unbracketed:
        raise SpiceError("the crossing of " + ", ".join(f"P{k}" for k in unbracketed) + " lies outside the widest bisection window")
    figures |= {"saturated_preamps": sum(flags),
                "max_error_mv": float(np.max(np.abs(errors))),
                "max_held_error_mv": float(np.max(np.abs(held))),
                "sweep_lag_mv": max(lags),
                "untrimmed_rms_mv": float(np.sqrt(np.mean(np.square(untrimmed))))}
    return figures


def residual(setup):
    body = stimulus(setup, "hoofold_chain") + "\n.save v(fine0) v(fine8) v(fine16) v(fine24) v(xdut.xfront.hp) v(xdut.xfront.hn) " + \
        " ".join(f"v(xdut.tp{node}) v(xdut.tn{node})" for node in (0, 8, 16, 24)) + " " + \
        " ".join(f"v(xdut.xfront.ta{tap}) v(xdut.xfront.tb{tap})" for tap in range(1, 9)) + "\n"
    crossings, lags, taps = run_sweeps(setup, [8], setup.folder / "untrimmed", "untrimmed crossings on the short netlist",
                                       taps=True)[8]
    found = {f"tap_p{k}": taps[k] for k in range(PREAMPS)}
    found |= {f"untrimmed_crossing_p{k}": crossings[k] for k in range(PREAMPS)}

    # The search runs the very same netlist with the same seed, so every device keeps its
    # draw, and it takes the tap levels of the sweep as numbers.
    control = ["set noaskquit"] + [f"set tap_p{k} = {found[f'tap_p{k}']:.6f}" for k in range(PREAMPS)]
    for k in range(PREAMPS):
        control += fixed_code_alters(k, 8, setup.vdd)
    control += timing_vectors() + start_search() + searches(setup) + ["alter vcal_en dc = 0"]
    for k in range(PREAMPS):
        control += bisection_control(setup, k)
    deck = setup.deck("trim residual on the short netlist", body + "\n.control\n" + "\n".join(control) + "\n.endc")
    text = spice.run(deck, setup.folder / "residual", "residual", minutes=60)
    found |= spice.figures(text)
    codes, flags = parse_search(text)
    return residual_figures(found, codes, flags, lags)


def residual_on_sequencer(setup):
    """The residual bench with trim_seq itself in d_cosim doing the search, run by hand: its decks
    take about twice the time points of the short netlist alone, too many for CI's residual seeds."""
    top = "hoofold_chain_top"
    core = core_path(top)
    crossings, lags, taps = run_sweeps(setup, [8], setup.folder / "untrimmed", "untrimmed crossings on the short netlist",
                                       taps=True, top=top)[8]
    found = {f"tap_p{k}": taps[k] for k in range(PREAMPS)}
    found |= {f"untrimmed_crossing_p{k}": crossings[k] for k in range(PREAMPS)}

    # The sequencer runs on the very same netlist with the same seed, so every device keeps its
    # draw, and the deck takes the tap levels of the sweep as numbers. The bisection starts when
    # CAL_EN drops and runs while the frame shifts out with the search codes on the DACs.
    control = ["set noaskquit"] + [f"set tap_p{k} = {found[f'tap_p{k}']:.6f}" for k in range(PREAMPS)]
    control += timing_vectors() + start_transient() + start_trim_mode(setup)
    control += wait_control(setup, "xdut.cal_en", 1, 8, "search_start")
    control += wait_control(setup, "xdut.cal_en", 0, SEARCH_CYCLES, "search_end")
    control += dac_code_control(setup)
    for k in range(PREAMPS):
        control += bisection_control(setup, k, core)
    control += wait_control(setup, "trim_done", 1, FRAME_CYCLES, "done")
    control += ["wrdata frame.txt v(trim_so) v(trim_done)"]
    body = stimulus(setup, top) + "\n" + residual_saves(core)
    deck = setup.deck("trim residual on the short netlist", body + "\n.control\n" + "\n".join(control) + "\n.endc")
    folder = setup.folder / "residual"
    found |= spice.figures(run_sequencer(setup, deck, folder, "residual", minutes=60))
    check_wait(found, "search_start", "CAL_EN did not rise in trim mode")
    check_wait(found, "search_end", "the search did not end")
    check_wait(found, "done", "TRIM_DONE did not rise")
    codes, flags = decode_frame(*frame_samples(setup, folder / "frame.txt"))
    check_dac_codes(found, codes)
    return residual_figures(found, codes, flags, lags)


# First judged sample against the settled trim-mode sample. As in trim_seq, CAL_EN and CAL_SEL
# change on falling edges, CAL_EN together with P0's select and each CAL_SEL with the next
# preamp's, and every tap pair is held for TRIM_SETTLE_SAMPLES samples. The held difference of
# the sample that trim_seq judges first after the change is compared with that of the last.
TRIM_SETTLE_SAMPLES = 8


def first_judged_sample():
    """Index of the sample that trim_seq judges first after a change of tap pair, counting from
    the one taken 2 ns after the change."""
    return 1 + TAP_SETTLE_CLOCKS


def trim_settle_control(setup, k):
    core = "xdut.xfront"
    held = f"1000*(v({core}.hp)[length(time)-1] - v({core}.hn)[length(time)-1])"
    lines = [f"* tap pair {k + 1} from a falling edge"]
    lines += [f"alter vcal_en dc = {setup.vdd}"] if k == 0 else []
    lines += select_tap(setup, k)
    for index in range(TRIM_SETTLE_SAMPLES):
        lines += ["let edge = edge + period"] + advance(f"edge + {SAMPLE_PROBE_AFTER_EDGE}")
        lines += [f"let held_s{index} = {held}"]
    lines += advance(f"edge + {SEARCH_READ_AFTER_EDGE}")
    lines += [f"let first_sample = held_s{first_judged_sample()} - held_s{TRIM_SETTLE_SAMPLES - 1}",
              f"echo first_sample_p{k}_mv = $&first_sample",
              f"echo settled_sample_p{k}_mv = $&held_s{TRIM_SETTLE_SAMPLES - 1}"]
    return lines


def short_netlist_figures(setup, title, saves, control, name):
    """Run a control block on the short netlist after the warm-up vectors and return its figures."""
    body = stimulus(setup, "hoofold_chain") + f"\n.save {saves}\n"
    control = ["set noaskquit"] + timing_vectors() + control
    deck = setup.deck(title, body + "\n.control\n" + "\n".join(control) + "\n.endc")
    return spice.figures(spice.run(deck, setup.folder / name, name, minutes=30))


def printed(found, names, bench_name):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"the {bench_name} run printed no {missing[0]}")
    return {name: found[name] for name in names}


def trim_settle(setup):
    control = start_search()
    for k in range(PREAMPS):
        control += trim_settle_control(setup, k)
    found = short_netlist_figures(setup, "first judged trim-mode sample against the settled one on the short netlist",
                                  "v(xdut.xfront.hp) v(xdut.xfront.hn)", control, "trim_settle")
    return trim_settle_figures(found)


def trim_settle_figures(found):
    """Each preamp's first judged sample less its settled one, and the largest of them either way."""
    names = [f"first_sample_p{k}_mv" for k in range(PREAMPS)]
    figures = printed(found, names + [f"settled_sample_p{k}_mv" for k in range(PREAMPS)], "trim_settle")
    figures["first_judged_sample"] = first_judged_sample()
    figures["first_sample_max_mv"] = max(abs(found[name]) for name in names)
    return figures


# Trim-mode sample against the normal-mode sample, run by hand: for each tap pair, the held
# difference against the live tap pair in mid-hold on the last of TRIM_SETTLE_SAMPLES samples in
# trim mode, then the same with INP and INN on the live tap pair. Their difference is what the
# search errs by, input-referred, once the calibration path has settled.

SAMPLE_PROBE_AFTER_EDGE = 1.5e-9


def trim_sample_control(setup, k):
    core = "xdut.xfront"
    held = f"v({core}.hp)[length(time)-1] - v({core}.hn)[length(time)-1]"
    pair = f"v({core}.ta{k + 1})[length(time)-1] - v({core}.tb{k + 1})[length(time)-1]"
    lines = [f"* trim-mode and normal-mode samples of tap pair {k + 1}", f"alter vcal_en dc = {setup.vdd}"]
    lines += select_tap(setup, k)
    for _ in range(TRIM_SETTLE_SAMPLES):
        lines += ["let edge = edge + period"] + advance(f"edge + {SAMPLE_PROBE_AFTER_EDGE}")
    lines += [f"let trim_sample = 1000*({held} - ({pair}))"]
    lines += ["alter vcal_en dc = 0", f"alter vdiff dc = {tap_mv(k) / 2000}",
              "let edge = edge + period"] + advance(f"edge + {SAMPLE_PROBE_AFTER_EDGE}")
    lines += [f"let live = {pair}", "alter vdiff dc = live/2"]
    for index in range(2):
        lines += ["let edge = edge + period"] + advance(f"edge + {SAMPLE_PROBE_AFTER_EDGE}")
        lines += [f"let normal_s{index} = 1000*({held} - ({pair}))"]
    lines += ["let settled = trim_sample - normal_s1", f"echo trim_sample_settled_p{k}_mv = $&settled"]
    return lines


def trim_sample(setup):
    saves = "v(xdut.xfront.hp) v(xdut.xfront.hn) " + " ".join(f"v(xdut.xfront.ta{tap}) v(xdut.xfront.tb{tap})" for tap in range(1, 9))
    control = start_transient()
    for k in range(PREAMPS):
        control += trim_sample_control(setup, k)
    found = short_netlist_figures(setup, "trim-mode sample against normal-mode sample on the short netlist", saves,
                                  control, "trim_sample")
    names = [f"trim_sample_settled_p{k}_mv" for k in range(PREAMPS)]
    figures = printed(found, names, "trim_sample")
    figures["trim_sample_settled_max_mv"] = max(abs(found[name]) for name in names)
    return figures


# trim range

RANGE_CODES = (0, 7, 8, 15)



def trim_range(setup):
    found = run_sweeps(setup, RANGE_CODES, setup.folder / "trim_range", "trim range of P0 to P7")
    figures, sides, steps = {}, [], []
    for k in range(PREAMPS):
        crossing = {code: found[code][0][k] for code in RANGE_CODES}
        middle = (crossing[7] + crossing[8]) / 2
        down, up = middle - crossing[0], crossing[15] - middle
        steps.append(crossing[8] - crossing[7])
        sides.append(min(down, up))
        figures |= {f"range_down_p{k}_mv": down, f"range_up_p{k}_mv": up, f"step_p{k}_mv": steps[-1]}
    figures |= {"step_min_mv": min(steps), "step_max_mv": max(steps), "range_mv": min(sides),
                "sweep_lag_mv": max(max(found[code][1]) for code in RANGE_CODES)}
    return figures


# ramp

SAMPLES_PER_LSB = 4.5
OVER_RANGE_LSB = 2
READ_AFTER_SAMPLE = PERIOD + 0.5e-9


def convert(setup, codes, source, count, folder, title, saves=(), measures=()):
    """Run the whole converter for count samples after the warm-up, with the input source given,
    and return the fine and coarse bits of each sample. Extra nodes and measure lines give the
    figures returned with the bits."""
    begin = FIRST_EDGE + WARMUP_CYCLES * PERIOD
    end = begin + (count + 1) * PERIOD
    body = stimulus(setup, "hoofold_core", source)
    body += "\n.save " + " ".join([f"v(fine{i})" for i in range(32)] + ["v(coarse)", *saves]) + "\n"
    control = ["set noaskquit"]
    for k in range(PREAMPS):
        control += fixed_code_alters(k, codes[k], setup.vdd)
    control += [tran(end), *measures,
                "wrdata bits.txt " + " ".join(f"v(fine{i})" for i in range(32)) + " v(coarse)"]
    deck = setup.deck(title, body + "\n.control\n" + "\n".join(control) + "\n.endc")
    figures = spice.figures(spice.run(deck, folder, "convert", minutes=60))
    fine, coarse = read_bits(folder / "bits.txt", begin, count, setup.vdd)
    return fine, coarse, figures


def read_bits(path, begin, count, vdd):
    """Fine and coarse bits of count samples from the first sampling edge at begin, read from
    the wrdata file of the 32 fine outputs and the coarse output."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"cannot read the bits {path}: {error}") from None
    time, values = table[:, 0], table[:, 1::2]
    if values.shape[1] != 33:
        raise SpiceError(f"{path} holds {values.shape[1]} signals, not 33")
    reads = begin + np.arange(count) * PERIOD + READ_AFTER_SAMPLE
    if reads[-1] > time[-1]:
        raise SpiceError(f"{path} ends at {time[-1]:.4g} s, before the last sample is out")
    bits = np.array([np.interp(reads, time, values[:, column]) > vdd / 2 for column in range(33)]).T.astype(np.uint8)
    return bits[:, :32], bits[:, 32]


def ramp_part(setup, codes, first, count, name):
    """One part of the ramp: samples first to first + count - 1 of the whole ramp."""
    step = LSB / SAMPLES_PER_LSB
    start = -(32 + OVER_RANGE_LSB) * LSB
    begin = FIRST_EDGE + WARMUP_CYCLES * PERIOD
    end = begin + (count + 1) * PERIOD
    value = lambda time: (start + step * (first + (time - begin) / PERIOD)) / 2
    source = f"pwl(0 {value(0):.6f} {end:.4e} {value(end):.6f})"
    fine, coarse, _ = convert(setup, codes, source, count, setup.folder / name, f"250 MS/s ramp, samples {first} to {first + count - 1}")
    return 2e3 * value(begin + np.arange(count) * PERIOD), fine, coarse


RAMP_PARTS = 4


def ramp(setup):
    """The ramp runs as four ngspice processes side by side, each with its own warm-up,
    because one process would take over an hour for the 306 samples."""
    codes, flags = run_search(setup)
    total = int(round((64 + 2 * OVER_RANGE_LSB) * SAMPLES_PER_LSB))
    bounds = [round(total * part / RAMP_PARTS) for part in range(RAMP_PARTS + 1)]
    parts = [(bounds[part], bounds[part + 1] - bounds[part], f"part{part}") for part in range(RAMP_PARTS)]
    with ThreadPoolExecutor(RAMP_PARTS) as pool:
        results = list(pool.map(lambda part: ramp_part(setup, codes, *part), parts))
    vin_mv = np.concatenate([part[0] for part in results])
    fine = np.concatenate([part[1] for part in results])
    coarse = np.concatenate([part[2] for part in results])
    record.write(setup.folder / "ramp_record.csv", vin_mv, fine, coarse)
    output = encoder.encode(fine, coarse)
    hits = measure.histogram(output)
    figures = {f"trim_code_p{k}": codes[k] for k in range(PREAMPS)}
    figures |= {"saturated_preamps": sum(flags), "samples": output.size, "missing_codes": int(np.sum(hits == 0)),
                "min_code_hits": int(hits.min())}
    if hits.min() > 0:
        levels = measure.ramp_transitions(output, vin_mv[0], vin_mv[-1])
        figures |= {"dnl_worst_lsb": measure.worst(measure.dnl(levels)), "inl_worst_lsb": measure.worst(measure.inl(levels))}
    return figures


# power

# Two windows of 32 samples make one coherent record of 64 samples with the sine at bin 31
# (121 MHz), so the bench also gives the SNDR and SFDR of the transistors near Nyquist.
POWER_SETTLE_CYCLES, POWER_WINDOW_CYCLES, POWER_PARTS, POWER_BIN, POWER_RECORD = 12, 32, 2, 31, 64
POWER_AMPLITUDE = 0.2


def power_part(setup, part):
    """Supply currents and output codes over one window of the sine. Part p starts its sine where
    the window of part p - 1 ended, so the parts together cover one continuous record."""
    frequency = POWER_BIN / (POWER_RECORD * PERIOD)
    phase = 360 * frequency * part * POWER_WINDOW_CYCLES * PERIOD % 360
    sine = f"sin(0 {POWER_AMPLITUDE} {frequency:.6e} 0 0 {phase:.4f})"
    body = stimulus(setup, "hoofold_core", sine)
    body += "\n.save i(vdda) i(vddd) " + " ".join(f"v(fine{i})" for i in range(32)) + " v(coarse)\n"
    start = FIRST_EDGE + POWER_SETTLE_CYCLES * PERIOD
    stop = start + POWER_WINDOW_CYCLES * PERIOD
    control = ["set noaskquit"]
    for k in range(PREAMPS):
        control += fixed_code_alters(k, 8, setup.vdd)
    control += [tran(stop + READ_AFTER_SAMPLE),
                f"meas tran analog_current avg i(vdda) from={start:.4e} to={stop:.4e}",
                f"meas tran digital_current avg i(vddd) from={start:.4e} to={stop:.4e}",
                "echo analog_amps = $&analog_current", "echo digital_amps = $&digital_current",
                "wrdata bits.txt " + " ".join(f"v(fine{i})" for i in range(32)) + " v(coarse)"]
    folder = setup.folder / f"power{part}"
    deck = setup.deck(f"power at 250 MS/s, near-Nyquist sine, window {part}", body + "\n.control\n" + "\n".join(control) + "\n.endc")
    found = spice.figures(spice.run(deck, folder, "power", minutes=40))
    if "analog_amps" not in found or "digital_amps" not in found:
        raise SpiceError(f"power window {part} printed no supply current")
    fine, coarse = read_bits(folder / "bits.txt", start, POWER_WINDOW_CYCLES, setup.vdd)
    return found["analog_amps"], found["digital_amps"], encoder.encode(fine, coarse)


def power(setup):
    """Supply power after the settling cycles, averaged over the windows, which run side by side,
    and the spectrum of the record they convert together."""
    with ThreadPoolExecutor(POWER_PARTS) as pool:
        parts = list(pool.map(lambda part: power_part(setup, part), range(POWER_PARTS)))
    analog = -1000 * setup.vdd * np.mean([part[0] for part in parts])
    digital = -1000 * setup.vdd * np.mean([part[1] for part in parts])
    codes = np.concatenate([part[2] for part in parts])
    np.savetxt(setup.folder / "power_codes.txt", codes, fmt="%d")
    sndr, sfdr = measure.spectrum_figures(codes, POWER_BIN)
    return {"supply_mw": analog + digital, "analog_mw": analog, "digital_mw": digital,
            "sndr_db": sndr, "sfdr_db": sfdr, "record_samples": codes.size}


BENCHES = {"residual": residual, "trim_range": trim_range, "ramp": ramp, "power": power,
           "residual_sequencer": residual_on_sequencer, "trim_sample": trim_sample,
           "trim_settle": trim_settle}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        sys.exit(f"usage: python3 -m hoofold.bench {{{','.join(BENCHES)}}} [--corner C] [--seed N] [--dir D]")
    name = argv[0]
    args = arguments(name, argv[1:])
    try:
        setup = Setup(args.corner, args.seed, args.dir)
        print_figures(BENCHES[name](setup))
    except (SpiceError, measure.MeasureError, OSError, ValueError) as problem:
        sys.exit(f"{name} bench failed: {problem}")


if __name__ == "__main__":
    main()
