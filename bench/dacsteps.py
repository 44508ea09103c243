# ============================================================================
# dacsteps.py  integral DAC transfer and code steps from transient runs
# ============================================================================

import math
from pathlib import Path

import numpy as np

CODES = 1024


class StepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Transient files
# ----------------------------------------------------------------------------

def read_holds(path, hold, codes=CODES):
    """vi at the end of every code's hold from one seed's transient file.

    The file holds the time points (t, vi) of a run that applies code n from
    n * hold on. Code n is read at (n + 1) * hold, where the next edge starts
    and the simulator puts a time point. A run that ends early, a garbled
    line or a hold end without its own point fails.
    """
    path = Path(path)
    if not path.exists():
        raise StepError(f"{path}: no such transient file")
    if not hold > 0:
        raise StepError(f"hold {hold} is not positive")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise StepError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise StepError(f"{path}:{number}: {error}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise StepError(f"{path}:{number}: not a finite number")
        rows.append((time, value))
    if len(rows) < 2:
        raise StepError(f"{path}: {len(rows)} time points")
    times, values = np.array(rows).T
    if np.any(np.diff(times) <= 0):
        raise StepError(f"{path}: time does not rise at every point")

    # 0.1 ps, well inside an edge, and ten times wrdata's resolution at 2 us
    tolerance = 1e-13
    ends = hold * np.arange(1, codes + 1)
    if times[-1] < ends[-1] - tolerance:
        raise StepError(f"{path}: run ends at {times[-1]:.6g} s, before {ends[-1]:.6g} s")
    nearest = np.clip(np.searchsorted(times, ends), 1, len(times) - 1)
    nearest = np.where(np.abs(times[nearest - 1] - ends) < np.abs(times[nearest] - ends),
                       nearest - 1, nearest)
    missed = np.flatnonzero(np.abs(times[nearest] - ends) > tolerance)
    if missed.size:
        raise StepError(f"{path}: no time point at the end of the hold of code {missed[0]}")
    return values[nearest]


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def steps_lsb(levels):
    """Code steps in LSB of this transfer; vi falls as the code rises.

    The LSB is the full span over 1023 codes, so the mean step is exactly 1.
    A span that does not fall is an error, not a step figure.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2:
        raise StepError("a transfer needs at least two codes")
    if not np.all(np.isfinite(levels)):
        raise StepError("transfer holds a value that is not finite")
    span = levels[0] - levels[-1]
    if span <= 0:
        raise StepError(f"vi does not fall over the codes (span {span:.4g} V)")
    lsb = span / (len(levels) - 1)
    return (levels[:-1] - levels[1:]) / lsb, lsb


def summary(levels):
    steps, lsb = steps_lsb(levels)
    return {"step_max": float(steps.max()), "code_max": int(steps.argmax()),
            "step_min": float(steps.min()), "code_min": int(steps.argmin()),
            "top": float(levels[0]), "bottom": float(levels[-1]), "lsb": lsb}


def worst(results):
    """Largest and smallest step over seeds, with the seed and code of each.

    results maps seed to a summary. Ties go to the lowest seed.
    """
    if not results:
        raise StepError("no seed results")
    seeds = sorted(results)
    high = max(seeds, key=lambda seed: (results[seed]["step_max"], -seed))
    low = min(seeds, key=lambda seed: (results[seed]["step_min"], seed))
    return {"step_max": results[high]["step_max"], "seed_max": high,
            "code_max": results[high]["code_max"],
            "step_min": results[low]["step_min"], "seed_min": low,
            "code_min": results[low]["code_min"]}
