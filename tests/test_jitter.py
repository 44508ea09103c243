# ============================================================================
# test_jitter.py  known-answer tests of the jitter budget arithmetic
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import jitter  # noqa: E402

F0 = 4.8e9
FREF = 300e6


# ----------------------------------------------------------------------------
# Integrals of known spectra
# ----------------------------------------------------------------------------

def test_flat_phase_noise_integrates_to_known_jitter():
    frequency = jitter.offset_grid(1e4, 1e9)
    l_dbc = np.full(len(frequency), -120.0)
    # both sidebands: 2 L (f2 - f1) rad^2
    expected = math.sqrt(2 * 1e-12 * (125e6 - 100e3)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(frequency, l_dbc, F0) == pytest.approx(expected, rel=1e-4)


def test_one_over_f_squared_integrates_to_known_jitter():
    frequency = jitter.offset_grid(1e4, 1e9)
    level = 1e-8 * (1e6 / frequency) ** 2
    expected = math.sqrt(2 * 1e-8 * 1e12 * (1 / 100e3 - 1 / 125e6)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(frequency, 10 * np.log10(level), F0) == pytest.approx(expected, rel=1e-3)


def test_jitter_band_is_respected():
    frequency = jitter.offset_grid(1e4, 1e9)
    l_dbc = np.full(len(frequency), -120.0)
    narrow = jitter.rms_jitter(frequency, l_dbc, F0, 1e6, 2e6)
    assert narrow == pytest.approx(math.sqrt(2e-12 * 1e6) / (2 * math.pi * F0), rel=1e-4)


def test_white_frequency_noise_gives_l_of_f0_squared_c_over_f_squared():
    c = 1e-15
    frequency = np.array([1e5, 1e6, 1e7])
    timing = 2 * c / (2 * math.pi * frequency) ** 2
    expected = 10 * np.log10(F0 ** 2 * c / frequency ** 2)
    assert jitter.timing_to_dbc(timing, F0) == pytest.approx(expected, abs=1e-9)


def test_white_frequency_noise_accumulates_c_times_t():
    c = 2e-15
    frequency = jitter.offset_grid(1.0, 1e10, 2000)
    timing = 2 * c / (2 * math.pi * frequency) ** 2
    interval = 1 / FREF
    assert jitter.accumulated_variance(frequency, timing, interval, 1.0) == pytest.approx(c * interval, rel=0.01)
    longer = jitter.accumulated_variance(frequency, timing, 2 * interval, 1.0)
    assert longer == pytest.approx(2 * c * interval, rel=0.01)


def test_garbled_spectra_fail():
    frequency = jitter.offset_grid(1e4, 1e9, 50)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(frequency, np.full(49, -120.0), F0)
    bad = np.full(50, -120.0)
    bad[7] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(frequency, bad, F0)
    with pytest.raises(jitter.JitterError):
        jitter.integrate_log(frequency[::-1], np.ones(50), 1e5, 1e8)
    with pytest.raises(jitter.JitterError):
        jitter.integrate_log(frequency, -np.ones(50), 1e5, 1e8)
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(jitter.offset_grid(1e6, 1e9, 50), np.full(50, -120.0), F0)


# ----------------------------------------------------------------------------
# Injection transfer
# ----------------------------------------------------------------------------

def test_injection_transfer_known_values():
    share = 0.5
    ring, reference = jitter.injection_transfer(np.array([1.0, FREF / 2]), share, FREF)
    assert abs(ring[0]) < 1e-6 and abs(reference[0]) == pytest.approx(1.0, abs=1e-6)
    # at fref/2: hold 2/(j pi), correction beta/(2 - beta)
    assert reference[1] == pytest.approx(2 * share / (1j * math.pi * (2 - share)), rel=1e-9)
    assert ring[1] == pytest.approx(1 - 2 * share / (1j * math.pi * (2 - share)), rel=1e-9)


def test_injection_corner_is_the_half_power_point():
    for share in (0.1, 0.46):
        corner = jitter.injection_corner(share, FREF)
        delay = np.exp(-2j * math.pi * corner / FREF)
        high_pass = abs((1 - delay) / (1 - (1 - share) * delay)) ** 2
        assert high_pass == pytest.approx(0.5, rel=1e-9)
    # a small share gives the hand corner beta fref / 2 pi
    assert jitter.injection_corner(0.02, FREF) == pytest.approx(0.02 * FREF / (2 * math.pi), rel=0.02)
    assert jitter.injection_corner(0.46, FREF) > jitter.injection_corner(0.3, FREF)


def test_injection_high_passes_the_ring_and_low_passes_the_pulses():
    frequency = jitter.offset_grid(1e5, 1.25e8, 100)
    ring, reference = jitter.injection_transfer(frequency, 0.46, FREF)
    assert abs(ring[0]) ** 2 < 1e-4 and abs(ring[-1]) > 0.9
    assert abs(reference[0]) == pytest.approx(1.0, abs=1e-3) and abs(reference[-1]) < 0.5
    corner = jitter.injection_corner(0.46, FREF)
    assert 15e6 < corner < 25e6


def test_loop_ring_psd_follows_the_discrete_recursion():
    # white frequency noise of the ring: e_{k+1} = (1 - beta) e_k + d_k with
    # d_k of variance c T, whose stationary variance is c T / (1 - (1-beta)^2)
    share, c = 0.4, 1e-15
    period = 1 / FREF

    def free(f):
        return 2 * c / (2 * math.pi * np.maximum(f, 1.0)) ** 2

    frequency = np.linspace(1e3, FREF / 2, 200000)
    in_loop = jitter.loop_ring_psd(frequency, free, share, FREF, aliases=60)
    sampled = np.trapezoid(in_loop, frequency)
    # the held output between pulses adds the free growth within the period,
    # on average c T / 2, on top of the variance just after a pulse
    after_pulse = (1 - share) ** 2 * c * period / (1 - (1 - share) ** 2)
    assert sampled == pytest.approx(after_pulse + c * period / 2, rel=0.05)


def test_injection_rejects_a_bad_share():
    with pytest.raises(jitter.JitterError):
        jitter.injection_transfer(np.array([1e6]), 0.0, FREF)
    with pytest.raises(jitter.JitterError):
        jitter.injection_corner(1.2, FREF)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def synthetic_runs(steps, period=200e-12, settle=0.1):
    """Crossings of a free and a kicked run: each kick adds a step that
    settles with a decaying transient (20 % left a period later)."""
    count = len(steps) + 6
    free = {("p1", "rise"): np.arange(count) * period + 10e-12,
            ("p1", "fall"): np.arange(count) * period + 110e-12,
            ("p2", "rise"): np.arange(count) * period + 60e-12}
    kicks = np.array([(j + 2) * period + 30e-12 for j in range(len(steps))])
    kicked = {}
    for key, times in free.items():
        moved = times.copy()
        for when, step in zip(kicks, steps):
            after = times > when
            decay = np.exp(-(times[after] - when) / (period * settle))
            moved[after] += step * (1 - 0.5 * decay)
        kicked[key] = moved
    return free, kicked, kicks, period


def test_kick_shifts_recover_known_steps():
    steps = np.array([0.5e-12, -1.2e-12, 0.05e-12, 0.9e-12, -0.3e-12])
    free, kicked, kicks, period = synthetic_runs(steps)
    shifts, baseline = jitter.kick_shifts(free, kicked, kicks, period)
    assert baseline == 0.0
    # the windows open 0.7 periods after each kick, where 0.05 % of a step is left
    assert shifts == pytest.approx(steps, rel=1e-3, abs=2e-16)


def test_kick_shifts_fail_on_a_bad_run():
    steps = np.array([0.5e-12, -1.2e-12])
    free, kicked, kicks, period = synthetic_runs(steps)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(free, kicked, kicks[::-1], period)
    del kicked[("p2", "rise")]
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(free, kicked, kicks, period)
    free, kicked, kicks, period = synthetic_runs(np.array([80e-12]))
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(free, kicked, kicks, period)


def test_fit_recovers_a_known_sinusoidal_isf():
    rng = np.random.default_rng(3)
    phases = (np.arange(12) + 0.3) / 12 + rng.normal(0, 0.01, 12)
    true = lambda x: -1e4 + 3e4 * np.cos(2 * math.pi * x) - 1.5e4 * np.sin(4 * math.pi * x)  # noqa: E731
    coefficients = jitter.fit_periodic(phases, true(phases))
    dense = np.linspace(0, 1, 101)
    assert jitter.eval_periodic(coefficients, dense) == pytest.approx(true(dense), abs=1e-6)
    assert coefficients[0] == pytest.approx(-1e4)


def test_fit_fails_on_garbled_samples():
    with pytest.raises(jitter.JitterError):
        jitter.fit_periodic(np.linspace(0, 1, 8, endpoint=False), np.ones(8))
    values = np.ones(12)
    values[3] = np.inf
    with pytest.raises(jitter.JitterError):
        jitter.fit_periodic(np.linspace(0, 1, 12, endpoint=False), values)
    with pytest.raises(jitter.JitterError):
        jitter.fit_periodic(np.full(12, 0.25), np.ones(12))


def test_own_phase_counts_from_the_last_rise():
    rises = np.array([0.0, 200e-12, 400e-12])
    assert jitter.own_phase(rises, 200e-12, [50e-12, 390e-12]) == pytest.approx([0.25, 0.95])
    with pytest.raises(jitter.JitterError):
        jitter.own_phase(rises, 200e-12, [-1e-12])


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

def test_split_white_flicker_known_spectrum():
    frequency = np.logspace(3, 10, 8)
    psd = 2e-24 + 5e-23 * (1e6 / frequency) ** 1.1
    white, flicker, exponent = jitter.split_white_flicker(frequency, psd)
    assert white == pytest.approx(2e-24, rel=1e-3)
    assert flicker == pytest.approx(5e-23, rel=1e-3)
    assert exponent == pytest.approx(1.1, abs=1e-3)


def test_cyclostationary_rates_known_answer():
    delta_h = np.array([[2e4, 0.0], [-1e4, 3e4]])
    white = np.array([[1e-24, 4e-24], [2e-24, 1e-24]])
    flicker = np.array([[4e-24, 1e-24], [4e-24, 1e-24]])
    sign = np.array([[1.0, 1.0], [1.0, -1.0]])
    rate, amplitude = jitter.cyclostationary_rates(delta_h, white, flicker, sign)
    assert rate == pytest.approx(((4e8 * 1e-24) + (1e8 * 2e-24 + 9e8 * 1e-24)) / 2)
    # a source whose current reverses cancels its own flicker over the cycle
    assert amplitude == pytest.approx([(2e4 * 2e-12 - 1e4 * 2e-12) / 2, (0.0 - 3e4 * 1e-12) / 2])
    with pytest.raises(jitter.JitterError):
        jitter.cyclostationary_rates(delta_h, white[:1], flicker, sign)


def test_flicker_corner_of_a_known_rate():
    frequency = jitter.offset_grid(1e2, 1e9, 700)
    white = 1e-14
    rate = white * (1 + 3e4 / frequency)
    assert jitter.flicker_corner(frequency, rate, white) == pytest.approx(3e4, rel=0.01)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

FIT = {"fref": [250e6, 300e6],
       "ring": {"band_hz": [4e9] * 32, "inj_share": 0.45,
                "operating": [{"fref": 250e6, "band": 9, "code": [0, 512, 1023], "hz": [3.9e9, 4e9, 4.1e9],
                               "kvp": -1.8e8, "code_null": 517.3},
                              {"fref": 300e6, "band": 17, "code": [0, 512, 1023], "hz": [4.7e9, 4.8e9, 4.9e9],
                               "kvp": -1.9e8, "code_null": 511.6}]},
       "pulser": {"pw_code": 1}}


def test_fit_operating_picks_the_end():
    high = jitter.fit_operating(FIT, "high")
    low = jitter.fit_operating(FIT, "low")
    assert (high["fref"], high["band"], high["code"]) == (300e6, 17, 512)
    assert (low["fref"], low["band"], low["code"]) == (250e6, 9, 517)
    assert high["frequency"] == pytest.approx(4.8e9)


def test_fit_operating_fails_on_a_garbled_fit():
    broken = {"fref": FIT["fref"], "ring": {"inj_share": 0.45, "band_hz": [4e9] * 32}}
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(broken, "high")
    bad_share = {**FIT, "ring": {**FIT["ring"], "inj_share": 1.4}}
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(bad_share, "high")
    no_width = {key: value for key, value in FIT.items() if key != "pulser"}
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(no_width, "high")


def test_subcircuit_reads_ports_and_devices():
    text = """* cells
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt
+ l=20n nfin=3
Cw out vss {cwire}
.ends inv
"""
    ports, devices = jitter.subcircuit(text, "inv")
    assert ports == ["in", "out", "vdd", "vss"]
    assert [device.terminals for device in devices] == [["out", "in", "vss", "vss"], ["out", "in", "vdd", "vdd"]]
    assert devices[1].params == "l=20n nfin=3"
    with pytest.raises(jitter.JitterError):
        jitter.subcircuit(text, "nand")
    with pytest.raises(jitter.JitterError):
        jitter.subcircuit(text.replace("Nn out in vss vss nmos_lvt l=20n nfin=2", "Nn out in"), "inv")


def test_ascii_raw_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_ascii_complex(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_ascii_complex(garbled)


def test_slope_of_the_fitted_isf():
    phases = np.linspace(0, 1, 10, endpoint=False) + 0.02
    true = lambda x: 2e4 * np.sin(2 * math.pi * x) + 5e3 * np.cos(6 * math.pi * x)  # noqa: E731
    coefficients = jitter.fit_periodic(phases, true(phases))
    dense = np.linspace(0, 1, 50)
    slope = 2 * math.pi * 2e4 * np.cos(2 * math.pi * dense) - 6 * math.pi * 5e3 * np.sin(6 * math.pi * dense)
    assert jitter.slope_periodic(coefficients, dense) == pytest.approx(slope, abs=1e-6)


def chain_devices():
    device = jitter.Device
    return [device("n1", ["b", "a", "0", "0"], "nmos_lvt", ""), device("p1", ["b", "a", "vdd", "vdd"], "pmos_lvt", ""),
            device("n2", ["c", "b", "0", "0"], "nmos_lvt", ""), device("p2", ["c", "b", "vdd", "vdd"], "pmos_lvt", ""),
            device("na", ["d", "c", "s1", "0"], "nmos_lvt", ""), device("nb", ["s1", "x", "0", "0"], "nmos_lvt", ""),
            device("pa", ["d", "c", "vdd", "vdd"], "pmos_lvt", ""), device("pb", ["d", "x", "vdd", "vdd"], "pmos_lvt", "")]


def test_trace_path_follows_the_latest_input():
    events = {"a": [10.0], "b": [20.0], "c": [30.0], "x": [5.0], "d": [40.0]}
    path, members, clusters = jitter.trace_path(chain_devices(), events, ("d", 40.0), {"vdd", "0"})
    assert path == [("d", 40.0), ("c", 30.0), ("b", 20.0), ("a", 10.0)]
    # the stack's inner node belongs to the output's cluster
    assert clusters.find("s1") == clusters.find("d")
    assert {device.name for device in members[clusters.find("d")]} == {"na", "nb", "pa", "pb"}
    events["x"] = [35.0]
    path, _, _ = jitter.trace_path(chain_devices(), events, ("d", 40.0), {"vdd", "0"})
    assert path == [("d", 40.0), ("x", 35.0)]


def test_flicker_rate_sums_sources():
    frequency = np.array([1e5, 1e6])
    rate = jitter.flicker_rate(frequency, np.array([2e-8, 1e-8]), np.array([1.0, 2.0]))
    assert rate == pytest.approx([4e-16 * 10 + 1e-16 * 100, 4e-16 + 1e-16])


def test_lock_slope_takes_the_stable_zero():
    # D = 1 ps + 0.4 e near the lock point; the far point lies past the
    # unstable zero and must not enter
    errors = np.array([32e-12, 15e-12, -3e-12, -20e-12])
    steps = np.array([-0.5e-12, 1e-12 + 0.4 * 15e-12, 1e-12 + 0.4 * -3e-12, 1e-12 + 0.4 * -20e-12])
    share, static = jitter.lock_slope(errors, steps, 1e-12)
    assert share == pytest.approx(0.4) and static == pytest.approx(1e-12)
    # same points in another order
    share, _ = jitter.lock_slope(errors[::-1], steps[::-1], 1e-12)
    assert share == pytest.approx(0.4)


def test_lock_slope_fails_without_a_stable_point():
    with pytest.raises(jitter.JitterError):
        jitter.lock_slope([10e-12, -10e-12], [-1e-12, 1e-12], 1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.lock_slope([10e-12, -10e-12], [1e-12, np.nan], 1e-12)
