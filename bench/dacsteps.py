# ============================================================================
# dacsteps.py  integral DAC transfer and code steps from sweeps
# ============================================================================

import math
from pathlib import Path

import numpy as np

CODES = 1024


class StepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_sweeps(path):
    """vi at every code from one seed's sweep file.

    The file holds the points (x, vi) of one complete sweep of x from 0 to
    1023 in equal sub-steps of a code; a whole x is the code.
    Every point must be there once and in order, so a short, repeated or
    garbled sweep fails.
    """
    path = Path(path)
    if not path.exists():
        raise StepError(f"{path}: no such sweep file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise StepError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            sweep, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise StepError(f"{path}:{number}: {error}") from None
        if not (math.isfinite(sweep) and math.isfinite(value)):
            raise StepError(f"{path}:{number}: not a finite number")
        rows.append((sweep, value))

    substeps, rest = divmod(len(rows) - 1, CODES - 1)
    if substeps < 1 or rest:
        raise StepError(f"{path}: {len(rows)} points is no whole number of sub-steps a code")
    # wrdata prints x to nine digits
    levels = np.full(CODES, np.nan)
    for point, (sweep, value) in enumerate(rows):
        if abs(sweep * substeps - point) > 1e-3:
            raise StepError(f"{path}: point {point} at x = {sweep}, expected {point / substeps:.6g}")
        if point % substeps == 0:
            levels[point // substeps] = value
    return levels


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
