#!/usr/bin/env python3
# ============================================================================
# logic.py  logic bench around the model and reset test
# ============================================================================
"""Logic bench on every tests/cases/logic_*.json, then the reset test.

Under signoff it works in SIGNOFF_DIR, by hand in run/logic-bench. A failed
check listed in tests/cases/misses_logic.json is printed as a miss and not
counted.
"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

CASES   = ROOT / "tests" / "cases"
MISSES  = CASES / "misses_logic.json"
RTL     = sorted((ROOT / "rtl").glob("*.sv"))
MODEL   = ROOT / "model" / "pll_model.sv"
BENCH   = ROOT / "tb" / "tb_logic.sv"
RESET   = ROOT / "tb" / "tb_reset.sv"

SEED           = 1
CROSSING_SIGMA = 1e-12    # noise_scale in the bench is then in ps rms

CHECK   = re.compile(r"^(PASS|FAIL) (\S.*)$")
SUMMARY = re.compile(r"^(\S+) passed, (\S+) failed$")
UNKNOWN = re.compile(r"^reset_unknowns = (\S+)$")
LIMIT   = re.compile(r"^LIMIT ", re.MULTILINE)


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def parse_bench(text):
    """Returns (passed, failed names) from a bench log.

    The summary line must be there once, hold two whole numbers, and agree
    with the PASS and FAIL lines above it.
    """
    passes, fails, summaries = 0, [], []
    for line in text.splitlines():
        check = CHECK.match(line)
        if check:
            if check.group(1) == "PASS":
                passes += 1
            else:
                fails.append(check.group(2))
            continue
        summary = SUMMARY.match(line)
        if summary:
            summaries.append(summary.groups())
    if len(summaries) != 1:
        raise LogicError(f"{len(summaries)} summary lines, expected one")
    passed, failed = summaries[0]
    if not (passed.isdigit() and failed.isdigit()):
        raise LogicError(f"garbled summary '{passed} passed, {failed} failed'")
    if int(passed) != passes or int(failed) != len(fails):
        raise LogicError(f"summary {passed} passed, {failed} failed disagrees with "
                         f"{passes} PASS and {len(fails)} FAIL lines")
    if passes + len(fails) == 0:
        raise LogicError("no check ran")
    return passes, fails


def judge_run(text, status):
    """Checks of one bench run; a crash or the cycle limit voids the run."""
    passed, fails = parse_bench(text)
    if status != 0:
        raise LogicError(f"vvp exit {status}")
    if LIMIT.search(text):
        raise LogicError("the run reached its cycle limit")
    return passed, fails


def parse_reset(text):
    """Returns the count of unknown output bits from the reset test log."""
    found = [match.group(1) for match in map(UNKNOWN.match, text.splitlines()) if match]
    if len(found) != 1:
        raise LogicError(f"{len(found)} reset_unknowns lines, expected one")
    if not found[0].isdigit():
        raise LogicError(f"garbled reset_unknowns '{found[0]}'")
    return int(found[0])


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

MISS_KEYS = ("case", "run", "check", "reason")


def load_misses(path):
    """Listed misses: each names a case, a run ('250 MHz edge'), a failed check's whole text and a reason."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LogicError(f"listed misses: {error}") from error
    misses = data.get("misses") if isinstance(data, dict) else None
    if not isinstance(misses, list):
        raise LogicError(f"listed misses: {path} holds no 'misses' list")
    for entry in misses:
        if not isinstance(entry, dict) or any(not isinstance(entry.get(key), str) or not entry[key].strip()
                                              for key in MISS_KEYS):
            raise LogicError(f"listed misses: entry {entry!r} needs a non-empty {', '.join(MISS_KEYS)}")
    return misses


