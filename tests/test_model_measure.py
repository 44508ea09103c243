# ============================================================================
# test_model_measure.py  known-answer tests of the model bench measurements
# ============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import measure  # noqa: E402

# loaded by path, because the model/ folder would shadow the name
SPEC = importlib.util.spec_from_file_location("model_bench", BENCH / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

FN = 2e6
FREF = 250e6


def second_order(frequency, natural, zeta):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    wn = 2 * math.pi * natural
    return wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def exact_bandwidth(natural, zeta):
    inner = 1 - 2 * zeta ** 2
    return natural * math.sqrt(inner + math.sqrt(inner ** 2 + 1))


# ----------------------------------------------------------------------------
# Tone by correlation
# ----------------------------------------------------------------------------

def test_tone_phasor_known_amplitude_and_phase():
    time = np.arange(2000) / FREF
    value = 3e-12 * np.cos(2 * math.pi * 1e6 * time + 0.7) + 5e-12 + 1e-3 * time
    phasor = measure.tone_phasor(time, value, 1e6)
    assert abs(phasor) == pytest.approx(3e-12, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-6)


def test_tone_phasor_sign_of_phase():
    time = np.arange(2000) / FREF
    early = measure.tone_phasor(time, np.sin(2 * math.pi * 1e6 * time), 1e6)
    late = measure.tone_phasor(time, -np.sin(2 * math.pi * 1e6 * time), 1e6)
    assert np.angle(early) == pytest.approx(-math.pi / 2, abs=1e-6)
    assert np.angle(late) == pytest.approx(math.pi / 2, abs=1e-6)


def test_tone_phasor_rejects_short_or_garbled_window():
    time = np.arange(100) / FREF
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, np.cos(2 * math.pi * 1e6 * time), 1e6)
    time = np.arange(2000) / FREF
    value = np.cos(2 * math.pi * 1e6 * time)
    value[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, value, 1e6)


def test_transfer_of_a_known_gain_and_delay():
    time = np.arange(3000) / FREF
    frequency = 2e6
    stimulus = 30e-12 * np.sin(2 * math.pi * frequency * time)
    response = 15e-12 * np.sin(2 * math.pi * frequency * (time - 25e-9)) + 100e-12
    ratio = measure.transfer(time, stimulus, response, frequency)
    assert abs(ratio) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(ratio) == pytest.approx(-2 * math.pi * frequency * 25e-9, abs=1e-6)
    swapped = measure.transfer(time, response, stimulus, frequency)
    assert abs(swapped) == pytest.approx(2.0, rel=1e-6)


def test_transfer_needs_a_stimulus():
    time = np.arange(3000) / FREF
    with pytest.raises(measure.MeasureError):
        measure.transfer(time, np.zeros(3000), np.sin(2 * math.pi * 2e6 * time), 2e6)


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def test_bandwidth_and_peaking_of_second_order():
    frequency = np.logspace(math.log10(0.2e6), math.log10(20e6), 400)
    gain = np.abs(second_order(frequency, FN, 0.5))
    # zeta 0.5: -3 dB at 1.272 fn, peak 1 / (2 zeta sqrt(1 - zeta^2)) = 1.249 dB
    assert measure.bandwidth_3db(frequency, gain) == pytest.approx(exact_bandwidth(FN, 0.5), rel=2e-3)
    assert exact_bandwidth(FN, 0.5) == pytest.approx(2.544e6, rel=1e-3)
    assert measure.peaking_db(gain) == pytest.approx(1.249, abs=0.01)


def test_bandwidth_on_a_coarse_sweep():
    frequency = np.logspace(math.log10(0.2e6), math.log10(20e6), 12)
    gain = np.abs(second_order(frequency, FN, 0.8))
    assert measure.bandwidth_3db(frequency, gain) == pytest.approx(exact_bandwidth(FN, 0.8), rel=0.05)
    assert measure.bandwidth_3db(frequency, np.abs(second_order(frequency, 2 * FN, 0.8))) == \
        pytest.approx(exact_bandwidth(2 * FN, 0.8), rel=0.05)


