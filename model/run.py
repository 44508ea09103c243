#!/usr/bin/env python3
# ============================================================================
# run.py  model builds, cold-start calibration and step response
# ============================================================================
"""Runs the real-number model in Icarus.

python3 model/run.py [--dir DIR] [CASE.json ...] cold-starts the model at both
reference ends for each parameter set (tests/cases/model_*.json by default),
then steps the reference with injection on, and prints what it found.
"""

import argparse
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
OFF_CYCLES = 6


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def sources(rtl=None):
    return [MODEL / "tb_model.sv", MODEL / "pll_model.sv"] + sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))


def build(folder, fit, jitter=None, fref=None):
    """Writes model_params.svh for the fit and compiles the default bench."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = params.collect(fit, params.crossing_sigma_of(jitter, fref), fref)
    except params.ParamsError as error:
        raise ModelError(f"model parameters: {error}") from None
    (folder / "model_params.svh").write_text("\n".join(params.lines(found)) + "\n")
    return compile_bench(folder, "tb_model", {"PW_RESET": found["PW_CODE"]})


def compile_bench(folder, name, parameters, rtl=None):
    target = Path(folder).resolve() / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(target)]
    command += [f"-Ptb_model.{key}={value}" for key, value in parameters.items()]
    result = subprocess.run(command + [str(path) for path in sources(rtl)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return target


def simulate(folder, vvp, plusargs, name):
    """Runs one bench; its figures, with the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", str(vvp)] + [f"+{arg}" for arg in plusargs],
                            cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp {name} exited with {result.returncode}")
    errors = [line for line in result.stdout.splitlines() if line.startswith("ERROR")]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "failures" not in figures:
        raise ModelError(f"{name}: the bench printed no failure count")
    if figures["failures"] != 0 or errors:
        raise ModelError(f"{name}: {int(figures['failures'])} model assertions failed: "
                         + "; ".join(errors[:3]))
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


def need(figures, keys, name):
    missing = [key for key in keys if key not in figures]
    if missing:
        raise ModelError(f"{name}: no {', '.join(missing)} in the bench output")


def operating_code(fit, fref=None):
    """Pulse-width code of the fit at the reference end fref."""
    try:
        return params.collect(fit, 0.0, fref)["PW_CODE"]
    except params.ParamsError as error:
        raise ModelError(f"model parameters: {error}") from None


# ----------------------------------------------------------------------------
# Calls of the loop bench
# ----------------------------------------------------------------------------

def split_code(code):
    """Whole DAC code and its 12-bit fraction, as the integral filter holds them."""
    fraction = round((code - math.floor(code)) * 4096)
    whole = math.floor(code) + fraction // 4096
    return int(min(max(whole, 0), 1023)), int(fraction % 4096)


def calibrate(folder, fit, fref, log=print):
    """Noiseless cold start through BAND, ACQUIRE and CAL_DT into TRACK."""
    folder = Path(folder).resolve()
    build(folder, fit, fref=fref)
    vvp = compile_bench(folder, "tb_calibrate", {"FREF": f"{fref:.6e}", "PW_RESET": operating_code(fit, fref)})
    figures = simulate(folder, vvp, ["mode=calibrate"], "calibrate")
    need(figures, ["reached_track", "held_track", "cycles_band", "cycles_acquire", "cycles_cal_dt"],
         "calibrate")
    if figures.get("cycles_cal_fail", 0) > 0:
        raise ModelError(f"calibration at {fref / 1e6:.1f} MHz ended in CAL_FAIL")
    if figures["reached_track"] != 1 or figures["held_track"] != 1:
        raise ModelError(f"the model did not reach and hold TRACK at {fref / 1e6:.1f} MHz")
    keys = ["band", "dtc", "dtf", "pw", "code_cal", "code_track", "held_residual_hz", "static_phase_s"]
    need(figures, keys, "calibrate")
    result = {key: figures[key] for key in keys}
    for key in ("band", "dtc", "dtf", "pw"):
        result[key] = int(result[key])
    for key in ("cycles_band", "cycles_acquire", "cycles_cal_dt", "cal_phase_pp_s",
                "track_pulse_error_mean_s", "track_pulse_error_rms_s", "cpu_s"):
        if key in figures:
            result[key] = figures[key]
    log(f"model calibration at {fref / 1e6:.1f} MHz: band {result['band']}, delay {result['dtc']}/"
        f"{result['dtf']}, pw {result['pw']}, DAC {result['code_cal']:.2f} held "
        f"(residual {result['held_residual_hz'] / 1e3:+.1f} kHz, static phase "
        f"{result['static_phase_s'] * 1e12:+.2f} ps), FTL settles at {result['code_track']:.2f}")
    return result


