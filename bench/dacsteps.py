# ============================================================================
# dacsteps.py  integral DAC transfer and code steps from code sweeps
# ============================================================================

import math
from pathlib import Path

import numpy as np

UNITS = 32
CODES = UNITS * UNITS


class StepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def boundary_codes(units=UNITS):
    """Codes 32k-2 to 32k+1 around every carry, with 0, 1, 1022 and 1023."""
    codes = {0, 1, units * units - 2, units * units - 1}
    for unit in range(1, units):
        codes.update(range(units * unit - 2, units * unit + 2))
    return sorted(codes)


def all_codes(units=UNITS):
    return list(range(units * units))


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_sweep(path, places):
    """vi at every sweep position in places from one seed's sweep file.

    The file holds the points (position, vi) of a DC sweep in steps of one,
    which applies a code at each position in places and passes through
    the points between. A sweep that ends early, a garbled line or a
    position without its own point fails.
    """
    path = Path(path)
    if not path.exists():
        raise StepError(f"{path}: no such sweep file")
    places = np.asarray(places, dtype=float)
    if places.ndim != 1 or len(places) < 2 or np.any(np.diff(places) <= 0):
        raise StepError("positions must rise and hold at least two")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise StepError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            place, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise StepError(f"{path}:{number}: {error}") from None
        if not (math.isfinite(place) and math.isfinite(value)):
            raise StepError(f"{path}:{number}: not a finite number")
        rows.append((place, value))
    if len(rows) < 2:
        raise StepError(f"{path}: {len(rows)} sweep points")
    swept, values = np.array(rows).T
    if np.any(np.diff(swept) <= 0):
        raise StepError(f"{path}: the sweep does not rise at every point")
    if swept[-1] < places[-1] - 1e-9:
        raise StepError(f"{path}: sweep ends at {swept[-1]:.6g}, before {places[-1]:.6g}")

    nearest = np.clip(np.searchsorted(swept, places - 1e-9), 0, len(swept) - 1)
    missed = np.flatnonzero(np.abs(swept[nearest] - places) > 1e-9)
    if missed.size:
        raise StepError(f"{path}: no sweep point at {places[missed[0]]:g}")
    return values[nearest]


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def steps_lsb(codes, levels, full=CODES):
    """Steps from code c to c+1, wherever both are given, in LSB; vi falls as the code rises.

    The LSB is vi(0) - vi(full-1) over full-1 codes, so the codes must hold
    both ends. A span that does not fall is an error, not a step figure.
    Returns the code c of every step, the steps and the LSB.
    """
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.shape != levels.shape:
        raise StepError("codes and levels differ in shape")
    if len(codes) < 2 or np.any(np.diff(codes) <= 0):
        raise StepError("codes must rise and hold at least two")
    if codes[0] != 0 or codes[-1] != full - 1:
        raise StepError(f"codes must run from 0 to {full - 1}")
    if not np.all(np.isfinite(levels)):
        raise StepError("transfer holds a value that is not finite")
    span = levels[0] - levels[-1]
    if span <= 0:
        raise StepError(f"vi does not fall over the codes (span {span:.4g} V)")
    lsb = span / (full - 1)
    adjacent = np.flatnonzero(np.diff(codes) == 1)
    if adjacent.size == 0:
        raise StepError("no two adjacent codes")
    return codes[adjacent], (levels[adjacent] - levels[adjacent + 1]) / lsb, lsb


def summary(codes, levels, full=CODES):
    starts, steps, lsb = steps_lsb(codes, levels, full)
    return {"step_max": float(steps.max()), "code_max": int(starts[steps.argmax()]),
            "step_min": float(steps.min()), "code_min": int(starts[steps.argmin()]),
            "top": float(levels[0]), "bottom": float(levels[-1]), "lsb": lsb,
            "steps": len(steps)}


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
