"""Model against transistors: the untrimmed transition levels of one mismatch seed at typical."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench, encoder, measure, spice
from .model import ParameterError, converter, runs as model_runs
from .bench import FIRST_EDGE, LSB, PERIOD, WARMUP_CYCLES, Setup, SpiceError

TRANSITIONS = np.arange(1, 64)

# Each transition is bisected in a window around a first guess from the block runs: five
# halvings of +-0.45 LSB leave a bracket of 0.028 LSB, inside the 0.03 LSB that the comparison
# needs. A transition that the window misses is bisected again from 1.5 LSB either side of its
# ideal level, with seven halvings (0.023 LSB).
GUESS_WINDOW_LSB, GUESS_HALVINGS = 0.45, 5
WIDE_WINDOW_LSB, WIDE_HALVINGS = 1.5, 7
PARTS = 4

# echo prints six digits, so a bracket end within this of its window's end never moved
EDGE_MV = 0.01

# Each transition is bisected on its own, one sample a halving, so that every sample follows
# one at almost the same input, as in a slow sweep. The decision of a sample is out 3.3 ns
# after its edge at tt; the bench reads it 3.5 ns after the edge and puts the next level on
# then, which leaves the sampling switch half a nanosecond (five of its time constants) to
# follow a step of at most half the bracket. The residual bench bisects the same way.
READ_AFTER_EDGE = 3.5e-9


def ideal_mv(transition):
    return -400.0 + 12.5 * transition


def comparator_of(transition):
    """The comparator whose flip is this transition, and whether its bit rises with the input there."""
    index = (transition - 4) % encoder.FINE_BITS
    rises = bool(encoder.FALLS_FIRST[index]) if transition >= encoder.FINE_BITS else not encoder.FALLS_FIRST[index]
    return index, rises


def bisection_control(setup, windows, halvings):
    """Control lines of one part: each transition in turn, every sample's input the middle of
    its bracket, and each decision halving that bracket. windows maps each transition to its
    first bracket in mV."""
    transitions = sorted(windows)
    lines = []
    for transition in transitions:
        low, high = windows[transition]
        lines += [f"let low{transition} = {low / 1e3:.9e}", f"let high{transition} = {high / 1e3:.9e}"]
    first = transitions[0]
    lines += [f"alter vdiff dc = (low{first} + high{first})/4",
              f"let period = {PERIOD}", f"let edge = {FIRST_EDGE + (WARMUP_CYCLES - 1) * PERIOD}",
              f"stop when time > {FIRST_EDGE + (WARMUP_CYCLES - 1) * PERIOD + READ_AFTER_EDGE:.6e}",
              bench.tran(FIRST_EDGE + (WARMUP_CYCLES + len(transitions) * halvings + 2) * PERIOD)]
    for index, transition in enumerate(transitions):
        comparator, rises = comparator_of(transition)
        above = "bit" if rises else "1 - bit"
        following = transitions[index + 1] if index + 1 < len(transitions) else None
        lines += [f"* transition {transition} on comparator {comparator}", "let step = 0", f"while step lt {halvings}",
                  "  let edge = edge + period"]
        lines += ["  " + line for line in bench.advance(f"edge + {READ_AFTER_EDGE}")]
        lines += [f"  let bit = v(fine{comparator})[length(time)-1] gt {setup.vdd / 2}",
                  f"  let middle = (low{transition} + high{transition})/2",
                  f"  if {above} eq 1", f"    let high{transition} = middle", "  else",
                  f"    let low{transition} = middle", "  end",
                  "  let step = step + 1",
                  f"  if step lt {halvings}", f"    alter vdiff dc = (low{transition} + high{transition})/4"]
        if following is not None:
            lines += ["  else", f"    alter vdiff dc = (low{following} + high{following})/4"]
        lines += ["  end", "end"]
    for transition in transitions:
        lines += [f"let edge_mv = 1000*low{transition}", f"echo low{transition}_mv = $&edge_mv",
                  f"let edge_mv = 1000*high{transition}", f"echo high{transition}_mv = $&edge_mv"]
    return lines


def transistor_part(setup, windows, halvings, name, checks):
    """Bisection of the transitions in windows on the whole converter. Returns the brackets
    found, the transitions whose bracket never left an end of its window, and the draws that
    the run showed for the checked devices."""
    transitions = sorted(windows)
    body = bench.stimulus(setup, "hoofold_core")
    comparators = sorted({comparator_of(transition)[0] for transition in transitions})
    body += "\n.save " + " ".join(f"v(fine{index})" for index in comparators) + "\n"
    control = ["set noaskquit", "set altshow"] + [f"show {device} : delvto factuo w l" for device in checks]
    control += bisection_control(setup, windows, halvings)
    deck = setup.deck(f"transition levels by bisection, transitions {transitions[0]} to {transitions[-1]}",
                      body + "\n.control\n" + "\n".join(control) + "\n.endc")
    text = spice.run(deck, setup.folder / name, "bisection", minutes=90)
    found = spice.figures(text)
    brackets, missed = {}, []
    for transition in transitions:
        for key in (f"low{transition}_mv", f"high{transition}_mv"):
            if key not in found:
                raise SpiceError(f"{name} printed no {key}")
        low, high = found[f"low{transition}_mv"], found[f"high{transition}_mv"]
        first_low, first_high = windows[transition]
        if not first_low - EDGE_MV <= low < high <= first_high + EDGE_MV:
            raise SpiceError(f"{name}: bracket {low:.4f} to {high:.4f} mV of transition {transition} "
                             f"lies outside its window {first_low:.4f} to {first_high:.4f} mV")
        brackets[transition] = (low, high)
        if abs(low - first_low) < EDGE_MV or abs(high - first_high) < EDGE_MV:
            missed.append(transition)
    return brackets, missed, parse_draws(text)


# drawn parameters

MOS_PARAMETERS = ("delvto", "factuo", "w", "l")
RESISTOR_PARAMETERS = ("nsmm_rsh", "nsmm_w", "nsmm_l")


def parse_draws(text):
    """Instance parameters from the output of show under altshow: a line 'name:' and then one
    line 'parameter value' each, with ????????? for a parameter the device does not have."""
    draws, device = {}, None
    for line in text.splitlines():
        header = re.match(r"^(\S+):\s*$", line)
        if header:
            device = header[1]
            continue
        value = re.match(r"^\s+(\w+)\s+(\S+)\s*$", line)
        if device and value and value[1] in MOS_PARAMETERS + RESISTOR_PARAMETERS:
            if value[2].startswith("?"):
                continue
            try:
                draws.setdefault(device, {})[value[1]] = float(value[2])
            except ValueError:
                raise SpiceError(f"unreadable {value[1]} of {device}: {value[2]!r}") from None
    return draws


def core_draws(setup):
    """The drawn parameters of every device of the whole converter under this seed, from a deck
    with the very netlist of the bisection runs, which only loads the circuit."""
    body = bench.stimulus(setup, "hoofold_core")
    control = ["set noaskquit", "set altshow",
               "show all : " + " ".join(MOS_PARAMETERS + RESISTOR_PARAMETERS), "quit"]
    deck = setup.deck("drawn parameters of the whole converter", body + "\n.control\n" + "\n".join(control) + "\n.endc")
    draws = parse_draws(spice.run(deck, setup.folder / "draws", "draws", minutes=10))
    mos = [name for name, values in draws.items() if "delvto" in values]
    resistors = [name for name, values in draws.items() if "nsmm_rsh" in values]
    if len(mos) < 100 or len(resistors) < 10:
        raise SpiceError(f"the draws deck showed {len(mos)} MOS and {len(resistors)} resistors, not a whole converter")
    return draws


def copy_lines(draws, *prefixes):
    """alter lines that give every device under the prefixes its draw from the whole converter."""
    lines = []
    for device, values in sorted(draws.items()):
        if not device.startswith(prefixes):
            continue
        names = MOS_PARAMETERS if "delvto" in values else RESISTOR_PARAMETERS
        lines += [f"alter {device} {name} = {values[name]:.10g}" for name in names if name in values]
    if not lines:
        raise SpiceError(f"no drawn device lies under {', '.join(prefixes)}")
    return lines


# block runs of the seed's own draws

COMPARATOR_CM = 0.80
COMPARATOR_SOURCE = "1k"
COMPARATOR_WINDOW_MV, COMPARATOR_HALVINGS = 24.0, 10


def comparator_offsets(setup, draws):
    """Input offset of each of the 32 fine comparators at its own draw: a bisection of every
    comparator's differential input at once, three strobes a step, the last one read."""
    vdd = setup.vdd
    lines = ["* strobe through a kit buffer onto the core's strobe wire",
             f"vstrobe strobe 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)",
             "xstrobe STB strobe VDDD VSS sg13g2_buf_16",
             "xwire_stb STB VSS cparasitic c=150f",
             f"vddd VDDD 0 {vdd}", "vss VSS 0 0", f"vcm cm 0 {COMPARATOR_CM}", "",
             ".subckt fine_comparators " + " ".join(f"TP{i} TN{i}" for i in range(32)) + " STB VDDD VSS"]
    for index in range(32):
        lines += [f"xcomp{index} TP{index} TN{index} STB OP{index} ON{index} VDDD VSS comparator",
                  f"xout{index} FINE{index} ON{index} VDDD VSS sg13g2_inv_1"]
    lines += [".ends", "", "xdut " + " ".join(f"tp{i} tn{i}" for i in range(32)) + " STB VDDD VSS fine_comparators"]
    for index in range(32):
        lines += [f"vhalf{index} half{index} 0 dc 0",
                  f"bp{index} sp{index} 0 v = v(cm) + v(half{index})", f"bn{index} sn{index} 0 v = v(cm) - v(half{index})",
                  f"rp{index} sp{index} tp{index} {COMPARATOR_SOURCE}", f"rn{index} sn{index} tn{index} {COMPARATOR_SOURCE}"]
    lines.append(".save " + " ".join(f"v(xdut.op{i}) v(xdut.on{i})" for i in range(32)))
    control = ["set noaskquit"] + copy_lines(draws, *(f"n.xdut.xcomp{index}." for index in range(32)))
    for index in range(32):
        control += [f"let low{index} = {-COMPARATOR_WINDOW_MV / 1e3}", f"let high{index} = {COMPARATOR_WINDOW_MV / 1e3}"]
    control += ["let step = 0", f"while step lt {COMPARATOR_HALVINGS}"]
    for index in range(32):
        control.append(f"  alter vhalf{index} dc = (low{index} + high{index})/4")
    control += ["  tran 5p 11.5n 0 20p"]
    for index in range(32):
        control += [f"  let middle = (low{index} + high{index})/2",
                    f"  if v(xdut.op{index})[length(time)-1] gt v(xdut.on{index})[length(time)-1]",
                    f"    let high{index} = middle", "  else", f"    let low{index} = middle", "  end"]
    control += ["  destroy all", "  let step = step + 1", "end"]
    for index in range(32):
        control += [f"let offset = 500*(low{index} + high{index})", f"echo offset{index}_mv = $&offset"]
    deck = setup.deck("offsets of the 32 fine comparators at the seed's draws",
                      "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc")
    found = spice.figures(spice.run(deck, setup.folder / "comparators", "comparators", minutes=30))
    offsets = []
    for index in range(32):
        if f"offset{index}_mv" not in found:
            raise SpiceError(f"the comparator run printed no offset{index}_mv")
        offset = found[f"offset{index}_mv"]
        if abs(offset) > COMPARATOR_WINDOW_MV * 0.99:
            raise SpiceError(f"comparator {index} offset reaches the end of its window ({offset:.2f} mV)")
        offsets.append(offset)
    return np.array(offsets)


