"""Corner headers and ngspice runs for the benches and the trim search."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hoofold.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SpiceError(f"PDK_ROOT ({root!r}) holds no ihp-sg13g2 kit")
    return Path(root)


# Crossings that the supply and temperature ranges allow and CI does not run. The block
# benches run at them outside CI (make crossings).
CROSSINGS = {
    "fast_hot_low": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "slow_bcs": {"process": "ss", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "fast_wcs": {"process": "ff", "vdd": 1.32, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def corners():
    """The corners of the specification by name, then the crossings run outside CI."""
    try:
        table = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners from {LIMITS}: {error}") from None
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    return found | {name: {"name": name} | entry for name, entry in CROSSINGS.items()}


def corner_header(name, seed=None):
    """Model, temperature and vdd lines of one corner; a seed loads the mismatch models."""
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
    corner = table[name]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed is not None else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


EXTRACTED = ROOT / "build" / "extracted"


def cell_includes(cells=None):
    """.include lines for the leaf cells: the extraction of a drawn cell where make extract
    has written one, else the schematic's netlist."""
    paths = sorted(NETLISTS.glob("*.spice")) if cells is None else [NETLISTS / f"{cell}.spice" for cell in cells]
    paths = [EXTRACTED / path.name if (EXTRACTED / path.name).is_file() else path for path in paths]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SpiceError(f"netlist missing (run make netlist): {', '.join(missing)}")
    lines = [f".include {path}" for path in paths]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice start-up file: one thread, the kit's OSDI models."""
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open input file|undefined parameter|too (few|many) parameters", re.I | re.M)


def run(deck_text, folder, name="deck", minutes=30):
    """Run one ngspice deck in its own folder and return its log; an ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "ROOT": str(ROOT)}
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice had not finished {deck} after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SpiceError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(found[:3]) or 'see ' + str(log)}")
    return text


def figures(text):
    """The 'name = number' lines of a log, as a dict."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


def bench_deck(path, corner, seed=None):
    """A block bench deck with the corner header and every cell netlist put after its title line."""
    text = Path(path).read_text()
    title, _, body = text.partition("\n")
    return f"{title}\n{corner_header(corner, seed)}.include {pdk_root() / KIT_CELLS}\n{cell_includes()}{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block bench deck at one corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", type=Path, help="run folder (default build/blocks/DECK-CORNER)")
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args(argv)
    if not args.deck.is_file():
        parser.error(f"no deck at {args.deck}")
    folder = args.dir or ROOT / "build" / "blocks" / f"{args.deck.stem}-{args.corner}{'-s%d' % args.seed if args.seed else ''}"
    try:
        text = run(bench_deck(args.deck, args.corner, args.seed), folder, args.deck.stem, args.minutes)
    except SpiceError as error:
        sys.exit(f"error: {error}")
    for name, value in figures(text).items():
        print(f"{name} = {value:.6g}")
    print(f"log: {folder / (args.deck.stem + '.log')}")


if __name__ == "__main__":
    main()
