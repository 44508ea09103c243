#!/usr/bin/env python3
# ============================================================================
# sim.py  run one bench deck at one corner
# ============================================================================
"""Runs a bench deck at one corner with the header that signoff writes."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
FATAL = re.compile(r"(error|abort|timestep too small|singular matrix|"
                   r"no convergence|simulation interrupted)", re.IGNORECASE)


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def corner(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"sim.py: no corner {name} in {LIMITS}")


def header_text(name, seed=1):
    entry = corner(name)
    models = Path(pdk_root()) / "asap7" / "models" / "ngspice" / MODELS[entry["process"]]
    lines = [f"* {name}", f".include {models}", f".option seed={seed}",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    for key, value in entry["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def kit_cells():
    """Path of the OSDI copy of the kit cells, made on first use."""
    target = ROOT / "build" / "kit" / "cells.sp"
    if not target.exists():
        subprocess.run([sys.executable, str(ROOT / "scripts" / "kitcells.py"), str(target)],
                       check=True)
    return target


def cells_text(kit=True):
    parts = ["* cells of spice/"] + ([f".include {kit_cells()}"] if kit else [])
    for path in sorted((ROOT / "spice").glob("*.sp")):
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def spiceinit_text():
    osdi = Path(pdk_root()) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n"


def prepare(folder, corner_name, header=None, netlist=None):
    """Writes .spiceinit, header.spice and cells.spice into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / "header.spice").write_text(
        Path(header).read_text() if header else header_text(corner_name))
    (folder / "cells.spice").write_text(
        Path(netlist).read_text() if netlist else cells_text())


def run_deck(deck_text, folder, name="deck", timeout=None, expected=()):
    """Runs a finished deck in folder and returns the log text.

    ngspice can abort on a failed time step and still exit 0, so the log is
    searched too. Raises RuntimeError on any failure. Log lines equal to one
    of `expected` (such as the notes of a run halted by a stop condition)
    are not failures.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT,
                                timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and "warning" not in line.lower()
           and "reltol" not in line.lower() and line.strip() not in expected]
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or text[-800:]
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    return text


def wrap(deck_path):
    """Places the header and cells after the deck's title line."""
    lines = Path(deck_path).read_text().splitlines()
    return "\n".join([lines[0], ".include header.spice", ".include cells.spice"]
                     + lines[1:]) + "\n"


def figures(text):
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(MODELS))
    parser.add_argument("--dir", help="run folder (default run/DECK-CORNER)")
    args = parser.parse_args()

    stem = Path(args.deck).stem
    folder = Path(args.dir) if args.dir else ROOT / "run" / f"{stem}-{args.corner}"
    prepare(folder, args.corner)
    try:
        text = run_deck(wrap(args.deck), folder, stem)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    found = figures(text)
    if not found:
        print(f"sim.py: {args.deck} printed no figure", file=sys.stderr)
        return 1
    for key, value in found:
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
