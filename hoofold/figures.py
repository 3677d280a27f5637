"""Plots of the datasheet, each from the output of the run that made its figures."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

CORNERS = ("tt", "slow", "cold", "fast")
RANGE_CODES = (0, 7, 8, 15)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    return plot


def spectrum(codes_path, png, cycles, title):
    """Spectrum of a coherent record of output codes, in dB against full scale."""
    try:
        codes = np.loadtxt(codes_path, dtype=int, ndmin=1)
        sndr, sfdr = measure.spectrum_figures(codes, cycles)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read the record {codes_path}: {error}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (codes.size * 32 / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    plot = _pyplot()
    figure, axes = plot.subplots(figsize=(6, 3.2))
    frequency = np.arange(level.size) / codes.size * 250
    axes.vlines(frequency[1:], -90, level[1:], linewidth=1.2)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"{title}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def trim_range(logs, png):
    """Crossing of P0 to P7 against code at each corner, from trim_range's printed figures,
    relative to the midpoint of codes 7 and 8."""
    plot = _pyplot()
    figure, axes = plot.subplots(figsize=(6, 3.6))
    for corner, log in zip(CORNERS, logs):
        try:
            found = spice.figures(Path(log).read_text())
            rows = []
            for k in range(8):
                down, up, step = (found[f"{name}_p{k}_mv"] for name in ("range_down", "range_up", "step"))
                rows.append([-down, -step / 2, step / 2, up])
        except (OSError, KeyError) as error:
            raise SystemExit(f"{log} holds no whole trim_range result: {error}")
        rows = np.array(rows)
        line = axes.plot(RANGE_CODES, rows.mean(axis=0), marker="o", label=f"{corner} (step {found['step_min_mv']:.2f} "
                         f"to {found['step_max_mv']:.2f} mV)")[0]
        axes.fill_between(RANGE_CODES, rows.min(axis=0), rows.max(axis=0), color=line.get_color(), alpha=0.15)
    axes.axhline(15, color="red", linewidth=0.8)
    axes.axhline(-15, color="red", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("crossing move at the input (mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def linearity(parameter_path, png):
    """DNL and INL after trim of the model draw with the median worst error, and the worst DNL and
    INL of every draw, for the draws that the model bench's yield uses."""
    from .model import ParameterError, converter, load
    from .model.__main__ import YIELD_DRAWS, YIELD_SEED
    try:
        parameters = load(parameter_path)
    except ParameterError as error:
        raise SystemExit(str(error))
    rng = np.random.default_rng(YIELD_SEED)
    levels, worst = [], []
    for _ in range(YIELD_DRAWS):
        preamp, comparator = converter.draw(parameters, rng)
        codes, _ = converter.search(parameters, preamp, comparator, rng)
        found = converter.transitions_mv(parameters, preamp, comparator, codes)
        figures = converter.linearity(found)
        levels.append(found)
        worst.append(max(abs(figures["dnl"]), abs(figures["inl"])))
    worst = np.array(worst)
    typical = int(np.argsort(worst)[worst.size // 2])
    dnl, inl = measure.dnl(levels[typical]), measure.inl(levels[typical])
    plot = _pyplot()
    figure, (static, spread) = plot.subplots(1, 2, figsize=(8, 3.2))
    static.step(np.arange(1, dnl.size + 1), dnl, where="mid", label="DNL")
    static.plot(np.arange(1, inl.size + 1), inl, label="INL (least squares)")
    static.axhline(0.5, color="red", linewidth=0.8)
    static.axhline(-0.5, color="red", linewidth=0.8)
    static.set_xlabel("code")
    static.set_ylabel("LSB")
    static.set_title(f"median draw ({typical + 1} of {worst.size})", fontsize=9)
    static.legend(fontsize=7)
    spread.hist(worst, bins=30)
    spread.axvline(0.5, color="red", linewidth=0.8)
    spread.set_xlabel("larger of |DNL| and |INL| (LSB)")
    spread.set_ylabel("draws")
    spread.set_title(f"{np.mean(worst <= 0.5) * 100:.1f}% of {worst.size} draws within 0.5 LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoofold.figures")
    kinds = parser.add_subparsers(dest="kind", required=True)
    one = kinds.add_parser("spectrum")
    one.add_argument("codes", type=Path)
    one.add_argument("png", type=Path)
    one.add_argument("--cycles", type=int, required=True)
    one.add_argument("--title", default="")
    one = kinds.add_parser("trim_range")
    one.add_argument("logs", type=Path, nargs=4, help="trim_range output at tt, slow, cold and fast")
    one.add_argument("png", type=Path)
    one = kinds.add_parser("linearity")
    one.add_argument("parameters", type=Path, help="parameters.json of a model bench run")
    one.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    if args.kind == "spectrum":
        spectrum(args.codes, args.png, args.cycles, args.title)
    elif args.kind == "trim_range":
        trim_range(args.logs, args.png)
    else:
        linearity(args.parameters, args.png)


if __name__ == "__main__":
    main()
