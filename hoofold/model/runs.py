"""Block runs that give the model its parameters, at one corner and mismatch sample."""

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import ROOT, SpiceError
from .parameters import CODES, COMPARATORS, TRIMMED, check, ring_weights_from_lengths

DECKS = ROOT / "benches" / "model"
CHAIN_CODES = tuple(range(16))
INSTANCES = 16
OFFSET_LIMIT_MV = 63.8
SWEEP_LIMIT_MV = 70.0
GRID_MV = np.arange(-470.0, 470.0 + 0.125, 0.25)

# Runs that load the kit's mismatch models when the sample has a seed. The others give
# nominal curves and must not, so their header has the mismatch sections swapped out.
MISMATCH_RUNS = ("chain_offsets", "edge_offsets", "comparator_offsets")

# Longest first, so that the pool ends together.
RUN_ORDER = ("hold_hd3", "front_curves", "comparator_offsets", "chain_offsets", "hold_tau", "chain_step",
             "edge_offsets", "hold_trim", "comparator_noise")


class Runs:
    """Where the models and cells come from, and where each run goes."""

    def __init__(self, corner, seed, folder):
        self.corner, self.seed, self.folder = corner, seed, Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            text = Path(header).read_text()
            cells = f'.include "{netlist}"\n'
        else:
            text = spice.corner_header(corner, seed)
            cells = spice.cell_includes()
        nominal = re.sub(r"(?m)^(\.lib\s+\S+\s+\S+)_mismatch\s*$", r"\1", text)
        if "_mismatch" in nominal:
            raise SpiceError("the corner header loads mismatch models in a form that cannot be swapped out")
        kit = f".include {spice.pdk_root() / spice.KIT_CELLS}\n"
        # signoff's own header.spice and cells.spice share this folder, so the run's files
        # take other names: a cells.spice of ours that includes signoff's would include itself.
        (self.folder / "header_mismatch.spice").write_text(text)
        (self.folder / "header_nominal.spice").write_text(nominal)
        (self.folder / "model_cells.spice").write_text(kit + cells)

    def deck(self, name):
        path = DECKS / f"{name}.sp"
        title, _, body = path.read_text().partition("\n")
        header = "header_mismatch" if name in MISMATCH_RUNS else "header_nominal"
        return f'{title}\n.include "{self.folder / header}.spice"\n.include "{self.folder / "model_cells.spice"}"\n{body}'

    def run(self, name):
        start = time.time()
        folder = self.folder / name
        text = spice.run(self.deck(name), folder, name, minutes=30)
        return name, text, folder, time.time() - start


def run_all(runs, jobs=3):
    """Every block run, at most jobs ngspice processes at once. Returns the logs by name."""
    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(runs.run, RUN_ORDER))
    return {name: (text, folder, seconds) for name, text, folder, seconds in done}


def _figure(found, name, run):
    if name not in found:
        raise SpiceError(f"the {run} run printed no {name}")
    return found[name]


def chain_offsets(text):
    """Offset spread at code 8 and the mean crossing move per code, over the instances."""
    found = spice.figures(text)
    crossings = np.array([[_figure(found, f"chain_{k}_code{code}_mv", "chain_offsets") for code in CHAIN_CODES]
                          for k in range(INSTANCES)])
    if np.any(np.abs(crossings) >= SWEEP_LIMIT_MV - 0.5):
        raise SpiceError("a chain crossing lies at the end of the sweep in the chain_offsets run")
    at_eight = crossings[:, CHAIN_CODES.index(8)]
    moves = (crossings - at_eight[:, None]).mean(axis=0)
    shift = np.interp(np.arange(CODES), CHAIN_CODES, moves)
    return {"chain_sigma_mv": float(np.std(at_eight, ddof=1)), "chain_mean_mv": float(at_eight.mean()),
            "trim_shift_mv": shift, "trim_step_mv": float(moves[CHAIN_CODES.index(8)] - moves[CHAIN_CODES.index(7)]),
            "trim_range_down_mv": float(-moves[0]), "trim_range_up_mv": float(moves[-1])}


