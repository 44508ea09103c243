#!/usr/bin/env python3
# ============================================================================
# model.py  loop bandwidth, relock and jitter from the model
# ============================================================================
"""Block fit, jitter budget, ring runs at the standby limits and model runs at one corner.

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
import dac_code  # noqa: E402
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
SWEEP_LOW_HZ     = 0.3e6      # under the 1 MHz bandwidth floor: a bandwidth below the sweep reads as this bound
SWEEP_HIGH_HZ    = 10e6
SWEEP_POINTS     = 10
SETTLE_S         = 0.3e-6     # after each change of modulation frequency
# label, amplitude, walk scale, integral path held, least correlation window.
# The ring's own phase walk is on in every case but the linear one, and a
# negative amplitude is that many times the loop's in-loop rms error.
STIMULI          = (("3ps", 3e-12, 1.0, 0, 1e-6), ("30ps", 30e-12, 1.0, 0, 1e-6),
                    ("inloop", -1.0, 1.0, 0, 1e-6))
LINEAR           = ("linear", 3e-12, 0.0, 1, 1e-6)
INLOOP_SETTLE    = 128        # cycles before the in-loop error is read
INLOOP_CYCLES    = 2048
RELOCK_BAND      = 5e-12      # the specification's phase band
RELOCK_STOP      = 4e-12      # band a wake must hold before the bench moves on
RELOCK_HOLD      = 64         # cycles held inside RELOCK_STOP
RELOCK_LIMIT_S   = 2e-6       # a wake that takes longer reads as this lower bound
GRID_TOLERANCE   = 1e-15      # reference edges against the stimulus written

# Standby limits of the datasheet: the change of temperature and supply that
# standby may see, whatever its length
STANDBY_TEMP_C   = 2.0
STANDBY_SUPPLY_V = 3.5e-3

# Ring runs at those limits. A 4 ps step still gives over 50 points a ring
# period at 4.8 GHz, and the frequency is read after the start-up transient.
RING_STEP        = "4p"
RING_FROM        = 3.5e-9
RING_PERIODS     = 3          # least whole periods in the window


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


def lsb_hz(point, dac=None):
    """Ring frequency step of one DAC code at the null code.

    With the DAC's table the step is read as the model reads the ring, code
    to vi and vi to frequency, across the whole code below the null.
    Without it, from the operating point's line through its codes.
    """
    if dac is None:
        codes = np.array(point["code"], dtype=float)
        frequencies = np.array(point["hz"], dtype=float)
        index = int(np.clip(np.searchsorted(codes, point["code_null"]) - 1, 0, len(codes) - 2))
        return float((frequencies[index + 1] - frequencies[index]) / (codes[index + 1] - codes[index]))
    levels = point.get("vi") or [params.interpolate(code, dac["code"], dac["vi"]) for code in point["code"]]
    if levels[-1] < levels[0]:
        levels, frequencies = levels[::-1], point["hz"][::-1]
    else:
        frequencies = point["hz"]
    low = math.floor(point["code_null"])

    def hz(code):
        return params.interpolate(params.interpolate(code, dac["code"], dac["vi"]), levels, frequencies)
    return float(hz(low + 1) - hz(low))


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
    try:
        ends = params.jitter_ends(jitter)
    except params.ParamsError as error:
        raise ModelBenchError(str(error)) from None
    for end in ends:
        value = end.get("rj_ps")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ModelBenchError(f"jitter.json: rj_ps {value!r} at {end['fref'] / 1e6:.0f} MHz "
                                  "is not a positive number")
        figures[f"rj_ps_{end['fref'] / 1e6:.0f}"] = float(value)
    return figures


# ----------------------------------------------------------------------------
# Ring at the standby limits
# ----------------------------------------------------------------------------

def standby_conditions(corner):
    """Name, temperature and supply of each ring run: the corner, then each limit."""
    return [("corner", corner.temp, corner.vdd),
            ("temperature", corner.temp + STANDBY_TEMP_C, corner.vdd),
            ("supply", corner.temp, corner.vdd + STANDBY_SUPPLY_V)]


def wake_error(frequencies):
    """Largest relative ring frequency change over the standby limits.

    Each limit is run on one side of the corner only. Over 2 C and 3.5 mV the
    ring's frequency is a straight line in each, so the other side mirrors
    it, and the worst pair of signs adds the two changes' sizes.
    """
    for name in ("corner", "temperature", "supply"):
        value = frequencies.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelBenchError(f"ring frequency at the {name} condition: {value!r}")
    base = frequencies["corner"]
    return (abs(frequencies["temperature"] / base - 1.0) + abs(frequencies["supply"] / base - 1.0))


def crossing_frequency(text, name):
    """f_ring and the count of crossings printed by a ring run."""
    found = dict(sim.figures(text))
    if "f_ring" not in found or "crossings" not in found:
        raise ModelBenchError(f"ring run {name} printed no frequency")
    if found["crossings"] < RING_PERIODS + 1 or not found["f_ring"] > 0:
        raise ModelBenchError(f"ring run {name}: {found['crossings']:.0f} rising crossings after "
                              f"{RING_FROM * 1e9:.1f} ns")
    return found["f_ring"]


def standby_drift(folder, corner_name, fit, frefs, log):
    """Ring frequency at the corner and at the standby limits, each reference end.

    vi and vmid come from an operating point of the bias and DAC at each
    condition, because both stay biased through standby and move with it.
    """
    fit_bench = load_bench("fit")
    folder = Path(folder)
    sim.prepare(folder, corner_name, os.environ.get("SIGNOFF_HEADER"), None)
    cells = (Path(os.environ["SIGNOFF_NETLIST"]).read_text() if os.environ.get("SIGNOFF_NETLIST")
             else sim.cells_text(kit=False))
    (folder / "cells.spice").write_text(f".include {sim.kit_cells()}\n{cells}\n")
    corner = fit_bench.Corner(corner_name, (folder / "header.spice").read_text())
    conditions = standby_conditions(corner)
    bench = fit_bench.Bench(folder, corner, lambda message: None)

    def high(bit):
        return "{vdd}" if bit else "0"

    # bias and DAC at each condition and operating code
    points = [operating_point(fit, fref) for fref in frefs]
    codes = [int(round(point["code_null"])) for point in points]
    lines = fit_bench.head("bias and DAC at the standby limits", solver="")
    lines += ["Vdda vdda 0 {vdd}", "Vbias_en bias_en 0 {vdd}", "Vring_en ring_en 0 0", "Vinj inj 0 0",
              "Vcp_en cp_en 0 0", "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}"]
    lines += [f"Vband{index} band{index} 0 0" for index in range(5)]
    ports = dac_code.ports()
    lines += [f"V{name} {name} 0 {{{name}_level*vdd}}" for name in ports]
    lines += [".param " + " ".join(f"{name}_level=0" for name in ports),
              f"xbias  bias_en ibias_cp ibias_dac vmid vdda 0 bias",
              fit_bench.dac_instance(),
              "xcp    up upb dn dnb cp_en ibias_cp vmid vp vdda 0 cp",
              f"xring  vp vi {fit_bench.bus('band', 5)} inj ring_en p1 n1 p2 n2 vdda 0 ring"]
    control = [".control"]
    for end, code in enumerate(codes):
        for name, temp, vdd in conditions:
            control += [f"alterparam vdd = {vdd:.6f}"]
            levels_now = dac_code.levels(code)
            control += [f"alterparam {name}_level = {levels_now[name]}" for name in ports]
            control += ["reset", f"option temp = {temp:.4f}", "op",
                        *fit_bench.echo(f"vi_{end}_{name}", "v(vi)"),
                        *fit_bench.echo(f"vmid_{end}_{name}", "v(vmid)")]
    control += [".endc", ".end"]
    text = bench.run("standby_dc", lines + control, retries=False)
    levels = bench.figures(text, [f"{kind}_{end}_{name}" for kind in ("vi", "vmid")
                                  for end in range(len(codes)) for name, _, _ in conditions],
                           "standby_dc")

    # one ring run a condition and end
    found = {}
    for end, (fref, point, code) in enumerate(zip(frefs, points, codes)):
        tag = f"{fref / 1e6:.0f}"
        band = int(point["band"])
        stop = RING_FROM + (RING_PERIODS + 1) / (fit["ndiv"] * fref)
        frequencies = {}
        for name, temp, vdd in conditions:
            band_levels = [high(bit) for bit in fit_bench.bits(band, 5)]
            deck = fit_bench.ring_lines(corner, f"{levels[f'vi_{end}_{name}']:.6f}",
                                        f"{levels[f'vmid_{end}_{name}']:.6f}", band_levels,
                                        f"ring band {band} code {code} at the {name} condition")
            deck += [".ic v(p1)={vdd} v(n1)=0 v(p2)={vdd/2} v(n2)={vdd/2}",
                     ".control", f"alterparam vdd = {vdd:.6f}", "reset", f"option temp = {temp:.4f}",
                     f"tran {RING_STEP} {stop:.4e} 0 {RING_STEP}",
                     "let diff = v(p1) - v(n1)", "let last = length(diff) - 1",
                     "let before = diff[0,$&last - 1]", "let after = diff[1,$&last]",
                     "let t_before = time[0,$&last - 1]", "let t_after = time[1,$&last]",
                     f"let rising = (before lt 0) and (after ge 0) and (t_before gt {RING_FROM:.4e})",
                     "let t_cross = t_before - before * (t_after - t_before) / (after - before)",
                     "let crossings = mean(rising) * length(rising)",
                     "let t_first = vecmin(rising * t_cross + (1 - rising) * 1)",
                     "let t_last = vecmax(rising * t_cross)",
                     "let f_ring = (crossings - 1) / (t_last - t_first)",
                     "echo crossings = $&crossings", "echo f_ring = $&f_ring", ".endc", ".end"]
            run_name = f"standby_{tag}_{name}"
            frequencies[name] = crossing_frequency(bench.run(run_name, deck, retries=False), run_name)
        error = wake_error(frequencies)
        found[fref] = dict(frequencies, error=error, band=band, code=code)
        log(f"standby at {tag} MHz (band {band}, code {code}): ring "
            + ", ".join(f"{name} {value / 1e9:.5f} GHz" for name, value in frequencies.items())
            + f"; wake error {error * 100:.3f} %")
    return found, bench.cpu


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

    def write_params(self, fit, crossing_sigma, fref):
        """model_params.svh of one reference end, kept beside as model_params_FREF.svh."""
        try:
            found = params.collect(fit, crossing_sigma, fref)
        except params.ParamsError as error:
            raise ModelBenchError(f"model parameters: {error}") from None
        text = "\n".join(params.lines(found)) + "\n"
        (self.folder / "model_params.svh").write_text(text)
        (self.folder / f"model_params_{fref / 1e6:.0f}.svh").write_text(text)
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
    """Rows of the modulation plan: stimulus, amplitude, walk, hold, reference, f, settle, measure.

    The cases with the walk on run frequency by frequency, each after one
    reference segment without stimulus, and share its window. The held
    cases come last, because the testbench holds the integral path once and
    for the rest of the run.
    """
    holds = [hold for _, _, _, hold, _ in stimuli]
    if holds != sorted(holds):
        raise ModelBenchError("a stimulus with the integral path held comes before a free one")
    settle = math.ceil(SETTLE_S * fref)
    frequencies = [float(value) for value in np.geomspace(SWEEP_LOW_HZ, SWEEP_HIGH_HZ, SWEEP_POINTS)]
    walking = [index for index, stimulus in enumerate(stimuli) if stimulus[2] != 0 and not stimulus[3]]
    still = [index for index in range(len(stimuli)) if index not in walking]

    def window(frequency, least):
        return math.ceil(max(least, 1.0 / frequency) * fref) + 1

    rows = []
    for frequency in frequencies:
        shared = window(frequency, max((stimuli[index][4] for index in walking), default=0.0))
        for order, index in enumerate(walking):
            _, amplitude, walk, hold, _ = stimuli[index]
            rows.append((index, amplitude, walk, hold, int(order == 0), frequency, settle, shared))
    for index in still:
        _, amplitude, walk, hold, least = stimuli[index]
        for frequency in frequencies:
            rows.append((index, amplitude, walk, hold, 0, frequency, settle, window(frequency, least)))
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


def bandwidth_run(runner, fit, fref, stimuli, pw_code):
    point = operating_point(fit, fref)
    tag = f"{fref / 1e6:.0f}"
    plan = runner.folder / f"bandwidth_plan_{tag}.txt"
    plan.write_text("".join(f"{row[0]} {row[1]:.6e} {row[2]:.3f} {row[3]} {row[4]} {row[5]:.6e} "
                            f"{row[6]} {row[7]}\n" for row in sweep_plan(fref, stimuli)))
    parameters = {"SEED": SEED, "FREF": f"{fref:.6e}", "BAND_RESET": int(point["band"]),
                  "DAC_RESET": int(round(point["code_null"])), "PW_RESET": pw_code}
    output = runner.folder / f"bandwidth_{tag}.txt"
    figures, failures = runner.run("tb_bandwidth", f"bandwidth_{tag}", parameters,
                                   [f"plan={plan.name}", f"out={output.name}",
                                    f"inloop_settle={INLOOP_SETTLE}", f"inloop_cycles={INLOOP_CYCLES}"])
    if figures.get("held") != 1:
        raise ModelBenchError(f"bandwidth at {tag} MHz: the logic did not settle in CAL_FAIL")
    inloop = figures.get("inloop_rms_s")
    if inloop is None or not math.isfinite(inloop) or not inloop > 0:
        raise ModelBenchError(f"bandwidth at {tag} MHz: no in-loop error ({inloop!r})")
    failures += int(figures.get("held_errors", 1))
    table = measure.read_table(output, ["stimulus", "frequency", "cycle", "edge", "input", "phase"])
    ring_period = 1.0 / (fit["ndiv"] * fref)
    runner.log(f"bandwidth at {tag} MHz: CAL_FAIL from cycle {figures.get('cal_fail_cycle', 0):.0f}, "
               f"DAC held at {figures.get('code_held', 0):.0f}, in-loop error {inloop * 1e12:.3f} ps rms, "
               f"{figures.get('cycles_run', 0):.0f} cycles")
    return transfers(table, fref, ring_period, stimuli), inloop, failures


# ----------------------------------------------------------------------------
# Relock
# ----------------------------------------------------------------------------

def relock_times(table, settled, fref, ndiv):
    """Every wake, keyed by (restart phase, frequency error).

    Each value holds the relock time, whether the wake settled, the crossing
    it settled on in the model (inverted when half a ring period from the
    calibrated phase) and the logic's INVERTED flag at its end. A wake that
    ran out of cycles gives its length as a lower bound and no crossing.
    """
    period = 1.0 / (ndiv * fref)
    found = {}
    for case in np.unique(table["case"]):
        rows = table["case"] == case
        key = (int(table["restart"][rows][0]), float(table["error"][rows][0]))
        time = table["time"][rows]
        near = measure.fold(table["phase"][rows], settled, period / 2) - settled
        flag = bool(table["inverted"][rows][-1])
        if len(time) >= RELOCK_HOLD and np.all(np.abs(near[-RELOCK_HOLD:]) <= RELOCK_BAND):
            inverted = abs(measure.fold(table["phase"][rows][-1], settled, period) - settled) > period / 4
            distance = measure.fold(table["phase"][rows], settled + (period / 2 if inverted else 0.0),
                                    period) - settled - (period / 2 if inverted else 0.0)
            settle = measure.settle_time(time, distance, 0.0, RELOCK_BAND, RELOCK_HOLD)
            found[key] = {"time": time[0] + settle, "settled": True, "inverted": bool(inverted),
                          "flag": flag}
        else:
            found[key] = {"time": float(time[-1]), "settled": False, "inverted": None, "flag": flag}
    return found


def relock_summary(wakes):
    """Worst relock on the calibrated crossing, inverted wakes and flag disagreements.

    An unsettled wake counts with its lower bound, since its crossing is
    unknown. Without a wake on the calibrated crossing there is no figure.
    """
    times = {key: wake["time"] for key, wake in wakes.items() if wake["inverted"] is not True}
    if not times:
        raise ModelBenchError("no wake settled on the calibrated crossing")
    inverted = sum(1 for wake in wakes.values() if wake["inverted"] is True)
    disagree = sum(1 for wake in wakes.values()
                   if wake["inverted"] is not None and wake["inverted"] != wake["flag"])
    unsettled = sum(1 for wake in wakes.values() if not wake["settled"])
    key, worst = measure.pick_worst(times, "greatest")
    return {"worst": worst, "worst_key": key, "inverted": inverted, "disagree": disagree,
            "unsettled": unsettled}


def relock_run(runner, fit, fref, error, pw_code):
    point = operating_point(fit, fref)
    tag = f"{fref / 1e6:.0f}"
    parameters = {"SEED": SEED, "FREF": f"{fref:.6e}", "BAND_RESET": int(point["band"]),
                  "DAC_RESET": int(round(point["code_null"])), "PW_RESET": pw_code}
    output = runner.folder / f"relock_{tag}.txt"
    plusargs = [f"out={output.name}", f"error={error:.6e}", f"tolerance={RELOCK_STOP:.3e}",
                f"hold={RELOCK_HOLD}", f"limit={math.ceil(RELOCK_LIMIT_S * fref)}"]
    figures, failures = runner.run("tb_relock", f"relock_{tag}", parameters, plusargs)
    if figures.get("tracking") != 1 or "settled_phase_s" not in figures:
        raise ModelBenchError(f"relock at {tag} MHz: the warm start did not reach TRACK")
    failures += int(figures.get("track_errors", 1))
    table = measure.read_table(output, ["case", "restart", "error", "time", "phase", "inverted"])
    wakes = relock_times(table, figures["settled_phase_s"], fref, fit["ndiv"])
    if len(wakes) != 16 * 2:
        raise ModelBenchError(f"relock at {tag} MHz: {len(wakes)} wakes, expected 32")
    runner.log(f"relock at {tag} MHz: TRACK from cycle {figures.get('track_cycle', 0):.0f}, delay "
               f"{figures.get('dtc', 0):.0f}/{figures.get('dtf', 0):.0f}, settled phase "
               f"{figures['settled_phase_s'] * 1e12:.2f} ps, {figures.get('cycles_run', 0):.0f} cycles")
    return wakes, figures.get("held_residual_hz"), failures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_now(children=True):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN if children else resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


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
    split = {"fit": 0.0, "jitter": 0.0, "ring": 0.0}
    failures = 0
    complete = True
    try:
        frefs = reference_ends(args.corner)
        mark, own = cpu_now() + cpu_now(False), cpu_now(False)
        if args.fit:
            fit = read_json(args.fit, "fit")
            log(f"fit read from {args.fit}, not measured in this run")
        else:
            fit = measured_fit(folder / "fit", args.corner, log)
        split["fit"] = cpu_now() + cpu_now(False) - mark
        mark = cpu_now() + cpu_now(False)
        if args.jitter:
            jitter = read_json(args.jitter, "jitter")
            log(f"jitter budget read from {args.jitter}, not computed in this run")
        else:
            jitter = measured_jitter(folder / "jitter", args.corner, fit, log)
        split["jitter"] = cpu_now() + cpu_now(False) - mark
        own = cpu_now(False) - own

        stimuli = STIMULI
        if jitter is None:
            complete = False
            stimuli = tuple(stimulus for stimulus in STIMULI if stimulus[1] > 0)
            log("without a jitter budget the ring's phase walk is 0, so the in-loop stimulus and "
                "rj_ps are missing and the bench fails")
        else:
            results.update(jitter_figures(jitter))

        # wake error from the transistor ring at the standby limits
        mark = cpu_now()
        drift, _ = standby_drift(folder / "standby", args.corner, fit, frefs, log)
        split["ring"] = cpu_now() - mark

        pump = fit["cp"]
        results["pole_mhz"] = 1.0 / (2 * math.pi * pump["rp"] * pump["cp"]) / 1e6
        bandwidths, peakings, linear, bounded = {}, {}, {}, []
        relocks, inverted, disagree, unsettled = {}, 0, 0, 0
        for fref in frefs:
            tag = f"{fref / 1e6:.0f}"
            try:
                sigma = params.crossing_sigma_of(jitter, fref)
            except params.ParamsError as error:
                raise ModelBenchError(str(error)) from None
            found = runner.write_params(fit, sigma, fref)
            log(f"{tag} MHz: ring phase walk {sigma * 1e12:.3f} ps rms a cycle, injection share "
                f"{found['INJ_SHARE']:.3f}, pulse width code {found['PW_CODE']}")

            # loop constants of the fit
            point = operating_point(fit, fref)
            kvco = abs(point["kvp"])
            step = lsb_hz(point, fit["dac"])
            results[f"kvco_mhz_per_v_{tag}"] = kvco / 1e6
            results[f"fc_mhz_{tag}"] = pump["icp"] * pump["rp"] * kvco / (2 * math.pi * fit["ndiv"]) / 1e6
            # the pump's static phase that one DAC code moves, the size of the
            # integral path's limit cycle at its lowest gain
            results[f"dac_lsb_khz_{tag}"] = step / 1e3
            results[f"lsb_phase_ps_{tag}"] = abs(step) / (fref * kvco * pump["icp"] * pump["rp"]) * 1e12

            # bandwidth and peaking
            curves, inloop, count = bandwidth_run(runner, fit, fref, stimuli + (LINEAR,), found["PW_CODE"])
            failures += count
            results[f"inloop_ps_{tag}"] = inloop * 1e12
            for label, (frequencies, gains) in curves.items():
                case = f"{label} at {tag} MHz"
                # Below the sweep the first frequency stands as an upper bound;
                # it lies under the bandwidth floor, so the row still fails.
                bandwidth, below = measure.bandwidth_or_bound(frequencies, gains)
                if below:
                    bounded.append(case)
                peaking = measure.peaking_db(gains)
                if label == LINEAR[0]:
                    linear[tag] = bandwidth
                    results[f"peaking_linear_db_{tag}"] = peaking
                else:
                    bandwidths[case] = bandwidth
                    peakings[case] = peaking
                log(f"{case}: |H| dB " + " ".join(f"{20 * math.log10(g):+.2f}" for g in gains)
                    + " at MHz " + " ".join(f"{f / 1e6:.3g}" for f in frequencies)
                    + (f"; -3 dB below {bandwidth / 1e6:.3f} MHz" if below else
                       f"; -3 dB at {bandwidth / 1e6:.3f} MHz") + f", peaking {peaking:.2f} dB")
            results[f"bw_linear_mhz_{tag}"] = linear[tag] / 1e6

            # relock at the wake error of this end, both signs
            error = drift[fref]["error"]
            results[f"wake_error_pct_{tag}"] = error * 100
            wakes, residual, count = relock_run(runner, fit, fref, error, found["PW_CODE"])
            failures += count
            if residual is not None:
                results[f"held_residual_hz_{tag}"] = residual
            summary = relock_summary(wakes)
            results[f"relock_ns_{tag}"] = summary["worst"] * 1e9
            results[f"inverted_wakes_{tag}"] = summary["inverted"]
            inverted += summary["inverted"]
            disagree += summary["disagree"]
            unsettled += summary["unsettled"]
            restart, signed = summary["worst_key"]
            relocks[f"restart {restart}/16, error {signed * 100:+.3f} % at {tag} MHz"] = summary["worst"]
            log(f"relock at {tag} MHz: {summary['inverted']} of {len(wakes)} wakes on the other crossing, "
                f"{summary['disagree']} with INVERTED disagreeing, {summary['unsettled']} unsettled")

        low_case, low = measure.pick_worst(bandwidths, "least")
        high_case, high = measure.pick_worst(bandwidths, "greatest")
        peak_case, peak = measure.pick_worst(peakings, "greatest")
        results["bw_min_mhz"] = low / 1e6
        results["bw_max_mhz"] = high / 1e6
        results["peaking_db"] = peak
        results["bw_linear_mhz"] = min(linear.values()) / 1e6
        log(f"least bandwidth {low_case}, greatest {high_case}, greatest peaking {peak_case}")
        results["bw_below_sweep"] = len(bounded)
        if bounded:
            log(f"bandwidth below the sweep's {SWEEP_LOW_HZ / 1e6:.1f} MHz (an upper bound) for "
                + ", ".join(bounded))

        relock_case, relock = measure.pick_worst(relocks, "greatest")
        results["relock_ns"] = relock * 1e9
        results["inverted_wakes"] = inverted
        results["inverted_flag_disagreements"] = disagree
        results["unsettled_wakes"] = unsettled
        log(f"longest relock on the calibrated crossing {relock * 1e9:.1f} ns, {relock_case}")
        if unsettled:
            log(f"{unsettled} wakes did not settle within {RELOCK_LIMIT_S * 1e6:.1f} us: relock_ns is a "
                "lower bound")
        if disagree:
            log(f"the logic's INVERTED flag disagrees with the model's crossing on {disagree} wakes "
                "(row inverted_flag)")

    except (ModelBenchError, measure.MeasureError, KeyError, TypeError) as error:
        log(f"model bench failed: {error!r}" if isinstance(error, (KeyError, TypeError)) else
            f"model bench failed: {error}")
        return 1

    # CPU split; python is this process outside the fit and the jitter budget
    split["model"] = runner.cpu
    split["python"] = cpu_now(False) - own
    for name, value in split.items():
        results[f"cpu_{name}_s"] = value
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