def step_run(folder, fit, fref, cal, step_s=30e-12, cycles=40):
    """Every figure of the step run: before_k, response_k and error_k.

    The run starts in lock at the calibrated codes with the pump on, enables
    injection and parks the pump after OFF_CYCLES cycles, moves the DAC to the
    FTL's code and steps the reference at that same edge.
    """
    folder = Path(folder).resolve()
    build(folder, fit, fref=fref)
    parameters = {"FREF": f"{fref:.6e}", "WARM_RESET": 1, "SKIP_CAL_RESET": 1,
                  "SETTLE_RESET": OFF_CYCLES - 1, "BAND_RESET": cal["band"],
                  "DTC_RESET": cal["dtc"], "DTF_RESET": cal["dtf"],
                  "PW_RESET": cal["pw"], "START_LOCKED": 1,
                  "START_LEAD": f"{cal['static_phase_s']:.6e}"}
    parameters["DAC_RESET"], parameters["DAC_FRACTION_RESET"] = split_code(cal["code_cal"])
    vvp = compile_bench(folder, "tb_step", parameters)
    plusargs = ["mode=step", f"step={step_s:.6e}", f"cycles={cycles}",
                f"track_code={int(round(cal['code_track']))}"]
    figures = simulate(folder, vvp, plusargs, "step")
    keys = [f"response_{index}" for index in range(cycles)] + [f"error_{index}" for index in range(cycles)]
    need(figures, keys + ["injection_before_step", "injection_at_step", "final_state"], "step")
    if figures["injection_before_step"] != 0 or figures["injection_at_step"] != 1:
        raise ModelError("injection was not enabled exactly at the stepped reference edge")
    if figures["final_state"] != 3:
        raise ModelError(f"the step run left TRACK (state {int(figures['final_state'])})")
    return figures


def step_response(folder, fit, fref, cal, step_s=30e-12, cycles=40, log=print):
    """Ring phase against the reference grid after a reference step, in s."""
    figures = step_run(folder, fit, fref, cal, step_s, cycles)
    response = [figures[f"response_{index}"] for index in range(cycles)]
    log(f"model step response ({step_s * 1e12:.1f} ps at {fref / 1e6:.1f} MHz), ps: "
        + " ".join(f"{value * 1e12:.2f}" for value in response))
    return response


# ----------------------------------------------------------------------------
# Cold starts of the nominal parameter sets
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*")
    parser.add_argument("--dir", default=str(ROOT / "run" / "core-smoke"))
    args = parser.parse_args()
    cases = [Path(case) for case in args.cases] or \
        [ROOT / "tests" / "cases" / f"model_{corner}.json" for corner in ("tt", "ss", "ff")]

    rows = []
    failed = 0
    for case in cases:
        fit = params.read_json(case)
        for fref in fit.get("fref", [250e6, 300e6]):
            name = f"{case.stem}-{fref / 1e6:.0f}"
            folder = Path(args.dir) / name
            started = time.time()
            try:
                cal = calibrate(folder, fit, fref, log=lambda message: print(f"# {name}: {message}"))
                response = step_response(folder, fit, fref, cal,
                                         log=lambda message: print(f"# {name}: {message}"))
            except (ModelError, params.ParamsError) as error:
                print(f"# {name}: FAILED: {error}")
                failed += 1
                continue
            rows.append((name, cal, response, time.time() - started))

    print()
    print(f"{'case':<16} {'BAND':>6} {'ACQUIRE':>8} {'CAL_DT':>7} {'band':>5} {'delay':>6} "
          f"{'held':>5} {'track':>8} {'residual':>10} {'static':>8} {'step 0/10/39':>20} {'cpu':>6}")
    for name, cal, response, wall in rows:
        print(f"{name:<16} {cal['cycles_band']:>6.0f} {cal['cycles_acquire']:>8.0f} "
              f"{cal['cycles_cal_dt']:>7.0f} {cal['band']:>5} {cal['dtc']:>3}/{cal['dtf']:<2} "
              f"{cal['code_cal']:>7.2f} {cal['code_track']:>8.2f} "
              f"{cal['held_residual_hz'] / 1e3:>8.1f}k {cal['static_phase_s'] * 1e12:>7.2f}p "
              f"{response[0] * 1e12:>6.1f} {response[10] * 1e12:>6.1f} {response[-1] * 1e12:>6.1f} "
              f"{cal['cpu_s']:>6.1f}")
    print(f"model_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