def test_bandwidth_passes_over_a_recovered_dip():
    frequency = [0.2e6, 0.4e6, 0.8e6, 1.6e6, 3.2e6]
    gain = 10 ** (np.array([0.0, -5.0, 1.0, -1.0, -7.0]) / 20)
    # -3 dB is 2/6 of the way from -1 dB to -7 dB in log frequency
    assert measure.bandwidth_3db(frequency, gain) == pytest.approx(1.6e6 * 2 ** (2 / 6), rel=1e-9)


def test_no_peaking_reads_zero():
    frequency = np.logspace(5, 8, 50)
    assert measure.peaking_db(np.abs(second_order(frequency, FN, 1.0))) == 0.0


def test_bandwidth_fails_outside_the_sweep():
    frequency = np.logspace(math.log10(0.2e6), math.log10(20e6), 12)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_3db(frequency, np.abs(second_order(frequency, 50e6, 0.7)))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_3db(frequency, np.abs(second_order(frequency, 0.05e6, 0.7)))


def test_bandwidth_below_the_sweep_is_a_bound():
    frequency = np.logspace(math.log10(0.2e6), math.log10(20e6), 12)
    assert measure.bandwidth_or_bound(frequency, np.abs(second_order(frequency, 0.05e6, 0.7))) == \
        (pytest.approx(0.2e6, rel=1e-12), True)
    value, bound = measure.bandwidth_or_bound(frequency, np.abs(second_order(frequency, FN, 0.8)))
    assert not bound and value == pytest.approx(exact_bandwidth(FN, 0.8), rel=0.05)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_or_bound(frequency, np.abs(second_order(frequency, 50e6, 0.7)))
    broken = np.abs(second_order(frequency, 0.05e6, 0.7))
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_or_bound(frequency, broken)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_or_bound(frequency[::-1], np.abs(second_order(frequency, 0.05e6, 0.7)))


def test_bandwidth_rejects_garbled_sweep():
    frequency = np.logspace(5, 8, 12)
    gain = np.abs(second_order(frequency, FN, 0.7))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_3db(frequency[::-1], gain)
    broken = gain.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_3db(frequency, broken)
    with pytest.raises(measure.MeasureError):
        measure.peaking_db(broken)


def test_pick_worst_both_orders():
    assert measure.pick_worst({"a": 1.5, "b": 3.2}, "least") == ("a", 1.5)
    assert measure.pick_worst({"b": 3.2, "a": 1.5}, "least") == ("a", 1.5)
    assert measure.pick_worst({"a": 1.5, "b": 3.2}, "greatest") == ("b", 3.2)
    assert measure.pick_worst({"b": 3.2, "a": 1.5}, "greatest") == ("b", 3.2)


def test_pick_worst_fails_on_missing_case():
    with pytest.raises(measure.MeasureError):
        measure.pick_worst({}, "least")
    with pytest.raises(measure.MeasureError):
        measure.pick_worst({"a": 1.0, "b": None}, "greatest")
    with pytest.raises(measure.MeasureError):
        measure.pick_worst({"a": 1.0}, "worst")


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_fold_to_nearest_copy():
    half = 104.17e-12
    folded = measure.fold([99.6e-12 + half + 0.3e-12, 99.6e-12 - 2 * half - 1e-12, 160e-12],
                          99.6e-12, half)
    assert folded == pytest.approx([99.9e-12, 98.6e-12, 160e-12 - half], abs=1e-18)
    with pytest.raises(measure.MeasureError):
        measure.fold([1.0], 0.0, 0.0)


def test_settle_time_of_exponential_decay():
    time = np.arange(1000) / FREF
    tau = 200e-9
    for start in (30e-12, -30e-12):
        value = 7e-12 + start * np.exp(-time / tau)
        expected = tau * math.log(30 / 5)
        assert measure.settle_time(time, value, 7e-12, 5e-12, 50) == pytest.approx(expected, abs=1 / FREF)


def test_settle_time_against_a_wrong_settled_value():
    time = np.arange(1000) / FREF
    value = 7e-12 + 30e-12 * np.exp(-time / 200e-9)
    # settled 3 ps above the end value puts the band's edge 8 ps above it
    assert measure.settle_time(time, value, 10e-12, 5e-12, 50) == pytest.approx(
        200e-9 * math.log(30 / 8), abs=1 / FREF)