# The front's crossings come from a quasi-static sweep of the short netlist with the clock
# stopped in track, as in the residual bench, but wide enough to pass the edge preamps at
# +-450 mV. Each crossing is the mean of a pass down and a pass up.
FRONT_SPAN, FRONT_RATE, FRONT_START = 0.235, 1e6, 6e-9
PREAMP_NODES = {"E0": (24, -450.0), "P0": (0, -350.0), "P1": (8, -250.0), "P2": (16, -150.0), "P3": (24, -50.0),
                "P4": (0, 50.0), "P5": (8, 150.0), "P6": (16, 250.0), "P7": (24, 350.0), "E1": (0, 450.0)}


def front_legs():
    leg = FRONT_SPAN / FRONT_RATE
    return [(FRONT_START + index * leg, FRONT_START + (index + 1) * leg) for index in range(4)]


def front_crossings(setup, draws, name="front"):
    """Input-referred crossing of every preamp at its folder's ring node, code 8, on the front
    with the seed's draws."""
    legs = front_legs()
    points = [(0, 0), (FRONT_START, 0)] + [(end, level) for (_, end), level in zip(legs, (-FRONT_SPAN, 0, FRONT_SPAN, 0))]
    source = "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"
    body = bench.stimulus(setup, "hoofold_chain", source, clock="track")
    body += "\n.save v(inp_source) v(cm) " + " ".join(f"v(xdut.tp{node}) v(xdut.tn{node})" for node in (0, 8, 16, 24)) + "\n"
    control = ["set noaskquit"] + copy_lines(draws, "n.xdut.xfront.")
    control += [f"tran {bench.TRAN_STEP} {legs[-1][1]:.6e} 0 {bench.SWEEP_MAX_STEP}", "let vin = v(inp_source) - v(cm)"]
    columns = ["vin"]
    for node in (0, 8, 16, 24):
        control.append(f"let ring{node} = v(xdut.tp{node}) - v(xdut.tn{node})")
        columns.append(f"ring{node}")
    control.append("wrdata front.txt " + " ".join(columns))
    deck = setup.deck("front crossings at the seed's draws", body + "\n.control\n" + "\n".join(control) + "\n.endc")
    folder = setup.folder / name
    spice.run(deck, folder, "front", minutes=30)
    return read_front(folder / "front.txt")


