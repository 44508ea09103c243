#!/usr/bin/env python3
# ============================================================================
# model.py  loop bandwidth, relock and jitter from the model
# ============================================================================
"""Block fit, jitter budget and model runs at one corner.

Under signoff it reads SIGNOFF_DIR and the corner from the environment; on its
own it takes --corner and writes run/bench-model-CORNER. --fit and --jitter
read earlier results in place of the block benches while debugging.
"""

import argparse
import importlib
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT
MODEL = ROOT / "model"
sys.path.insert(0, str(MODEL))
import params  # noqa: E402

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
SEED             = 1
SWEEP_LOW_HZ     = 0.2e6
SWEEP_HIGH_HZ    = 20e6
SWEEP_POINTS     = 12
SETTLE_S         = 0.6e-6     # after each change of modulation frequency
# label, amplitude, crossing noise scale, least correlation window; the
# noise case is the small tone read with the loop's own crossing noise on
STIMULI          = (("3ps", 3e-12, 0.0, 4e-6), ("30ps", 30e-12, 0.0, 1e-6), ("noise", 3e-12, 1.0, 4e-6))
RELOCK_BAND      = 5e-12      # the specification's phase band
RELOCK_STOP      = 4e-12      # band a wake must hold before the bench moves on
RELOCK_HOLD      = 64         # cycles held inside RELOCK_STOP
RELOCK_LIMIT     = 2500       # cycles a wake may take
RELOCK_ERROR     = 1e-3       # ring frequency error at wake, one lock-count step
GRID_TOLERANCE   = 1e-15      # reference edges against the stimulus written


class ModelBenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Calls of the loop bench
# ----------------------------------------------------------------------------

