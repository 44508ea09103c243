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


def loop_modes(gain, filter_ratio):
    """Per-cycle ratios of the two modes of the injection-off loop.

    The pump moves the fb error e by -gain x (x is vp's share of e after
    the filter's pole) each cycle, and the filter takes x towards e as
    x' = p x + (1 - p) e, p = filter_ratio. The modes are the roots of
    r^2 - (1 + p) r + p + gain (1 - p) = 0; complex roots come back as
    their magnitude and angle.
    """
    if not (math.isfinite(gain) and gain > 0 and 0 <= filter_ratio < 1):
        raise MeasureError(f"loop gain {gain!r} or filter ratio {filter_ratio!r} out of range")
    total = 1.0 + filter_ratio
    product = filter_ratio + gain * (1.0 - filter_ratio)
    discriminant = total * total - 4.0 * product
    if discriminant >= 0:
        root = math.sqrt(discriminant)
        return [((total + root) / 2, 0.0), ((total - root) / 2, 0.0)]
    magnitude = math.sqrt(product)
    angle = math.atan2(math.sqrt(-discriminant) / 2, total / 2)
    return [(magnitude, angle)]


def modal_projection(errors, modes, skip=1):
    """Settled value of a window of errors, its last drift and the part still to come.

    The errors after the first `skip` are fitted as s + the sum of the given
    modes (ratio, angle: a real mode r^k, or a pair r^k cos, r^k sin), so
    that s is the value the window heads for. Returns the fitted curve's last
    step and s less the last error.
    """
    values = np.asarray(errors, dtype=float)
    if not len(modes) or not np.all(np.isfinite(values)):
        raise MeasureError("projection needs finite errors and at least one mode")
    columns = 1 + sum(2 if angle else 1 for _, angle in modes)
    count = len(values) - skip
    if skip < 0 or count < columns + 2:
        raise MeasureError(f"projection of {columns} terms needs {columns + 2} errors, got {count}")
    cycles = np.arange(skip, len(values), dtype=float)
    design = [np.ones(count)]
    for ratio, angle in modes:
        if not 0 < ratio < 1:
            raise MeasureError(f"mode ratio {ratio!r} is not within 0 to 1")
        if angle:
            design += [ratio ** cycles * np.cos(angle * cycles), ratio ** cycles * np.sin(angle * cycles)]
        else:
            design.append(ratio ** cycles)
    design = np.column_stack(design)
    coefficients, *_ = np.linalg.lstsq(design, values[skip:], rcond=None)
    fitted = design @ coefficients
    return float(fitted[-1] - fitted[-2]), float(coefficients[0] - values[-1])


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