def edge_offsets(text):
    found = spice.figures(text)
    crossings = np.array([_figure(found, f"edge_{k}_code8_mv", "edge_offsets") for k in range(INSTANCES)])
    if np.any(np.abs(crossings) >= SWEEP_LIMIT_MV - 0.5):
        raise SpiceError("an edge chain crossing lies at the end of the sweep in the edge_offsets run")
    return {"edge_sigma_mv": float(np.std(crossings, ddof=1)), "edge_mean_mv": float(crossings.mean())}


def comparator_offsets(text):
    found = spice.figures(text)
    offsets = np.array([_figure(found, f"comparator_{k}_mv", "comparator_offsets") for k in range(INSTANCES)])
    if np.any(np.abs(offsets) > OFFSET_LIMIT_MV):
        raise SpiceError("a comparator offset reached the end of the bisection in the comparator_offsets run")
    return {"comparator_sigma_mv": float(np.std(offsets, ddof=1)), "comparator_mean_mv": float(offsets.mean())}


def _pass(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"cannot read the sweep {path}: {error}") from None
    if table.shape[1] != 2 * (1 + COMPARATORS) or table.shape[0] < 200:
        raise SpiceError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, not a whole sweep")
    vin, ring = 2000 * table[:, 1], 1000 * table[:, 3::2]
    keep = np.concatenate(([True], np.diff(vin) != 0))
    vin, ring = vin[keep], ring[keep]
    order = np.argsort(vin)
    if vin[order][0] > GRID_MV[0] or vin[order][-1] < GRID_MV[-1]:
        raise SpiceError(f"the sweep in {path} does not cover {GRID_MV[0]:.0f} to {GRID_MV[-1]:.0f} mV")
    return np.array([np.interp(GRID_MV, vin[order], ring[order, i]) for i in range(COMPARATORS)])


def ring_lengths(netlist):
    """The 32 resistor lengths of the TP side of interp_ring, in the order TP0-TP1 to TP31-TN0."""
    text = Path(netlist).read_text()
    block = re.search(r"(?ms)^\.subckt interp_ring\b.*?^\.ends", text)
    if not block:
        raise SpiceError(f"no interp_ring subcircuit in {netlist}")
    lengths = {}
    for match in re.finditer(r"(?mi)^x\S*\s+TP(\d+)\s+(?:TP\d+|TN0)\s+\S+\s+rsil\b.*?\bl=([0-9.eE+-]+)", block[0]):
        lengths[int(match[1])] = float(match[2])
    if sorted(lengths) != list(range(COMPARATORS)):
        raise SpiceError(f"interp_ring in {netlist} does not give 32 resistors on the TP side")
    return [lengths[i] for i in range(COMPARATORS)]


def front_curves(folder, netlist):
    """Folder node curves, averaged over the up and down passes, and the ring weights from the
    resistor grading, checked against the 28 interpolated taps of the same sweep."""
    up, down = _pass(folder / "front_up.txt"), _pass(folder / "front_down.txt")
    ring = (up + down) / 2
    weights = ring_weights_from_lengths(ring_lengths(netlist))
    nodes = np.vstack([ring[[0, 8, 16, 24]], -ring[[0]]])
    segment = np.arange(COMPARATORS) // 8
    predicted = (1 - weights)[:, None] * nodes[segment] + weights[:, None] * nodes[segment + 1]
    return {"grid_mv": GRID_MV, "folder_mv": ring[[0, 8, 16, 24]], "ring_weights": weights,
            "ring_weight_error_mv": float(np.max(np.abs(predicted - ring))),
            "front_lag_mv": float(np.max(np.abs(up - down)) / 2)}


