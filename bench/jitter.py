#!/usr/bin/env python3
# ============================================================================
# jitter.py  random-jitter estimate from impulse sensitivity and .noise
# ============================================================================
"""Random-jitter ESTIMATE of the injection-locked ring at both reference ends of one corner.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the figures combine a simulated impulse sensitivity of the
loaded ring with device noise from .noise at frozen bias points.
"""

import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_code  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
STEPS_PER_CYCLE  = 200        # trap steps a ring period in the sensitivity runs
PROBE_STEPS      = 60         # trap steps a ring period in the band probes
KICK_CHARGE      = 0.02e-15   # C, one kick
KICK_RAMP        = 1e-12      # s, each side of the triangular kick
ISF_POINTS       = 10         # kicks of the ISF fit, over the four nodes in their own frames
CHECK_KICKS      = 2          # at the lowest reference end only
KICK_SPACING     = 0.95       # periods between kicks, so that ten steps fill the cycle in tenths
KICK_PHASE       = 0.025      # of p1's first kick, which keeps a crossing off the window edges
LINEARITY_TWIN   = 7          # ISF kick, near the ISF's peak, that the double charge repeats
HARMONICS        = 4          # Fourier terms of the fitted ISF
SETTLE_TIME      = 0.25e-9    # ring start-up before the first kick
WINDOW_START     = 0.7        # periods after a kick before its shift is read
LINEARITY_LIMIT  = 0.10       # largest relative change of h at twice the charge
NOISE_POINTS     = 16         # frozen bias points a ring period
RAMP_POINTS      = 3          # frozen bias points along a reference-path edge
NOISE_SWEEP      = "dec 1 1e3 1e10"
CONTROL_SWEEP    = "dec 5 1e2 1e10"
REFERENCE_FREQ   = 1e6        # Hz, where flicker PSDs are referred
F_LOW            = 100e3      # integration band
F_HIGH           = 125e6
GRID_POINTS      = 400        # points of the offset grid, log-uniform
ALIASES          = 8          # reference-rate images folded by the injection
SOURCE_FLOOR_DBC = -150.0     # assumed reference source floor, at each end's own fref
DT_CODE          = (8, 8)     # delay line at mid code (coarse, fine)
PW_CODE_BY_HAND  = 1          # pulse width code without a fit
BAND_PROBES      = (8, 24)    # bands of the search runs without a fit
DAC_MID          = 512
DAC_BITS         = 10
BAND_BITS        = 5
PROBE_STOP       = 1.0e-9
PROBE_SETTLE     = 0.3e-9
PATH_SOURCE_RISE = 200e-12    # reference source edge in the path deck
PATH_STOP        = 0.85e-9
PATH_STEP        = 1e-12
EDGE_TIME        = 30e-12     # reference source edges
PULSE_ERRORS     = (0.08, 0.0, -0.08)  # planned pulse centres from the crossing, in periods
PULSE_SPACING    = 3          # periods between pulses
PULSE_TAIL       = 10.0       # periods added for the pulses without a fit (the latest plan needs 9.2)
PULSE_SETTLE     = 1.2        # periods after a pulse before its step is read
PULSE_EDGE       = 15e-12     # edges of the pulse source
PULSE_BUFFER     = 22e-12     # kit buffer delay assumed when the pulses are placed
RING_SHARE_GOAL  = 1.5e-12    # s rms, the ring's part of the budget
TOTAL_LIMIT      = 3.5e-12    # s rms, the specification's limit
RING_NODES       = ("p1", "n1", "p2", "n2")
SUPPLIES         = {"vdd", "vss", "0", "gnd"}


class JitterError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Spectra and integrals
# ----------------------------------------------------------------------------

def offset_grid(f_low, f_high, points=GRID_POINTS):
    if not 0 < f_low < f_high:
        raise JitterError(f"bad offset range {f_low}..{f_high}")
    return np.logspace(math.log10(f_low), math.log10(f_high), points)


def check_spectrum(frequency, values, name="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 2:
        raise JitterError(f"{name}: frequency and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise JitterError(f"{name}: not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise JitterError(f"{name}: frequency must rise from above zero")
    if np.any(values < 0):
        raise JitterError(f"{name}: negative density")
    return frequency, values


def integrate_log(frequency, density, f_low, f_high):
    """Integral of a density over [f_low, f_high], trapezoid in log frequency."""
    frequency, density = check_spectrum(frequency, density)
    if f_low < frequency[0] * (1 - 1e-9) or f_high > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"band {f_low:.3g}..{f_high:.3g} Hz outside the spectrum "
                          f"{frequency[0]:.3g}..{frequency[-1]:.3g} Hz")
    grid = offset_grid(f_low, f_high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[values <= 1e-299] = 0.0
    return float(np.trapezoid(values * grid, np.log(grid)))


def rms_jitter(frequency, l_dbc, carrier, f_low=F_LOW, f_high=F_HIGH):
    """rms timing jitter (s) of a single-sideband phase noise L(f) in dBc/Hz."""
    frequency, _ = check_spectrum(frequency, np.zeros(len(frequency)))
    l_dbc = np.asarray(l_dbc, dtype=float)
    if l_dbc.shape != frequency.shape or not np.all(np.isfinite(l_dbc)):
        raise JitterError("phase noise must be finite and match its frequencies")
    if carrier <= 0:
        raise JitterError("carrier must be positive")
    phase_variance = 2.0 * integrate_log(frequency, 10 ** (l_dbc / 10), f_low, f_high)
    return math.sqrt(phase_variance) / (2 * math.pi * carrier)


def timing_to_dbc(timing_psd, carrier):
    """One-sided timing PSD (s^2/Hz) to L(f) in dBc/Hz at the carrier."""
    phase = (2 * math.pi * carrier) ** 2 * np.asarray(timing_psd, dtype=float)
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


def accumulated_variance(frequency, timing_psd, interval, f_low):
    """Variance of the timing error gathered over `interval` (s^2).

    sigma^2(T) = integral of S_tau(f) 4 sin^2(pi f T) from f_low up. Above the
    last frequency the density is continued as 1/f^2 (white frequency noise).
    """
    frequency, timing_psd = check_spectrum(frequency, timing_psd, "timing PSD")
    grid = np.logspace(math.log10(f_low), math.log10(frequency[-1]), 4000)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(timing_psd, 1e-300))))
    weight = 4 * np.sin(math.pi * grid * interval) ** 2
    total = np.trapezoid(density * weight * grid, np.log(grid))
    # tail above the grid, 1/f^2 density against the mean of sin^2 (1/2)
    total += timing_psd[-1] * frequency[-1] ** 2 * 2 / frequency[-1]
    return float(total)


# ----------------------------------------------------------------------------
# Injection transfer
# ----------------------------------------------------------------------------

def injection_transfer(frequency, share, fref):
    """Continuous-time transfers of the pulse injection at baseband.

    A pulse every reference period T removes `share` (beta) of the phase
    error. With x_k the free-running ring phase at pulse k, the held
    correction obeys S_k = (1 - beta) S_{k-1} + beta x_k, and the output is
    x(t) minus S held over the period (zero-order hold with unit DC gain):

        B(z) = beta / (1 - (1 - beta) z^-1),  G(f) = (1 - e^{-jwT}) / (jwT)

    Returns (ring, reference): the ring's own noise sees 1 - G B, and a timing
    error of the pulses, or of the images of the ring noise at f + n fref,
    sees G B.
    """
    if not 0 < share < 2:
        raise JitterError(f"injection share {share} outside (0, 2)")
    if fref <= 0:
        raise JitterError("reference frequency must be positive")
    frequency = np.asarray(frequency, dtype=float)
    period = 1.0 / fref
    omega_t = 2 * math.pi * frequency * period
    delay = np.exp(-1j * omega_t)
    hold = np.where(omega_t > 1e-12, (1 - delay) / (1j * np.where(omega_t > 1e-12, omega_t, 1.0)), 1.0)
    correction = share / (1 - (1 - share) * delay)
    reference = hold * correction
    return 1 - reference, reference


def injection_corner(share, fref):
    """-3 dB corner of the discrete high-pass alone, 1 - z^-1 over 1 - (1-beta) z^-1."""
    if not 0 < share < 1:
        raise JitterError(f"injection share {share} outside (0, 1)")
    # |1 - e^-jwT|^2 = 2 - 2c and |1 - a e^-jwT|^2 = 1 + a^2 - 2ac with c = cos wT,
    # so half power falls at c = (3 - a^2) / (4 - 2a)
    a = 1 - share
    cos_wt = (3 - a * a) / (4 - 2 * a)
    if cos_wt < -1:
        raise JitterError("the high-pass has no -3 dB point below fref/2")
    return math.acos(cos_wt) * fref / (2 * math.pi)


def loop_ring_psd(frequency, free_psd, share, fref, aliases=ALIASES):
    """In-loop timing PSD of the ring from its free-running PSD (callable)."""
    ring, reference = injection_transfer(frequency, share, fref)
    result = np.abs(ring) ** 2 * free_psd(frequency)
    for n in range(1, aliases + 1):
        for sign in (1, -1):
            result = result + np.abs(reference) ** 2 * free_psd(np.abs(frequency - sign * n * fref))
    return result


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def match_deviation(free, kicked, period):
    """Kicked minus free time of each kicked crossing, matched to the nearest."""
    free = np.asarray(free, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if len(free) == 0:
        raise JitterError("no crossing in the unkicked run")
    index = np.clip(np.searchsorted(free, kicked), 1, len(free) - 1)
    before, after = free[index - 1], free[index]
    nearest = np.where(np.abs(kicked - before) <= np.abs(kicked - after), before, after)
    deviation = kicked - nearest
    if np.any(np.abs(deviation) > period / 4):
        raise JitterError("a kicked crossing moved by more than a quarter period (kick not small)")
    return deviation


def kick_shifts(free, kicked, kick_times, period, window_start=WINDOW_START, end=None, guard=KICK_RAMP):
    """Settled phase shift (s) that each kick adds, kicked against free run.

    free and kicked map each crossing type to its sorted crossing times. The
    shift of kick j is the mean deviation of all crossings between
    window_start periods after it and the start (guard before the centre) of
    the next kick, less that of kick j-1.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise JitterError("kick times must be given in rising order")
    if set(free) != set(kicked) or not free:
        raise JitterError("free and kicked runs must hold the same crossing types")
    end = kick_times[-1] + 1.5 * period if end is None else end
    times, deviations = [], []
    for key in free:
        kicked_times = np.asarray(kicked[key], dtype=float)
        kicked_times = kicked_times[kicked_times < end]
        times.append(kicked_times)
        deviations.append(match_deviation(free[key], kicked_times, period))
    times = np.concatenate(times)
    deviations = np.concatenate(deviations)
    bounds = list(kick_times[1:]) + [end]

    baseline_mask = (times >= kick_times[0] - period) & (times < kick_times[0] - guard)
    if not np.any(baseline_mask):
        raise JitterError("no crossing before the first kick")
    baseline = float(np.mean(deviations[baseline_mask]))
    phases = []
    for start, stop in zip(kick_times, bounds):
        mask = (times >= start + window_start * period) & (times < stop - guard)
        if not np.any(mask):
            raise JitterError(f"no crossing in the window of the kick at {start * 1e9:.4f} ns")
        phases.append(float(np.mean(deviations[mask])))
    phases = np.array(phases)
    return np.diff(np.concatenate([[baseline], phases])), baseline


def fit_periodic(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier coefficients of a period-1 function from samples."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise JitterError("phases and values must be equal 1-D arrays")
    if len(phases) < 2 * harmonics + 2:
        raise JitterError(f"{len(phases)} samples cannot fix {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise JitterError("ISF samples are not finite")
    matrix = fourier_basis(phases, harmonics)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise JitterError("ISF sample phases are too bunched for the fit")
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * phases), np.sin(2 * math.pi * k * phases)]
    return np.array(columns).T


def eval_periodic(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases.ravel(), harmonics).dot(coefficients).reshape(phases.shape)


def own_phase(rises, period, times):
    """Phase (0..1) of each time after the latest rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0):
        raise JitterError("a time lies before the first rising crossing")
    return (times - rises[index]) / period % 1.0