def same_branch(values, reference, period):
    """values moved by whole periods so that their last entries sit nearest the reference's.

    A ring phase against the reference grid is defined modulo the grid's
    spacing, so two responses may sit a whole period apart.
    """
    values = np.asarray(values, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not (period > 0 and len(values) >= SETTLED_VALUES and len(reference) >= SETTLED_VALUES):
        raise MeasureError("branch alignment needs a positive period and settled values")
    gap = values[-SETTLED_VALUES:].mean() - reference[-SETTLED_VALUES:].mean()
    if not math.isfinite(gap):
        raise MeasureError("response holds a value that is not finite")
    return values - round(gap / period) * period


def step_agreement(model, transistors, step):
    """Largest difference of two step responses, in percent of the step.

    Both responses are taken about one reference, the transistors' settled
    phase (the mean of their last SETTLED_VALUES entries), so a different
    settled phase or a slow tail of the model counts in full. Returns the
    figure and the reference.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if len(model) != len(transistors):
        raise MeasureError(f"responses of {len(model)} and {len(transistors)} cycles")
    if len(model) <= SETTLED_VALUES:
        raise MeasureError("responses too short to settle")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("response holds a value that is not finite")
    if not step:
        raise MeasureError("zero step")
    reference = float(transistors[-SETTLED_VALUES:].mean())
    difference = (model - reference) - (transistors - reference)
    return float(np.max(np.abs(difference)) / abs(step) * 100.0), reference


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


def bandwidth_or_bound(frequency, gain):
    """(-3 dB frequency, False), or (first frequency, True) when the gain is
    already below -3 dB there, so that the bandwidth lies below the sweep.

    A gain still above -3 dB at the end of the sweep and a garbled sweep fail
    as in bandwidth_3db.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    try:
        return bandwidth_3db(frequency, gain), False
    except MeasureError:
        if (len(frequency) >= 2 and len(frequency) == len(gain) and np.all(np.isfinite(gain))
                and np.all(gain > 0) and np.all(np.diff(frequency) > 0) and frequency[0] > 0
                and 20 * math.log10(gain[0]) < -3.0 and 20 * math.log10(gain[-1]) < -3.0):
            return float(frequency[0]), True
        raise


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

# Corner header
# ----------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 0.15e-15, 250meg or 35k."""
    text = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            head = text[:-len(suffix)]
            try:
                return float(head) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None


def header_params(text):
    """Numeric .param values and the .temp of a corner header, by lower-case name."""
    params = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".temp":
            if len(fields) != 2:
                raise MeasureError(f"unreadable header line: {line}")
            params["temp"] = spice_number(fields[1])
        elif keyword == ".param":
            body = " ".join(fields[1:]).replace(" =", "=").replace("= ", "=")
            for item in body.split():
                name, sep, value = item.partition("=")
                if not sep or not name:
                    raise MeasureError(f"unreadable header line: {line}")
                params[name.lower()] = spice_number(value)
    return params


# ----------------------------------------------------------------------------
# Small-signal elements
# ----------------------------------------------------------------------------

def single_pole(frequency, impedance):
    """Pole of R / (1 + j f / fp) from one complex value at frequency."""
    impedance = complex(impedance)
    if not (impedance.real > 0 and impedance.imag < 0):
        raise MeasureError(f"impedance {impedance} is not that of a single pole")
    return float(-frequency * impedance.real / impedance.imag)


def filter_elements(z11, z12, z21, z22, frequency):
    """Series R between two nodes and shunt C on the second, from their Z matrix.

    Node 1 is the driven end (vmid) and node 2 the filter node (vp). The
    admittance matrix gives the series element as -1/Y12 and the shunt at
    node 2 as Y22 + Y12.
    """
    matrix = np.array([[z11, z12], [z21, z22]], dtype=complex)
    if not np.all(np.isfinite(matrix)):
        raise MeasureError("impedance matrix holds a value that is not finite")
    try:
        admittance = np.linalg.inv(matrix)
    except np.linalg.LinAlgError:
        raise MeasureError("impedance matrix is singular") from None
    series = -1.0 / admittance[0, 1]
    shunt = admittance[1, 1] + admittance[0, 1]
    resistance = float(series.real)
    capacitance = float(shunt.imag / (2 * math.pi * frequency))

    # judge each element against its own scale, never against rounding
    if not (resistance > 0 and abs(series.imag) <= 0.01 * series.real):
        raise MeasureError(f"series element {series:.3g} ohm is not a resistor")
    if not (capacitance > 0 and abs(shunt.real) <= 0.01 * shunt.imag):
        raise MeasureError(f"shunt element {shunt:.3g} S is not a capacitor")
    return resistance, capacitance


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

def ring_frequency(time, diff, skip=0, periods=2):
    """Mean frequency over the last `periods` periods of rising diff crossings.

    The first `skip` crossings are dropped. Returns the frequency and the
    crossings used.
    """
    edges = crossings(time, diff, 0.0, "rise")
    edges = edges[edges > time[0] + 1e-13][skip:]
    if periods < 1 or len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising crossings, {periods + 1} needed")
    used = edges[-periods - 1:]
    span = used[-1] - used[0]
    if not span > 0:
        raise MeasureError("rising crossings do not advance")
    return float(periods / span), used


def sign_at_rises(time, diff, other):
    """Sign (+1 or -1) of other at every rising crossing of diff; they must agree."""
    edges = crossings(time, diff, 0.0, "rise")
    if len(edges) == 0:
        raise MeasureError("no rising crossing")
    values = np.interp(edges, time, other)
    if np.all(values > 0):
        return 1
    if np.all(values < 0):
        return -1
    raise MeasureError("the other signal changes sign between rising crossings")


def segment_frequency(edges, t_start, t_stop, settle, periods):
    """Frequency from the last `periods` periods of the edges in one segment.

    Edges before t_start + settle are dropped.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > t_start + settle) & (edges < t_stop)]
    if periods < 1 or len(inside) < periods + 1:
        raise MeasureError(f"{len(inside)} edges in the segment {t_start:.4g}-{t_stop:.4g} s, "
                           f"{periods + 1} needed")
    used = inside[-periods - 1:]
    return float(periods / (used[-1] - used[0]))


def pchip(x, y, at):
    """Monotone cubic (Fritsch-Carlson) interpolation of y(x) at `at`; x must rise."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or np.any(np.diff(x) <= 0):
        raise MeasureError("interpolation needs rising x and as many y values")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at} outside {x[0]}..{x[-1]}")
    width = np.diff(x)
    slope = np.diff(y) / width
    tangent = np.zeros(len(x))
    tangent[0], tangent[-1] = slope[0], slope[-1]
    for index in range(1, len(x) - 1):
        left, right = slope[index - 1], slope[index]
        if left * right > 0:
            wl = 2 * width[index] + width[index - 1]
            wr = width[index] + 2 * width[index - 1]
            tangent[index] = (wl + wr) / (wl / left + wr / right)
    index = int(min(np.searchsorted(x, at, side="right") - 1, len(x) - 2))
    h = width[index]
    s = (at - x[index]) / h
    return float((2 * s**3 - 3 * s**2 + 1) * y[index] + (s**3 - 2 * s**2 + s) * h * tangent[index]
                 + (-2 * s**3 + 3 * s**2) * y[index + 1] + (s**3 - s**2) * h * tangent[index + 1])