def test_settle_time_counts_the_last_exit():
    time = np.arange(400) / FREF
    value = np.zeros(400)
    value[10] = 8e-12
    value[120] = -6e-12
    assert measure.settle_time(time, value, 0.0, 5e-12, 50) == pytest.approx(
        (120 + 1 / 6) / FREF, abs=1e-12)
    assert measure.settle_time(time[5:], value[5:], 0.0, 5e-12, 50) == pytest.approx(
        (115 + 1 / 6) / FREF, abs=1e-12)


def test_settle_time_fails_when_not_settled():
    time = np.arange(400) / FREF
    value = 10e-12 * np.sin(2 * math.pi * 3e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 5e-12, 50)
    value = np.zeros(400)
    value[-10] = 6e-12
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 5e-12, 50)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time[:20], value[:20], 0.0, 5e-12, 50)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full(400, np.nan), 0.0, 5e-12, 50)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_read_table_round_trip(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time phase\n# comment\n0 1.5e-12\n4e-9 -2e-12\n")
    table = measure.read_table(path, ["time", "phase"])
    assert list(table["phase"]) == [1.5e-12, -2e-12]


def test_read_table_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["time", "phase"])
    path = tmp_path / "trace.txt"
    path.write_text("time ring\n0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "phase"])
    path.write_text("time phase\n0 1\n4e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "phase"])
    path.write_text("time phase\n0 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "phase"])
    path.write_text("time phase\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "phase"])


# ----------------------------------------------------------------------------
# Model bench tables
# ----------------------------------------------------------------------------

def relock_table(cases):
    columns = {"case": [], "restart": [], "error": [], "time": [], "phase": [], "inverted": []}
    for index, (restart, error, phases, flag) in enumerate(cases):
        for count, value in enumerate(phases):
            columns["case"].append(index)
            columns["restart"].append(restart)
            columns["error"].append(error)
            columns["time"].append((count + 1) / FREF)
            columns["phase"].append(value)
            columns["inverted"].append(flag)
    return {key: np.array(values, dtype=float) for key, values in columns.items()}


SETTLED = 100e-12
HALF = 0.5 / (16 * FREF)


def decay(start, cycles=200, constant=20.0):
    return start * np.exp(-np.arange(cycles) / constant)


def test_relock_times_tell_the_crossings_apart():
    table = relock_table([(0, 3e-3, SETTLED + decay(40e-12), 0),
                          (1, -3e-3, SETTLED + HALF - decay(40e-12), 1),
                          (2, 3e-3, SETTLED - HALF + decay(20e-12), 1)])
    found = model.relock_times(table, SETTLED, FREF, 16)
    # 40 ps down to 5 ps takes ln(8) time constants of 20 cycles after the first sample
    expected = (1 + 20 * math.log(8)) / FREF
    assert found[(0, 3e-3)]["time"] == pytest.approx(expected, abs=0.05 / FREF)
    assert found[(1, -3e-3)]["time"] == pytest.approx(expected, abs=0.05 / FREF)
    assert found[(2, 3e-3)]["time"] == pytest.approx((1 + 20 * math.log(4)) / FREF, abs=0.05 / FREF)
    assert [found[key]["inverted"] for key in ((0, 3e-3), (1, -3e-3), (2, 3e-3))] == [False, True, True]
    assert all(wake["settled"] for wake in found.values())


def test_relock_times_flag_an_unsettled_wake():
    table = relock_table([(0, -1e-3, SETTLED + np.full(100, 8e-12), 0)])
    wake = model.relock_times(table, SETTLED, FREF, 16)[(0, -1e-3)]
    assert not wake["settled"] and wake["inverted"] is None
    assert wake["time"] == pytest.approx(100 / FREF)


def wake(time, inverted, flag, settled=True):
    return {"time": time, "settled": settled, "inverted": inverted, "flag": flag}


@pytest.mark.parametrize("order", [1, -1])
def test_relock_summary_worst_on_the_calibrated_crossing_in_both_orders(order):
    wakes = dict(list({(0, 1e-3): wake(300e-9, False, False), (1, 1e-3): wake(500e-9, False, False),
                       (2, -1e-3): wake(900e-9, True, True)}.items())[::order])
    summary = model.relock_summary(wakes)
    assert summary["worst"] == pytest.approx(500e-9)
    assert summary["worst_key"] == (1, 1e-3)
    assert summary["inverted"] == 1 and summary["disagree"] == 0 and summary["unsettled"] == 0


def test_relock_summary_counts_flag_disagreements_and_unsettled_wakes():
    wakes = {(0, 1e-3): wake(300e-9, False, True), (1, 1e-3): wake(200e-9, True, False),
             (2, 1e-3): wake(2e-6, None, False, settled=False)}
    summary = model.relock_summary(wakes)
    assert summary["disagree"] == 2 and summary["unsettled"] == 1
    assert summary["worst"] == pytest.approx(2e-6)


def test_relock_summary_fails_without_a_calibrated_wake():
    with pytest.raises(model.ModelBenchError):
        model.relock_summary({(0, 1e-3): wake(300e-9, True, True)})
    with pytest.raises(model.ModelBenchError):
        model.relock_summary({})


# ----------------------------------------------------------------------------
# Wake error from the ring runs
# ----------------------------------------------------------------------------

def test_wake_error_adds_the_sizes_of_both_changes():
    # -0.1 % for the temperature limit and +0.25 % for the supply limit
    found = model.wake_error({"corner": 4.8e9, "temperature": 4.7952e9, "supply": 4.812e9})
    assert found == pytest.approx(0.0035, rel=1e-9)
    swapped = model.wake_error({"corner": 4.8e9, "temperature": 4.812e9, "supply": 4.7952e9})
    assert swapped == pytest.approx(found, rel=1e-9)


@pytest.mark.parametrize("frequencies", [
    {"corner": 4.8e9, "temperature": 4.79e9},
    {"corner": 0.0, "temperature": 4.79e9, "supply": 4.81e9},
    {"corner": 4.8e9, "temperature": float("nan"), "supply": 4.81e9},
    {"corner": "4.8e9", "temperature": 4.79e9, "supply": 4.81e9},
])
def test_wake_error_fails_on_a_missing_or_garbled_frequency(frequencies):
    with pytest.raises(model.ModelBenchError):
        model.wake_error(frequencies)


def test_crossing_frequency_reads_the_run():
    text = "some line\ncrossings = 5\nf_ring = 4.80089E+09\n"
    assert model.crossing_frequency(text, "run") == pytest.approx(4.80089e9)


@pytest.mark.parametrize("text", ["f_ring = 4.8e9\n", "crossings = 2\nf_ring = 4.8e9\n",
                                  "crossings = 5\nf_ring = 0\n", "crossings = 5\nf_ring = nan\n"])
def test_crossing_frequency_fails_on_a_short_or_garbled_run(text):
    with pytest.raises(model.ModelBenchError):
        model.crossing_frequency(text, "run")


# ----------------------------------------------------------------------------
# Sweep plan and jitter figures
# ----------------------------------------------------------------------------

def test_sweep_plan_rows_and_held_cases_last(monkeypatch):
    monkeypatch.setattr(model, "SWEEP_POINTS", 2)
    rows = model.sweep_plan(300e6, [("a", 3e-12, 1.0, 0, 1e-6), ("b", -1.0, 1.0, 0, 2e-6),
                                    ("c", 3e-12, 0.0, 1, 1e-6)])
    assert len(rows) == 6
    # walk cases frequency by frequency, the first after a reference segment
    assert [row[:5] for row in rows[:2]] == [(0, 3e-12, 1.0, 0, 1), (1, -1.0, 1.0, 0, 0)]
    assert rows[0][5] == rows[1][5] == model.SWEEP_LOW_HZ and rows[2][5] == model.SWEEP_HIGH_HZ
    assert rows[-1][:5] == (2, 3e-12, 0.0, 1, 0)
    # a shared 2 us window at 300 MHz, and one period at the lowest frequency where that is longer
    assert rows[2][7] == rows[3][7] == 601 and 1001 <= rows[0][7] == rows[1][7] <= 1002
    assert rows[-1][7] == 301 and rows[-1][6] == math.ceil(model.SETTLE_S * 300e6)
    with pytest.raises(model.ModelBenchError):
        model.sweep_plan(300e6, [("c", 3e-12, 0.0, 1, 1e-6), ("a", 3e-12, 1.0, 0, 4e-6)])


def jitter(**extra):
    return dict({"rj_ps": 1.25, "estimate": True, "share_ps": {"ring": 1.1}}, **extra)


def test_jitter_figures_print_each_end():
    found = model.jitter_figures(jitter(ends=[{"fref": 250e6, "rj_ps": 1.4}, {"fref": 300e6, "rj_ps": 1.2}]))
    assert found["rj_ps_250"] == pytest.approx(1.4) and found["rj_ps_300"] == pytest.approx(1.2)
    assert "rj_ps_250" not in model.jitter_figures(jitter())


@pytest.mark.parametrize("ends", [[{"fref": 250e6}], [{"fref": 250e6, "rj_ps": "1.4"}],
                                  [{"rj_ps": 1.4}], "both", []])
def test_jitter_figures_fail_on_garbled_ends(ends):
    with pytest.raises(model.ModelBenchError):
        model.jitter_figures(jitter(ends=ends))


def sweep_table(frequencies, gain, fref):
    columns = {"stimulus": [], "frequency": [], "cycle": [], "edge": [], "input": [], "phase": []}
    cycle = 1000
    for frequency in frequencies:
        count = np.arange(int(2e-6 * fref) + 1)
        time = (cycle + count + 1) / fref
        stimulus = 3e-12 * np.sin(2 * math.pi * frequency * time)
        ring = gain(frequency) * stimulus
        columns["stimulus"] += [0] * len(count)
        columns["frequency"] += [frequency] * len(count)
        columns["cycle"] += list(cycle + count)
        columns["edge"] += list(time + stimulus)
        columns["input"] += list(stimulus)
        columns["phase"] += list(ring - stimulus)
        cycle += len(count) + 100
    return {key: np.array(values, dtype=float) for key, values in columns.items()}


def test_transfers_read_a_known_gain(monkeypatch):
    monkeypatch.setattr(model, "SWEEP_POINTS", 3)
    frequencies = [0.5e6, 2e6, 8e6]
    table = sweep_table(frequencies, lambda f: 1.0 / (1.0 + f / 2e6), FREF)
    found = model.transfers(table, FREF, 1 / (16 * FREF), [("3ps", 3e-12, 0.0, 0, 2e-6)])
    assert found["3ps"][1] == pytest.approx([0.8, 0.5, 0.2], rel=1e-6)


def test_transfers_reject_edges_that_miss_the_stimulus(monkeypatch):
    monkeypatch.setattr(model, "SWEEP_POINTS", 3)
    table = sweep_table([0.5e6, 2e6, 8e6], lambda f: 1.0, FREF)
    table["edge"][50] += 1e-12
    with pytest.raises(model.ModelBenchError):
        model.transfers(table, FREF, 1 / (16 * FREF), [("3ps", 3e-12, 0.0, 0, 2e-6)])


def test_lsb_of_the_segment_holding_the_null():
    point = {"code": [0, 256, 512, 768, 1023], "hz": [3.95e9, 3.96e9, 4.0e9, 4.1e9, 4.35e9]}
    for null, step in ((600.0, 0.1e9 / 256), (300.0, 0.04e9 / 256), (1000.0, 0.25e9 / 255)):
        assert model.lsb_hz(dict(point, code_null=null)) == pytest.approx(step, rel=1e-12)


def test_lsb_through_the_dac_table_and_the_vi_curve():
    dac = {"code": [0, 512, 1023], "vi": [0.55, 0.35, 0.15]}
    # a ring that is a line in vi at -1 GHz/V, so one code below 512 is 0.2/512 V
    point = {"code": [0, 512, 1023], "vi": [0.55, 0.35, 0.15], "hz": [4.0e9, 4.2e9, 4.4e9],
             "code_null": 300.4}
    assert model.lsb_hz(point, dac) == pytest.approx(1e9 * 0.2 / 512, rel=1e-9)
    # without its own vi list the point takes the DAC's
    del point["vi"]
    assert model.lsb_hz(dict(point, code_null=800.0), dac) == pytest.approx(1e9 * 0.2 / 511, rel=1e-9)