# ----------------------------------------------------------------------------
# Cyclostationary noise
# ----------------------------------------------------------------------------

def split_white_flicker(frequency, psd, reference=REFERENCE_FREQ):
    """White level, flicker PSD at `reference` and flicker exponent of A + F/f^ef.

    The white level is read at the highest frequency, where flicker is taken
    to be negligible, and the exponent from the two lowest frequencies.
    """
    frequency, psd = check_spectrum(frequency, psd, "device noise")
    if len(frequency) < 3:
        raise JitterError("device noise needs at least three frequencies")
    white = float(psd[-1])
    excess = psd - white
    if excess[0] <= 0 or excess[1] <= 0:
        return white, 0.0, 1.0
    exponent = math.log(excess[0] / excess[1]) / math.log(frequency[1] / frequency[0])
    flicker = float(excess[0] * (frequency[0] / reference) ** exponent)
    return white, flicker, exponent


def cyclostationary_rates(delta_h, white, flicker, sign):
    """White rate and flicker amplitude of each source, averaged over the cycle.

    Arrays are [point, source]: delta_h (s/C, h of the node the noise current
    enters minus h of the node it leaves), white and flicker (A^2/Hz, flicker
    at REFERENCE_FREQ) and the sign of the source's current. Returns the
    one-sided PSD of the excess-delay rate d(tau)/dt from white noise (1/Hz)
    and, per source, the amplitude whose square times (f_ref/f)^ef is its
    flicker contribution.
    """
    arrays = [np.asarray(item, dtype=float) for item in (delta_h, white, flicker, sign)]
    shape = arrays[0].shape
    if len(shape) != 2 or any(item.shape != shape for item in arrays):
        raise JitterError("noise tables must share one [point, source] shape")
    delta_h, white, flicker, sign = arrays
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("negative noise density")
    white_rate = float(np.mean(np.sum(delta_h ** 2 * white, axis=1)))
    amplitude = np.mean(delta_h * sign * np.sqrt(flicker), axis=0)
    return white_rate, amplitude


# ----------------------------------------------------------------------------
# Netlist of the cells
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, terminals, model, params):
        self.name = name
        self.terminals = terminals  # drain, gate, source, bulk
        self.model = model
        self.params = params


def subcircuit(text, name):
    """Ports and FinFETs of one subcircuit of a netlist text."""
    ports, devices, inside = None, [], False
    for line in netlist._logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("n"):
            if len(fields) < 6:
                raise JitterError(f"{name}: cannot read device line: {line}")
            devices.append(Device(fields[0].lower(), [field.lower() for field in fields[1:5]],
                                  fields[5], " ".join(fields[6:])))
        elif inside and keyword.startswith("x"):
            raise JitterError(f"{name}: nested instance {fields[0]} is not supported by the noise tables")
    if ports is None:
        raise JitterError(f"no subcircuit {name} in the cells")
    if not devices:
        raise JitterError(f"subcircuit {name} holds no FinFET")
    return ports, devices


