#!/usr/bin/env python3
# ============================================================================
# dac.py  integral DAC code steps over mismatch seeds
# ============================================================================
"""Code steps of the integral DAC at one corner, without and with mismatch.

Each seed is one DC sweep of the DAC with the real bias block, which walks
the codes from 1023 down to 0, so every code starts from the solution of the
code before it. By default the sweep holds the codes around every carry
(32k-2 to 32k+1, with 0, 1, 1022 and 1023). A step inside segment k moves
unit k by one tap, and along a segment vi, and with it the output
conductance of the units on the top, moves one way, so that step changes
monotonically with the tap, apart from the threshold offsets of the tap
switches, which move the fine bus by a few millivolts. A carry moves unit k
from tap 31 to the top while unit k+1 enters tap 0 from the dump, which
sits on the same node. The largest and smallest steps of a seed are
therefore among the carries and the first and last steps of each segment,
which these codes hold. --full sweeps every code (make dac-steps-full).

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
# KLU reuses its pivot order and went singular on the fine bus when a tap
# switch opened, so the sweep runs on the default sparse solver.
OPTIONS = "reltol=1e-5"
POINTS = {"carry": 3, "swap": 2, "travel": 1}
# A line moves between EDGE after one sweep point and EDGE before the next,
# so every point falls on a flat part of every line. With the kinks on the
# points, the same swap fell back to gmin stepping in every seed, and shifting
# all positions by 1000 made it pass.
EDGE = 0.25
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)"
READBACK = re.compile(r"delvtrand\s+(\d+)\s+(\S+)\s+=\s+" + NUMBER)
CURRENT = re.compile(r"dac_current\s+(\d+)\s+=\s+" + NUMBER)
ITERATIONS = re.compile(r"Total iterations\s+=\s+(\d+)")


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
# Sweep
# ----------------------------------------------------------------------------

def is_top(name):
    return name.startswith("dac_top")


def kind(before, after):
    """carry between units, swap between adjacent taps, travel along one unit."""
    if before // dac_code.UNITS != after // dac_code.UNITS:
        return "carry"
    return "swap" if abs(before - after) == 1 else "travel"


def positions(codes):
    """Sweep position of every code, in sweep points from the first code.

    At a swap the tap switch that takes the current over closes at the
    first point and the other opens at the second. At a carry the top line
    moves at a middle point of its own, because its pMOS dump switch takes
    a leg over as it falls. Along one unit both tap switches change at one
    point, because both closed would short the taps between them.
    """
    found = [0]
    for before, after in zip(codes, codes[1:]):
        found.append(found[-1] + POINTS[kind(before, after)])
    return found


def ramp(levels, places, top):
    """pwl points of one line over the sweep position; levels[n] is held at places[n].

    A line that is asserted moves over the first point of its interval and
    one that is released over the last. At a carry the top lines move over
    the middle point.
    """
    if len(levels) != len(places) or len(places) < 2:
        raise ValueError(f"{len(levels)} levels for {len(places)} positions")
    if any(later - earlier < 1 for earlier, later in zip(places, places[1:])):
        raise ValueError("positions must rise by at least one point")
    points = [(places[0], levels[0])]
    for index in range(1, len(levels)):
        before, after = levels[index - 1], levels[index]
        if before == after:
            continue
        start, end = places[index - 1], places[index]
        if end - start == POINTS["carry"] and top:
            start, end = start + 1, start + 2
        elif end - start > 1 and after > before:
            end = start + 1
        elif end - start > 1:
            start = end - 1
        points += [(start + EDGE, before), (end - EDGE, after)]
    if points[-1][0] < places[-1]:
        points.append((places[-1], levels[-1]))
    return ", ".join(f"{place},{level}" for place, level in points)


def deck(devices, seeds, sigma, codes):
    """The bench deck: one DC sweep through codes, in their order, for each seed.

    devices are FinFETs as ngspice names them (n.xdut.nsource0, npump).
    """
    table = [dac_code.lines(code) for code in codes]
    names = dac_code.ports()
    places = positions(codes)
    lines = [
        "dac code steps",
        ".include header.spice",
        ".include cells.spice",
        f".options {OPTIONS}",
        "",
        "* supply and the real bias block",
        "Vdd      vdd         0  {vdd}",
        "Vbiasen  bias_en     0  {vdd}",
        "Xbias    bias_en  ibias_cp  ibias_copy  vmid  vdd  0  bias",
        "Vcurrent ibias_copy  ibias  0",
        "* the pump's mirror input takes its copy",
        "Npump    ibias_cp ibias_cp  0  0  nmos_lvt  l=20n  nfin=4",
        "",
        "* sweep position and the code lines that it decodes",
        "Vsweep   sweep       0  0",
    ]
    for index, name in enumerate(names):
        levels = [row[index] for row in table]
        if len(set(levels)) == 1:
            lines.append(f"V{name:<11s}{name:<11s}0  {{{levels[0]}*vdd}}")
        else:
            lines.append(f"B{name:<11s}{name:<11s}0  v = {{vdd}} * "
                         f"pwl(v(sweep), {ramp(levels, places, is_top(name))})")
    lines += ["", "* every code port in order, then the block's own nets"]
    lines.append("Xdut")
    lines += ["+ " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    lines += ["+ ibias vi vdd 0 dac", "", ".control", "set noaskquit"]
    for seed in seeds:
        lines.append(f"* seed {seed}")
        for name, value in zip(devices, offsets(seed, len(devices), sigma)):
            lines += [f"alter @{name}[delvtrand] = {float(value)!r}",
                      f"let readback = @{name}[delvtrand]",
                      f'echo "delvtrand {seed} {name} = $&readback"']
        lines += [f"dc vsweep 0 {places[-1]} 1",
                  f"wrdata seed{seed:02d}.txt v(vi)",
                  "let current = i(vcurrent)[0]",
                  f'echo "dac_current {seed} = $&current"',
                  "rusage totiter",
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


def seed_figures(log, seeds):
    """Bias current and Newton iterations of every seed from the log.

    ngspice prints the iterations as a running total after each sweep.
    """
    currents = {}
    totals = []
    for line in log.splitlines():
        match = CURRENT.search(line)
        if match:
            currents[int(match.group(1))] = float(match.group(2))
        match = ITERATIONS.search(line)
        if match:
            totals.append(int(match.group(1)))
    missing = [seed for seed in seeds if seed not in currents]
    if missing:
        raise BenchError(f"no bias current read for seed {missing[0]}")
    if len(totals) != len(seeds) or np.any(np.diff(totals) < 0):
        raise BenchError(f"{len(totals)} iteration counts for {len(seeds)} seeds")
    iterations = dict(zip(seeds, np.diff([0] + totals).tolist()))
    return currents, iterations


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
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    bad = [line.strip() for line in (log + notes).splitlines()
           if sim.FATAL.search(line) and "warning" not in line.lower()]
    if "dac_runs_done" not in log:
        bad.append(f"ngspice stopped before the last seed (exit {result.returncode})")
    elif result.returncode != 0:
        bad.append(f"ngspice exited with {result.returncode}")
    return log, cpu, bad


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
    parser.add_argument("--full", action="store_true", help="every code, not the carries alone")
    args = parser.parse_args()

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "run" / f"dac-{args.corner}")
    codes = dacsteps.all_codes() if args.full else dacsteps.boundary_codes()
    order = codes[::-1]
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
        log, cpu, problems = run(folder, deck(devices, seeds, sigma, order))
        check_readback(log, devices, seeds, sigma)
        results = {}
        places = positions(order)
        for seed in seeds:
            try:
                levels = dacsteps.read_sweep(folder / f"seed{seed:02d}.txt", places)[::-1]
                np.savetxt(folder / f"levels{seed:02d}.txt",
                           np.column_stack([codes, levels]), fmt=["%5d", "%.9e"])
                results[seed] = dacsteps.summary(codes, levels)
            except dacsteps.StepError as error:
                problems.append(f"seed {seed}: {error}")
        if problems:
            raise BenchError("; ".join(problems[:6]))
        currents, iterations = seed_figures(log, seeds)
    except (BenchError, OSError, dacsteps.StepError, netlist.NetlistError) as error:
        print(f"dac.py: {error}", file=sys.stderr)
        return 1

    nominal = results.pop(0)
    spread = dacsteps.worst(results)
    with open(folder / "seeds.txt", "w") as out:
        for seed in seeds:
            item = nominal if seed == 0 else results[seed]
            line = (f"seed {seed:2d}  max {item['step_max']:8.3f} LSB at {item['code_max']:4d}  "
                    f"min {item['step_min']:8.3f} LSB at {item['code_min']:4d}  "
                    f"vi {item['top']:.4f}-{item['bottom']:.4f} V  "
                    f"ibias {currents[seed] * 1e6:6.2f} uA  {iterations[seed]:5d} iterations")
            out.write(line + "\n")
            print(f"# {line}")
    points = (len(seeds)) * (positions(order)[-1] + 1)
    print(f"# {args.corner}: {len(results)} seeds of {sigma * 1e3:.1f} mV on {len(devices)} "
          f"devices, {len(codes)} codes and {nominal['steps']} steps a seed, steps from "
          f"code k to k+1 in LSB of each seed's span / 1023")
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
        "dac_ibias_ua": currents[0] * 1e6,
        "dac_ibias_min_ua": min(currents[seed] for seed in results) * 1e6,
        "dac_ibias_max_ua": max(currents[seed] for seed in results) * 1e6,
        "dac_codes": len(codes),
        "dac_seeds": len(results),
        "dac_iterations_per_point": sum(iterations.values()) / points,
        "dac_cpu_s": cpu,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