def null_code(codes, frequencies, target, dac_codes, dac_levels, steps=60):
    """Real-valued DAC code at which the ring runs at target.

    The ring frequency is interpolated as a monotone cubic of the DAC output
    level, which it follows smoothly, and the level is turned back into a
    code by the DAC's measured transfer.
    """
    dac_codes = np.asarray(dac_codes, dtype=float)
    dac_levels = np.asarray(dac_levels, dtype=float)
    if np.any(np.diff(dac_codes) <= 0):
        raise MeasureError("DAC codes must rise")
    if not (np.all(np.diff(dac_levels) < 0) or np.all(np.diff(dac_levels) > 0)):
        raise MeasureError("the DAC transfer is not monotonic")
    if np.any(np.isin(codes, dac_codes, invert=True)):
        raise MeasureError("a ring code is not in the DAC table")
    levels = np.interp(codes, dac_codes, dac_levels)
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    rising = np.all(np.diff(frequencies) > 0)
    if not (rising or np.all(np.diff(frequencies) < 0)):
        raise MeasureError("ring frequency is not monotonic in the DAC level")
    if not min(frequencies) <= target <= max(frequencies):
        raise MeasureError(f"{target / 1e9:.4f} GHz is outside the DAC range "
                           f"{min(frequencies) / 1e9:.4f}-{max(frequencies) / 1e9:.4f} GHz")
    low, high = levels[0], levels[-1]
    for _ in range(steps):
        middle = (low + high) / 2
        above = pchip(levels, frequencies, middle) > target
        if above == rising:
            high = middle
        else:
            low = middle
    level = (low + high) / 2
    if dac_levels[0] > dac_levels[-1]:
        return float(np.interp(level, dac_levels[::-1], dac_codes[::-1]))
    return float(np.interp(level, dac_levels, dac_codes))


def code_frequency(codes, frequencies, dac_codes, dac_levels, code):
    """Ring frequency at a real-valued DAC code.

    The frequency is a monotone cubic of the DAC output level through the
    ring's table, and the code becomes a level through the DAC's measured
    transfer, as null_code reads them.
    """
    dac_codes = np.asarray(dac_codes, dtype=float)
    dac_levels = np.asarray(dac_levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) != len(frequencies) or len(codes) < 2 or len(dac_codes) != len(dac_levels):
        raise MeasureError("ring or DAC table lengths do not match")
    if np.any(np.diff(dac_codes) <= 0) or not np.all(np.isfinite(dac_levels)):
        raise MeasureError("DAC codes must rise and levels be finite")
    if not dac_codes[0] <= code <= dac_codes[-1]:
        raise MeasureError(f"code {code} outside the DAC table")
    levels = np.interp(codes, dac_codes, dac_levels)
    order = np.argsort(levels)
    level = float(np.interp(code, dac_codes, dac_levels))
    return float(pchip(levels[order], frequencies[order], level))


