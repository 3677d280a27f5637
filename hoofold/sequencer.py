"""Command benches of the trim sequencer: Verilator bench, Icarus reset test and stock flow."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_seq.sv"
BENCHES = ROOT / "benches" / "sequencer"
FLOW_SCRIPT = ROOT / "flow" / "trim_seq" / "flow.sh"
FLOW_RESULTS = Path("ihp-sg13g2") / "trim_seq" / "base"


class ReportError(Exception):
    pass


def run(command, folder, log_name):
    """Runs a build or tool step with its output in a log, and stops the bench if it fails."""
    log = folder / log_name
    with open(log, "w") as out:
        status = subprocess.run([str(part) for part in command], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.stderr.write(log.read_text()[-4000:])
        sys.exit(f"{command[0]} failed with status {status}, see {log}")


def simulate(command, folder):
    """Runs a simulation and passes its figures through."""
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr[-20000:])
    if result.returncode != 0:
        sys.exit(f"{command[0]} stopped with status {result.returncode}")


def bench(folder):
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall", "--Mdir", "obj",
         "-o", "sequencer_bench", RTL, BENCHES / "sequencer_bench.cpp"], folder, "build.log")
    simulate(["./obj/sequencer_bench"], folder)


def reset(folder):
    # The testbench goes first so that its timescale holds for the RTL too
    run(["iverilog", "-g2012", "-Wall", "-o", "sequencer_reset.vvp",
         BENCHES / "sequencer_reset.sv", RTL], folder, "build.log")
    simulate(["vvp", "-n", "sequencer_reset.vvp"], folder)


def route_violations(metrics_text):
    """Violations left by the detailed router, from its metrics (logs/.../5_2_route.json)."""
    try:
        value = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no DRC count in the routing metrics: {error!r}") from None
    if not isinstance(value, int):
        raise ReportError(f"DRC count {value!r} is not a whole number")
    return value


SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")


def corner_slacks(report_text, corners=("slow", "fast")):
    """Worst setup (max) and hold (min) slack of each corner, from 6_corner_slack.rpt."""
    slacks, corner = {}, None
    for line in report_text.splitlines():
        line = line.strip()
        if line.startswith("corner "):
            corner = line.split()[1]
            slacks[corner] = {}
        elif match := SLACK_LINE.match(line):
            if corner is None:
                raise ReportError(f"slack before any corner: {line!r}")
            try:
                slacks[corner][match[1]] = float(match[2])
            except ValueError:
                raise ReportError(f"slack of {corner} is not a number: {line!r}") from None
    for corner in corners:
        for check in ("max", "min"):
            if check not in slacks.get(corner, {}):
                raise ReportError(f"no {check} slack for corner {corner}")
            if abs(slacks[corner][check]) > 1e6:
                raise ReportError(f"{check} slack of {corner} is unbounded: nothing was timed")
    return slacks


def flow(folder):
    work = folder / "flow"
    run([FLOW_SCRIPT, work], folder, "flow_script.log")
    try:
        violations = route_violations((work / "logs" / FLOW_RESULTS / "5_2_route.json").read_text())
        slacks = corner_slacks((work / "reports" / FLOW_RESULTS / "6_corner_slack.rpt").read_text())
    except (OSError, ReportError) as error:
        sys.exit(f"flow reports unreadable: {error}")
    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"slack_{corner}_ns = {min(slacks[corner].values()):.3f}")
        print(f"setup_slack_{corner}_ns = {slacks[corner]['max']:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['min']:.3f}")


BENCH_COMMANDS = {"bench": bench, "reset": reset, "flow": flow}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=BENCH_COMMANDS)
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR, else build/sequencer/BENCH)")
    args = parser.parse_args()
    if args.dir:
        folder = args.dir
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "sequencer" / args.bench
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    BENCH_COMMANDS[args.bench](folder)


if __name__ == "__main__":
    main()
