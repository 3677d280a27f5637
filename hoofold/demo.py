"""Trim the converter at typical, convert a short full-scale sine on the whole core, print and plot the codes."""

import sys
import time

import numpy as np

from . import bench, encoder, spice

SAMPLES, CYCLES = 32, 7


def step(text):
    print(f"{time.strftime('%H:%M:%S')}  {text}", flush=True)
    return time.monotonic()


def done(started, text):
    print(f"{time.strftime('%H:%M:%S')}  {text} ({time.monotonic() - started:.0f} s)", flush=True)


def sampling_measures(setup):
    """CLK rise to TRK fall at the pins of the clock generator, which is where the hold nodes
    are sampled, for each converted sample."""
    half = setup.vdd / 2
    first = bench.WARMUP_CYCLES + 1
    lines = []
    for sample in range(SAMPLES):
        lines.append(f"meas tran delay_{sample} trig v(clk) val={half} rise={first + sample} "
                     f"targ v(xdut.xfront.trk) val={half} fall={first + sample}")
        lines.append(f"echo sampling_delay_{sample} = $&delay_{sample}")
    return lines


def main():
    folder = spice.ROOT / "build" / "demo"
    print("hoofold demo: tt corner, schematic cells with the extracted trim_preamp, ngspice runs in", folder)
    try:
        setup = bench.Setup("tt", None, folder)
        started = step("trim search on the short netlist, P0 to P7 (about 3 minutes)")
        codes, flags = bench.run_search(setup)
        done(started, "trim search done")
        print("trim codes P0 to P7:", " ".join(map(str, codes)), "(saturated: %d)" % sum(flags))

        frequency = CYCLES / (SAMPLES * bench.PERIOD)
        begin = bench.FIRST_EDGE + bench.WARMUP_CYCLES * bench.PERIOD
        source = f"sin(0 0.2 {frequency:.6e} {begin:.4e})"
        started = step(f"{SAMPLES} samples of a {frequency / 1e6:.1f} MHz full-scale sine on the whole core (about 5 minutes)")
        fine, coarse, figures = bench.convert(setup, codes, source, SAMPLES, folder / "sine", "demo: full-scale sine",
                                              saves=("v(clk)", "v(xdut.xfront.trk)"),
                                              measures=sampling_measures(setup))
        done(started, "conversion done")
    except spice.SpiceError as error:
        sys.exit(f"demo failed: {error}")

    delays = [figures.get(f"sampling_delay_{sample}") for sample in range(SAMPLES)]
    if any(delay is None for delay in delays):
        sys.exit("demo failed: the run printed no sampling delay for some samples")
    delay = float(np.mean(delays))
    print(f"sampling instant: {1e9 * delay:.3f} ns after the CLK rising edge (CLK to TRK fall, mean of {SAMPLES})")

    output = encoder.encode(fine, coarse)
    instants = np.arange(SAMPLES) * bench.PERIOD + delay
    ideal = np.clip(np.floor(32 + 32 * np.sin(2 * np.pi * frequency * instants)), 0, 63).astype(int)
    print("sample  code  ideal  error")
    for index, (code, expected) in enumerate(zip(output, ideal)):
        print(f"{index:6d}  {code:4d}  {expected:5d}  {code - expected:+5d}")
    print(f"largest error {np.max(np.abs(output - ideal))} codes")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=(6, 3.2))
    axes.step(np.arange(SAMPLES), output, where="mid", label="hoofold_core, schematic, tt")
    axes.plot(np.arange(SAMPLES), ideal, "o", markersize=3, label=f"ideal 6-bit code at +{1e9 * delay:.2f} ns")
    axes.set_xlabel("sample")
    axes.set_ylabel("code")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "demo.png", dpi=110)
    print(f"plot: {folder / 'demo.png'}")


if __name__ == "__main__":
    main()
