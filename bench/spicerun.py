"""Composes and runs the project's own ngspice decks outside signoff's benches."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "esparto.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICE_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class CornerInputs:
    name: str
    vdd: float
    header: str
    cells: str
    folder: Path


def corner_inputs(name, folder):
    """Models, cell netlists and run folder of one corner: signoff's under a sign-off bench, else the
    locked limits' corner with the schematic netlists and the given folder."""
    if os.environ.get("SIGNOFF_HEADER"):
        return CornerInputs(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                            Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                            Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                            Path(os.environ["SIGNOFF_DIR"]))
    table = corners()
    if name not in table:
        raise SystemExit(f"unknown corner {name}")
    return CornerInputs(name, float(table[name]["vdd"]), header(table[name]), cell_netlists(),
                        Path(folder))


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    """The model set of one corner, in the same continuous form that signoff writes."""
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}.get(res, res) + "__cap_" + {"nom": "typical"}.get(cap, cap)
    lines = [f"* {corner['name']}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    lines += [f".include {KIT / name}" for name in files]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def cell_netlists(folder=ROOT / "build" / "xschem"):
    text = []
    for path in sorted(Path(folder).glob("*.spice")):
        text.append(path.read_text())
    if not text:
        raise SpiceError(f"no cell netlists in {folder}: run make netlists")
    return "\n".join(text)


def compose(deck, model_text, cell_text, substitutions=None):
    """Title line first, then models and cells, then the deck's body with $ROOT filled in."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{deck} is empty")
    body = "\n".join(lines[1:])
    values = {"ROOT": str(ROOT)}
    values.update(substitutions or {})
    for key, value in values.items():
        body = body.replace("$" + key, str(value))
    return "\n".join([lines[0], model_text, cell_text, body]) + "\n"


def parse_figures(text):
    """Figures printed as 'name = number'; a line of that form whose value is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not SPICE_NUMBER.match(value):
            raise SpiceError(f"figure {name} is not a number: {value!r}")
        figures[name] = float(value)
    return figures


FATAL = re.compile(r"^\s*error\b|\berror\s*:|no such vector|simulation interrupted|"
                   r"timestep too small|singular matrix", re.I)


def fatal_lines(log):
    """ngspice's own error lines; a deck's output that merely names an error is not one."""
    return [line for line in log.splitlines()
            if FATAL.search(line) and "warning" not in line.lower()]


def run(deck_text, folder, name="run", cwd=None):
    """Runs one deck in batch mode; any ngspice error fails the run.

    Decks with d_cosim run from the project root, where the compiled logic's paths start.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=cwd or folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = fatal_lines(log)
    if result.returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit code {result.returncode}"
        raise SpiceError(f"{deck_path}: {detail}")
    return parse_figures(log), log


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a project deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)

    table = corners()
    if args.corner not in table:
        parser.error(f"unknown corner {args.corner}; the corners are {', '.join(table)}")
    stem = Path(args.deck).stem
    folder = Path(args.folder or ROOT / "build" / "decks" / f"{stem}.{args.corner}")
    text = compose(args.deck, header(table[args.corner]), cell_netlists())
    try:
        figures, _ = run(text, folder, stem, cwd=ROOT)
    except SpiceError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
