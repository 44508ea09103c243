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
import dacsteps  # noqa: E402
import netlist  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT
OPTIONS = "reltol=1e-3"
# Sub-steps a code of the first sweep and of its repeats. The OSDI FinFETs have
# no Newton limiting, and a gate stepped rail to rail in one point can throw a
# leg node far enough that neither the next point nor gmin stepping converges.
SUBSTEPS = [6, 12, 24]
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)
READBACK = re.compile(r"^delvtrand\s+(\d+)\s+(\S+)\s+=\s+(\S+)\s*$")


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

def gate_level(bit):
    """Level of one code line, as a share of vdd, at the sweep value v(code).

    Between the codes gray(n) and gray(n + 1), n = floor(v(code)), the one
    line that changes moves linearly with the fraction of v(code), so the
    level is continuous in v(code) and exact at every whole value.
    """
    index = "floor(v(code)+1e-6)"
    def binary(position, value):
        return f"(floor({value}/{1 << position}) - 2*floor({value}/{2 << position}))"

    def gray(value):
        return f"abs({binary(bit, value)} - {binary(bit + 1, value)})"

    now, after = gray(index), gray(f"({index}+1)")
    return f"({now} + ({after} - {now}) * (v(code) - {index}))"


def deck(devices, seeds, sigma):
    lines = [
        "dac code steps",
        ".include header.spice",
        ".include cells.spice",
        f".options klu {OPTIONS}",
        "",
        "* supplies and bias",
        "Vdd      vdd      0  {vdd}",
        "Vbias_en bias_en  0  {vdd}",
        "Xbias    bias_en ibias_cp ibias vmid vdd 0 bias",
        "",
        "* the pump's reference leg on the other bias output",
        "Ncp_cascode  ibias_cp ibias_cp cp_mid 0 nmos_lvt l=40n nfin=16",
        "Ncp_mirror   cp_mid   ibias_cp 0      0 nmos_lvt l=60n nfin=4",
        "",
        "* The code lines are static levels, as a driving gate's output is at DC.",
        "* v(code) runs through the codes in Gray order, so one leg switches at a time.",
    ]
    for bit in range(9, -1, -1):
        lines.append(f"Bbit{bit}    d{bit}       0  V = {{vdd}} * {gate_level(bit)}")
    lines += [
        "Vcode    code     0  0",
        "",
        "Xdut     d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ibias vi vdd 0 dac",
        "",
        "* the ring's four vi gates (4 x 14 fins) in one device, drains at a low output",
        "Nring    0 vi vdd vdd pmos_rvt l=200n nfin=56",
        "",
        ".control",
        "set noaskquit",
    ]
    for seed in seeds:
        lines.append(f"* seed {seed}")
        for name, value in zip(devices, offsets(seed, len(devices), sigma)):
            lines += [f"alter @n.xdut.{name}[delvtrand] = {value:.6e}",
                      f"let readback = @n.xdut.{name}[delvtrand]",
                      f'echo "delvtrand {seed} {name} = $&readback"']
        lines += sweep_block(f"seed{seed:02d}.txt")
    lines += ["echo dac_sweeps_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_block(output):
    """Control lines that sweep every code of one seed.

    A sweep that stops short is repeated from code 0 with the next, finer
    sub-step, and the file is written only by a complete sweep. The first
    sweep has no transient operating point, whose end state need not be a
    DC solution. The repeats need it where code 0 fails from scratch, and
    its 10 us run is over 70 time constants of the DAC's output pole at
    every corner, so the level it leaves is settled. The stop lies
    half a sub-step past code 1023, because the sweep value is summed in
    steps and may pass 1023 by a rounding error.
    """
    lines = ["set done = 0"]
    for number, substeps in enumerate(SUBSTEPS):
        points = 1023 * substeps + 1
        lines += ["if $done = 0",
                  "  set count = 0",
                  f"  optran 1 1 1 {'0' if number == 0 else '100n'} 10u 0",
                  f"  dc vcode 0 {1023 + 0.5 / substeps!r} {1 / substeps!r}",
                  "  let points = length(v(vi))",
                  '  set count = "$&points"',
                  f"  if $count = {points}",
                  f"    wrdata {output} v(vi)",
                  "    set done = 1",
                  "  else",
                  f'    echo "dac_sweep_short {output} {substeps}"',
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
        match = READBACK.match(line.strip())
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
    transient = log.count("Transient op finished successfully")
    if "dac_sweep_failed" in log:
        raise BenchError("a sweep failed after every restart")
    if "dac_sweeps_done" not in log:
        raise BenchError(f"ngspice stopped before the last sweep (exit {result.returncode})")
    # an aborted sweep that a finer one replaced leaves exit code 1
    if result.returncode != 0 and not restarts:
        raise BenchError(f"ngspice exited with {result.returncode}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return log, cpu, restarts, transient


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
        log, cpu, restarts, transient = run(folder, deck(devices, seeds, sigma))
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
          f"{restarts} restarted sweeps, {transient} transient operating points")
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
