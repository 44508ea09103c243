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
OPTIONS = "reltol=1e-3"
# sub-steps a code of the first sweep and of its repeats
SUBSTEPS = [1, 4, 16]
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)
# ngspice's own notes can land on the same log line as an echo
READBACK = re.compile(r"delvtrand\s+(\d+)\s+(\S+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")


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
    """Threshold offsets of one seed; seed 0 is the circuit without mismatch."""
    if seed == 0:
        return np.zeros(count)
    return sigma * np.random.default_rng(seed).standard_normal(count)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ramp(start):
    """0 up to v(code) = start, 1 from start + 1 on, linear between."""
    return f"min(max(v(code)-({start}),0),1)"


def line_level(name):
    """Level of one code port, as a share of vdd, at the sweep value v(code).

    Exact at every whole v(code), the code itself, and linear between two
    codes, so a sub-step moves the lines that change together.
    """
    match = re.fullmatch(r"dac_(top|fine|tap)(\d+)", name)
    if not match:
        raise BenchError(f"{name} is no code port of the DAC")
    group, index = match.group(1), int(match.group(2))
    size = dac_code.UNITS
    if group == "top":
        return ramp(size * index + size - 1)
    if group == "fine":
        return f"({ramp(size * index - 1)}-{ramp(size * index + size - 1)})"
    offset = f"(v(code)-{index})"
    return f"max(1-abs({offset}-{size}*floor(({offset}+{size // 2})/{size})),0)"


def deck(devices, seeds, sigma, substeps):
    lines = [
        "dac code steps",
        ".include header.spice",
        ".include cells.spice",
        f".options klu {OPTIONS}",
        "",
        "* supply, and the bias block's DAC current, (vdd / 2) / Rset",
        "Vdd      vdd      0  {vdd}",
        "Ibias    vdd      ibias  {vdd / 2 / (35k * rscale)}",
        "",
        "* code lines, static as a driving gate's output is at DC",
        "Vcode    code     0  0",
    ]
    for name in dac_code.ports():
        lines.append(f"B{name:<11s}{name:<11s}0  V = {{vdd}} * {line_level(name)}")
    lines += ["", "* Every code port in order, then the block's own nets. The ring's vi gates",
              "* draw no current at DC and are left out."]
    names = dac_code.ports()
    lines.append("Xdut")
    lines += ["+ " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    lines += ["+ ibias vi vdd 0 dac", "", ".control", "set noaskquit"]
    for seed in seeds:
        lines.append(f"* seed {seed}")
        for name, value in zip(devices, offsets(seed, len(devices), sigma)):
            lines += [f"alter @n.xdut.{name}[delvtrand] = {value:.6e}",
                      f"let readback = @n.xdut.{name}[delvtrand]",
                      f'echo "delvtrand {seed} {name} = $&readback"']
        lines += sweep_block(f"seed{seed:02d}.txt", substeps)
    lines += ["echo dac_sweeps_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_block(output, substeps):
    """Control lines that sweep every code of one seed.

    A sweep that stops short is repeated from code 0 with the next, finer
    sub-step, and the file is written only by a complete sweep. The stop
    lies half a sub-step past code 1023, because the sweep value is summed
    in steps and may pass 1023 by a rounding error.
    """
    top = dac_code.CODES - 1
    lines = ["set done = 0"]
    for count in substeps:
        points = top * count + 1
        lines += ["if $done = 0",
                  "  set count = 0",
                  f"  dc vcode 0 {top + 0.5 / count!r} {1 / count!r}",
                  "  let points = length(v(vi))",
                  '  set count = "$&points"',
                  f"  if $count = {points}",
                  f"    wrdata {output} v(vi)",
                  "    set done = 1",
                  "  else",
                  f'    echo "dac_sweep_short {output} {count}"',
                  "  end",
                  "  destroy all",
                  "end"]
    lines += ["if $done = 0", "  echo dac_sweep_failed", "end"]
    return lines


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def check_readback(log, devices, seeds, sigma):
    """Every offset that the deck altered must read back as written."""
    seen = {}
    for line in log.splitlines():
        match = READBACK.search(line)
        if match:
            seen[(int(match.group(1)), match.group(2))] = float(match.group(3))
    for seed in seeds:
        for name, value in zip(devices, offsets(seed, len(devices), sigma)):
            if (seed, name) not in seen:
                raise BenchError(f"no offset read back for {name} in seed {seed}")
            if abs(seen[(seed, name)] - value) > 1e-5 * sigma:
                raise BenchError(f"{name} in seed {seed} reads {seen[(seed, name)]:.6e}, "
                                 f"not {value:.6e}")


def run(folder, text):
    (folder / "dac_steps.sp").write_text(text)
    for old in folder.glob("seed*.txt"):
        old.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "dac_steps.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", "dac_steps.sp"], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (folder / "dac_steps.log").read_text(errors="replace")
    restarts = log.count("dac_sweep_short")
    if "dac_sweep_failed" in log:
        raise BenchError("a sweep failed after every restart")
    if "dac_sweeps_done" not in log:
        raise BenchError(f"ngspice stopped before the last sweep (exit {result.returncode})")
    # an aborted sweep that a finer one replaced leaves exit code 1
    if result.returncode != 0 and not restarts:
        raise BenchError(f"ngspice exited with {result.returncode}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return log, cpu, restarts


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
        devices = netlist.subckt_devices((folder / "cells.spice").read_text(), "dac")

        seeds = list(range(count + 1))
        log, cpu, restarts = run(folder, deck(devices, seeds, sigma, SUBSTEPS))
        check_readback(log, devices, seeds, sigma)
        results = {seed: dacsteps.summary(dacsteps.read_sweeps(folder / f"seed{seed:02d}.txt"))
                   for seed in seeds}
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
          f"devices, steps from code k to k+1 in LSB of each seed's span / 1023, "
          f"{restarts} restarted sweeps")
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
        "dac_restarts": restarts,
        "dac_cpu_s": cpu,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