def core():
    """model/run.py, loaded on first use under its own name."""
    spec = importlib.util.spec_from_file_location("model_run", MODEL / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def calibrate(folder, fit, fref, log=print):
    return core().calibrate(folder, fit, fref, log)


def step_response(folder, fit, fref, cal, step_s=30e-12, cycles=40, log=print):
    return core().step_response(folder, fit, fref, cal, step_s, cycles, log)


# ----------------------------------------------------------------------------
# Corner, fit and jitter budget
# ----------------------------------------------------------------------------

def reference_ends(corner_name):
    entry = sim.corner(corner_name)["params"]
    low = float(os.environ.get("SIGNOFF_FREF_LOW", entry["fref_low"]))
    high = float(os.environ.get("SIGNOFF_FREF_HIGH", entry["fref_high"]))
    return [low, high]


def read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise ModelBenchError(f"{what} {path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelBenchError(f"{what} {path}: {error}") from None


def operating_point(fit, fref):
    """Entry of ring.operating for one reference frequency."""
    for point in fit["ring"]["operating"]:
        if abs(point["fref"] - fref) <= 1e-6 * fref:
            return point
    raise ModelBenchError(f"the fit has no operating point at {fref / 1e6:.1f} MHz")


def load_bench(name):
    try:
        return importlib.import_module(name)
    except ImportError as error:
        raise ModelBenchError(f"bench/{name}.py cannot be loaded ({error})") from None


def lsb_hz(point):
    """Ring frequency step of one DAC code at the null code, from the fit's table."""
    codes = np.array(point["code"], dtype=float)
    frequencies = np.array(point["hz"], dtype=float)
    index = int(np.clip(np.searchsorted(codes, point["code_null"]) - 1, 0, len(codes) - 2))
    return float((frequencies[index + 1] - frequencies[index]) / (codes[index + 1] - codes[index]))


def measured_fit(folder, corner_name, log):
    fit_bench = load_bench("fit")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return fit_bench.run(folder, corner_name, log)
    except Exception as error:
        raise ModelBenchError(f"the fit failed: {type(error).__name__}: {error}") from error


def measured_jitter(folder, corner_name, fit, log):
    """jitter.json of this run, or None when the budget cannot be made."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return load_bench("jitter").run(folder, corner_name, fit, log)
    except Exception as error:
        log(f"no jitter budget: {type(error).__name__}: {error}")
        return None


def jitter_figures(jitter):
    """rj_ps and its shares, checked."""
    total = jitter.get("rj_ps")
    if not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise ModelBenchError(f"jitter.json: rj_ps {total!r} is not a positive number")
    if jitter.get("estimate") is not True:
        raise ModelBenchError("jitter.json is not labelled as an estimate")
    figures = {"rj_ps": float(total)}
    for name, value in sorted(jitter.get("share_ps", {}).items()):
        if isinstance(value, (int, float)) and math.isfinite(value):
            figures[f"rj_{name}_ps"] = float(value)
    return figures


# ----------------------------------------------------------------------------
# Model build and run
# ----------------------------------------------------------------------------

class Runner:
    """Compiles and runs the model testbenches, adding up their CPU time."""

    def __init__(self, folder, log):
        self.folder = Path(folder).resolve()
        self.log = log
        self.cpu = 0.0

    def child(self, command, name):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelBenchError(f"{command[0]} for {name} exited with {result.returncode}; "
                                  f"see {self.folder / name}.log")
        return result.stdout

    def write_params(self, fit, crossing_sigma):
        try:
            found = params.collect(fit, crossing_sigma)
        except params.ParamsError as error:
            raise ModelBenchError(f"model parameters: {error}") from None
        (self.folder / "model_params.svh").write_text("\n".join(params.lines(found)) + "\n")
        return found

    def run(self, bench, name, parameters, plusargs):
        target = self.folder / f"{name}.vvp"
        sources = [MODEL / f"{bench}.sv", MODEL / "pll_model.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
        command = ["iverilog", "-g2012", "-I", str(self.folder), "-o", str(target)]
        command += [f"-P{bench}.{key}={value}" for key, value in parameters.items()]
        self.child(command + [str(path) for path in sources], f"{name}_build")
        text = self.child(["vvp", "-n", str(target)] + [f"+{arg}" for arg in plusargs], name)

        errors = [line for line in text.splitlines() if line.startswith("ERROR")]
        figures = dict(sim.figures(text))
        if "failures" not in figures:
            raise ModelBenchError(f"{name}: the testbench printed no failure count")
        return figures, max(int(figures["failures"]), len(errors))


def sweep_plan(fref, stimuli):
    """Rows of the modulation plan: stimulus, amplitude, noise, f, settle, measure."""
    rows = []
    settle = math.ceil(SETTLE_S * fref)
    for index, (_, amplitude, noise, least) in enumerate(stimuli):
        for frequency in np.geomspace(SWEEP_LOW_HZ, SWEEP_HIGH_HZ, SWEEP_POINTS):
            window = math.ceil(max(least, 1.0 / frequency) * fref) + 1
            rows.append((index, amplitude, noise, float(frequency), settle, window))
    return rows


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def transfers(table, fref, ring_period, stimuli):
    """|H| against frequency for each stimulus, from the sweep table."""
    cycle = table["cycle"]
    edge = table["edge"]
    stimulus = table["input"]

    # The edges less the phase written must lie on the ideal grid, or the
    # input column does not describe the edges the model used.
    grid = edge - stimulus
    ideal = grid[0] + (cycle - cycle[0]) / fref
    if np.max(np.abs(grid - ideal)) > GRID_TOLERANCE:
        raise ModelBenchError("reference edges do not follow the written phase modulation")

    # ring against the ideal grid; the model's phase wraps once a ring period
    ring = np.unwrap(table["phase"] + stimulus, period=ring_period)
    found = {}
    for index, (label, *_) in enumerate(stimuli):
        frequencies, gains = [], []
        for frequency in np.unique(table["frequency"][table["stimulus"] == index]):
            rows = (table["stimulus"] == index) & (table["frequency"] == frequency)
            if np.any(np.diff(cycle[rows]) != 1):
                raise ModelBenchError(f"{label} at {frequency:.4g} Hz: cycles are not consecutive")
            ratio = measure.transfer(grid[rows], stimulus[rows], ring[rows], frequency)
            frequencies.append(frequency)
            gains.append(abs(ratio))
        if len(frequencies) != SWEEP_POINTS:
            raise ModelBenchError(f"{label}: {len(frequencies)} sweep points, expected {SWEEP_POINTS}")
        found[label] = (np.array(frequencies), np.array(gains))
    return found


def bandwidth_run(runner, fit, fref, stimuli):
    point = operating_point(fit, fref)
    tag = f"{fref / 1e6:.0f}"
    plan = runner.folder / f"bandwidth_plan_{tag}.txt"
    plan.write_text("".join(f"{row[0]} {row[1]:.6e} {row[2]:.3f} {row[3]:.6e} {row[4]} {row[5]}\n"
                            for row in sweep_plan(fref, stimuli)))
    parameters = {"SEED": SEED, "FREF": f"{fref:.6e}", "BAND_RESET": int(point["band"]),
                  "DAC_RESET": int(round(point["code_null"])),
                  "PW_RESET": int(fit["pulser"]["pw_code"])}
    output = runner.folder / f"bandwidth_{tag}.txt"
    figures, failures = runner.run("tb_bandwidth", f"bandwidth_{tag}", parameters,
                                   [f"plan={plan.name}", f"out={output.name}"])
    if figures.get("held") != 1:
        raise ModelBenchError(f"bandwidth at {tag} MHz: the logic did not settle in CAL_FAIL")
    failures += int(figures.get("held_errors", 1))
    table = measure.read_table(output, ["stimulus", "frequency", "cycle", "edge", "input", "phase"])
    ring_period = 1.0 / (fit["ndiv"] * fref)
    runner.log(f"bandwidth at {tag} MHz: CAL_FAIL from cycle {figures.get('cal_fail_cycle', 0):.0f}, "
               f"DAC held at {figures.get('code_held', 0):.0f}, {figures.get('cycles_run', 0):.0f} cycles")
    return transfers(table, fref, ring_period, stimuli), failures


# ----------------------------------------------------------------------------
# Relock
# ----------------------------------------------------------------------------

def relock_times(table, settled, fref, ndiv):
    """Relock time of every wake, keyed by (restart phase, frequency error).

    The settled phase is the one TRACK held before the first standby, or the
    same half a ring period away when the wake lands on the other crossing.
    A wake that ran out of cycles gives its length as a lower bound.
    """
    half = 0.5 / (ndiv * fref)
    found = {}
    for case in np.unique(table["case"]):
        rows = table["case"] == case
        key = (int(table["restart"][rows][0]), float(table["error"][rows][0]))
        time = table["time"][rows]
        distance = measure.fold(table["phase"][rows], settled, half) - settled
        if len(time) >= RELOCK_HOLD and np.all(np.abs(distance[-RELOCK_HOLD:]) <= RELOCK_BAND):
            settle = measure.settle_time(time, distance, 0.0, RELOCK_BAND, RELOCK_HOLD)
            found[key] = (time[0] + settle, True)
        else:
            found[key] = (float(time[-1]), False)
    return found


def relock_run(runner, fit, fref):
    point = operating_point(fit, fref)
    tag = f"{fref / 1e6:.0f}"
    parameters = {"SEED": SEED, "FREF": f"{fref:.6e}", "BAND_RESET": int(point["band"]),
                  "DAC_RESET": int(round(point["code_null"])),
                  "PW_RESET": int(fit["pulser"]["pw_code"])}
    output = runner.folder / f"relock_{tag}.txt"
    plusargs = [f"out={output.name}", f"error={RELOCK_ERROR:.3e}", f"tolerance={RELOCK_STOP:.3e}",
                f"hold={RELOCK_HOLD}", f"limit={RELOCK_LIMIT}"]
    figures, failures = runner.run("tb_relock", f"relock_{tag}", parameters, plusargs)
    if figures.get("tracking") != 1 or "settled_phase_s" not in figures:
        raise ModelBenchError(f"relock at {tag} MHz: the warm start did not reach TRACK")
    failures += int(figures.get("track_errors", 1))
    table = measure.read_table(output, ["case", "restart", "error", "time", "phase"])
    times = relock_times(table, figures["settled_phase_s"], fref, fit["ndiv"])
    if len(times) != 16 * 3:
        raise ModelBenchError(f"relock at {tag} MHz: {len(times)} wakes, expected 48")
    runner.log(f"relock at {tag} MHz: TRACK from cycle {figures.get('track_cycle', 0):.0f}, delay "
               f"{figures.get('dtc', 0):.0f}/{figures.get('dtf', 0):.0f}, settled phase "
               f"{figures['settled_phase_s'] * 1e12:.2f} ps, {figures.get('cycles_run', 0):.0f} cycles")
    return times, figures.get("held_residual_hz"), failures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--fit", help="fit.json of an earlier run, in place of bench/fit.py")
    parser.add_argument("--jitter", help="jitter.json of an earlier run, in place of bench/jitter.py")
    args = parser.parse_args()

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "run" / f"bench-model-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    logfile = open(folder / "model.log", "w")

    def log(message):
        print(f"# {message}")
        logfile.write(message + "\n")
        logfile.flush()

    runner = Runner(folder, log)
    results = {}
    failures = 0
    complete = True
    try:
        frefs = reference_ends(args.corner)
        if args.fit:
            fit = read_json(args.fit, "fit")
            log(f"fit read from {args.fit}, not measured in this run")
        else:
            fit = measured_fit(folder / "fit", args.corner, log)
        if args.jitter:
            jitter = read_json(args.jitter, "jitter")
            log(f"jitter budget read from {args.jitter}, not computed in this run")
        else:
            jitter = measured_jitter(folder / "jitter", args.corner, fit, log)

        try:
            crossing_sigma = params.crossing_sigma_of(jitter)
        except params.ParamsError as error:
            raise ModelBenchError(str(error)) from None
        stimuli = STIMULI
        if jitter is None:
            complete = False
            stimuli = STIMULI[:2]
            log("without a jitter budget the crossing noise is 0, so the noise stimulus and rj_ps "
                "are missing and the bench fails")
        else:
            results.update(jitter_figures(jitter))
        found = runner.write_params(fit, crossing_sigma)
        log(f"corner {args.corner}: crossing noise {crossing_sigma * 1e12:.2f} ps rms a cycle, "
            f"injection share {found['INJ_SHARE']:.2f}")

        # loop constants of the fit
        pump = fit["cp"]
        results["pole_mhz"] = 1.0 / (2 * math.pi * pump["rp"] * pump["cp"]) / 1e6
        for fref in frefs:
            tag = f"{fref / 1e6:.0f}"
            point = operating_point(fit, fref)
            kvco = abs(point["kvp"])
            step = lsb_hz(point)
            results[f"kvco_mhz_per_v_{tag}"] = kvco / 1e6
            results[f"fc_mhz_{tag}"] = pump["icp"] * pump["rp"] * kvco / (2 * math.pi * fit["ndiv"]) / 1e6
            # the pump's static phase that one DAC code moves, the size of the
            # integral path's limit cycle at its lowest gain
            results[f"dac_lsb_khz_{tag}"] = step / 1e3
            results[f"lsb_phase_ps_{tag}"] = abs(step) / (fref * kvco * pump["icp"] * pump["rp"]) * 1e12

        # bandwidth and peaking, worst over stimuli and reference ends
        bandwidths, peakings = {}, {}
        for fref in frefs:
            curves, count = bandwidth_run(runner, fit, fref, stimuli)
            failures += count
            for label, (frequencies, gains) in curves.items():
                case = f"{label} at {fref / 1e6:.0f} MHz"
                bandwidths[case] = measure.bandwidth_3db(frequencies, gains)
                peakings[case] = measure.peaking_db(gains)
                log(f"{case}: |H| dB " + " ".join(f"{20 * math.log10(g):+.2f}" for g in gains)
                    + " at MHz " + " ".join(f"{f / 1e6:.3g}" for f in frequencies)
                    + f"; -3 dB at {bandwidths[case] / 1e6:.3f} MHz, peaking {peakings[case]:.2f} dB")
        low_case, low = measure.pick_worst(bandwidths, "least")
        high_case, high = measure.pick_worst(bandwidths, "greatest")
        peak_case, peak = measure.pick_worst(peakings, "greatest")
        results["bw_min_mhz"] = low / 1e6
        results["bw_max_mhz"] = high / 1e6
        results["peaking_db"] = peak
        log(f"least bandwidth {low_case}, greatest {high_case}, greatest peaking {peak_case}")

        # relock, worst over wake phases, frequency errors and reference ends
        relocks = {}
        no_error = []
        unsettled = 0
        for fref in frefs:
            times, residual, count = relock_run(runner, fit, fref)
            failures += count
            tag = f"{fref / 1e6:.0f}"
            if residual is not None:
                results[f"held_residual_hz_{tag}"] = residual
            for (restart, error), (value, settled) in times.items():
                relocks[f"restart {restart}/16, error {error * 100:+.1f} % at {tag} MHz"] = value
                unsettled += 0 if settled else 1
                if error == 0.0:
                    no_error.append(value)
            worst = max(value for value, _ in times.values())
            results[f"relock_ns_{tag}"] = worst * 1e9
        relock_case, relock = measure.pick_worst(relocks, "greatest")
        results["relock_ns"] = relock * 1e9
        results["relock_no_error_ns"] = max(no_error) * 1e9
        log(f"longest relock {relock * 1e9:.1f} ns, {relock_case}")
        if unsettled:
            log(f"{unsettled} wakes did not settle within {RELOCK_LIMIT} cycles: relock_ns is a lower bound")

    except (ModelBenchError, measure.MeasureError, KeyError, TypeError) as error:
        log(f"model bench failed: {error!r}" if isinstance(error, (KeyError, TypeError)) else
            f"model bench failed: {error}")
        return 1

    results["model_cpu_s"] = runner.cpu
    results["assertion_failures"] = failures
    log("figures from the real-number model fitted at this corner; rj_ps is an estimate")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    if failures:
        log(f"{failures} assertion failures in the model runs")
        return 1
    if not complete:
        log("incomplete: no jitter budget")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