def instance_line(label, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise JitterError(f"{cell}: no net for ports {missing}")
    return f"{label} {' '.join(nets[port] for port in ports)} {cell}"


# ----------------------------------------------------------------------------
# Corner and setup
# ----------------------------------------------------------------------------

class Setup:
    """Corner values and cells of one run, and its simulation log."""

    def __init__(self, folder, corner_name, log):
        self.folder = Path(folder)
        self.log = log
        entry = sim.corner(corner_name)
        self.params = entry["params"]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
        self.ndiv = int(float(os.environ.get("SIGNOFF_NDIV", self.params["ndiv"])))
        self.cells = (self.folder / "cells.spice").read_text()
        self.ring_ports, self.ring_devices = subcircuit(self.cells, "ring")

    def level(self, bit):
        return f"{self.vdd if bit else 0.0:.4f}"

    def simulate(self, deck, name):
        before = cpu_seconds(children_only=True)
        sim.run_deck(deck, self.folder, name)
        self.log(f"{self.folder.name}/{name}: {cpu_seconds(children_only=True) - before:.1f} CPU-s")

    def bits(self, prefix, value, width):
        return [f"V{prefix}{index} {prefix}{index} 0 {self.level((value >> index) & 1)}"
                for index in reversed(range(width))]

    def dac(self, code):
        """DC sources of the DAC's code ports at a code."""
        found = dac_code.levels(int(code))
        return [f"V{name} {name} 0 {self.level(found[name])}" for name in dac_code.ports()]


def fit_operating(fit):
    """Reference frequency, band, DAC code and injection of each end of a fit dict."""
    try:
        frefs = [float(value) for value in fit["fref"]]
        operating = fit["ring"]["operating"]
        bands = [float(value) for value in fit["ring"]["band_hz"]]
        if len(operating) != len(frefs) or not frefs:
            raise ValueError(f"{len(operating)} operating points for {len(frefs)} reference frequencies")
        ends = []
        for listed, entry in zip(frefs, operating):
            ends.append({"fref": float(entry["fref"]), "listed": listed, "band": int(entry["band"]),
                         "code": int(round(float(entry["code_null"]))),
                         "codes": [float(value) for value in entry["code"]],
                         "hz": [float(value) for value in entry["hz"]], "kvp": float(entry["kvp"])})
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise JitterError(f"fit lacks a ring operating point: {error!r}") from None
    for end in ends:
        fref = end.pop("listed")
        if abs(end["fref"] - fref) > 1e-6 * fref:
            raise JitterError("fit operating point does not match its fref list")
        if not 0 <= end["band"] < len(bands):
            raise JitterError(f"fit band {end['band']} out of range")
        if len(end["codes"]) != len(end["hz"]) or len(end["codes"]) < 2:
            raise JitterError("fit ring table is garbled")
        end["code"] = min(max(end["code"], 0), (1 << DAC_BITS) - 1)
        end["frequency"] = float(np.interp(end["code"], end.pop("codes"), end.pop("hz")))
    for end, injection in zip(ends, injection_ends(fit, [end["fref"] for end in ends])):
        end.update(injection)
    return ends


def injection_ends(fit, frefs):
    """Injection share, shift curve and pulse width of each end.

    A fit without ring.injection has one share, taken in the high end's band,
    and one pulse width. Both ends then use them, and the report says so.
    """
    ring = fit.get("ring") if isinstance(fit, dict) else None
    if not isinstance(ring, dict):
        raise JitterError("fit has no ring entry")
    entries = ring.get("injection")
    if entries is None:
        try:
            pw_code = fit["pulser"]["pw_code"]
            common = {"inj_share": ring["inj_share"], "inj_curve_error": ring["inj_curve_error"],
                      "inj_curve_shift": ring["inj_curve_shift"], "pw_code": pw_code,
                      "width": fit["pulser"]["width"][int(pw_code)]}
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise JitterError(f"fit lacks the injection share or pulse width: {error!r}") from None
        return [{**check_injection(common, fref), "inj_share_from": "fit, one share for both ends "
                 "(measured in the high end's band)"} for fref in frefs]
    if not isinstance(entries, list):
        raise JitterError("fit ring.injection is not a list")
    result = []
    for fref in frefs:
        found = [entry for entry in entries if isinstance(entry, dict) and isinstance(entry.get("fref"), (int, float))
                 and abs(entry["fref"] - fref) <= 1e-6 * fref]
        if len(found) != 1:
            raise JitterError(f"fit ring.injection has {len(found)} entries at {fref / 1e6:.1f} MHz, 1 needed")
        result.append({**check_injection(found[0], fref), "inj_share_from": "fit, this end"})
    return result


def check_injection(entry, fref):
    """Share, curve, pulse-width code and width of one injection entry, checked."""
    where = f"injection at {fref / 1e6:.1f} MHz"
    try:
        share = float(entry["inj_share"])
        errors = [float(value) for value in entry["inj_curve_error"]]
        shifts = [float(value) for value in entry["inj_curve_shift"]]
        pw_code = entry["pw_code"]
        width = float(entry["width"])
    except (KeyError, TypeError, ValueError) as error:
        raise JitterError(f"{where}: {error!r}") from None
    if isinstance(pw_code, bool) or not isinstance(pw_code, (int, float)) or pw_code != int(pw_code) \
            or not 0 <= pw_code < 4:
        raise JitterError(f"{where}: pulse-width code {pw_code!r} is not 0 to 3")
    if not 0 < share < 1:
        raise JitterError(f"{where}: share {share} outside (0, 1)")
    if len(errors) != len(shifts) or len(errors) < 2 or not all(map(math.isfinite, errors + shifts)):
        raise JitterError(f"{where}: shift curve is garbled")
    if not 0 < width < 1 / fref:
        raise JitterError(f"{where}: pulse width {width} s is not within a reference period")
    return {"share": share, "curve_error": errors, "curve_shift": shifts, "pw_code": int(pw_code),
            "width": width}


# ----------------------------------------------------------------------------
# Bias and DAC seen from the ring
# ----------------------------------------------------------------------------

RING_SHUNT    = "rshunt=1e9"
SOURCE_NETS   = ("vi", "vmid")
SOURCE_SWEEP  = "dec 2 1e3 1e11"
SOURCE_C_READ = 1e9          # Hz, where the capacitance of R || C is read
SOURCE_ERROR  = 0.02         # largest relative error of R || C against the sweep


def source_deck(setup, code):
    """Bias and DAC alone at a code, with a test current on each net the ring reads."""
    # The ring runs' shunt goes in here too: its 1 GOhm on every node of the
    # DAC's string pulls vi about 5 mV down at tt.
    lines = ["* bias and DAC outputs", ".include header.spice", ".include cells.spice",
             f".options {RING_SHUNT}", "Vdd vdd 0 {vdd}", f"Vbias_en bias_en 0 {setup.level(1)}"]
    lines += setup.dac(code)
    lines += ["Xbias bias_en ibias_cp ibias_dac vmid vdd 0 bias",
              f"Xdac {' '.join(dac_code.ports())} ibias_dac vi vdd 0 dac"]
    lines += [f"Itest_{net} 0 {net} dc 0 ac 0" for net in SOURCE_NETS]
    lines += [".control", "set filetype=binary", "save " + " ".join(f"v({net})" for net in SOURCE_NETS),
              "op", "write source_op.raw", "set filetype=ascii"]
    for net in SOURCE_NETS:
        lines += [f"alter @itest_{net}[acmag] = 1", f"ac {SOURCE_SWEEP}", f"write source_{net}.raw",
                  f"alter @itest_{net}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rc_equivalent(frequency, impedance, c_read=SOURCE_C_READ):
    """Parallel R and C that match a one-port's impedance, and their largest
    relative error over the sweep.

    R is read at the lowest frequency and C at the point nearest c_read.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 2:
        raise JitterError("impedance sweep must be two equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) \
            or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(impedance == 0):
        raise JitterError("impedance sweep is garbled")
    admittance = 1 / impedance
    read = int(np.argmin(np.abs(np.log(frequency / c_read))))
    resistance = 1 / admittance[0].real
    capacitance = admittance[read].imag / (2 * math.pi * frequency[read])
    if not (resistance > 0 and capacitance > 0):
        raise JitterError(f"no parallel R and C fit the sweep (R {resistance:.3g}, C {capacitance:.3g})")
    model = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    error = float(np.max(np.abs(model - impedance) / np.abs(impedance)))
    return resistance, capacitance, error


def source_equivalents(setup, code):
    """Open-circuit level and R || C of each net that the bias and DAC drive
    into the ring, at a DAC code."""
    folder = setup.folder
    names = ["source_op.raw"] + [f"source_{net}.raw" for net in SOURCE_NETS]
    for stale in names:
        (folder / stale).unlink(missing_ok=True)
    setup.simulate(source_deck(setup, code), f"source{code}")
    try:
        operating = netlist.read_raw(folder / "source_op.raw")
    except netlist.NetlistError as error:
        raise JitterError(f"bias and DAC outputs: {error}") from None
    found = {}
    for net in SOURCE_NETS:
        sweep = read_ascii_sweep(folder / f"source_{net}.raw")
        if f"v({net})" not in operating or "frequency" not in sweep or f"v({net})" not in sweep:
            raise JitterError(f"bias and DAC outputs: no level or sweep of {net}")
        resistance, capacitance, error = rc_equivalent(sweep["frequency"].real, sweep[f"v({net})"])
        if error > SOURCE_ERROR:
            raise JitterError(f"{net} at code {code} departs {error * 100:.1f} % from its parallel R and C")
        found[net] = {"volts": float(operating[f"v({net})"][0]), "ohms": resistance, "farads": capacitance,
                      "error": error}
    setup.log(f"code {code}: " + ", ".join(
        f"{net} {value['volts']:.4f} V behind {value['ohms'] / 1e3:.2f} kOhm || {value['farads'] * 1e12:.3f} pF "
        f"({value['error'] * 100:.2f} %)" for net, value in found.items()))
    return found


def source_lines(sources):
    """Bias and DAC outputs as measured R || C behind their open-circuit level."""
    if set(sources) != set(SOURCE_NETS):
        raise JitterError(f"bias and DAC equivalents must name {', '.join(SOURCE_NETS)}")
    lines = ["* The bias and DAC enter as their measured R || C. The values are taken at",
             "* the corner, so they carry no rscale or cscale."]
    for net in SOURCE_NETS:
        value = sources[net]
        lines += [f"Vsource_{net} source_{net} 0 {value['volts']:.6f}",
                  f"Rsource_{net} source_{net} {net} {value['ohms']:.6e}",
                  f"Csource_{net} {net} 0 {value['farads']:.6e}"]
    return lines


# ----------------------------------------------------------------------------
# Loaded ring deck
# ----------------------------------------------------------------------------

def ring_nets(setup):
    nets = {port: port for port in setup.ring_ports}
    nets.update({"vdd": "vdd_ring", "vss": "0"})
    return nets


def ring_deck(setup, title, band, sources, stop, step, extra=(), saves=(), raw="ring.raw", inj=None):
    """The ring with the loads of the ring bench: samplers parked, divider in
    reset, tap copy on n1, output buffer into the serializer's gates, DAC and
    bias as their outputs' R || C, vp parked at vmid, switch gated. The ring
    has its own supply."""
    lines = [f"* {title}", ".include header.spice", ".include cells.spice",
             f".options method=trap klu {RING_SHUNT}",
             "Vdd vdd 0 {vdd}", "Vring vdd_ring 0 {vdd}",
             f"Ven ring_en 0 {setup.level(1)}", "Vdiv_en div_en 0 0", "Vsamp samp 0 0"]
    lines += list(inj) if inj else ["Vinj inj 0 0"]
    lines += setup.bits("band", band, BAND_BITS)
    lines += source_lines(sources)
    lines += [
        "* vp sits at vmid with the pump parked",
        "Vpark vp vmid 0",
        instance_line("Xring", "ring", setup.ring_ports, ring_nets(setup)),
        "Xsamp1 p1 n1 samp sign1 vdd 0 sampler",
        "Xsamp2 p2 n2 samp sign2 vdd 0 sampler",
        "Xdiv p1 div_en fb vdd 0 divider",
        "Xtapn n1 vdd 0 tapload",
        "Xout p2 n2 clk_p clk_n vdd 0 outbuf",
        "* input of one INVx8_ASAP7_75t_R (8 x 3 fins a side) and 10 fF of wire",
        ".subckt serializer_gate in vdd vss",
        "Ngate_n vss in vss vss nmos_rvt l=20n nfin=24",
        "Ngate_p vdd in vdd vdd pmos_rvt l=20n nfin=24",
        "Cwire in vss {10f*cscale}",
        ".ends serializer_gate",
        "Xserp clk_p vdd 0 serializer_gate",
        "Xsern clk_n vdd 0 serializer_gate",
        ".ic v(p1)={vdd} v(n1)=0 v(p2)={vdd/2} v(n2)={vdd/2}"]
    lines += list(extra)
    wanted = ["v(p1)", "v(n1)", "v(p2)", "v(n2)"] + [name for name in saves if name not in
                                                     ("v(p1)", "v(n1)", "v(p2)", "v(n2)")]
    lines += [".control", "set filetype=binary", "save " + " ".join(wanted),
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_step(period, steps=STEPS_PER_CYCLE):
    """Largest trap step for `steps` a period, floored to 0.01 ps."""
    return math.floor(period / steps * 1e14) / 1e14


def node_crossings(data, vdd):
    """Rising and falling crossings of each ring node through vdd/2."""
    found = {}
    for node in RING_NODES:
        for direction in ("rise", "fall"):
            found[(node, direction)] = measure.crossings(data["time"], data[f"v({node})"], vdd / 2, direction)
    return found


def ring_period(data, t_from, minimum=3):
    """Mean period of the rising p1 - n1 crossings after t_from."""
    rises = measure.crossings(data["time"], data["v(p1)"] - data["v(n1)"], 0.0, "rise")
    rises = rises[rises > t_from]
    if len(rises) < max(minimum, 2):
        raise JitterError(f"the ring gave {len(rises)} rising crossings after {t_from * 1e9:.2f} ns")
    return float((rises[-1] - rises[0]) / (len(rises) - 1))


def run_ring(setup, name, deck):
    setup.simulate(deck, name)
    raw = setup.folder / f"{name}.raw"
    try:
        return netlist.read_raw(raw)
    except netlist.NetlistError as error:
        raise JitterError(str(error)) from None


def probe_frequency(setup, band, sources, step):
    deck = ring_deck(setup, f"ring probe band {band}", band, sources, PROBE_STOP, step, raw=f"probe{band}.raw")
    data = run_ring(setup, f"probe{band}", deck)
    return 1.0 / ring_period(data, PROBE_SETTLE, minimum=2)


def search_bands(setup, targets):
    """Band nearest each target at mid code from two probe runs, log-linear."""
    step = ring_step(1.0 / max(targets), PROBE_STEPS)
    low, high = BAND_PROBES
    sources = source_equivalents(setup, DAC_MID)
    f_low = probe_frequency(setup, low, sources, step)
    f_high = probe_frequency(setup, high, sources, step)
    if f_high <= f_low:
        raise JitterError(f"ring frequency does not rise with the band ({f_low:.4g}, {f_high:.4g} Hz)")
    found = []
    for target in targets:
        band = low + (high - low) * math.log(target / f_low) / math.log(f_high / f_low)
        band = int(min(max(round(band), 0), (1 << BAND_BITS) - 1))
        found.append((band, f_low * (f_high / f_low) ** ((band - low) / (high - low))))
    setup.log(f"band probes: band {low} at {f_low / 1e9:.4f} GHz, band {high} at {f_high / 1e9:.4f} GHz, "
              f"using bands {', '.join(str(band) for band, _ in found)} at DAC code {DAC_MID}")
    return found


# ----------------------------------------------------------------------------
# Kick schedule
# ----------------------------------------------------------------------------

def node_offsets(rises, period, start):
    """Lag of each node's rising crossing behind p1's, in periods."""
    first = {node: rises[node][rises[node] >= start] for node in RING_NODES}
    if any(len(values) == 0 for values in first.values()):
        raise JitterError("a ring node does not cross after the start-up time")
    return {node: float((first[node][0] - first["p1"][0]) % period / period) for node in RING_NODES}


def kick_plan(offsets, checks=True):
    """(node, own phase, charge factor, role) of every kick, in firing order.

    The two stages are the same cell, so one ISF serves the four nodes, each
    in its own frame. Kick i falls KICK_SPACING i periods after the first on
    the nodes in turn, in order of their lag. With the nodes a quarter period
    apart, the ten ISF kicks then land on every tenth of the cycle in their
    own frames. With checks, two kicks check the ISF: twice the charge at the
    node and phase of the eighth ISF kick, near the ISF's peak (linearity),
    and p1 at the phase of the sixth, which fell on the other stage (shared
    shape).
    """
    if set(offsets) != set(RING_NODES):
        raise JitterError("node offsets must name the four ring nodes")
    order = sorted(RING_NODES, key=lambda node: offsets[node])

    def kick(i, node, factor, role):
        absolute = KICK_PHASE + round(i * KICK_SPACING, 9)
        return (node, (absolute - offsets[node]) % 1.0, factor, role)

    plan = [kick(i, order[i % len(order)], 1.0, "isf") for i in range(ISF_POINTS)]
    if not checks:
        return plan
    twin = plan[LINEARITY_TWIN]
    plan.insert(LINEARITY_TWIN + 1, (twin[0], twin[1], 2.0, "linearity"))
    return plan + [kick(ISF_POINTS, "p1", 1.0, "symmetry")]


def schedule(plan, rises, period, start, spacing=KICK_SPACING):
    """Kick times in plan order, each the first at its phase that falls at
    least most of `spacing` periods after the one before."""
    times = []
    earliest = start
    for node, phase, _, _ in plan:
        candidates = rises[node] + phase * period
        later = candidates[candidates >= earliest]
        if len(later) == 0:
            raise JitterError("the unkicked run is too short for the kick plan")
        times.append(float(later[0]))
        # a little under the spacing, so that drift cannot push a kick a period on
        earliest = times[-1] + (spacing - 0.08) * period
    return np.array(times)


# ----------------------------------------------------------------------------
# Impulse sensitivity of the loaded ring
# ----------------------------------------------------------------------------

def kick_sources(plan, times):
    lines = []
    for node in RING_NODES:
        points = [(0.0, 0.0)]
        for (kick_node, _, factor, _), when in sorted(zip(plan, times), key=lambda item: item[1]):
            if kick_node != node:
                continue
            peak = KICK_CHARGE * factor / KICK_RAMP
            points += [(when - KICK_RAMP, 0.0), (when, peak), (when + KICK_RAMP, 0.0)]
        if len(points) > 1:
            text = " ".join(f"{t:.7e} {value:.6e}" for t, value in points)
            lines.append(f"Ikick_{node} 0 {node} PWL({text})")
    return lines


def device_nets(setup, devices):
    """Saved vector of every net on the given ring devices' terminals."""
    nets = {}
    for device in devices:
        for net in device.terminals:
            if net in SUPPLIES:
                continue
            nets[net] = f"v({net})" if net in setup.ring_ports else f"v(xring.{net})"
    return nets


def pulse_source(setup, centres, width):
    """Injection pulses from a PWL source through a kit buffer (15 ps edges)."""
    points = [(0.0, 0.0)]
    for centre in centres:
        start = centre - width / 2 - PULSE_EDGE / 2
        points += [(start, 0.0), (start + PULSE_EDGE, setup.vdd),
                   (start + width, setup.vdd), (start + width + PULSE_EDGE, 0.0)]
    text = " ".join(f"{t:.7e} {value:.4f}" for t, value in points)
    source = f"Vinj_src inj_src 0 PWL({text})" if centres else "Vinj_src inj_src 0 0"
    return [source, "Xinj_buffer 0 vdd inj_src inj BUFx4_ASAP7_75t_R",
            "Cw_inj_src inj_src 0 {cwire}"]


def window_deviation(free, kicked, period, start, stop):
    """Mean kicked-minus-free deviation of every crossing in [start, stop)."""
    values = []
    for key in free:
        times = np.asarray(kicked[key])
        times = times[(times >= start) & (times < stop)]
        if len(times):
            values.append(match_deviation(free[key], times, period))
    if not values:
        raise JitterError(f"no crossing between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(np.concatenate(values)))


def injection_share(setup, free, kicked, crossings_free, crossings_kicked, period, plan):
    """Share of the phase error that one pulse removes, from a few pulses.

    With e the pulse centre minus the crossing it would have met and D the
    settled delay step it causes, D = s + beta e near the lock point, where D
    crosses zero with a positive slope. beta is the slope of the two pulses
    that bracket that point.
    """
    rises = measure.crossings(kicked["time"], kicked["v(inj)"], setup.vdd / 2, "rise")
    falls = measure.crossings(kicked["time"], kicked["v(inj)"], setup.vdd / 2, "fall")
    swing = measure.crossings(free["time"], free["v(p1)"] - free["v(n1)"], 0.0, "rise")
    steps, errors = [], []
    before = window_deviation(crossings_free, crossings_kicked, period, *plan["before"])
    for when, window in zip(plan["centres"], plan["after"]):
        if len(rises) == 0:
            raise JitterError("the injection pulse did not reach the switch")
        rise = rises[np.argmin(np.abs(rises - when))]
        later = falls[falls > rise]
        if len(later) == 0:
            raise JitterError("the injection pulse did not end")
        centre = (rise + later[0]) / 2
        after = window_deviation(crossings_free, crossings_kicked, period, *window)
        crossing = swing[np.argmin(np.abs(swing + before - centre))] + before
        errors.append(centre - crossing)
        steps.append(after - before)
        before = after
    share, static = lock_slope(errors, steps, 0.02 * period)
    setup.log("injection share from pulses at " + ", ".join(f"{value * 1e12:+.1f}" for value in errors)
              + " ps from the crossing (steps " + ", ".join(f"{value * 1e12:+.2f}" for value in steps)
              + f" ps): {share:.3f}, static shift {static * 1e12:+.2f} ps")
    if not 0 < share < 1:
        raise JitterError(f"measured injection share {share:.3f} outside (0, 1)")
    return share


def lock_slope(errors, steps, least_spread):
    """Slope and offset of D(e) between the two neighbouring points that
    bracket a zero of D with a positive slope."""
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.shape != steps.shape or len(errors) < 2 or not np.all(np.isfinite(steps)):
        raise JitterError("injection steps are missing or garbled")
    order = np.argsort(errors)
    errors, steps = errors[order], steps[order]
    for k in range(len(errors) - 1):
        spread = errors[k + 1] - errors[k]
        if spread < least_spread:
            continue
        slope = (steps[k + 1] - steps[k]) / spread
        if slope > 0 and steps[k] <= 0 <= steps[k + 1]:
            return slope, steps[k] - slope * errors[k]
    raise JitterError("no pair of pulses brackets a stable lock point")


def measure_ring(setup, band, code, period_estimate, pulses=False, checks=True):
    """Free and kicked runs; the ring's ISF and its bias points.

    With pulses, three injection pulses follow the kicks in the kicked run and
    give the injection share. They come last, because a pulse also kicks the
    slow bias and DAC nodes, which would bias every later kick.
    """
    # 2 % margin on the step, so that a ring a little faster than the
    # estimate still gets the full count of steps a period
    step = ring_step(0.98 * period_estimate)
    tail = PULSE_TAIL * period_estimate if pulses else 0.0
    count = ISF_POINTS + (CHECK_KICKS if checks else 0)
    stop = SETTLE_TIME + (count * KICK_SPACING + 1.5) * period_estimate + tail
    devices = [device for device in setup.ring_devices
               if device.terminals[0] in RING_NODES or device.terminals[2] in RING_NODES]
    nets = device_nets(setup, devices)
    saves = sorted(set(nets.values())) + ["i(vring)"] + (["v(inj)"] if pulses else [])
    width = 0.25 * period_estimate
    quiet = pulse_source(setup, [], width) if pulses else []

    sources = source_equivalents(setup, code)
    deck = ring_deck(setup, f"free ring band {band} code {code}", band, sources, stop, step,
                     saves=saves, raw="free.raw", inj=quiet)
    free = run_ring(setup, "free", deck)
    period = ring_period(free, SETTLE_TIME)
    crossings_free = node_crossings(free, setup.vdd)
    rises = {node: crossings_free[(node, "rise")] for node in RING_NODES}
    plan = kick_plan(node_offsets(rises, period, SETTLE_TIME), checks)
    times = schedule(plan, rises, period, SETTLE_TIME, KICK_SPACING)
    last = float(times.max())
    kicked_stop = last + 1.1 * period
    driver, pulse_plan = [], None
    if pulses:
        swing = measure.crossings(free["time"], free["v(p1)"] - free["v(n1)"], 0.0, "rise")
        later = swing[swing > last + 1.5 * period]
        if len(later) == 0:
            raise JitterError("the unkicked run is too short for the injection pulses")
        centres = [later[0] + (k * PULSE_SPACING + error) * period for k, error in enumerate(PULSE_ERRORS)]
        # the buffer delay is unknown here; the measured pulse centre is used
        driver = pulse_source(setup, [centre - PULSE_BUFFER for centre in centres], width)
        kicked_stop = centres[-1] + (PULSE_SETTLE + 1.0) * period
        ends = [centre - period / 2 for centre in centres[1:]] + [kicked_stop]
        pulse_plan = {"centres": centres,
                      "before": (last + WINDOW_START * period, centres[0] - period / 2),
                      "after": [(centre + PULSE_SETTLE * period, end) for centre, end in zip(centres, ends)]}
    if kicked_stop > stop:
        raise JitterError("the kick plan does not fit in the run")
    setup.log(f"free ring: {1 / period / 1e9:.4f} GHz, {len(plan)} kicks of {KICK_CHARGE * 1e15:.3f} fC "
              f"from {times.min() * 1e9:.3f} to {last * 1e9:.3f} ns, step {step * 1e12:.2f} ps "
              f"({period / step:.0f} a period)")
    if period / step < 0.97 * STEPS_PER_CYCLE:
        raise JitterError(f"the ring runs {period / step:.0f} steps a period, fewer than {STEPS_PER_CYCLE}")

    # The kicked run stops once the last kick (or pulse) has settled. Its
    # steps match the free run's up to the first kick, which the baseline
    # check confirms.
    deck = ring_deck(setup, f"kicked ring band {band} code {code}", band, sources, kicked_stop, step,
                     extra=kick_sources(plan, times), inj=driver,
                     saves=["v(inj)"] if pulses else [], raw="kicked.raw")
    kicked = run_ring(setup, "kicked", deck)
    crossings_kicked = node_crossings(kicked, setup.vdd)

    order = np.argsort(times)
    end = min(last + 1.0 * period, pulse_plan["before"][1] if pulses else kicked_stop)
    shifts, baseline = kick_shifts(crossings_free, crossings_kicked, times[order], period,
                                   window_start=WINDOW_START, end=end)
    if abs(baseline) > 1e-15:
        raise JitterError(f"kicked and free runs differ by {baseline * 1e15:.2f} fs before the first kick")
    shift = np.empty(len(plan))
    shift[order] = shifts
    share = (injection_share(setup, free, kicked, crossings_free, crossings_kicked, period, pulse_plan)
             if pulses else None)
    kicked_rises = {node: crossings_kicked[(node, "rise")] for node in RING_NODES}
    kicks = []
    for (node, _, factor, role), when, value in zip(plan, times, shift):
        phase = float(own_phase(kicked_rises[node], period, [when])[0])
        kicks.append({"node": node, "phase": phase, "charge": KICK_CHARGE * factor, "role": role,
                      "shift": float(value), "h": float(value / (KICK_CHARGE * factor))})

    # one ISF for the four nodes in their own frames
    points = [kick for kick in kicks if kick["role"] == "isf"]
    phases = [kick["phase"] for kick in points]
    values = [kick["h"] for kick in points]
    fit = fit_periodic(phases, values)
    scale = max(abs(value) for value in values)
    residual = float(np.sqrt(np.mean((eval_periodic(fit, phases) - values) ** 2))) / scale
    found = {"linearity": None, "symmetry": None}
    check_node = dict(found)
    for kick in kicks:
        if kick["role"] != "isf":
            found[kick["role"]] = (kick["h"] - float(eval_periodic(fit, kick["phase"]))) / scale
            check_node[kick["role"]] = kick["node"]
    message = (f"ISF from {len(points)} kicks: h from {min(values) * 1e-3:.2f} to {max(values) * 1e-3:.2f} ps/fC, "
               f"fit residual {residual * 100:.2f} %")
    if checks:
        message += (f", twice the charge on {check_node['linearity']} {found['linearity'] * 100:+.2f} % and "
                    f"{check_node['symmetry']} {found['symmetry'] * 100:+.2f} % of the peak from the fit")
    setup.log(message)
    if checks and abs(found["linearity"]) > LINEARITY_LIMIT:
        raise JitterError(f"kicks are not small: h moves {found['linearity'] * 100:.1f} % of the peak "
                          "at twice the charge")
    isf = {"phase": phases, "node": [kick["node"] for kick in points], "h": values, "fit": fit,
           "residual": residual, "symmetry_node": check_node["symmetry"], **found}

    # bias points over the last whole period of the free run
    p1_rises = rises["p1"][rises["p1"] < free["time"][-1] - period]
    if len(p1_rises) < 2:
        raise JitterError("no whole period at the end of the free run")
    start = p1_rises[-1]
    sample_times = start + np.arange(NOISE_POINTS) * period / NOISE_POINTS
    voltages = {net: np.interp(sample_times, free["time"], free[name]) for net, name in nets.items()}
    voltages.update({"vdd": np.full(NOISE_POINTS, setup.vdd), "vss": np.zeros(NOISE_POINTS),
                     "0": np.zeros(NOISE_POINTS)})
    sensitivity = {"vdd": np.zeros(NOISE_POINTS), "vss": np.zeros(NOISE_POINTS), "0": np.zeros(NOISE_POINTS)}
    for node in RING_NODES:
        sensitivity[node] = eval_periodic(isf["fit"], own_phase(rises[node], period, sample_times))

    window = (start - 4 * period, start)
    power = measure.average_power(free["time"], free["i(vring)"], setup.vdd, *window)
    return {"period": period, "kicks": kicks, "isf": isf, "devices": devices, "share": share,
            "voltages": voltages, "sensitivity": sensitivity, "power": power, "sources": sources}


# ----------------------------------------------------------------------------
# Device noise at frozen bias points
# ----------------------------------------------------------------------------

AC_FREQUENCY = 1e9  # Hz, where the gate admittance of the control devices is read


def node_name(group, net):
    return f"g{group}_{re.sub(r'[^A-Za-z0-9_]', '_', net)}"


def frozen_deck(title, groups):
    """Each group is a few FinFETs with their outer nets on DC sources.

    A group's sense net carries a 0 V-referred source whose current is the
    group's output. Nets not forced are the group's own free nodes (the inner
    nodes of a stack). The sense sources sum through unit CCVSs into one
    output, so the .noise summary of each device is its share of its group's
    output noise in A/sqrt(Hz). A group with slope=True holds one device and
    gets a copy whose gate carries the AC source, for its gate admittances.
    """
    lines = [f"* {title}", ".include header.spice"]
    for g, group in enumerate(groups):
        for n, (net, volts) in enumerate(sorted(group["forced"].items())):
            label = f"Vm{g}" if net == group["sense"] else f"V{g}x{n}"
            ac = " ac 1" if g == 0 and net == group["sense"] else ""
            lines.append(f"{label} {node_name(g, net)} 0 {volts:.6f}{ac}")
        for i, (model, params, nets) in enumerate(group["devices"]):
            lines.append(f"Nf{g}x{i} {' '.join(node_name(g, net) for net in nets)} {model} {params}")
        lines.append(f"Hf{g} sum{g} sum{g + 1} Vm{g} 1")
        if group.get("slope"):
            model, params, nets = group["devices"][0]
            drain, gate, source, bulk = (group["forced"][net] for net in nets)
            lines += [f"Vdx{g} dx{g} 0 {drain:.6f}", f"Vgx{g} gx{g} 0 {gate:.6f} ac 1",
                      f"Vsx{g} sx{g} 0 {source:.6f}", f"Vbx{g} bx{g} 0 {bulk:.6f}",
                      f"Nx{g} dx{g} gx{g} sx{g} bx{g} {model} {params}"]
    lines += [f"Vend sum{len(groups)} 0 0",
              ".control", "set filetype=binary", "op", "write frozen_op.raw",
              f"noise v(sum0) Vm0 {NOISE_SWEEP} 1", "setplot noise1", "write frozen_noise.raw"]
    if any(group.get("slope") for group in groups):
        lines += [f"ac lin 1 {AC_FREQUENCY:.3e} {AC_FREQUENCY:.3e}", "set filetype=ascii", "write frozen_ac.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ascii_sweep(path):
    """Every point of every vector of an ASCII raw file of complex data."""
    path = Path(path)
    if not path.exists():
        raise JitterError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1].lower() for i in range(count)]
        # ngspice puts a blank line between points
        values = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
        table = []
        for point in range(points):
            first = point * count
            fields = values[first].split()
            if len(fields) != 2 or int(fields[0]) != point:
                raise ValueError(f"point {point} does not start where expected")
            pairs = [fields[1]] + [values[first + i].strip() for i in range(1, count)]
            table.append([complex(float(pair.split(",")[0]), float(pair.split(",")[1])) for pair in pairs])
        if not table:
            raise ValueError("no points")
    except (StopIteration, ValueError, IndexError) as error:
        raise JitterError(f"{path}: unreadable complex raw file ({error})") from None
    columns = np.array(table).T
    return {name: columns[index] for index, name in enumerate(names)}


def read_ascii_complex(path):
    """First point of every vector of an ASCII raw file of complex data."""
    return {name: complex(values[0]) for name, values in read_ascii_sweep(path).items()}


def run_frozen(setup, name, groups):
    """Sense current, each device's white and flicker share and, where asked,
    the gate admittances of every frozen group."""
    if not groups:
        raise JitterError(f"{name}: no device to evaluate")
    folder = setup.folder
    for stale in ("frozen_op.raw", "frozen_noise.raw", "frozen_ac.raw"):
        (folder / stale).unlink(missing_ok=True)
    setup.simulate(frozen_deck(f"frozen devices for {name}", groups), name)
    try:
        operating = netlist.read_raw(folder / "frozen_op.raw")
        noise = netlist.read_raw(folder / "frozen_noise.raw")
    except netlist.NetlistError as error:
        raise JitterError(f"{name}: {error}") from None
    admittance = (read_ascii_complex(folder / "frozen_ac.raw")
                  if any(group.get("slope") for group in groups) else {})
    frequency = noise.get("frequency")
    if frequency is None:
        raise JitterError(f"{name}: no frequency in the noise output")
    omega = 2 * math.pi * AC_FREQUENCY
    results = []
    for g, group in enumerate(groups):
        if f"i(vm{g})" not in operating:
            raise JitterError(f"{name}: no sense current for group {g} ({group['label']})")
        shares = []
        for i in range(len(group["devices"])):
            key = f"onoise_nf{g}x{i}"
            if key not in noise:
                raise JitterError(f"{name}: no noise for device {i} of group {g} ({group['label']})")
            shares.append(split_white_flicker(frequency, noise[key] ** 2))
        # current into the sense net from the group's devices
        result = {"sense": float(operating[f"i(vm{g})"][0]), "shares": shares}
        if group.get("slope"):
            drain, source = admittance.get(f"i(vdx{g})"), admittance.get(f"i(vsx{g})")
            if drain is None or source is None:
                raise JitterError(f"{name}: no admittance for group {g} ({group['label']})")
            # terminal currents into the device are minus the source branch currents
            result.update({"g_drain": -drain.real, "c_drain": -drain.imag / omega,
                           "g_source": -source.real, "c_source": -source.imag / omega})
        results.append(result)
    return results


def control_nets(setup, devices):
    """Gate nets of the ring devices that carry a slow control voltage."""
    nets = set()
    for device in devices:
        gate = device.terminals[1]
        if gate not in RING_NODES and gate not in SUPPLIES and gate not in ("inj", "ring_en"):
            nets.add(gate)
    return sorted(nets)


def ring_noise(setup, ring):
    """Cyclostationary noise of every ring device from frozen bias points."""
    devices = ring["devices"]
    voltages = ring["voltages"]
    controls = control_nets(setup, devices)
    groups = []
    for k in range(NOISE_POINTS):
        for device in devices:
            terminals = ["drain", "gate", "source", "bulk"]
            groups.append({"label": f"{device.name}@{k}", "sense": "drain",
                           "devices": [(device.model, device.params, terminals)],
                           "forced": {terminal: float(voltages[net][k])
                                      for terminal, net in zip(terminals, device.terminals)},
                           "slope": device.terminals[1] in controls})
    results = run_frozen(setup, "ring_noise", groups)

    shape = (NOISE_POINTS, len(devices))
    delta_h = np.zeros(shape)
    white = np.zeros(shape)
    flicker = np.zeros(shape)
    sign = np.zeros(shape)
    admittance = {key: np.zeros(shape) for key in ("g_drain", "c_drain", "g_source", "c_source")}
    exponent = np.ones(len(devices))
    h = ring["sensitivity"]
    for k in range(NOISE_POINTS):
        for j, device in enumerate(devices):
            result = results[k * len(devices) + j]
            drain, _, source, _ = device.terminals
            delta_h[k, j] = h.get(source, np.zeros(NOISE_POINTS))[k] - h.get(drain, np.zeros(NOISE_POINTS))[k]
            white[k, j], flicker[k, j], _ = result["shares"][0]
            # drain current into the device is minus the current into the drain net
            sign[k, j] = 1.0 if result["sense"] <= 0 else -1.0
            for key in admittance:
                admittance[key][k, j] = result.get(key, 0.0)
    for j in range(len(devices)):
        loudest = int(np.argmax(flicker[:, j]))
        exponent[j] = results[loudest * len(devices) + j]["shares"][0][2]
    white_rate, amplitude = cyclostationary_rates(delta_h, white, flicker, sign)

    # A slow control step dv adds g dv + dv dC/dt at each terminal. The
    # capacitive term changes the node charge over the cycle, and on the long
    # vp and vi loads it is of the same order as the conductive one.
    step = ring["period"] / NOISE_POINTS
    gains = {}
    for net in controls:
        total = np.zeros(NOISE_POINTS)
        for j, device in enumerate(devices):
            if device.terminals[1] != net:
                continue
            drain, _, source, _ = device.terminals
            for terminal, g_key, c_key in ((drain, "g_drain", "c_drain"), (source, "g_source", "c_source")):
                h_node = h.get(terminal)
                if h_node is None:
                    continue
                charge = admittance[c_key][:, j]
                slope = (np.roll(charge, -1) - np.roll(charge, 1)) / (2 * step)
                total -= h_node * (admittance[g_key][:, j] + slope)
        gains[net] = float(np.mean(total))
    per_device_white = np.mean(delta_h ** 2 * white, axis=0)
    return {"white_rate": white_rate, "amplitude": amplitude, "exponent": exponent,
            "gains": gains, "per_device_white": per_device_white,
            "names": [device.name for device in devices]}


def flicker_rate(frequency, amplitude, exponent):
    """One-sided PSD of the delay rate from flicker, summed over sources."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for value, slope in zip(np.atleast_1d(amplitude), np.atleast_1d(exponent)):
        total = total + value ** 2 * (REFERENCE_FREQ / frequency) ** slope
    return total


# ----------------------------------------------------------------------------
# Control-line noise
# ----------------------------------------------------------------------------

def control_deck(setup, band, code, groups, gains):
    """Bias, DAC, parked pump and stopped ring at DC, one .noise a group.

    A noiseless B source weights each line by its gain, so that the lines of a
    group add with their correlation.
    """
    lines = ["* control-line noise", ".include header.spice", ".include cells.spice",
             ".options rshunt=1e9",
             "Vdd vdd 0 {vdd} ac 1", "Vdd_ring vdd_ring 0 {vdd}",
             "Ven ring_en 0 0", f"Vbias_en bias_en 0 {setup.level(1)}", "Vinj inj 0 0",
             "Vcp_en cp_en 0 0", "Vup up 0 0", f"Vupb upb 0 {setup.level(1)}",
             "Vdn dn 0 0", f"Vdnb dnb 0 {setup.level(1)}"]
    lines += setup.bits("band", band, BAND_BITS) + setup.dac(code)
    lines += ["Xbias bias_en ibias_cp ibias_dac vmid vdd 0 bias",
              f"Xdac {' '.join(dac_code.ports())} ibias_dac vi vdd 0 dac",
              "Xcp up upb dn dnb cp_en ibias_cp vmid vp vdd 0 cp",
              instance_line("Xring", "ring", setup.ring_ports, ring_nets(setup))]
    for index, nets in enumerate(groups.values()):
        terms = " + ".join(f"({gains[net]:.6e})*v({net if net in setup.ring_ports else 'xring.' + net})"
                           for net in nets)
        lines.append(f"Bgroup{index} group{index} 0 V = {terms}")
    lines += [".control", "set filetype=binary"]
    for index in range(len(groups)):
        lines += [f"noise v(group{index}) Vdd {CONTROL_SWEEP}", "setplot noise1",
                  f"write control{index}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def control_noise(setup, band, code, gains):
    """Delay-rate PSD of each group of control lines: vp, vi and the ring's own bias.

    Lines inside the ring (the band legs' gate lines) share one bias and form
    one group.
    """
    largest = max(abs(value) for value in gains.values()) if gains else 0.0
    groups = {}
    for net, value in gains.items():
        if abs(value) > 1e-3 * largest:
            groups.setdefault(net if net in setup.ring_ports else "ring_bias", []).append(net)
    for index in range(len(groups)):
        (setup.folder / f"control{index}.raw").unlink(missing_ok=True)
    if groups:
        setup.simulate(control_deck(setup, band, code, groups, gains), "control_noise")
    result = {}
    for index, group in enumerate(groups):
        try:
            data = netlist.read_raw(setup.folder / f"control{index}.raw")
        except netlist.NetlistError as error:
            raise JitterError(f"control noise of {group}: {error}") from None
        if "onoise_spectrum" not in data or "frequency" not in data:
            raise JitterError(f"control noise of {group}: no spectrum")
        result[group] = (data["frequency"], data["onoise_spectrum"] ** 2)
    return result


# ----------------------------------------------------------------------------
# Reference path
# ----------------------------------------------------------------------------

PATH_CELLS = (("xrefbuf", "refbuf"), ("xdtline", "dtline"), ("xpulser", "pulser"))
SLOPE_STEP = 1e-3  # V on an edge's node for its restoring conductance
PATH_SUPPLIES = {"vdda", "vddd", "0"}


def path_devices(setup):
    """FinFETs of refbuf, dtline and pulser with their nets named at the top."""
    top = {"ref_in": "ref_in", "ref": "ref", "dref": "dref", "inj": "inj", "samp": "samp",
           "inj_en": "inj_en", "pw1": "pw1", "pw0": "pw0", "vdd": "vdda", "vss": "0"}
    top.update({f"dtc{i}": f"dtc{i}" for i in range(4)})
    top.update({f"dtf{i}": f"dtf{i}" for i in range(4)})
    devices, ports_of = [], {}
    for instance, cell in PATH_CELLS:
        ports, cell_devices = subcircuit(setup.cells, cell)
        missing = [port for port in ports if port not in top]
        if missing:
            raise JitterError(f"{cell}: unknown ports {missing}")
        ports_of[cell] = ports
        for device in cell_devices:
            nets = [top[net] if net in ports else f"{instance}.{net}" for net in device.terminals]
            devices.append(Device(f"{instance}.{device.name}", nets, device.model, device.params))
    return devices, ports_of


def path_deck(setup, ports_of, pw_code, nets):
    """Kit buffer, refbuf, delay line at mid code and pulser with their loads,
    one rising reference edge. The supplies ramp from zero because the delay
    line's select inverters leave the operating point without a unique solution."""
    ramp = f"PWL(0 0 50p {setup.vdd})"
    coarse, fine = DT_CODE
    edge = PATH_SOURCE_RISE
    lines = ["* reference path, one rising edge", ".include header.spice", ".include cells.spice",
             ".options method=trap klu rshunt=1e9",
             f"Vdda vdda 0 {ramp}", f"Vddd vddd 0 {ramp}",
             f"Vref ref_src 0 PWL(0 0 {edge - EDGE_TIME / 2:.4e} 0 {edge + EDGE_TIME / 2:.4e} {setup.vdd})",
             f"Vinj_en inj_en 0 {setup.level(1)}", "Vring_en ring_en 0 0",
             "Vvp vp 0 {vdd/2}", "Vvi vi 0 {vdd/2}", "Vfb fb 0 0"]
    lines += setup.bits("dtc", coarse, 4) + setup.bits("dtf", fine, 4) + setup.bits("pw", pw_code, 2)
    lines += setup.bits("band", 16, BAND_BITS)
    lines += ["xrefdrv 0 vddd ref_src ref_in BUFx2_ASAP7_75t_R",
              instance_line("xrefbuf", "refbuf", ports_of["refbuf"], same_nets(ports_of["refbuf"])),
              "xclkbuf 0 vddd ref clk_logic BUFx2_ASAP7_75t_R",
              instance_line("xdtline", "dtline", ports_of["dtline"], same_nets(ports_of["dtline"])),
              instance_line("xpulser", "pulser", ports_of["pulser"], same_nets(ports_of["pulser"])),
              "* switch, samplers and PFD as the loads",
              instance_line("xring", "ring", setup.ring_ports, same_nets(setup.ring_ports)),
              "xsamp1 p1 n1 samp sign1 vdda 0 sampler",
              "xsamp2 p2 n2 samp sign2 vdda 0 sampler",
              "xpfd ref fb up upb dn dnb early vdda 0 pfd",
              ".control", "set filetype=binary", "save " + " ".join(f"v({net})" for net in nets),
              f"tran {PATH_STEP:.3e} {PATH_STOP:.4e} 0 {PATH_STEP:.3e} uic", "write path.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def same_nets(ports):
    """Top-level net of each port: its own name, with the analog supply."""
    nets = {port: port for port in ports}
    nets.update({"vdd": "vdda", "vss": "0"})
    return nets


class UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def trace_path(devices, events, start, stop_nets):
    """Events (net, time) along the path that sets `start`, latest input first.

    An event's cause is the gate input of its channel-connected devices that
    crossed last before it.
    """
    groups = UnionFind()
    for device in devices:
        drain, _, source, _ = device.terminals
        groups.find(drain)
        if drain not in stop_nets and source not in stop_nets:
            groups.join(drain, source)
    members = {}
    for device in devices:
        for net in (device.terminals[0], device.terminals[2]):
            if net not in stop_nets:
                members.setdefault(groups.find(net), set()).add(device)
    path = [start]
    net, when = start
    for _ in range(len(events) + 1):
        inputs = {device.terminals[1] for device in members.get(groups.find(net), ())}
        best = None
        for gate in inputs:
            earlier = [t for t in events.get(gate, ()) if t < when - 1e-15]
            if earlier and (best is None or max(earlier) > best[1]):
                best = (gate, max(earlier))
        if best is None:
            return path, members, groups
        net, when = best
        path.append(best)
    raise JitterError("path trace does not end")


def reference_noise(setup, pw_code):
    """Timing noise of the injection pulse centre from the path's devices.

    Each edge on the traced path gathers the noise charge of its
    channel-connected devices from the start of its swing to its mid-rail
    crossing, and the charge over the charging current at the crossing is its
    timing error (noise voltage over slew).
    """
    devices, ports_of = path_devices(setup)
    nets = sorted({net for device in devices for net in device.terminals if net not in PATH_SUPPLIES})
    (setup.folder / "path.raw").unlink(missing_ok=True)
    setup.simulate(path_deck(setup, ports_of, pw_code, nets), "path")
    try:
        data = netlist.read_raw(setup.folder / "path.raw")
    except netlist.NetlistError as error:
        raise JitterError(f"reference path: {error}") from None
    time_axis = data["time"]
    half = setup.vdd / 2
    begin = PATH_SOURCE_RISE - EDGE_TIME
    events = {}
    for net in nets:
        values = data.get(f"v({net})")
        if values is None:
            raise JitterError(f"reference path: net {net} not recorded")
        found = measure.crossings(time_axis, values, half, "both")
        found = found[found > begin]
        if len(found):
            events[net] = list(found)
    rises = [t for t in events.get("inj", []) if t > begin]
    if len(rises) < 2:
        raise JitterError("reference path: the pulser gave no whole pulse")
    inj_rise, inj_fall = rises[0], rises[1]
    if np.interp(inj_rise + 1e-12, time_axis, data["v(inj)"]) < half:
        raise JitterError("reference path: inj falls before it rises")

    static = set(PATH_SUPPLIES) | {net for net in nets if net not in events}
    weights = {}
    for start in (("inj", inj_rise), ("inj", inj_fall)):
        path, members, clusters = trace_path(devices, events, start, static)
        for event in path:
            weights[event] = weights.get(event, 0.0) + 0.5
    if not any(net == "ref" for net, _ in weights):
        raise JitterError("reference path: the trace from inj does not reach ref")

    # frozen points along each edge, the inner stack nodes left free
    groups_frozen, plan = [], []
    for (net, when), weight in weights.items():
        cluster = sorted(members.get(clusters.find(net), ()), key=lambda device: device.name)
        if not cluster:
            continue
        inner = {term for device in cluster for term in (device.terminals[0], device.terminals[2])
                 if term not in static and clusters.find(term) == clusters.find(net) and term != net}
        values = data[f"v({net})"]
        rising = np.interp(when + 1e-12, time_axis, values) > half
        # the edge starts a fifth of the way from its plateau to mid-rail
        earlier = [t for t in events[net] if t < when - 1e-15]
        span = (time_axis >= (earlier[-1] if earlier else begin)) & (time_axis <= when)
        plateau = values[span].min() if rising else values[span].max()
        level = plateau + 0.2 * (half - plateau)
        starts = measure.crossings(time_axis, values, level, "rise" if rising else "fall")
        starts = starts[starts < when]
        if len(starts) == 0:
            raise JitterError(f"reference path: no start of the edge of {net} at {when * 1e12:.1f} ps")
        width = when - starts[-1]
        samples = list(starts[-1] + (np.arange(RAMP_POINTS) + 0.5) / RAMP_POINTS * width) + [when]
        slew = abs(float(np.interp(when, time_axis, np.gradient(values, time_axis))))
        first = len(groups_frozen)
        for shift in (0.0, SLOPE_STEP):
            for sample in samples:
                forced = {}
                for device in cluster:
                    for term in device.terminals:
                        if term in inner:
                            continue
                        forced[term] = (setup.vdd if term in ("vdda", "vddd") else 0.0 if term == "0"
                                        else float(np.interp(sample, time_axis, data[f"v({term})"])))
                forced[net] += shift
                groups_frozen.append({"label": f"{net}@{sample * 1e12:.1f}ps", "sense": net, "forced": forced,
                                      "devices": [(device.model, device.params, device.terminals)
                                                  for device in cluster]})
        plan.append((net, when, weight, rising, width, slew, cluster, first))
    results = run_frozen(setup, "path_noise", groups_frozen)

    # Noise charge over the ramp against the charging current at the crossing.
    # A charge that lands early decays through the node's own conductance
    # (an inverter with a slow input holds its output), so each sample is
    # weighted by exp(-integral of g/C) up to the crossing, C = I/slew.
    white_variance = 0.0
    amplitude, exponent, edges = {}, {}, []
    for net, when, weight, rising, width, slew, cluster, first in plan:
        points = RAMP_POINTS + 1
        charging = results[first + RAMP_POINTS]["sense"]
        if abs(charging) < 1e-9 or (charging > 0) != rising:
            raise JitterError(f"reference path: charging current {charging:.3g} A of {net} "
                              "has the wrong size or sign")
        capacitance = abs(charging) / slew
        conductance = np.array([(results[first + i]["sense"] - results[first + points + i]["sense"]) / SLOPE_STEP
                                for i in range(points)])
        dt = width / RAMP_POINTS
        rate = np.maximum(conductance, 0.0) / capacitance
        # remaining time to the crossing: half a slot from each sample, then whole slots
        decay = np.array([math.exp(-(rate[i] * dt / 2 + np.sum(rate[i + 1:RAMP_POINTS]) * dt))
                          for i in range(RAMP_POINTS)])
        before = white_variance
        for i in range(RAMP_POINTS):
            for device, (white, flicker, slope) in zip(cluster, results[first + i]["shares"]):
                white_variance += weight ** 2 * white / 2 * dt * (decay[i] / charging) ** 2
                # more current in a conducting stack makes any edge early
                amplitude[device.name] = (amplitude.get(device.name, 0.0)
                                          - weight * math.sqrt(flicker) * dt * decay[i] / abs(charging))
                if flicker > exponent.get(device.name, (0.0, 1.0))[0]:
                    exponent[device.name] = (flicker, slope)
        edges.append((net, when, weight, width, charging, math.sqrt(white_variance - before)))
    names = sorted(amplitude)
    loudest = sorted(edges, key=lambda edge: -edge[5])[:3]
    setup.log(f"reference path: {len(plan)} edges traced from the pulse, pulse centre "
              f"{((inj_rise + inj_fall) / 2 - PATH_SOURCE_RISE) * 1e12:.1f} ps after the source edge, "
              f"white jitter {math.sqrt(white_variance) * 1e15:.1f} fs rms a pulse (largest edges: "
              + ", ".join(f"{edge[0]} {edge[5] * 1e15:.0f} fs" for edge in loudest) + ")")
    return {"white_variance": white_variance,
            "amplitude": np.array([amplitude[name] for name in names]),
            "exponent": np.array([exponent.get(name, (0.0, 1.0))[1] for name in names]),
            "edges": edges}


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

WHITE_READ    = 10e6      # Hz, where the white level of the free-running ring is read
FREE_GRID     = (1e2, 1e10)
PLOT_POINTS   = 61
CONTROL_NAMES = {"ring_bias": "ring_bias", "vi": "dac_vi", "vp": "pump_vp"}


def loglog(frequency, values):
    """Interpolator of a positive spectrum in log-log, held flat outside."""
    frequency, values = check_spectrum(frequency, values)
    logf, logv = np.log(frequency), np.log(np.maximum(values, 1e-300))
    return lambda f: np.exp(np.interp(np.log(np.asarray(f, dtype=float)), logf, logv))


def flicker_corner(frequency, rate, white):
    """Highest frequency below WHITE_READ where the rate is twice its white level."""
    below = frequency < WHITE_READ
    over = np.nonzero(below & (rate >= 2 * white))[0]
    if len(over) == 0:
        return float(frequency[0])
    k = over[-1]
    if k + 1 >= len(frequency):
        return float(frequency[k])
    # log interpolation between the last point over and the next
    a, b = math.log(rate[k] / white - 1), math.log(max(rate[k + 1] / white - 1, 1e-12))
    fraction = a / (a - b) if a != b else 0.0
    return float(math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k])))


def budget(fref, f0, share, ring, noise, controls, path):
    """Phase noise of every source at the output and its integrated jitter."""
    grid = offset_grid(1e3, F_HIGH)
    free_grid = offset_grid(*FREE_GRID, 800)

    def devices_rate(f):
        return noise["white_rate"] + flicker_rate(f, noise["amplitude"], noise["exponent"])

    rates = {"ring_devices": devices_rate}
    for group, (frequency, values) in controls.items():
        rates[CONTROL_NAMES.get(group, group)] = loglog(frequency, values)

    def timing(rate):
        return lambda f: rate(f) / (2 * math.pi * np.asarray(f, dtype=float)) ** 2

    _, reference = injection_transfer(grid, share, fref)
    low_pass = np.abs(reference) ** 2
    in_loop = {name: loop_ring_psd(grid, timing(rate), share, fref) for name, rate in rates.items()}
    in_loop["reference_path"] = low_pass * (2 * path["white_variance"] / fref
                                            + flicker_rate(grid, path["amplitude"], path["exponent"]))
    source = 2 * 10 ** (SOURCE_FLOOR_DBC / 10) / (2 * math.pi * fref) ** 2
    in_loop["reference_source"] = low_pass * source

    l_dbc = {name: timing_to_dbc(psd, f0) for name, psd in in_loop.items()}
    share_s = {name: rms_jitter(grid, values, f0) for name, values in l_dbc.items()}
    total = sum(in_loop.values())
    total_s = rms_jitter(grid, timing_to_dbc(total, f0), f0)

    free_rate = sum(rate(free_grid) for rate in rates.values())
    white = float(sum(rate(np.array([WHITE_READ]))[0] for rate in rates.values()))
    free_timing = free_rate / (2 * math.pi * free_grid) ** 2
    crossing = math.sqrt(accumulated_variance(free_grid, free_timing, 1.0 / fref, F_LOW))
    plot = np.unique(np.round(np.linspace(0, len(grid) - 1, PLOT_POINTS)).astype(int))
    free_l = timing_to_dbc(sum(timing(rate)(grid) for rate in rates.values()), f0)
    return {"share_s": share_s, "total_s": total_s, "white_c": white / 2,
            "flicker_corner": flicker_corner(free_grid, free_rate, white),
            "crossing_sigma": crossing, "corner_hz": injection_corner(share, fref),
            "plot": {"frequency": grid[plot].tolist(),
                     "l_dbc": {name: values[plot].tolist() for name, values in l_dbc.items()},
                     "total_l_dbc": timing_to_dbc(total, f0)[plot].tolist(),
                     "free_ring_l_dbc": free_l[plot].tolist()}}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def prepare(folder, corner_name, name):
    """Run folder with the corner header and the cells, signoff's or our own."""
    work = Path(folder) / "jitter_runs" / name
    sim.prepare(work, corner_name, os.environ.get("SIGNOFF_HEADER"), None)
    cells = (Path(os.environ["SIGNOFF_NETLIST"]).read_text() if os.environ.get("SIGNOFF_NETLIST")
             else sim.cells_text(kit=False))
    (work / "cells.spice").write_text(f".include {sim.kit_cells()}\n{cells}\n")
    return work


def cpu_seconds(children_only=False):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = children.ru_utime + children.ru_stime
    return total if children_only else total + own.ru_utime + own.ru_stime


def tag_of(fref):
    return f"{fref / 1e6:.0f}"


def end_budget(setup, end, path, from_fit, checks):
    """Budget of one reference end from its ring runs and the shared path result."""
    fref, band, code = end["fref"], end["band"], end["code"]
    f0 = setup.ndiv * fref
    ring = measure_ring(setup, band, code, 1.0 / end["frequency"], pulses=not from_fit, checks=checks)
    share = end["share"] if from_fit else ring["share"]
    noise = ring_noise(setup, ring)
    loudest = np.argsort(-noise["per_device_white"])[:4]
    setup.log(f"{tag_of(fref)} MHz: largest white sources in the ring: " + ", ".join(
        f"{noise['names'][j]} {noise['per_device_white'][j] / noise['white_rate'] * 100:.0f} %" for j in loudest))
    controls = control_noise(setup, band, code, noise["gains"])
    f_ring = 1.0 / ring["period"]
    kvp_isf = -f_ring * noise["gains"].get("vp", float("nan"))
    setup.log(f"{tag_of(fref)} MHz: vp gain from the ISF and the vp loads' admittance: {kvp_isf / 1e6:.1f} MHz/V"
              + (f" (fit {end['kvp'] / 1e6:.1f} MHz/V)" if from_fit else ""))
    result = budget(fref, f0, share, ring, noise, controls, path)

    shares = result["share_s"]
    ring_share = math.sqrt(shares["ring_devices"] ** 2 + shares.get("ring_bias", 0.0) ** 2)
    others = math.sqrt(max(result["total_s"] ** 2 - ring_share ** 2, 0.0))
    scale = (ring_share / RING_SHARE_GOAL) ** 2
    advice = {"ring_scale_for_share": scale, "ring_power_at_scale_w": scale * ring["power"],
              "ring_scale_devices_only": (shares["ring_devices"] / RING_SHARE_GOAL) ** 2}
    if others < TOTAL_LIMIT:
        advice["ring_scale_for_limit"] = ring_share ** 2 / (TOTAL_LIMIT ** 2 - others ** 2)
    isf = ring["isf"]
    return {
        "fref": fref, "rj_ps": result["total_s"] * 1e12,
        "share_ps": {"ring": ring_share * 1e12, **{name: value * 1e12 for name, value in shares.items()}},
        "ring_white_c": result["white_c"], "ring_flicker_corner_hz": result["flicker_corner"],
        "crossing_sigma": result["crossing_sigma"],
        "carrier_hz": f0, "band": band, "dac_code": code, "ring_hz": f_ring, "ring_power_w": ring["power"],
        "inj_share": share,
        "inj_share_from": end["inj_share_from"] if from_fit else "three pulses in this run",
        "pw_code": end["pw_code"], "pulse_width_s": end.get("width"),
        "inj_curve_error": end.get("curve_error"), "inj_curve_shift": end.get("curve_shift"),
        "injection_corner_hz": result["corner_hz"], "kvp_isf_hz_per_v": kvp_isf,
        "kvp_fit_hz_per_v": end.get("kvp"),
        "reference_path_white_s": math.sqrt(path["white_variance"]),
        "ring_sources": ring["sources"],
        "isf": {"phase": isf["phase"], "node": isf["node"], "h_s_per_c": isf["h"],
                "fit_residual": isf["residual"], "linearity": isf["linearity"], "symmetry": isf["symmetry"],
                "symmetry_node": isf["symmetry_node"]},
        "kicks": len(ring["kicks"]),
        "scaling": advice,
        "spectrum": result["plot"],
    }


def combine(ends):
    """Report of all ends: rj_ps and its shares from the worse end.

    crossing_sigma, the model's crossing noise at both ends, is the larger.
    """
    if not ends:
        raise JitterError("no reference end to combine")
    tags = set()
    for end in ends:
        fref, total, sigma = end.get("fref"), end.get("rj_ps"), end.get("crossing_sigma")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (fref, total, sigma)):
            raise JitterError(f"an end lacks fref, rj_ps or crossing_sigma: {fref!r}, {total!r}, {sigma!r}")
        if fref <= 0 or total <= 0 or sigma < 0:
            raise JitterError(f"end at {fref!r} Hz: rj_ps {total!r} or crossing_sigma {sigma!r} out of range")
        shares = end.get("share_ps")
        if not isinstance(shares, dict) or not shares or not all(
                isinstance(value, (int, float)) and math.isfinite(value) for value in shares.values()):
            raise JitterError(f"end at {tag_of(fref)} MHz: shares missing or not finite")
        if tag_of(fref) in tags:
            raise JitterError(f"two ends at {tag_of(fref)} MHz")
        tags.add(tag_of(fref))
    worse = max(ends, key=lambda end: end["rj_ps"])
    report = {"rj_ps": float(worse["rj_ps"]), "estimate": True, "share_ps": dict(worse["share_ps"]),
              "worse_fref": worse["fref"], "crossing_sigma": max(end["crossing_sigma"] for end in ends)}
    ordered = sorted(ends, key=lambda end: end["fref"])
    for end in ordered:
        report[f"rj_ps_{tag_of(end['fref'])}"] = float(end["rj_ps"])
    report["ends"] = ordered
    return report