def read_front(path):
    legs = front_legs()
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"cannot read the front sweep: {error}") from None
    if table.shape[1] != 10 or table.shape[0] < 100:
        raise SpiceError(f"the front sweep holds {table.shape[1]} columns and {table.shape[0]} rows")
    time, values = table[:, 0], table[:, 1::2]
    vin, rings = values[:, 0], {node: values[:, 1 + column] for column, node in enumerate((0, 8, 16, 24))}
    crossings = {}
    for name, (node, ideal) in PREAMP_NODES.items():
        passes = []
        for first, last in (legs[0], legs[1]) if ideal < 0 else (legs[2], legs[3]):
            window = (time >= first) & (time <= last)
            try:
                passes.append(2e3 * measure.zero_crossing(vin[window], rings[node][window], ideal / 2e3))
            except measure.MeasureError as error:
                raise SpiceError(f"{name} on the front: {error}") from None
        crossings[name] = sum(passes) / 2
    return crossings


RING_SLOPE_GUESS = 2.5


def first_guess(crossings, offsets):
    """Where each transition should lie: the ideal level moved by the crossing errors of the two
    preamps around it, shared by distance, and by its comparator's offset over a typical ring slope."""
    names = ["E0"] + [f"P{k}" for k in range(8)] + ["E1"]
    errors = np.array([crossings[name] - PREAMP_NODES[name][1] for name in names])
    guesses = {}
    for transition in TRANSITIONS:
        position = (ideal_mv(transition) + 450.0) / 100.0
        lower = min(int(position), len(names) - 2)
        share = position - lower
        comparator, rises = comparator_of(transition)
        shift = (1 - share) * errors[lower] + share * errors[lower + 1]
        shift += (1 if rises else -1) * offsets[comparator] / RING_SLOPE_GUESS
        guesses[int(transition)] = ideal_mv(transition) + shift
    return guesses


