#!/usr/bin/env python3
# ============================================================================
# dac.py  integral DAC code steps over mismatch seeds
# ============================================================================
"""Every code of the integral DAC at one corner, without and with mismatch.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. By
hand it takes --corner and works in run/dac-CORNER.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_code  # noqa: E402
import dacsteps  # noqa: E402
import netlist  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT
OPTIONS = "klu reltol=1e-5"
HOLD = 8e-9
EDGE = 20e-12
# The product's 1.3 pF pole would need a hold of about 1 us a code.
CPOLE = 1e-15
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)
READBACK = re.compile(r"delvtrand\s+(\d+)\s+(\S+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")
POLE = re.compile(r"dac_cpole\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner parameters
# ----------------------------------------------------------------------------

def header_params(text):
    return {match.group(1).lower(): match.group(2)
            for match in map(PARAM.match, text.splitlines()) if match}


def parameter(params, name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", params.get(name))
    if value is None:
        raise BenchError(f"corner parameter {name} is missing")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"corner parameter {name} = {value} is not a number") from None


def offsets(seed, count, sigma):
    """Threshold offsets of one seed; seed 0 is the circuit without mismatch.

    Each offset is rounded to the six digits that ngspice echoes, so its
    readback can be compared exactly.
    """
    if seed == 0:
        return np.zeros(count)
    drawn = sigma * np.random.default_rng(seed).standard_normal(count)
    return np.array([float(f"{value:.5e}") for value in drawn])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(levels, hold, edge):
    """PWL points of one code line that holds levels[n] from n * hold on.

    Each change takes one edge, which starts at the start of its hold.
    """
    points = [(0.0, levels[0])]
    for code in range(1, len(levels)):
        if levels[code] != levels[code - 1]:
            points += [(code * hold, levels[code - 1]), (code * hold + edge, levels[code])]
    return " ".join(f"{time:.12g} {{{level}*vdd}}" for time, level in points)


def deck(devices, seeds, sigma, hold=HOLD, edge=EDGE):
    """The bench deck: one transient through every code for each seed.

    devices are FinFETs as ngspice names them (n.xdut.nsource0, npump).
    """
    table = [dac_code.lines(code) for code in range(dac_code.CODES)]
    names = dac_code.ports()
    stop = dac_code.CODES * hold
    lines = [
        "dac code steps",
        ".include header.spice",
        ".include cells.spice",
        f".options {OPTIONS}",
        "",
        "* supply and the real bias block",
        "Vdd      vdd      0  {vdd}",
        "Vbiasen  bias_en  0  {vdd}",
        "Xbias    bias_en  ibias_cp  ibias  vmid  vdd  0  bias",
        "* the pump's mirror input takes its copy",
        "Npump    ibias_cp ibias_cp  0  0  nmos_lvt  l=20n  nfin=4",
        "",
        "* code lines, one code a hold",
    ]
    for index, name in enumerate(names):
        levels = [row[index] for row in table]
        lines.append(f"V{name:<11s}{name:<11s}0  pwl({pwl(levels, hold, edge)})")
    lines += ["", "* every code port in order, then the block's own nets"]
    lines.append("Xdut")
    lines += ["+ " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    lines += ["+ ibias vi vdd 0 dac", "", ".control", "set noaskquit",
              f"alter @c.xdut.cpole[capacitance] = {CPOLE!r}",
              "let readback = @c.xdut.cpole[capacitance]",
              'echo "dac_cpole = $&readback"']
    for seed in seeds:
        lines.append(f"* seed {seed}")
        for name, value in zip(devices, offsets(seed, len(devices), sigma)):
            lines += [f"alter @{name}[delvtrand] = {float(value)!r}",
                      f"let readback = @{name}[delvtrand]",
                      f'echo "delvtrand {seed} {name} = $&readback"']
        lines += [f"tran {hold!r} {stop!r} 0 {hold!r}",
                  f"wrdata seed{seed:02d}.txt v(vi)",
                  "destroy all"]
    lines += ["echo dac_runs_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def instances(cells):
    """Every FinFET of the bench by its ngspice path, DAC, bias and pump input."""
    return ([f"n.xdut.{name}" for name in netlist.subckt_devices(cells, "dac")]
            + [f"n.xbias.{name}" for name in netlist.subckt_devices(cells, "bias")]
            + ["npump"])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def check_readback(log, devices, seeds, sigma):
    """Every offset that the deck altered must read back exactly as written."""
    seen = {}
    for line in log.splitlines():
        match = READBACK.search(line)
        if match:
            seen[(int(match.group(1)), match.group(2))] = float(match.group(3))
    for seed in seeds:
        for name, value in zip(devices, offsets(seed, len(devices), sigma)):
            if (seed, name) not in seen:
                raise BenchError(f"no offset read back for {name} in seed {seed}")
            if seen[(seed, name)] != value:
                raise BenchError(f"{name} in seed {seed} reads {seen[(seed, name)]!r}, "
                                 f"not {float(value)!r}")


def check_pole(log):
    match = POLE.search(log)
    if not match:
        raise BenchError("no readback of the pole capacitor")
    if abs(float(match.group(1)) - CPOLE) > 1e-6 * CPOLE:
        raise BenchError(f"pole capacitor reads {match.group(1)} F, not {CPOLE} F")


def run(folder, text):
    (folder / "dac_steps.sp").write_text(text)
    for old in folder.glob("seed*.txt"):
        old.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # ngspice's notes go to stderr unbuffered and would split the echoed lines
    with open(folder / "dac_steps.log", "w") as out, open(folder / "dac_steps.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "dac_steps.sp"], cwd=folder,
                                stdout=out, stderr=err)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (folder / "dac_steps.log").read_text(errors="replace")
    notes = (folder / "dac_steps.err").read_text(errors="replace")
    bad = [line for line in (log + notes).splitlines()
           if sim.FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise BenchError(f"ngspice reports: {bad[0].strip()}")
    if "dac_runs_done" not in log:
        raise BenchError(f"ngspice stopped before the last seed (exit {result.returncode})")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return log, cpu


def cells_file(folder):
    """The cells under signoff, else the project's own subcircuits."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return given
    own = folder / "own_cells.spice"
    own.write_text(sim.cells_text(kit=False))
    return own


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=sorted(sim.MODELS))
    parser.add_argument("--dir")
    parser.add_argument("--seeds", type=int, help="fewer seeds, while debugging")
    parser.add_argument("--hold", type=float, default=HOLD, help="hold of each code in s")
    args = parser.parse_args()

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "run" / f"dac-{args.corner}")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        sim.prepare(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), cells_file(folder))
        params = header_params((folder / "header.spice").read_text())
        sigma = parameter(params, "vt_sigma")
        count = int(parameter(params, "mismatch_seeds"))
        if args.seeds:
            count = min(count, args.seeds)
        if count < 1 or sigma <= 0:
            raise BenchError(f"{count} seeds of sigma {sigma} V is no mismatch run")
        devices = instances((folder / "cells.spice").read_text())

        seeds = list(range(count + 1))
        log, cpu = run(folder, deck(devices, seeds, sigma, args.hold))
        check_pole(log)
        check_readback(log, devices, seeds, sigma)
        results = {}
        for seed in seeds:
            levels = dacsteps.read_holds(folder / f"seed{seed:02d}.txt", args.hold)
            np.savetxt(folder / f"levels{seed:02d}.txt", levels, fmt="%.9e")
            results[seed] = dacsteps.summary(levels)
    except (BenchError, OSError, dacsteps.StepError, netlist.NetlistError) as error:
        print(f"dac.py: {error}", file=sys.stderr)
        return 1

    nominal = results.pop(0)
    spread = dacsteps.worst(results)
    with open(folder / "seeds.txt", "w") as out:
        for seed, item in sorted(results.items()):
            line = (f"seed {seed:2d}  max {item['step_max']:8.3f} LSB at {item['code_max']:4d}  "
                    f"min {item['step_min']:8.3f} LSB at {item['code_min']:4d}  "
                    f"vi {item['top']:.4f}-{item['bottom']:.4f} V")
            out.write(line + "\n")
            print(f"# {line}")
    print(f"# {args.corner}: {len(results)} seeds of {sigma * 1e3:.1f} mV on {len(devices)} "
          f"devices, each code held {args.hold * 1e9:g} ns, steps from code k to k+1 in "
          f"LSB of each seed's span / 1023")
    figures = {
        "dac_step_max_lsb": spread["step_max"],
        "dac_step_min_lsb": spread["step_min"],
        "dac_step_max_seed": spread["seed_max"],
        "dac_step_max_code": spread["code_max"],
        "dac_step_min_seed": spread["seed_min"],
        "dac_step_min_code": spread["code_min"],
        "dac_nominal_step_max_lsb": nominal["step_max"],
        "dac_nominal_step_min_lsb": nominal["step_min"],
        "dac_vi_top_v": nominal["top"],
        "dac_vi_bottom_v": nominal["bottom"],
        "dac_lsb_mv": nominal["lsb"] * 1e3,
        "dac_seeds": len(results),
        "dac_cpu_s": cpu,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
