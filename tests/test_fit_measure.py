# ============================================================================
# test_fit_measure.py  known-answer tests of the block-fit measurements
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402


def ring(frequency, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * math.pi * frequency * (time - delay))


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

def test_spice_number_suffixes():
    assert measure.spice_number("0.15e-15") == pytest.approx(0.15e-15)
    assert measure.spice_number("250meg") == pytest.approx(250e6)
    assert measure.spice_number("35k") == pytest.approx(35e3)
    assert measure.spice_number("2p") == pytest.approx(2e-12)
    assert measure.spice_number("1.5m") == pytest.approx(1.5e-3)


def test_spice_number_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.spice_number("fast")
    with pytest.raises(measure.MeasureError):
        measure.spice_number("")


def test_header_params():
    text = "* ss\n.include /models.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2 cscale = 1.2\n"
    params = measure.header_params(text)
    assert params == {"temp": 125.0, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2}


def test_header_params_garbled_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.header_params(".param vdd\n")
    with pytest.raises(measure.MeasureError):
        measure.header_params(".param vdd=high\n")


# ----------------------------------------------------------------------------
# Small-signal elements
# ----------------------------------------------------------------------------

def test_single_pole_known_answer():
    pole, resistance = 1.7e6, 40e3
    for frequency in (0.5e6, 1e6, 2e6):
        impedance = resistance / (1 + 1j * frequency / pole)
        assert measure.single_pole(frequency, impedance) == pytest.approx(pole, rel=1e-9)


def test_single_pole_rejects_wrong_sign():
    with pytest.raises(measure.MeasureError):
        measure.single_pole(1e6, 40e3 / (1 - 1j))


def filter_z(resistance, capacitance, source, frequency):
    """Z matrix of vmid (source resistance to ground) - R - vp (C to ground)."""
    omega = 2 * math.pi * frequency
    admittance = np.array([[1 / source + 1 / resistance, -1 / resistance],
                           [-1 / resistance, 1 / resistance + 1j * omega * capacitance]])
    return np.linalg.inv(admittance)


def test_filter_elements_known_answer():
    z = filter_z(50e3, 300e-15, 3e3, 10e6)
    rp, cp = measure.filter_elements(z[0, 0], z[0, 1], z[1, 0], z[1, 1], 10e6)
    assert rp == pytest.approx(50e3, rel=1e-9)
    assert cp == pytest.approx(300e-15, rel=1e-9)


def test_filter_elements_ports_not_swapped():
    # with the ports swapped the shunt lands on vmid's resistor and fails
    z = filter_z(50e3, 300e-15, 3e3, 10e6)
    with pytest.raises(measure.MeasureError):
        measure.filter_elements(z[1, 1], z[1, 0], z[0, 1], z[0, 0], 10e6)


def test_filter_elements_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.filter_elements(float("nan"), 1, 1, 1, 1e6)


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

def test_ring_frequency_known_answer():
    time, value = ring(4.8e9, 2e-9, delay=30e-12)
    frequency, used = measure.ring_frequency(time, value, skip=1, periods=2)
    assert frequency == pytest.approx(4.8e9, rel=1e-5)
    assert len(used) == 3


def test_ring_frequency_uses_the_last_periods():
    # the ring speeds up 10 % halfway; the last two periods see the new rate
    time = np.arange(0.0, 4e-9, 1e-12)
    phase = np.where(time < 2e-9, 4e9 * time, 4e9 * 2e-9 + 4.4e9 * (time - 2e-9))
    frequency, _ = measure.ring_frequency(time, np.sin(2 * math.pi * phase), periods=2)
    assert frequency == pytest.approx(4.4e9, rel=1e-4)