def split(transitions, parts):
    bounds = np.linspace(0, len(transitions), parts + 1).round().astype(int)
    return [transitions[bounds[part]:bounds[part + 1]] for part in range(parts) if bounds[part + 1] > bounds[part]]


def transistor_levels(setup, guesses, checks):
    """Transition levels of the whole converter: the guessed windows in parts side by side, then
    the wide windows for whatever the guesses missed."""
    window = GUESS_WINDOW_LSB * LSB * 1e3
    parts = split([int(transition) for transition in TRANSITIONS], PARTS)
    jobs = [({transition: (guesses[transition] - window, guesses[transition] + window) for transition in part},
             GUESS_HALVINGS, f"part{index}") for index, part in enumerate(parts)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: transistor_part(setup, *job, checks), jobs))
    brackets, shown, missed = {}, [], []
    for found, outside, seen in results:
        brackets |= found
        missed += outside
        shown.append(seen)
    if missed:
        window = WIDE_WINDOW_LSB * LSB * 1e3
        again = sorted(missed)
        if len(again) == 1:
            neighbour = again[0] - 1 if again[0] > 1 else again[0] + 1
            again.append(neighbour)
        wide = {transition: (ideal_mv(transition) - window, ideal_mv(transition) + window) for transition in again}
        found, outside, seen = transistor_part(setup, wide, WIDE_HALVINGS, "wide", checks)
        if outside:
            raise SpiceError("transitions " + ", ".join(map(str, outside)) + f" lie outside +-{window:.2f} mV of ideal")
        for transition in missed:
            brackets[transition] = found[transition]
        shown.append(seen)
    return brackets, sorted(missed), shown


