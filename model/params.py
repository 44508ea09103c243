#!/usr/bin/env python3
# ============================================================================
# params.py  fitted block figures to the model include file
# ============================================================================
"""Writes model_params.svh for pll_model from fit.json and jitter.json.

python3 model/params.py FIT.json [--jitter JITTER.json] -o RUN/model_params.svh
"""

import argparse
import json
import math
import sys
from pathlib import Path

BANDS = 32
DELAY_CODES = 16
WIDTH_CODES = 4


class ParamsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checked reads
# ----------------------------------------------------------------------------

def entry(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ParamsError(f"{where}: no key {key}")
    return table[key]


def number(table, key, where):
    value = entry(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where}.{key}: {value!r} is not a finite number")
    return float(value)


def positive(table, key, where):
    value = number(table, key, where)
    if value <= 0:
        raise ParamsError(f"{where}.{key}: {value!r} is not positive")
    return value


def numbers(table, key, where, length=None):
    values = entry(table, key, where)
    if not isinstance(values, list) or not values:
        raise ParamsError(f"{where}.{key}: not a list of numbers")
    if length is not None and len(values) != length:
        raise ParamsError(f"{where}.{key}: {len(values)} values, expected {length}")
    return [number({"value": value}, "value", f"{where}.{key}") for value in values]


def flag(table, key, where):
    value = entry(table, key, where)
    if not isinstance(value, bool):
        raise ParamsError(f"{where}.{key}: {value!r} is not true or false")
    return value


def rising(values, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ParamsError(f"{where}: values do not rise")


# ----------------------------------------------------------------------------
# Fit to parameters
# ----------------------------------------------------------------------------

def interpolate(x, xs, ys):
    """Straight-line interpolation in a rising table, held at its ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    i = 0
    while x > xs[i + 1]:
        i += 1
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


def injection_entry(ring, pulser, fref):
    """Injection figures of the reference end fref, or the single fields."""
    entries = ring.get("injection")
    if entries is None:
        return dict(ring, pw_code=entry(pulser, "pw_code", "pulser")), "ring"
    if not isinstance(entries, list) or not entries:
        raise ParamsError("ring.injection: not a list of reference ends")
    for index, end in enumerate(entries):
        if not isinstance(end, dict):
            raise ParamsError(f"ring.injection[{index}]: not a table")
        positive(end, "fref", f"ring.injection[{index}]")
    if fref is None:
        if "inj_share" in ring:
            return dict(ring, pw_code=entry(pulser, "pw_code", "pulser")), "ring"
        chosen = max(range(len(entries)), key=lambda index: entries[index]["fref"])
        return entries[chosen], f"ring.injection[{chosen}]"
    for index, end in enumerate(entries):
        if abs(end["fref"] - fref) <= 1e-6 * fref:
            return end, f"ring.injection[{index}]"
    if "inj_share" in ring:
        return dict(ring, pw_code=entry(pulser, "pw_code", "pulser")), "ring"
    raise ParamsError(f"ring.injection: no entry at {fref / 1e6:.1f} MHz")


def collect(fit, crossing_sigma=0.0, fref=None):
    """Every model parameter from a fit.json dict, checked.

    fref picks the injection figures of one reference end where the fit has
    them per end.
    """
    ring = entry(fit, "ring", "fit")
    dac = entry(fit, "dac", "fit")
    pump = entry(fit, "cp", "fit")
    pulser = entry(fit, "pulser", "fit")
    line = entry(fit, "dtline", "fit")
    sampler = entry(fit, "sampler", "fit")
    injected, where = injection_entry(ring, pulser, fref)

    found = {
        "corner": str(entry(fit, "corner", "fit")),
        "VDD": positive(fit, "vdd", "fit"),
        "TEMP": number(fit, "temp", "fit"),
        "NDIV": int(positive(fit, "ndiv", "fit")),
        "BAND_HZ": numbers(ring, "band_hz", "ring", BANDS),
        "INJ_SHARE": number(injected, "inj_share", where),
        "STAGE2_HIGH_AT_RISE": flag(ring, "stage2_high_at_rise", "ring"),
        "DAC_CODE": numbers(dac, "code", "dac"),
        "DAC_VI": numbers(dac, "vi", "dac"),
        "DAC_POLE_HZ": positive(dac, "pole_hz", "dac"),
        "CP_ICP": positive(pump, "icp", "cp"),
        "CP_RP": positive(pump, "rp", "cp"),
        "CP_CP": positive(pump, "cp", "cp"),
        "CP_VMID": positive(pump, "vmid", "cp"),
        "CP_MISMATCH": number(pump, "mismatch", "cp"),
        "PFD_RESET": positive(entry(fit, "pfd", "fit"), "reset", "pfd"),
        "DIVIDER_DELAY": positive(entry(fit, "divider", "fit"), "delay", "divider"),
        "REFBUF_DELAY": positive(entry(fit, "refbuf", "fit"), "delay", "refbuf"),
        "PW_CODE": int(number(injected, "pw_code", where)),
        "PULSER_WIDTH": numbers(pulser, "width", "pulser", WIDTH_CODES),
        "DTLINE_CENTRE0": positive(line, "centre0", "dtline"),
        "DTLINE_COARSE": numbers(line, "coarse", "dtline", DELAY_CODES),
        "DTLINE_FINE": numbers(line, "fine", "dtline", DELAY_CODES),
        "DTLINE_FINE_PER_COARSE": positive(line, "fine_per_coarse", "dtline"),
        "DECISION_MINUS_CENTRE": number(sampler, "decision_minus_centre", "sampler"),
        "OFFSET_SIGMA": number(sampler, "offset_sigma", "sampler"),
        "CROSSING_SIGMA": float(crossing_sigma),
    }

    # value ranges
    if not 0 < found["INJ_SHARE"] < 1:
        raise ParamsError(f"{where}.inj_share: {found['INJ_SHARE']} is outside 0 to 1")
    if found["PW_CODE"] not in range(WIDTH_CODES):
        raise ParamsError(f"{where}.pw_code: {found['PW_CODE']} is not a width code")
    if min(found["BAND_HZ"] + found["PULSER_WIDTH"]) <= 0:
        raise ParamsError("ring.band_hz or pulser.width holds a value that is not positive")
    if found["OFFSET_SIGMA"] < 0 or found["CROSSING_SIGMA"] < 0:
        raise ParamsError("a sigma is negative")
    if len(found["DAC_CODE"]) != len(found["DAC_VI"]) or len(found["DAC_CODE"]) < 2:
        raise ParamsError("dac.code and dac.vi differ in length or hold one point")
    rising(found["DAC_CODE"], "dac.code")

    # Shift that one pulse leaves against its error. A fit without pulses at
    # large errors (the hand-made sets) gives the straight line of its share
    # through zero, written as two points 100 ps either side.
    if "inj_curve_error" in injected or "inj_curve_shift" in injected:
        errors = numbers(injected, "inj_curve_error", where)
        shifts = numbers(injected, "inj_curve_shift", where, len(errors))
        if len(errors) < 2:
            raise ParamsError(f"{where}.inj_curve_error: one point")
        rising(errors, f"{where}.inj_curve_error")
    else:
        errors = [-100e-12, 100e-12]
        shifts = [found["INJ_SHARE"] * error for error in errors]
    found["INJ_CURVE_ERROR"] = errors
    found["INJ_CURVE_SHIFT"] = shifts
    found["INJ_CURVE_POINTS"] = len(errors)

    # operating points, one a reference end
    operating = entry(ring, "operating", "ring")
    if not isinstance(operating, list) or not operating:
        raise ParamsError("ring.operating: not a list of operating points")
    points = None
    found.update(OPERATING_FREF=[], OPERATING_BAND=[], OPERATING_CODE=[], OPERATING_HZ=[],
                 OPERATING_VI=[], OPERATING_KVP=[], OPERATING_CODE_NULL=[])
    for index, point in enumerate(operating):
        where = f"ring.operating[{index}]"
        codes = numbers(point, "code", where)
        frequencies = numbers(point, "hz", where, len(codes))
        rising(codes, f"{where}.code")

        # A fit without the ring's own vi list gives each code the vi of
        # the DAC table, so the curve still runs through the DAC's shape.
        if "vi" in point:
            levels = numbers(point, "vi", where, len(codes))
        else:
            levels = [interpolate(code, found["DAC_CODE"], found["DAC_VI"]) for code in codes]
        steps = [later - earlier for earlier, later in zip(levels, levels[1:])]
        if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
            raise ParamsError(f"{where}.vi: values are not monotonic in code")
        if points is not None and len(codes) != points:
            raise ParamsError(f"{where}: {len(codes)} codes, the first point has {points}")
        points = len(codes)
        band = int(number(point, "band", where))
        if band not in range(BANDS):
            raise ParamsError(f"{where}.band: {band} is not a band code")
        found["OPERATING_FREF"].append(positive(point, "fref", where))
        found["OPERATING_BAND"].append(band)
        found["OPERATING_CODE"] += codes
        found["OPERATING_HZ"] += frequencies
        found["OPERATING_VI"] += levels
        found["OPERATING_KVP"].append(number(point, "kvp", where))
        found["OPERATING_CODE_NULL"].append(number(point, "code_null", where))
    found["OPERATING"] = len(operating)
    found["OPERATING_POINTS"] = points
    found["DAC_POINTS"] = len(found["DAC_CODE"])
    return found


def jitter_ends(jitter):
    """Per-end entries of a jitter.json dict, each with its fref; [] when absent."""
    if jitter is None or "ends" not in jitter:
        return []
    ends = jitter["ends"]
    if isinstance(ends, dict):
        ends = list(ends.values())
    if not isinstance(ends, list) or not ends:
        raise ParamsError("jitter.ends: not a list of reference ends")
    for index, end in enumerate(ends):
        if not isinstance(end, dict):
            raise ParamsError(f"jitter.ends[{index}]: not a table")
        positive(end, "fref", f"jitter.ends[{index}]")
    return ends


def crossing_sigma_of(jitter, fref=None):
    """Ring phase walk a reference cycle, in s rms; 0 when the file gave none.

    A figure of the end fref is used where the budget has one. Otherwise the
    budget's single figure is moved to fref as a white-FM walk, whose
    variance grows with the length of the reference cycle.
    """
    if jitter is None:
        return 0.0
    for index, end in enumerate(jitter_ends(jitter)):
        if fref is not None and abs(end["fref"] - fref) <= 1e-6 * fref and "crossing_sigma" in end:
            value = number(end, "crossing_sigma", f"jitter.ends[{index}]")
            if value < 0:
                raise ParamsError(f"jitter.ends[{index}].crossing_sigma: {value} is negative")
            return value
    value = number(jitter, "crossing_sigma", "jitter")
    if value < 0:
        raise ParamsError(f"jitter.crossing_sigma: {value} is negative")
    if fref is not None and "fref" in jitter:
        value *= math.sqrt(positive(jitter, "fref", "jitter") / fref)
    return value


# ----------------------------------------------------------------------------
# Include file
# ----------------------------------------------------------------------------

INTEGERS = ("NDIV", "PW_CODE", "OPERATING", "OPERATING_POINTS", "DAC_POINTS", "INJ_CURVE_POINTS")
SCALARS = ("VDD", "TEMP", "INJ_SHARE", "DAC_POLE_HZ", "CP_ICP", "CP_RP", "CP_CP", "CP_VMID",
           "CP_MISMATCH", "PFD_RESET", "DIVIDER_DELAY", "REFBUF_DELAY", "DTLINE_CENTRE0",
           "DTLINE_FINE_PER_COARSE", "DECISION_MINUS_CENTRE", "OFFSET_SIGMA", "CROSSING_SIGMA")
ARRAYS = ("BAND_HZ", "DAC_CODE", "DAC_VI", "PULSER_WIDTH", "DTLINE_COARSE", "DTLINE_FINE",
          "OPERATING_FREF", "OPERATING_CODE", "OPERATING_HZ", "OPERATING_VI", "OPERATING_KVP",
          "OPERATING_CODE_NULL", "INJ_CURVE_ERROR", "INJ_CURVE_SHIFT")


def real(value):
    return f"{value:.10g}"


def lines(found):
    """Text lines of model_params.svh for collected parameters."""
    width = max(len(name) for name in INTEGERS + SCALARS + ARRAYS + ("STAGE2_HIGH_AT_RISE",))
    text = ["// " + "=" * 76,
            f"// model_params.svh  model parameters fitted at corner {found['corner']}",
            "// " + "=" * 76]
    text.append(f"localparam bit  {'STAGE2_HIGH_AT_RISE':<{width}} = 1'b{int(found['STAGE2_HIGH_AT_RISE'])};")
    for name in INTEGERS:
        text.append(f"localparam int  {name:<{width}} = {found[name]};")
    for name in SCALARS:
        text.append(f"localparam real {name:<{width}} = {real(found[name])};")

    # Icarus takes no unpacked array parameters, so the tables are variables
    # with initialisers.
    text.append(f"int  {'OPERATING_BAND':<{width}} [0:{found['OPERATING'] - 1}] = '{{"
                + ", ".join(str(band) for band in found["OPERATING_BAND"]) + "};")
    for name in ARRAYS:
        values = found[name]
        text.append(f"real {name:<{width}} [0:{len(values) - 1}] = '{{"
                    + ", ".join(real(value) for value in values) + "};")
    return text


def write(fit_path, output, jitter_path=None, crossing_sigma=None, fref=None):
    fit = read_json(fit_path)
    sigma = crossing_sigma_of(read_json(jitter_path) if jitter_path else None, fref)
    if crossing_sigma is not None:
        sigma = crossing_sigma
    found = collect(fit, sigma, fref)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines(found)) + "\n")
    return found


def read_json(path):
    path = Path(path)
    if not path.exists():
        raise ParamsError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit")
    parser.add_argument("--jitter")
    parser.add_argument("--crossing-sigma", type=float,
                        help="crossing noise in s, in place of jitter.json")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        write(args.fit, args.output, args.jitter, args.crossing_sigma)
    except ParamsError as error:
        print(f"params.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
