"""Production trim: the sequencer's search, its frame read back, the codes written to TRIM and
every trimmed crossing measured at the input, in one deck on the short top."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import bench, spice
from .bench import FRAME_BITS, PREAMPS, FrameError, SpiceError, decode_frame

__all__ = ["FrameError", "decode_frame", "main"]

TOP = "hoofold_chain_top"


def tap_control(setup, core):
    """Tap pair levels in mV, read in mid-hold of the last warm-up cycle."""
    read = bench.FIRST_EDGE + (bench.WARMUP_CYCLES - 1) * bench.PERIOD + 1e-9
    lines = ["* tap pair levels", f"let until = {read}", "stop when time > $&until",
             bench.tran(bench.FIRST_EDGE + 400 * bench.PERIOD)]
    for k in range(PREAMPS):
        lines += [f"let tap_p{k} = 1000*(v({core}.xfront.ta{k + 1})[length(time)-1] - v({core}.xfront.tb{k + 1})[length(time)-1])",
                  f"echo tap_p{k} = $&tap_p{k}"]
    return lines + bench.advance("edge")


def frame_control(setup):
    """Wait for the start bit, then read TRIM_SO and TRIM_DONE once a clock as a tester does, and
    put each code bit on its TRIM pin as it arrives. The rest of the deck runs only on a whole
    frame, with TRIM_DONE on the clock after the last bit."""
    half = setup.vdd / 2
    lines = bench.wait_control(setup, "trim_so", 1, bench.SEARCH_CYCLES, "start")
    lines += ["let so = start_seen", "let early = v(trim_done)[length(time)-1] gt " + str(half),
              "echo frame_so_0 = $&so", "echo frame_done_0 = $&early", "let frame_ok = 0", "if so eq 1"]
    for index in range(1, FRAME_BITS + 1):
        block = [f"* frame bit {index}", "let edge = edge + period"] + bench.advance(f"edge + {bench.PIN_READ_AFTER_EDGE}")
        block += [f"let so = v(trim_so)[length(time)-1] gt {half}",
                  f"let done = v(trim_done)[length(time)-1] gt {half}",
                  f"echo frame_so_{index} = $&so", f"echo frame_done_{index} = $&done"]
        if index <= 32:
            block.append(f"alter vtrim{index - 1} dc = {setup.vdd}*so")
        if index < FRAME_BITS:
            block.append("let early = early + done")
        lines += ["  " + line for line in block]
    lines += ["  let frame_ok = (early eq 0)*(done eq 1)", "end", "echo frame_ok = $&frame_ok"]
    return lines


def run(setup):
    core = bench.core_path(TOP)
    saves = ["v(fine0) v(fine8) v(fine16) v(fine24)", f"v({core}.xfront.hp) v({core}.xfront.hn)",
             " ".join(f"v({core}.xfront.ta{tap}) v({core}.xfront.tb{tap})" for tap in range(1, PREAMPS + 1)),
             "v(trim_so) v(trim_done)", bench.dac_saves()]
    body = bench.stimulus(setup, TOP) + "\n.save " + " ".join(saves) + "\n"

    control = ["set noaskquit"] + bench.timing_vectors() + tap_control(setup, core)
    control += bench.start_trim_mode(setup) + frame_control(setup)
    control += ["if frame_ok eq 1", "  alter vtrim_en dc = 0"]
    measure = bench.dac_code_control(setup)
    for k in range(PREAMPS):
        measure += bench.bisection_control(setup, k, core, tap=f"tap_p{k}")
    control += ["  " + line for line in measure] + ["end"]
    deck = setup.deck(f"production trim on the short top at {setup.corner}",
                      body + "\n.control\n" + "\n".join(control) + "\n.endc")
    found = spice.figures(bench.run_sequencer(setup, deck, setup.folder, "trim", minutes=90))

    # Frame as the tester read it
    if found.get("start_seen") != 1:
        cycles = found.get("start_cycles")
        raise FrameError("no start bit on TRIM_SO" + (f" within {int(cycles)} clocks of trim mode" if cycles else ""))
    so = [found[f"frame_so_{index}"] for index in range(FRAME_BITS + 1) if f"frame_so_{index}" in found]
    done = [found[f"frame_done_{index}"] for index in range(FRAME_BITS + 1) if f"frame_done_{index}" in found]
    if not so or len(so) != len(done):
        raise SpiceError("the deck printed no frame samples")
    codes, flags = decode_frame(so, done)
    if found.get("frame_ok") != 1:
        raise SpiceError("the deck did not take the frame that the decoder accepts")
    bench.check_dac_codes(found, codes)

    # Residuals against the tap pair levels
    errors, held = [], []
    for k in range(PREAMPS):
        for name in (f"input_crossing_p{k}", f"held_crossing_p{k}", f"tap_p{k}", f"unbracketed_p{k}"):
            if name not in found:
                raise SpiceError(f"the trim run printed no {name}")
        errors.append(found[f"input_crossing_p{k}"] - found[f"tap_p{k}"])
        held.append(found[f"held_crossing_p{k}"] - found[f"tap_p{k}"])
    unbracketed = [k for k in range(PREAMPS) if found[f"unbracketed_p{k}"] > 0]
    if unbracketed:
        raise SpiceError("the crossing of " + ", ".join(f"P{k}" for k in unbracketed) + " lies outside the widest bisection window")
    figures = {f"trim_code_p{k}": codes[k] for k in range(PREAMPS)}
    figures |= {f"trim_flag_p{k}": flags[k] for k in range(PREAMPS)}
    figures |= {f"error_p{k}_mv": errors[k] for k in range(PREAMPS)}
    figures |= {f"held_error_p{k}_mv": held[k] for k in range(PREAMPS)}
    figures |= {f"tap_error_p{k}_mv": found[f"tap_p{k}"] - bench.tap_mv(k) for k in range(PREAMPS)}
    figures |= {"saturated_preamps": sum(flags),
                "max_error_mv": float(np.max(np.abs(errors))),
                "max_held_error_mv": float(np.max(np.abs(held)))}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoofold.trim", description="Production trim of one part on the short top.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="mismatch seed; without one the mismatch models stay out")
    parser.add_argument("--dir", type=Path, help="run folder (default build/trim/CORNER[-sSEED])")
    args = parser.parse_args(argv)
    if args.corner not in spice.corners():
        parser.error(f"unknown corner {args.corner!r}; the corners are {', '.join(spice.corners())}")
    folder = args.dir or spice.ROOT / "build" / "trim" / f"{args.corner}{'-s%d' % args.seed if args.seed is not None else ''}"
    try:
        setup = bench.Setup(args.corner, args.seed, folder)
        bench.print_figures(run(setup))
    except FrameError as error:
        sys.exit(f"trim failed, frame not decoded: {error}")
    except (SpiceError, OSError, ValueError) as error:
        sys.exit(f"trim failed: {error}")


if __name__ == "__main__":
    main()