def model_parameters(setup):
    """The model's nominal folder curves and ring weights at this corner, from its own block
    run. A transition at code 8 takes no trim shift."""
    runs = model_runs.Runs(setup.corner, None, setup.folder / "model")
    name, text, folder, _ = runs.run("front_curves")
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(spice.NETLISTS / "interp_ring.spice")
    parameters = model_runs.front_curves(folder, netlist)
    parameters["trim_shift_mv"] = np.zeros(16)
    return parameters


def nominal_crossings(parameters):
    """Each preamp's crossing on the model's own nominal folder curves, against which the
    seed's crossings give the preamp offsets that the model shifts those curves by."""
    crossings = {}
    for name, (node, ideal) in PREAMP_NODES.items():
        try:
            crossings[name] = measure.zero_crossing(parameters["grid_mv"], parameters["folder_mv"][node // 8], ideal)
        except measure.MeasureError as error:
            raise SpiceError(f"{name} on the model's folder curves: {error}") from None
    return crossings


def run(setup):
    draws = core_draws(setup)
    checks = [name for name in sorted(draws) if name.startswith(("n.xdut.xcomp5.", "n.xdut.xfront.xpre1_p3."))][:4]
    with ThreadPoolExecutor(3) as pool:
        comparators = pool.submit(comparator_offsets, setup, draws)
        front = pool.submit(front_crossings, setup, draws)
        curves = pool.submit(model_parameters, setup)
        offsets, crossings, parameters = comparators.result(), front.result(), curves.result()
    nominal = nominal_crossings(parameters)
    guesses = first_guess(crossings, offsets)
    brackets, missed, shown = transistor_levels(setup, guesses, checks)
    for part, seen in enumerate(shown):
        for device in checks:
            if seen.get(device) != draws[device]:
                raise SpiceError(f"bisection run {part} drew {seen.get(device)} for {device}, the draws deck {draws[device]}")
    levels = np.array([sum(brackets[int(transition)]) / 2 for transition in TRANSITIONS])
    resolution = max(high - low for low, high in brackets.values()) / (LSB * 1e3)

    # model fed with the block runs only
    preamp_offsets = np.array([crossings[name] - nominal[name] for name in PREAMP_NODES])
    model = converter.transitions_mv(parameters, preamp_offsets, offsets, np.full(8, 8))
    if np.isnan(model).any():
        missing = (np.nonzero(np.isnan(model))[0] + 1).tolist()
        raise SpiceError(f"the model finds no level for transitions {missing}")
    found = {"levels": levels, "model": model, "offsets": offsets, "preamp_offsets": preamp_offsets,
             "crossings": crossings, "nominal_crossings": nominal,
             "guesses": np.array([guesses[int(transition)] for transition in TRANSITIONS]),
             "missed": missed, "resolution_lsb": resolution}
    (setup.folder / "agreement.json").write_text(json.dumps(
        {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in found.items()}, indent=1))
    return found


def main(argv=None):
    args = bench.arguments("agreement", sys.argv[1:] if argv is None else argv)
    try:
        setup = Setup(args.corner, args.seed, args.dir)
        found = run(setup)
    except (SpiceError, measure.MeasureError, ParameterError, OSError, ValueError) as problem:
        sys.exit(f"agreement bench failed: {problem}")
    error = (found["model"] - found["levels"]) / (LSB * 1e3)
    for transition, level, model in zip(TRANSITIONS, found["levels"], found["model"]):
        print(f"transistor_level{transition}_mv = {level:.4f}")
        print(f"model_level{transition}_mv = {model:.4f}")
    for index, offset in enumerate(found["offsets"]):
        print(f"comparator_offset{index}_mv = {offset:.4f}")
    for name, offset in zip(PREAMP_NODES, found["preamp_offsets"]):
        print(f"preamp_offset_{name.lower()}_mv = {offset:.4f}")
    print(f"guess_missed = {len(found['missed'])}")
    print(f"resolution_lsb = {found['resolution_lsb']:.4f}")
    print(f"rms_error_lsb = {float(np.sqrt(np.mean(error ** 2))):.4f}")
    print(f"worst_transition = {int(TRANSITIONS[np.argmax(np.abs(error))])}")
    print(f"max_error_lsb = {float(np.max(np.abs(error))):.4f}")


if __name__ == "__main__":
    main()