def listed_reason(misses, case, run, name):
    """Reason of the listed miss that a failed check matches, or None.

    The check's text must match whole, figures included, so a listed miss
    never hides a failure that has grown or changed.
    """
    head = f"{case} {run.split()[0]} MHz: "
    if not name.startswith(head):
        return None
    check = name[len(head):]
    for entry in misses:
        if entry["case"] == case and entry["run"] == run and check == entry["check"]:
            return entry["reason"]
    return None


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def run_logged(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(errors="replace")


def plans(case):
    """Reference frequencies and plans that one parameter set runs."""
    try:
        data = json.loads(case.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LogicError(f"{case.name}: {error}") from error
    plan = data.get("bench_plan", "normal")
    if plan == "normal":
        return [(250e6, "main"), (300e6, "fail"), (250e6, "edge"), (300e6, "edge"),
                (250e6, "skip_allowed"), (300e6, "skip_refused")]
    if plan == "range":
        return [(250e6, "range"), (300e6, "range")]
    raise LogicError(f"{case.name}: unknown bench_plan {plan!r}")


def write_params(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        import params
        params.write(case, folder / "model_params.svh", crossing_sigma=CROSSING_SIGMA)
    except ImportError as error:
        raise LogicError(f"model parameters: {error}") from error
    except (params.ParamsError, OSError) as error:
        raise LogicError(f"parameters of {case.name}: {error}") from error


def run_bench(case, folder, fref, plan):
    """Builds and runs the logic bench on one parameter set at one reference frequency."""
    name = f"{plan}_{fref / 1e6:.0f}"
    image = folder / f"{name}.vvp"
    # Only this plan asks for a skipped calibration, so only its build lets the checkers accept one
    allow = 1 if plan == "skip_allowed" else 0
    status, text = run_logged(["iverilog", "-g2012", "-Wall", "-I", str(folder),
                               f"-Ptb_logic.FREF={fref:.6e}", f"-Ptb_logic.SEED={SEED}",
                               f"-Ptb_logic.ALLOW_SKIP_CAL={allow}",
                               "-o", str(image), str(BENCH), str(MODEL)] + [str(path) for path in RTL],
                              folder / f"{name}_compile.log", folder)
    if status != 0:
        raise LogicError(f"compile failed:\n{text[-1500:]}")
    status, text = run_logged(["vvp", "-n", str(image), f"+case={case.stem}", f"+plan={plan}"],
                              folder / f"{name}.log", folder)
    return judge_run(text, status)


def run_reset(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_reset.vvp"
    status, text = run_logged(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RESET)]
                              + [str(path) for path in RTL], folder / "compile.log", folder)
    if status != 0:
        raise LogicError(f"compile of the reset test failed:\n{text[-1500:]}")
    status, text = run_logged(["vvp", "-n", str(image)], folder / "tb_reset.log", folder)
    unknowns = parse_reset(text)
    if (status != 0) != (unknowns != 0):
        raise LogicError(f"reset test exit {status} with reset_unknowns = {unknowns}")
    return unknowns


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default run/logic-bench)")
    parser.add_argument("--case", action="append", help="case file, repeatable (default every logic_*.json)")
    args = parser.parse_args()

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "run" / "logic-bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = [Path(name).resolve() for name in args.case] if args.case else sorted(CASES.glob("logic_*.json"))

    failures = 0
    missed = 0
    broken = []
    if not cases:
        failures += 1
        broken.append(f"no logic case in {CASES}")
    try:
        misses = load_misses(MISSES)
    except LogicError as error:
        misses = []
        failures += 1
        broken.append(str(error))
        print(f"BROKEN {error}")

    for case in cases:
        try:
            if not case.is_file():
                raise LogicError(f"missing case file {case}")
            runs = plans(case)
            write_params(case, folder / case.stem)
        except LogicError as error:
            failures += 1
            broken.append(f"{case.stem}: {error}")
            print(f"BROKEN {case.stem}: {error}")
            continue
        for fref, plan in runs:
            run = f"{fref / 1e6:.0f} MHz {plan}"
            label = f"{case.stem} {run}"
            start = cpu_seconds()
            try:
                passed, fails = run_bench(case, folder / case.stem, fref, plan)
            except LogicError as error:
                failures += 1
                broken.append(f"{label}: {error}")
                print(f"BROKEN {label}: {error}")
                continue
            print(f"{label}: {passed} passed, {len(fails)} failed, {cpu_seconds() - start:.1f} CPU s")
            for name in fails:
                reason = listed_reason(misses, case.stem, run, name)
                if reason is None:
                    failures += 1
                    print(f"  FAIL {name}")
                else:
                    missed += 1
                    print(f"  MISS {name} (listed: {reason})")

    unknowns = None
    try:
        unknowns = run_reset(folder / "reset")
    except LogicError as error:
        failures += 1
        broken.append(f"reset: {error}")
        print(f"BROKEN reset: {error}")

    print(f"failures = {failures}")
    print(f"listed_misses = {missed}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if broken:
        print("logic.py: runs that did not finish: " + "; ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
