"""Model bench: block runs at one corner, then linearity yield and spectrum of the model."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import ROOT, SpiceError
from . import converter, parameters as parameter_file, runs as block_runs
from .parameters import ParameterError

YIELD_DRAWS, YIELD_SEED = 200, 1
SPECTRUM_DRAWS, SPECTRUM_SAMPLES, SPECTRUM_CYCLES = 100, 2048, 1021
SPECTRUM_AMPLITUDE_MV = 400 * 10 ** (-0.5 / 20)

# The power bench's sine: bin 31 of 64 at 250 MS/s, 0.4 V peak differential from t = 0, and
# the first sample after its 12 settling cycles. The hold samples about 0.22 ns after the
# clock edge at tt.
POWER_SAMPLES, POWER_CYCLES, POWER_AMPLITUDE_MV = 64, 31, 400.0
POWER_FIRST_SAMPLE_NS = 3.0 + 12 * 4.0
SAMPLE_DELAY_NS = 0.22


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def scalars(found):
    return {name: float(value) for name, value in found.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool) and value is not None}


def nominal_figures(parameters):
    """Static linearity of the model with no mismatch, trimmed as the sequencer would."""
    codes, _ = converter.search(parameters, None, None)
    levels = converter.transitions_mv(parameters, None, None, codes)
    found = converter.linearity(levels)
    slopes = converter.ring_slopes(parameters)
    return {"nominal_dnl_lsb": found["dnl"], "nominal_inl_lsb": found["inl"],
            "ring_slope_min": slopes.min(), "ring_slope_max": slopes.max()}


def model_figures(parameters):
    """Linearity yield over the fixed draws, and SNDR and SFDR of a near-Nyquist record over the
    first of those draws, each trimmed by its own search."""
    yield_pct, results = converter.linearity_yield(parameters, YIELD_DRAWS, YIELD_SEED)
    finite = [r for r in results if np.isfinite(r["dnl"])]
    worst = lambda key: max((r[key] for r in finite), key=abs) if finite else float("inf")
    figures = {"linearity_yield_pct": yield_pct, "yield_draws": YIELD_DRAWS,
               "missing_transition_draws": len(results) - len(finite),
               "dnl_worst_lsb": worst("dnl"), "inl_worst_lsb": worst("inl"), "inl_endpoint_worst_lsb": worst("inl_endpoint"),
               "saturated_searches": sum(r["saturated"] for r in results)}

    rng = np.random.default_rng(YIELD_SEED)
    sndr, sfdr = [], []
    for _ in range(SPECTRUM_DRAWS):
        preamp, comparator = converter.draw(parameters, rng)
        codes, _ = converter.search(parameters, preamp, comparator, rng)
        record = converter.sine_record(parameters, SPECTRUM_SAMPLES, SPECTRUM_CYCLES, SPECTRUM_AMPLITUDE_MV,
                                       preamp, comparator, codes, rng)
        found = converter.spectrum(record, SPECTRUM_CYCLES)
        sndr.append(found[0])
        sfdr.append(found[1])
    figures |= {"sndr_db": float(np.median(sndr)), "sfdr_db": float(np.median(sfdr)),
                "sndr_worst_db": float(min(sndr)), "sfdr_worst_db": float(min(sfdr))}

    # The same record with no mismatch at all, for reference
    codes, _ = converter.search(parameters, None, None)
    record = converter.sine_record(parameters, SPECTRUM_SAMPLES, SPECTRUM_CYCLES, SPECTRUM_AMPLITUDE_MV, codes=codes,
                                   rng=np.random.default_rng(YIELD_SEED))
    figures["sndr_no_mismatch_db"], figures["sfdr_no_mismatch_db"] = converter.spectrum(record, SPECTRUM_CYCLES)
    return figures


def power_record(parameters, codes, delay_ns=SAMPLE_DELAY_NS, first_ns=POWER_FIRST_SAMPLE_NS):
    """SNDR and SFDR of the power bench's record on the model, without mismatch."""
    record = converter.sine_record(parameters, POWER_SAMPLES, POWER_CYCLES, POWER_AMPLITUDE_MV, codes=codes,
                                   rng=np.random.default_rng(YIELD_SEED), phase=0.0,
                                   start_s=(first_ns + delay_ns) * 1e-9)
    return converter.spectrum(record, POWER_CYCLES)


def bench(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hoofold.model")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    seed = os.environ.get("SIGNOFF_SEED")
    parser.add_argument("--seed", type=int, default=int(seed) if seed else None)
    parser.add_argument("--dir", type=Path, default=Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes side by side (at most 3)")
    parser.add_argument("--parameters", type=Path, help="take the parameters from this file and run no blocks")
    args = parser.parse_args(argv)
    if args.dir is None:
        args.dir = ROOT / "build" / "model" / f"{args.corner}{'-s%d' % args.seed if args.seed else ''}"
    args.dir.mkdir(parents=True, exist_ok=True)

    if args.parameters:
        parameters = parameter_file.load(args.parameters)
    else:
        runs = block_runs.Runs(args.corner, args.seed, args.dir)
        logs = block_runs.run_all(runs, min(max(args.jobs, 1), 3))
        netlist = os.environ.get("SIGNOFF_NETLIST") or spice.NETLISTS / "interp_ring.spice"
        parameters = block_runs.parameters(runs, logs, netlist)
        parameter_file.save(parameters, args.dir / "parameters.json")
        print(f"parameters: {args.dir / 'parameters.json'}")
        print("parameter curves and tables:")
        for key in ("trim_shift_mv", "trim_offset_mv", "ring_weights"):
            print(f"  {key}: {json.dumps(np.round(np.asarray(parameters[key]), 4).tolist())}")
        print(f"  folder_mv: 4 curves on {len(parameters['grid_mv'])} points from {parameters['grid_mv'][0]:g} "
              f"to {parameters['grid_mv'][-1]:g} mV (in the parameter file)")
        print(f"  runs: {json.dumps(parameters['runs'])}")
        print_figures(scalars(parameters))

    print_figures(nominal_figures(parameters))
    print_figures(model_figures(parameters))


def power(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hoofold.model power")
    parser.add_argument("parameters", type=Path, help="parameter file of a tt run without mismatch")
    parser.add_argument("--codes", type=int, nargs=8, default=[8] * 8, help="trim codes of P0 to P7")
    parser.add_argument("--delay-ns", type=float, default=SAMPLE_DELAY_NS)
    args = parser.parse_args(argv)
    parameters = parameter_file.load(args.parameters)
    sndr, sfdr = power_record(parameters, np.array(args.codes), args.delay_ns)
    print_figures({"power_record_sndr_db": sndr, "power_record_sfdr_db": sfdr})


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "power":
            power(argv[1:])
        else:
            bench(argv)
    except (SpiceError, ParameterError, converter.ModelError, OSError) as problem:
        sys.exit(f"model bench failed: {problem}")


if __name__ == "__main__":
    main()