def hold_tau(text):
    found = spice.figures(text)
    taus = [value for name, value in found.items() if name.startswith("tau_h")]
    if len(taus) != 10 or min(taus) <= 0:
        raise SpiceError(f"the hold_tau run gave {len(taus)} time constants, not 10 positive ones")
    return {"hold_tau_ps": float(np.mean(taus)), "hold_tau_max_ps": float(max(taus))}


def cubic_sign(fundamental_re, fundamental_im, third_re, third_im):
    """Sign of b in y = x + b x^3 from the DFT bins of a coherent record whose third harmonic
    folds onto the bin below the fundamental without a change of sign (6 and 5 of 13 samples).
    With X = re - j im, X5 / X6 = (b A^2 / 4) X6^2 / |X6|^2, so b goes with X5 conj(X6)^3."""
    fundamental = complex(fundamental_re, -fundamental_im)
    third = complex(third_re, -third_im)
    return 1.0 if (third * fundamental.conjugate() ** 3).real > 0 else -1.0


def hold_hd3(text):
    found = spice.figures(text)
    parts = [_figure(found, name, "hold_hd3") for name in ("fundamental_re", "fundamental_im", "third_re", "third_im")]
    return {"hold_hd3_dbc": _figure(found, "hd3_dbc", "hold_hd3"), "hold_hd2_dbc": _figure(found, "hd2_dbc", "hold_hd3"),
            "hold_hd3_amplitude_mv": _figure(found, "amplitude_mv", "hold_hd3"), "hold_hd3_frequency_mhz": 1500 / 13,
            "hold_cubic_sign": cubic_sign(*parts)}


def hold_trim(text):
    """Trim-mode sample against the normal-mode sample of the same tap pair at P0 and P7, input-
    referred; the model takes P1 to P6 on the straight line between them."""
    found = spice.figures(text)
    ends = [_figure(found, f"trim_offset_{name}_mv", "hold_trim") for name in ("p0", "p7")]
    return {"trim_offset_mv": np.linspace(ends[0], ends[1], TRIMMED)}


def comparator_noise(text):
    found = spice.figures(text)
    noise = _figure(found, "noise_uv", "comparator_noise")
    if not noise > 0:
        raise SpiceError(f"the comparator_noise run gave {noise} uV")
    return {"comparator_noise_mv": noise / 1000, "comparator_window_ps": _figure(found, "window_ps", "comparator_noise")}


def chain_step(text):
    """Residue at the strobe after steps onto the P1 crossing (-250 mV) from -400 and from +400 mV."""
    found = spice.figures(text)
    crossing = _figure(found, "crossing_mv", "chain_step") - 250
    return {"settling_from_low_mv": _figure(found, "settle_error_mv_from_low", "chain_step"),
            "settling_from_high_mv": _figure(found, "settle_error_mv_from_high", "chain_step"),
            "settling_step_low_mv": crossing + 400, "settling_step_high_mv": 400 - crossing}


def parameters(runs, logs, netlist):
    """The model's parameters from the logs of every run, with where each came from."""
    found = {"corner": runs.corner, "seed": runs.seed}
    found |= chain_offsets(logs["chain_offsets"][0])
    found |= edge_offsets(logs["edge_offsets"][0])
    found |= comparator_offsets(logs["comparator_offsets"][0])
    found |= front_curves(logs["front_curves"][1], netlist)
    found |= hold_tau(logs["hold_tau"][0])
    found |= hold_hd3(logs["hold_hd3"][0])
    found |= hold_trim(logs["hold_trim"][0])
    found |= comparator_noise(logs["comparator_noise"][0])
    found |= chain_step(logs["chain_step"][0])
    found["runs"] = {name: {"deck": f"benches/model/{name}.sp", "mismatch": name in MISMATCH_RUNS and runs.seed is not None,
                            "wall_s": round(seconds, 1)} for name, (_, _, seconds) in logs.items()}
    return check(found, "block runs")