def code_slope(codes, frequencies, dac_codes, dac_levels, code):
    """Ring frequency per DAC code at a code, from code_frequency a code either side."""
    low = max(code - 1.0, float(dac_codes[0]))
    high = min(code + 1.0, float(dac_codes[-1]))
    if not high > low:
        raise MeasureError(f"no slope at code {code}")
    return (code_frequency(codes, frequencies, dac_codes, dac_levels, high)
            - code_frequency(codes, frequencies, dac_codes, dac_levels, low)) / (high - low)


# ----------------------------------------------------------------------------
# Reference path
# ----------------------------------------------------------------------------

def first_after(edges, start, stop):
    """The first edge in (start, stop)."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) == 0:
        raise MeasureError(f"no edge in {start:.4g}-{stop:.4g} s")
    return float(inside[0])


def single_pulse(rises, falls, start, stop):
    """Rise and fall of the one pulse that lies in (start, stop)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    inside_rises = rises[(rises > start) & (rises < stop)]
    inside_falls = falls[(falls > start) & (falls < stop)]
    if len(inside_rises) != 1 or len(inside_falls) != 1:
        raise MeasureError(f"{len(inside_rises)} rises and {len(inside_falls)} falls in "
                           f"{start:.4g}-{stop:.4g} s, one pulse expected")
    if not inside_falls[0] > inside_rises[0]:
        raise MeasureError("pulse falls before it rises")
    return float(inside_rises[0]), float(inside_falls[0])


def nearest_index(values, target):
    """Index of the value nearest target; the lower index wins a tie."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no value to choose from")
    return int(np.argmin(np.abs(values - target)))


# ----------------------------------------------------------------------------
# Injection and divider
# ----------------------------------------------------------------------------

def pulse_shift(edges, centre, period, span=3.6):
    """Phase error of one injection pulse and the shift of the crossings it leaves.

    The crossings in the `span` periods before the pulse are fitted with a
    straight line. The error is the pulse centre minus the crossing that line
    puts nearest it (positive for a late pulse), and the shift is the mean
    of the later crossings minus the line (positive when they moved later).
    """
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges > centre - span * period) & (edges < centre - 0.3 * period)]
    after = edges[(edges > centre + 0.7 * period) & (edges < centre + span * period)]
    if len(before) < 2 or len(after) < 1:
        raise MeasureError(f"{len(before)} crossings before and {len(after)} after the pulse")
    index = np.round((before - before[-1]) / period)
    if len(set(index)) != len(index):
        raise MeasureError("crossings before the pulse repeat a period")
    slope, offset = np.polyfit(index, before, 1)
    nearest = np.round((centre - offset) / slope)
    error = centre - (offset + nearest * slope)
    later = np.round((after - offset) / slope)
    shift = float(np.mean(after - (offset + later * slope)))
    return float(error), shift


def last_before(edges, moment):
    """The last edge before `moment`."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < moment]
    if len(earlier) == 0:
        raise MeasureError(f"no edge before {moment:.4g} s")
    return float(earlier[-1])


def injection_fit(errors, shifts, reach=3e-12):
    """Share and zero-shift error of injection from pulses at several errors.

    shift(error) is fitted with a straight line through two pulses or a
    parabola through three or more. The zero-shift error is its root nearest
    the middle of the errors (no further than `reach` outside them), and the
    share is the slope there: the part of a small error about that point
    that one pulse removes.
    """
    errors = np.asarray(errors, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if len(errors) < 2 or len(errors) != len(shifts):
        raise MeasureError("injection fit needs two or more pulses with a shift each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(shifts))):
        raise MeasureError("injection fit holds a value that is not finite")
    if np.ptp(errors) < 2e-12:
        raise MeasureError("pulse errors too close together for a slope")
    scale = 1e-12
    x, y = errors / scale, shifts / scale
    coefficients = np.polyfit(x, y, min(2, len(x) - 1))
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9]
    low, high = (x.min() - reach / scale, x.max() + reach / scale)
    inside = [root for root in roots if low <= root <= high]
    if not inside:
        raise MeasureError("the pulses do not bracket the error at which a pulse leaves no shift")
    middle = (x.min() + x.max()) / 2
    null = min(inside, key=lambda root: abs(root - middle))
    share = float(np.polyval(np.polyder(coefficients), null))
    if not share > 0:
        raise MeasureError(f"injection share {share:.3f} is not positive")
    return share, float(null * scale)