def test_ring_frequency_too_few_crossings_fails():
    time, value = ring(4.8e9, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.ring_frequency(time, value, skip=1, periods=2)


def test_sign_at_rises_both_signs():
    time, first = ring(4.8e9, 2e-9)
    _, lead = ring(4.8e9, 2e-9, delay=-1 / 4.8e9 / 4)
    _, lag = ring(4.8e9, 2e-9, delay=1 / 4.8e9 / 4)
    # a quarter period ahead is at its crest when the first rises
    assert measure.sign_at_rises(time, first, lead) == 1
    assert measure.sign_at_rises(time, first, lag) == -1


def test_sign_at_rises_mixed_fails():
    time, first = ring(4.8e9, 2e-9)
    _, other = ring(4.0e9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.sign_at_rises(time, first, other)


def test_segment_frequency_drops_settling():
    period = 1 / 4.8e9
    edges = np.concatenate([np.arange(5) * period * 1.02, 5 * period * 1.02 + np.arange(1, 6) * period])
    assert measure.segment_frequency(edges, 0.0, edges[-1] + 1e-12, 6 * period, 3) == \
        pytest.approx(4.8e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.segment_frequency(edges, 0.0, edges[-1] + 1e-12, 8 * period, 3)


def test_pchip_reproduces_a_line_and_stays_monotonic():
    x = [0.1, 0.2, 0.4, 0.5]
    assert measure.pchip(x, [2 * value + 1 for value in x], 0.3) == pytest.approx(1.6)
    # steep data: a monotone interpolant never overshoots its neighbours
    y = [0.0, 0.01, 0.02, 1.0]
    values = [measure.pchip(x, y, at) for at in np.linspace(0.1, 0.5, 41)]
    assert np.all(np.diff(values) >= -1e-12)
    assert min(values) >= 0.0 and max(values) <= 1.0


def test_pchip_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.pchip([0, 1], [0, 1], 1.5)
    with pytest.raises(measure.MeasureError):
        measure.pchip([1, 0], [0, 1], 0.5)


DAC_CODES = list(range(0, 1024, 32)) + [1023]
DAC_LEVELS = [0.55 - 0.4 * code / 1023 for code in DAC_CODES]


def ring_hz(level):
    return 4.7e9 + 0.45e9 * math.exp(-(level - 0.15) / 0.08)


def test_null_code_known_answer():
    codes = [0, 256, 512, 768, 1023]
    levels = [0.55 - 0.4 * code / 1023 for code in codes]
    hz = [ring_hz(level) for level in levels]
    # the true null of the smooth curve, against the one found from five points
    target = ring_hz(0.55 - 0.4 * 640 / 1023)
    assert measure.null_code(codes, hz, target, DAC_CODES, DAC_LEVELS) == pytest.approx(640, abs=8)


def test_null_code_direction_and_range():
    codes = [0, 512, 1023]
    hz = [4.8e9, 4.9e9, 5.0e9]
    # a rising table gives a code below the middle for a target below it
    assert measure.null_code(codes, hz, 4.85e9, DAC_CODES, DAC_LEVELS) == pytest.approx(256, abs=1)
    assert measure.null_code(codes, hz[::-1], 4.85e9, DAC_CODES, DAC_LEVELS) == pytest.approx(767.5, abs=1)
    with pytest.raises(measure.MeasureError):
        measure.null_code(codes, hz, 5.1e9, DAC_CODES, DAC_LEVELS)
    with pytest.raises(measure.MeasureError):
        measure.null_code(codes, [4.8e9, 5.0e9, 4.9e9], 4.85e9, DAC_CODES, DAC_LEVELS)
    with pytest.raises(measure.MeasureError):
        measure.null_code([0, 100, 1023], hz, 4.85e9, DAC_CODES, DAC_LEVELS)


# ----------------------------------------------------------------------------
# Reference path
# ----------------------------------------------------------------------------

def test_first_after_and_last_before():
    edges = [1.0, 2.0, 3.0]
    assert measure.first_after(edges, 1.5, 5.0) == 2.0
    assert measure.last_before(edges, 2.5) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.first_after(edges, 3.5, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.last_before(edges, 0.5)


def test_single_pulse_edges_not_swapped():
    assert measure.single_pulse([1.0, 5.0], [1.4, 5.4], 0.5, 2.0) == (1.0, 1.4)
    with pytest.raises(measure.MeasureError):
        measure.single_pulse([1.0, 1.2], [1.4, 1.6], 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.single_pulse([1.4], [1.0], 0.5, 2.0)


def test_nearest_index_both_orders():
    assert measure.nearest_index([40e-12, 50e-12, 60e-12], 52e-12) == 1
    assert measure.nearest_index([60e-12, 50e-12, 40e-12], 52e-12) == 1
    assert measure.nearest_index([60e-12, 40e-12], 45e-12) == 1
    with pytest.raises(measure.MeasureError):
        measure.nearest_index([], 1.0)


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def injected(period, pulse, share, error):
    """Rising crossings of a ring that one pulse pulls by share x error."""
    crossing = pulse - error
    edges = np.arange(-6, 7) * period + crossing
    return np.where(edges > pulse, edges + share * error, edges)


@pytest.mark.parametrize("error", [5e-12, -5e-12])
def test_pulse_shift_known_answer(error):
    period = 1 / 4.8e9
    edges = injected(period, 1e-9, 0.45, error)
    found_error, shift = measure.pulse_shift(edges, 1e-9, period)
    assert found_error == pytest.approx(error, abs=1e-16)
    assert shift == pytest.approx(0.45 * error, abs=1e-16)


def test_pulse_shift_needs_crossings_both_sides():
    period = 1 / 4.8e9
    edges = injected(period, 1e-9, 0.45, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.pulse_shift(edges[edges < 1e-9], 1e-9, period)


def test_injection_fit_line_known_answer():
    errors = [6e-12, -4e-12]
    shifts = [0.5 * (error + 4e-12) for error in errors]
    share, null = measure.injection_fit(errors, shifts)
    assert share == pytest.approx(0.5, rel=1e-6)
    assert null == pytest.approx(-4e-12, abs=1e-16)


def test_injection_fit_parabola_slope_at_root():
    # shift = 0.6 (e - e0) - 0.01 (e - e0)^2 in ps, zero at e0 = -4 ps
    errors = np.array([3e-12, -5e-12, -14e-12])
    ps = errors * 1e12 + 4
    shifts = (0.6 * ps - 0.01 * ps**2) * 1e-12
    for order in (slice(None), slice(None, None, -1)):
        share, null = measure.injection_fit(errors[order], shifts[order])
        assert share == pytest.approx(0.6, rel=1e-6)
        assert null == pytest.approx(-4e-12, abs=1e-16)


def test_injection_fit_sign_and_bracket():
    # a pulse that pushes the ring away has no positive share
    with pytest.raises(measure.MeasureError):
        measure.injection_fit([5e-12, -5e-12], [-2e-12, 2e-12])
    # shifts that never cross zero near the pulses
    with pytest.raises(measure.MeasureError):
        measure.injection_fit([5e-12, -5e-12], [9e-12, 8e-12])
    with pytest.raises(measure.MeasureError):
        measure.injection_fit([5e-12], [1e-12])
