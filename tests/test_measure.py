# ============================================================================
# test_measure.py  known-answer tests of the loop measurements
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

F0 = 4.8e9
FREF = 300e6


def sine(frequency, stop, step=1e-12, phase=None):
    time = np.arange(0.0, stop, step)
    angle = 2 * math.pi * frequency * time
    if phase is not None:
        angle = angle + phase(time)
    return time, np.sin(angle)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_rise_and_fall_are_not_swapped():
    time = np.arange(0.0, 3e-9, 1e-12)
    value = np.sin(2 * math.pi * 1e9 * (time - 0.2e-9))
    rise = measure.crossings(time, value, 0.0, "rise")
    fall = measure.crossings(time, value, 0.0, "fall")
    assert rise == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9], abs=1e-14)
    assert fall == pytest.approx([0.7e-9, 1.7e-9, 2.7e-9], abs=1e-14)
    assert len(measure.crossings(time, value, 0.0, "both")) == 6


def test_crossings_reject_unknown_direction():
    time, value = sine(1e9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.0, "up")


def test_grid_deviation_known_offset():
    period = 1 / F0
    edges = np.arange(20) * period
    edges[7] += 3e-12
    # mean offset is 3/20 ps, so the worst is 3 - 0.15 ps
    assert measure.grid_deviation(edges, period) == pytest.approx(2.85e-12, abs=1e-16)


def test_grid_deviation_catches_wrong_frequency():
    period = 1 / F0
    edges = np.arange(11) * period * 1.001
    # 0.1 % off over 10 periods ramps 2.08 ps, half of it either side of the mean
    assert measure.grid_deviation(edges, period) == pytest.approx(10 * period * 0.001 / 2, rel=1e-6)


def test_grid_deviation_fails_on_skipped_edge():
    period = 1 / F0
    edges = np.delete(np.arange(10) * period, 4)
    with pytest.raises(measure.MeasureError):
        measure.grid_deviation(edges, period)


def test_nearest_offsets_sign():
    centres = [100e-12, 400e-12]
    edges = [104e-12, 200e-12, 397e-12]
    offsets = measure.nearest_offsets(centres, edges)
    assert offsets == pytest.approx([4e-12, -3e-12], abs=1e-18)


def test_spur_of_known_phase_modulation():
    beta = 0.02
    time, value = sine(F0, 40e-9, phase=lambda t: beta * np.sin(2 * math.pi * FREF * t))
    # narrow-band PM puts beta/2 in each sideband: -40 dBc
    spur = measure.spur_dbc(time, value, F0, FREF, 5e-9, 8)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.2)


def test_spur_factor_of_two():
    time, small = sine(F0, 40e-9, phase=lambda t: 0.01 * np.sin(2 * math.pi * FREF * t))
    _, large = sine(F0, 40e-9, phase=lambda t: 0.02 * np.sin(2 * math.pi * FREF * t))
    difference = measure.spur_dbc(time, large, F0, FREF, 5e-9, 8) - \
        measure.spur_dbc(time, small, F0, FREF, 5e-9, 8)
    assert difference == pytest.approx(6.02, abs=0.2)


def test_spur_picks_larger_sideband_either_side():
    time = np.arange(0.0, 40e-9, 1e-12)
    carrier = np.sin(2 * math.pi * F0 * time)
    low = 0.01 * np.sin(2 * math.pi * (F0 - FREF) * time)
    high = 0.003 * np.sin(2 * math.pi * (F0 + FREF) * time)
    first = measure.spur_dbc(time, carrier + low + high, F0, FREF, 5e-9, 8)
    second = measure.spur_dbc(time, carrier + high * 0.01 / 0.003 + low * 0.003 / 0.01, F0, FREF, 5e-9, 8)
    assert first == pytest.approx(-40.0, abs=0.2)
    assert second == pytest.approx(-40.0, abs=0.2)


def test_spur_window_must_be_inside_run():
    time, value = sine(F0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, value, F0, FREF, 5e-9, 8)


def test_average_power_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    # 0.7 V at 1 mA then 3 mA for equal times: 1.4 mW
    assert measure.average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert measure.average_power(time, -current, 0.7, 0, 10e-9) == pytest.approx(-1.4e-3, rel=1e-3)


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def test_bisect_finds_nearest_code():
    def frequency(code):
        return 4.5e9 + 0.5e6 * code

    code, value, calls = measure.bisect_code(frequency, 4.8e9 + 0.2e6, 0, 1023)
    assert code == 600
    assert value == pytest.approx(4.8e9)
    assert calls <= 12


def test_bisect_rounds_up_when_nearer():
    code, _, _ = measure.bisect_code(lambda c: float(c), 10.7, 0, 1023)
    assert code == 11
    code, _, _ = measure.bisect_code(lambda c: float(c), 10.3, 0, 1023)
    assert code == 10


