# ============================================================================
# measure.py  loop figures from simulated waveforms
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveform input
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Reads an ngspice wrdata file (time and value column pairs) into arrays.

    Every row must hold 2 x len(names) numbers and the time columns must agree.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {"time": time}
    for index, name in enumerate(names):
        if not np.allclose(data[:, 2 * index], time, rtol=0, atol=1e-18):
            raise MeasureError(f"{path}: time column of {name} differs")
        waves[name] = data[:, 2 * index + 1]
    return waves


def window(time, t_start, t_stop):
    """Boolean mask of samples in [t_start, t_stop]; fails if the run is short."""
    if time[0] > t_start + 1e-15 or time[-1] < t_stop - 1e-15:
        raise MeasureError(f"waveform covers {time[0]:.4g}..{time[-1]:.4g} s, "
                           f"not {t_start:.4g}..{t_stop:.4g} s")
    return (time >= t_start) & (time <= t_stop)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level=0.0, direction="rise"):
    """Times where value crosses level, linearly interpolated.

    direction is 'rise', 'fall' or 'both'.
    """
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown direction {direction}")
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def grid_deviation(edges, period):
    """Largest distance of edges from a grid of the given period.

    The grid's phase is the mean of the edges' offsets, so a constant offset is
    not counted but a wrong frequency, jitter or a spur is.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges for the grid")
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise MeasureError("edges skip or repeat a grid slot (not locked)")
    offset = edges - index * period
    return float(np.max(np.abs(offset - offset.mean())))


def nearest_offsets(centres, edges):
    """Signed time from each centre to its nearest edge (edge minus centre)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("no ring crossing near the pulses")
    result = []
    for centre in centres:
        nearest = edges[np.argmin(np.abs(edges - centre))]
        result.append(nearest - centre)
    return np.array(result)