def reference_ends(setup):
    return [float(os.environ.get(f"SIGNOFF_{key.upper()}", setup.params[key])) for key in ("fref_low", "fref_high")]


def run(folder, corner_name, fit, log):
    """Random-jitter estimate at both reference ends of one corner; writes folder/jitter.json."""
    started = cpu_seconds()
    folder = Path(folder)

    def setup_for(name):
        return Setup(prepare(folder, corner_name, name), corner_name, log)

    if fit:
        ends = fit_operating(fit)
    else:
        probes = setup_for("probes")
        frefs = reference_ends(probes)
        found = search_bands(probes, [probes.ndiv * fref for fref in frefs])
        ends = [{"fref": fref, "band": band, "code": DAC_MID, "frequency": estimate, "pw_code": PW_CODE_BY_HAND}
                for fref, (band, estimate) in zip(frefs, found)]
    for end in ends:
        log(f"{tag_of(end['fref'])} MHz end: band {end['band']}, DAC code {end['code']}"
            + (f", injection share {end['share']:.3f} ({end['inj_share_from']}), pulse-width code {end['pw_code']}"
               if fit else ""))

    # The path deck does not depend on the ring's band or code, so one run
    # serves every end with the same pulse width. The ISF checks run at the
    # lowest end, where the ring has the fewest band legs on and a kick moves
    # its node most.
    paths, results = {}, []
    lowest = min(end["fref"] for end in ends)
    for end in ends:
        begun = cpu_seconds()
        if end["pw_code"] not in paths:
            paths[end["pw_code"]] = reference_noise(setup_for(f"path_pw{end['pw_code']}"), end["pw_code"])
        result = end_budget(setup_for(f"end_{tag_of(end['fref'])}"), end, paths[end["pw_code"]], bool(fit),
                            end["fref"] == lowest)
        result["cpu_s"] = cpu_seconds() - begun
        results.append(result)

    report = combine(results)
    report.update({
        "corner": corner_name, "band_hz": [F_LOW, F_HIGH],
        "assumptions": [f"reference source: {SOURCE_FLOOR_DBC:.0f} dBc/Hz floor at each end's reference "
                        "frequency, flat over the band, through the injection's low-pass",
                        "estimate from simulated impulse sensitivity and .noise at frozen bias points, "
                        "not a periodic noise analysis"],
        "cpu_s": cpu_seconds() - started})
    (folder / "jitter.json").write_text(json.dumps(report, indent=1))
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--fit", help="fit.json of the same corner")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "run" / f"jitter-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    logfile = open(folder / "jitter.log", "w")

    def log(message):
        print(f"# {message}")
        logfile.write(message + "\n")
        logfile.flush()

    try:
        fit = json.loads(Path(args.fit).read_text()) if args.fit else None
        report = run(folder, args.corner, fit, log)
    except (JitterError, RuntimeError, measure.MeasureError, netlist.NetlistError,
            OSError, ValueError) as error:
        log(f"jitter estimate failed: {error}")
        return 1

    log("random jitter ESTIMATE, not a measurement: impulse sensitivity of the loaded ring from charge "
        "kicks, device noise from .noise at frozen bias points, integrated 100 kHz to 125 MHz")
    log(f"assumed reference source: {SOURCE_FLOOR_DBC:.0f} dBc/Hz floor at each end's reference frequency")
    figures = {"rj_ps": report["rj_ps"], "worse_fref_mhz": report["worse_fref"] / 1e6}
    for end in report["ends"]:
        tag = tag_of(end["fref"])
        shares = end["share_ps"]
        for name, value in shares.items():
            log(f"{tag} MHz share {name}: {value:.3f} ps rms")
        scaling = end["scaling"]
        if shares["ring"] > RING_SHARE_GOAL * 1e12:
            log(f"{tag} MHz: ring share {shares['ring']:.2f} ps is over {RING_SHARE_GOAL * 1e12:.1f} ps: scale "
                f"every ring device and node load {scaling['ring_scale_for_share']:.1f} x in fins, "
                f"about {scaling['ring_power_at_scale_w'] * 1e3:.2f} mW of ring power "
                f"({scaling['ring_scale_devices_only']:.1f} x if the band bias noise is filtered out)")
        figures[f"rj_ps_{tag}"] = end["rj_ps"]
        figures.update({f"rj_{name}_ps_{tag}": value for name, value in shares.items()})
        figures.update({f"ring_power_mw_{tag}": end["ring_power_w"] * 1e3,
                        f"crossing_sigma_ps_{tag}": end["crossing_sigma"] * 1e12,
                        f"ring_white_c_{tag}": end["ring_white_c"],
                        f"ring_flicker_corner_hz_{tag}": end["ring_flicker_corner_hz"],
                        f"inj_share_{tag}": end["inj_share"],
                        f"cpu_s_{tag}": end["cpu_s"]})
    figures.update({"crossing_sigma_ps": report["crossing_sigma"] * 1e12, "cpu_s": report["cpu_s"]})
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
