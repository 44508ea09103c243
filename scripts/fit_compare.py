#!/usr/bin/env python3
# ============================================================================
# fit_compare.py  figure-by-figure comparison of two block fits
# ============================================================================
"""Compares two fit.json files figure by figure and prints every difference.

python3 scripts/fit_compare.py REFERENCE/fit.json NEW/fit.json

Exits 1 when a figure moves beyond its bound or either file lacks one.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

# pattern on the figure's path, kind of bound, bound; the first match wins
RULES = [
    (r"ring\.band_hz\[\d+\]",                         "relative", 2e-4),
    (r"ring\.operating\[\d+\]\.hz\[\d+\]",            "relative", 2e-4),
    (r"ring\.operating\[\d+\]\.code_null",            "relative", 2e-4),
    (r"ring\.operating\[\d+\]\.kvp",                  "relative", 0.01),
    (r"ring\.operating\[\d+\]\.kvi",                  "relative", 0.01),
    (r"ring\.operating\[\d+\]\.vi\[\d+\]",            "absolute", 1e-4),
    (r"ring\.(injection\[\d+\]\.)?inj_share",         "absolute", 0.01),
    (r"ring\.(injection\[\d+\]\.)?inj_null_error",    "absolute", 0.2e-12),
    (r"ring\.(injection\[\d+\]\.)?inj_curve_\w+\[\d+\]", "absolute", 0.2e-12),
    (r"ring\.injection\[\d+\]\.width",                "absolute", 0.2e-12),
    (r"ring\.injection\[\d+\]\.(centre|samp_after_centre)", "absolute", 0.1e-12),
    (r"pulser\.width\[\d+\]",                         "absolute", 0.2e-12),
    (r"(refbuf\.delay|divider\.delay|pfd\.reset)",    "absolute", 0.1e-12),
    (r"dtline\.(centre0|coarse\[\d+\]|fine\[\d+\])",  "absolute", 0.1e-12),
    (r"dtline\.(coarse|fine)_step",                   "absolute", 0.1e-12),
    (r"dtline\.fine_per_coarse",                      "derived",  None),
    (r"sampler\.decision_minus_centre",               "absolute", 0.1e-12),
    (r"sampler\.offset_sigma",                        "relative", 0.10),
    (r"dac\.vi\[\d+\]",                               "absolute", 1e-4),
    (r"cp\.(icp|up|down)",                            "relative", 0.005),
    (r"cp\.mismatch",                                 "absolute", 0.005),
    (r"(dac\.pole_hz|cp\.rp|cp\.cp|cp\.vmid)",        "relative", 1e-4),
]


class CompareError(RuntimeError):
    pass


def rule(path):
    for pattern, kind, bound in RULES:
        if re.fullmatch(pattern, path):
            return kind, bound
    return "equal", None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def leaves(tree, path=""):
    """Every leaf of a JSON tree as (path, value), lists indexed."""
    if isinstance(tree, dict):
        for key, value in tree.items():
            yield from leaves(value, f"{path}.{key}" if path else key)
    elif isinstance(tree, list):
        for index, value in enumerate(tree):
            yield from leaves(value, f"{path}[{index}]")
    else:
        yield path, tree


def derived(fit):
    """Figures that the benches compute from the fit: Kvi at the null, the pump currents, the delay-line steps."""
    extra = {}
    try:
        dac = fit["dac"]
        vi_slope = np.polyfit(dac["code"], dac["vi"], 1)[0]
        for index, point in enumerate(fit["ring"]["operating"]):
            slope = measure.code_slope(point["code"], point["hz"], dac["code"], dac["vi"],
                                       point["code_null"])
            extra[f"ring.operating[{index}].kvi"] = float(slope / vi_slope)
        pump = fit["cp"]
        extra["cp.up"] = pump["icp"] * (1 + pump["mismatch"] / 2)
        extra["cp.down"] = pump["icp"] * (1 - pump["mismatch"] / 2)
        extra["dtline.coarse_step"] = fit["dtline"]["coarse"][15] / 15
        extra["dtline.fine_step"] = fit["dtline"]["fine"][15] / 15
    except (KeyError, IndexError, TypeError, ValueError, measure.MeasureError) as error:
        raise CompareError(f"a figure for the derived values is missing or garbled: {error!r}") from None
    return extra


def figures(fit):
    found = dict(leaves(fit))
    found.update(derived(fit))
    return found


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise CompareError(f"{path}: not a fit")
    return data


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def natural(path):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path)]


def compare(reference, new):
    """Rows of (path, reference, new, difference, bound, passed) for every figure."""
    old_figures, new_figures = figures(reference), figures(new)
    rows = []
    for path in sorted(set(old_figures) | set(new_figures), key=natural):
        kind, bound = rule(path)
        if path not in old_figures or path not in new_figures:
            rows.append((path, old_figures.get(path), new_figures.get(path), None, "present", False))
            continue
        old, now = old_figures[path], new_figures[path]
        if kind == "derived":
            rows.append((path, old, now, None, "derived", True))
            continue
        if kind == "equal" or not (is_number(old) and is_number(now)):
            rows.append((path, old, now, None, "equal", old == now))
            continue
        if not (math.isfinite(old) and math.isfinite(now)):
            rows.append((path, old, now, None, "finite", False))
            continue
        difference = now - old
        if kind == "relative":
            scale = abs(old)
            measured = abs(difference) / scale if scale > 0 else math.inf
        else:
            measured = abs(difference)
        rows.append((path, old, now, difference, f"{kind} {bound:g}", measured <= bound))
    return rows


def show(value):
    if is_number(value):
        return f"{value:.6g}"
    return json.dumps(value)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = compare(load(argv[1]), load(argv[2]))
    except CompareError as error:
        print(f"fit comparison failed: {error}", file=sys.stderr)
        return 1
    width = max(len(row[0]) for row in rows)
    print(f"{'figure':<{width}}  {'reference':>14}  {'new':>14}  {'difference':>12}  {'bound':<16} verdict")
    for path, old, now, difference, bound, passed in rows:
        change = f"{difference:+.4g}" if difference is not None else ""
        print(f"{path:<{width}}  {show(old):>14}  {show(now):>14}  {change:>12}  {bound:<16} "
              f"{'ok' if passed else 'MOVED'}")
    moved = [row[0] for row in rows if not row[5]]
    print(f"{len(rows)} figures, {len(moved)} beyond their bound"
          + (": " + ", ".join(moved) if moved else ""))
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