def worst_magnitude(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no value to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def drift_per_cycle(values):
    """Slope of a straight-line fit of values against their index."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("fewer than two values for a drift")
    return float(np.polyfit(np.arange(len(values)), values, 1)[0])


# ----------------------------------------------------------------------------
# Spectrum and power
# ----------------------------------------------------------------------------

def tone(time, value, frequency, t_start, t_stop, points=16384):
    """Amplitude of one tone over [t_start, t_stop], resampled uniformly."""
    mask = window(time, t_start, t_stop)
    if np.count_nonzero(mask) < 8:
        raise MeasureError("too few samples in the spectrum window")
    uniform = np.linspace(t_start, t_stop, points, endpoint=False)
    samples = np.interp(uniform, time, value)
    samples = samples - samples.mean()
    phasor = np.exp(-2j * math.pi * frequency * uniform)
    return 2.0 * abs(np.mean(samples * phasor))


def spur_dbc(time, value, carrier, offset, t_start, cycles):
    """Larger reference sideband against the carrier, in dBc.

    The window holds exactly `cycles` periods of the offset frequency, so the
    carrier and both sidebands fall on bins.
    """
    t_stop = t_start + cycles / offset
    main = tone(time, value, carrier, t_start, t_stop)
    if main <= 0:
        raise MeasureError("no carrier in the spectrum window")
    side = max(tone(time, value, carrier - offset, t_start, t_stop),
               tone(time, value, carrier + offset, t_start, t_stop))
    return 20.0 * math.log10(max(side, 1e-30) / main)


def average_power(time, current, supply, t_start, t_stop):
    """Mean power drawn from a supply of voltage `supply` over the window.

    current is the ngspice source current, negative while the source delivers.
    """
    mask = window(time, t_start, t_stop)
    t, i = time[mask], current[mask]
    if len(t) < 2:
        raise MeasureError("too few samples in the power window")
    energy = np.trapezoid(-i * supply, t)
    return float(energy / (t[-1] - t[0]))


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

SETTLED_VALUES = 4


def unwrap_phase(values, period):
    """Phase values a cycle, each moved by whole periods next to the last.

    A cycle's mean edge offset jumps by a ring period when an edge slips
    across the reference edge that opens its window.
    """
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no phase values, or one that is not finite")
    if not period > 0:
        raise MeasureError("period must be positive")
    result = [values[0]]
    for value in values[1:]:
        result.append(value - round((value - result[-1]) / period) * period)
    return np.array(result)


def step_agreement(first, second, step):
    """Largest difference of two step responses, in percent of the step.

    Each response is taken about its own settled value (the mean of its last
    SETTLED_VALUES entries), so a constant offset between the two is not
    counted but a different decay, overshoot or final slip is.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if len(first) != len(second):
        raise MeasureError(f"responses of {len(first)} and {len(second)} cycles")
    if len(first) <= SETTLED_VALUES:
        raise MeasureError("responses too short to settle")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("response holds a value that is not finite")
    if not step:
        raise MeasureError("zero step")
    first = first - first[-SETTLED_VALUES:].mean()
    second = second - second[-SETTLED_VALUES:].mean()
    return float(np.max(np.abs(first - second)) / abs(step) * 100.0)


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def bisect_code(measure, target, low, high):
    """Code in [low, high] whose measured value is nearest target.

    measure(code) must rise with the code. Returns (code, value, calls).
    """
    if low > high:
        raise MeasureError("empty code range")
    cache = {}

    def value(code):
        if code not in cache:
            result = measure(code)
            if result is None or not math.isfinite(result):
                raise MeasureError(f"code {code}: no measurement")
            cache[code] = result
        return cache[code]

    lo, hi = low, high
    while hi - lo > 1:
        middle = (lo + hi) // 2
        if value(middle) < target:
            lo = middle
        else:
            hi = middle
    best = min((lo, hi), key=lambda code: abs(value(code) - target))
    return best, value(best), len(cache)


# ----------------------------------------------------------------------------
# Model traces
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of a text table whose first line names them.

    Lines starting with '#' after the header are skipped. Every row must hold
    one finite number for each column.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")
    header = lines[0].split()
    if header != list(columns):
        raise MeasureError(f"{path}: columns {header}, expected {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


# ----------------------------------------------------------------------------
# Loop transfer
# ----------------------------------------------------------------------------

def tone_phasor(time, value, frequency):
    """Complex amplitude of one tone, fitted by least squares.

    An offset and a straight-line drift are fitted with it, so a slowly moving
    integral path does not leak into the tone. value = Re(phasor e^(j w t)).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 8:
        raise MeasureError("fewer than 8 samples for a tone")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("tone samples not finite")
    if frequency <= 0 or (time[-1] - time[0]) * frequency < 1.0 - 1e-6:
        raise MeasureError(f"window of {time[-1] - time[0]:.3g} s holds less than one period "
                           f"at {frequency:.4g} Hz")
    centred = time - time.mean()
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), centred / np.ptp(time),
                             np.cos(angle), np.sin(angle)])
    weights, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < 4:
        raise MeasureError("tone fit is singular (samples alias the tone)")
    return complex(weights[2], -weights[3])


def transfer(time, stimulus, response, frequency):
    """Ratio of the response tone to the stimulus tone at one frequency."""
    drive = tone_phasor(time, stimulus, frequency)
    if abs(drive) == 0:
        raise MeasureError(f"no stimulus tone at {frequency:.4g} Hz")
    return tone_phasor(time, response, frequency) / drive


def bandwidth_3db(frequency, gain):
    """Frequency above which |gain| stays below -3 dB, interpolated.

    gain is the magnitude of a low-pass transfer whose low-frequency value is
    one. A dip under -3 dB that recovers at a higher frequency is passed over.
    The interpolation is linear in dB against log frequency. Fails when the
    sweep starts below -3 dB or does not end there.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("transfer needs at least two points of frequency and gain")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("transfer frequencies must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("transfer gain must be finite and positive")
    level = 20 * np.log10(gain)
    if level[-1] >= -3.0:
        raise MeasureError(f"gain is above -3 dB at {frequency[-1]:.4g} Hz, the end of the sweep")
    above = np.nonzero(level >= -3.0)[0]
    if len(above) == 0 or above[0] != 0:
        raise MeasureError(f"gain is below -3 dB already at {frequency[0]:.4g} Hz")
    index = above[-1] + 1
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return math.exp(x0 + (-3.0 - y0) * (x1 - x0) / (y1 - y0))


def peaking_db(gain):
    """Largest gain in dB, or 0 when the transfer never rises above one."""
    gain = np.asarray(gain, dtype=float)
    if len(gain) == 0 or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("peaking needs finite positive gains")
    return max(0.0, float(20 * np.log10(gain.max())))


def pick_worst(cases, pick):
    """(label, value) of the least or greatest value of a dict of cases."""
    if pick not in ("least", "greatest"):
        raise MeasureError(f"unknown pick {pick}")
    if not cases:
        raise MeasureError("no case to pick a worst from")
    for label, value in cases.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"case {label} has no value")
    choose = min if pick == "least" else max
    label = choose(cases, key=lambda key: cases[key])
    return label, float(cases[label])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def fold(values, centre, period):
    """Values moved by whole periods to within half a period of centre."""
    values = np.asarray(values, dtype=float)
    if period <= 0 or not math.isfinite(period):
        raise MeasureError("fold period must be positive")
    return values - period * np.round((values - centre) / period)


def settle_time(time, value, settled, tolerance, hold):
    """Time after time[0] from which value stays within tolerance of settled.

    The instant is interpolated between the last sample outside the band and
    the next one. Fails unless the last `hold` samples are inside the band.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or hold < 1 or len(time) < hold:
        raise MeasureError(f"{len(time)} samples are too few to hold {hold}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or not math.isfinite(settled):
        raise MeasureError("settling samples not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("settling times must rise")
    if tolerance <= 0:
        raise MeasureError("settling tolerance must be positive")
    distance = np.abs(value - settled)
    outside = np.nonzero(distance > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(time) - hold:
        raise MeasureError(f"trace is not within {tolerance:.3g} of {settled:.4g} "
                           f"over its last {hold} samples")
    d0, d1 = distance[last], distance[last + 1]
    crossing = time[last] + (d0 - tolerance) * (time[last + 1] - time[last]) / (d0 - d1)
    return float(crossing - time[0])