def test_bisect_clamps_at_range_ends():
    assert measure.bisect_code(lambda c: float(c), -5.0, 0, 1023)[0] == 0
    assert measure.bisect_code(lambda c: float(c), 5000.0, 0, 1023)[0] == 1023


def test_bisect_fails_without_measurement():
    with pytest.raises(measure.MeasureError):
        measure.bisect_code(lambda c: None, 1.0, 0, 1023)


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 0 2\n 1e-12 3 1e-12 4\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert list(waves["a"]) == [1, 3]
    assert list(waves["b"]) == [2, 4]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1 0 2\n 1e-12 nan? 1e-12 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text(" 0 1 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


# ----------------------------------------------------------------------------
# Step agreement
# ----------------------------------------------------------------------------

def decay(share, cycles=40, step=-30e-12, offset=0.0):
    return offset + step * (1 - share) ** np.arange(cycles)


def test_step_agreement_known_answer():
    # widest apart at the third cycle, -7.5 ps against -14.7 ps: 24 % of 30 ps
    fast, slow = decay(0.5), decay(0.3)
    figure, reference = measure.step_agreement(fast, slow, 30e-12)
    assert figure == pytest.approx(24.0, abs=0.01)
    assert reference == pytest.approx(slow[-4:].mean())


def test_step_agreement_same_in_both_orders_and_counts_an_offset():
    fast, slow = decay(0.5), decay(0.3, offset=7e-12)
    assert measure.step_agreement(fast, slow, 30e-12)[0] == pytest.approx(
        measure.step_agreement(slow, fast, 30e-12)[0])
    # a settled phase 6 ps apart is 20 % of the step
    figure, reference = measure.step_agreement(decay(0.5, offset=6e-12), decay(0.5), 30e-12)
    assert figure == pytest.approx(20.0, abs=1e-6)
    assert reference == pytest.approx(decay(0.5)[-4:].mean())


def test_same_branch_moves_by_whole_periods():
    period = 208.3e-12
    model = decay(0.5, offset=235.5e-12)
    transistors = decay(0.5, offset=27.5e-12)
    moved = measure.same_branch(model, transistors, period)
    assert moved[-1] == pytest.approx(model[-1] - period)
    # 235.5 - 208.3 = 27.2 ps against 27.5 ps: 1 % of the step
    assert measure.step_agreement(moved, transistors, 30e-12)[0] == pytest.approx(1.0, abs=1e-6)
    back = measure.same_branch(transistors, model, period)
    assert back[-1] == pytest.approx(transistors[-1] + period)


def test_same_branch_keeps_a_near_response():
    near = decay(0.5, offset=3e-12)
    assert np.allclose(measure.same_branch(near, decay(0.5), 208.3e-12), near)


def test_same_branch_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.same_branch(decay(0.5), decay(0.5), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.same_branch([1.0, 2.0], decay(0.5), 208.3e-12)


def test_step_agreement_sees_a_swapped_sign():
    assert measure.step_agreement(decay(0.5), -decay(0.5), 30e-12)[0] == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("first, second", [
    (decay(0.5), decay(0.5)[:-1]),
    (decay(0.5)[:3], decay(0.5)[:3]),
    (np.append(decay(0.5)[:-1], np.nan), decay(0.5)),
])
def test_step_agreement_fails_on_bad_input(first, second):
    with pytest.raises(measure.MeasureError):
        measure.step_agreement(first, second, 30e-12)


def test_unwrap_phase_removes_whole_period_slips_both_ways():
    period = 208e-12
    values = np.array([10e-12, -20e-12 + period, 1e-12 + period, 6e-12, 8e-12 - period])
    assert measure.unwrap_phase(values, period) == pytest.approx(
        [10e-12, -20e-12, 1e-12, 6e-12, 8e-12], abs=1e-18)


def test_unwrap_phase_keeps_a_half_period_move():
    period = 208e-12
    values = np.array([0.0, 90e-12, 180e-12])
    assert measure.unwrap_phase(values, period) == pytest.approx(values, abs=1e-18)


@pytest.mark.parametrize("values, period", [([], 208e-12), ([0.0, np.nan], 208e-12), ([0.0, 1e-12], 0.0)])
def test_unwrap_phase_fails_on_bad_input(values, period):
    with pytest.raises(measure.MeasureError):
        measure.unwrap_phase(values, period)


# ----------------------------------------------------------------------------
# Injection-off projection
# ----------------------------------------------------------------------------

def two_modes(settled, first, second, ratios, count):
    return [settled + first * ratios[0] ** k + second * ratios[1] ** k for k in range(count)]


def simulated_window(gain, filter_ratio, start, count):
    """Errors of the injection-off loop itself, stepped cycle by cycle."""
    error, filtered, errors = start, 0.0, []
    for _ in range(count):
        errors.append(error)
        error, filtered = error - gain * filtered, filter_ratio * filtered + (1 - filter_ratio) * error
    return errors


def test_loop_modes_known_answer():
    modes = measure.loop_modes(0.0345, 0.8)
    ratios = sorted(ratio for ratio, _ in modes)
    assert ratios == pytest.approx([0.8445, 0.9555], abs=2e-4)
    assert all(angle == 0.0 for _, angle in modes)


def test_loop_modes_underdamped_pair():
    (ratio, angle), = measure.loop_modes(0.2, 0.5)
    assert ratio == pytest.approx(math.sqrt(0.5 + 0.2 * 0.5))
    assert 0 < angle < math.pi / 2


def test_modal_projection_known_answer():
    ratios = [0.9555, 0.8445]
    errors = two_modes(3.0, -9.0, 4.0, ratios, 12)
    drift, projection = measure.modal_projection(errors, [(ratio, 0.0) for ratio in ratios])
    assert errors[-1] + projection == pytest.approx(3.0, abs=1e-6)
    assert drift == pytest.approx(errors[-1] - errors[-2], rel=1e-5)


def test_modal_projection_follows_the_simulated_loop():
    # the loop's own modes give back its settled value of zero from 12 cycles
    gain, filter_ratio = 0.0345, 0.8
    errors = [value + 2.0 for value in simulated_window(gain, filter_ratio, 10.0, 12)]
    drift, projection = measure.modal_projection(errors, measure.loop_modes(gain, filter_ratio))
    assert errors[-1] + projection == pytest.approx(2.0, abs=1e-6)
    assert drift < 0 and projection < 0


def test_modal_projection_sign_follows_the_approach():
    ratios = [0.95, 0.8]
    rising = two_modes(-2.0, 6.0, 1.0, ratios, 12)
    falling = two_modes(2.0, -6.0, -1.0, ratios, 12)
    modes = [(ratio, 0.0) for ratio in ratios]
    _, up = measure.modal_projection(rising, modes)
    _, down = measure.modal_projection(falling, modes)
    assert up < 0 < down
    assert up == pytest.approx(-down)


def test_modal_projection_slower_mode_projects_further():
    errors = two_modes(0.0, 10.0, 0.0, [0.95, 0.5], 12)
    _, right = measure.modal_projection(errors, [(0.95, 0.0)])
    _, wrong = measure.modal_projection(errors, [(0.9, 0.0)])
    assert abs(wrong) < 0.7 * abs(right)


def test_modal_projection_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.modal_projection([1.0, 2.0, 3.0, 4.0], [(0.9, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.modal_projection([1.0, float("nan")] + [2.0] * 8, [(0.9, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.modal_projection([1.0] * 10, [(1.2, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.modal_projection([1.0] * 10, [])
    with pytest.raises(measure.MeasureError):
        measure.loop_modes(0.0, 0.8)


# ----------------------------------------------------------------------------
# Ring frequency against a real-valued DAC code
# ----------------------------------------------------------------------------

def test_code_frequency_known_answer():
    dac_codes = list(range(0, 1024, 16)) + [1023]
    dac_levels = [0.55 - 0.4 * code / 1023 for code in dac_codes]
    codes = [0, 512, 768, 1023]
    # a ring that follows its level linearly: 5 GHz less 1 GHz a volt
    frequencies = [5e9 - 1e9 * (0.55 - 0.4 * code / 1023) for code in codes]
    value = measure.code_frequency(codes, frequencies, dac_codes, dac_levels, 700.5)
    assert value == pytest.approx(5e9 - 1e9 * (0.55 - 0.4 * 700.5 / 1023), rel=1e-9)
    slope = measure.code_slope(codes, frequencies, dac_codes, dac_levels, 700.5)
    assert slope == pytest.approx(1e9 * 0.4 / 1023, rel=1e-6)


def test_code_slope_follows_a_bent_curve():
    dac_codes = list(range(0, 1024, 16)) + [1023]
    dac_levels = [0.55 - 0.4 * code / 1023 for code in dac_codes]
    codes = [0, 256, 512, 640, 768, 896, 1023]
    frequencies = [4.6e9 + 400.0 * code ** 2 for code in codes]
    low = measure.code_slope(codes, frequencies, dac_codes, dac_levels, 300)
    high = measure.code_slope(codes, frequencies, dac_codes, dac_levels, 900)
    assert low == pytest.approx(800.0 * 300, rel=0.1)
    assert high == pytest.approx(800.0 * 900, rel=0.05)


def test_code_frequency_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_frequency([0, 512], [4e9], [0, 1023], [0.55, 0.15], 100)
    with pytest.raises(measure.MeasureError):
        measure.code_frequency([0, 512], [4e9, 4.1e9], [0, 1023], [0.55, 0.15], 2000)
