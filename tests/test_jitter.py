# ============================================================================
# test_jitter.py  known-answer tests of the jitter budget arithmetic
# ============================================================================

import importlib.util
import json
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

def synthetic_runs(steps, period=200e-12, settle=0.08, spacing=0.95):
    """Crossings of a free and a kicked run: each kick adds a step that
    settles with a decaying transient (time constant `settle` periods)."""
    count = int(len(steps) * spacing) + 6
    # eight crossings a period, as the four ring nodes give
    free = {(node, direction): np.arange(count) * period + (10e-12 + offset * period)
            for node, lag in (("p1", 0.0), ("n1", 0.5), ("p2", 0.75), ("n2", 0.25))
            for direction, offset in (("rise", lag), ("fall", (lag + 0.5) % 1.0))}
    kicks = np.array([(2 + spacing * j) * period + 35e-12 for j in range(len(steps))])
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
    # the windows open 0.7 periods after each kick, where 0.01 % of a step is left
    assert shifts == pytest.approx(steps, rel=1e-3, abs=2e-16)
    # a transient that has not settled by the window is not hidden
    free, kicked, kicks, period = synthetic_runs(steps, settle=0.5)
    shifts, _ = jitter.kick_shifts(free, kicked, kicks, period)
    assert np.max(np.abs(shifts - steps) / np.abs(steps)) > 0.01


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
                "inj_curve_error": [-20e-12, -7e-12, 8e-12], "inj_curve_shift": [-8e-12, -2e-12, 5e-12],
                "operating": [{"fref": 250e6, "band": 9, "code": [0, 512, 1023], "hz": [3.9e9, 4e9, 4.1e9],
                               "kvp": -1.8e8, "code_null": 517.3},
                              {"fref": 300e6, "band": 17, "code": [0, 512, 1023], "hz": [4.7e9, 4.8e9, 4.9e9],
                               "kvp": -1.9e8, "code_null": 511.6}]},
       "pulser": {"pw_code": 1, "width": [40e-12, 50e-12, 60e-12, 71e-12]}}

PER_END = [{"fref": 300e6, "inj_share": 0.41, "inj_curve_error": [-1e-11, 1e-11], "inj_curve_shift": [-4e-12, 4e-12],
            "pw_code": 1, "width": 50e-12},
           {"fref": 250e6, "inj_share": 0.55, "inj_curve_error": [-1e-11, 1e-11], "inj_curve_shift": [-5e-12, 5e-12],
            "pw_code": 2, "width": 60e-12}]


def with_injection(entries):
    return {**FIT, "ring": {**FIT["ring"], "injection": entries}}


def test_fit_operating_gives_both_ends():
    low, high = jitter.fit_operating(FIT)
    assert (high["fref"], high["band"], high["code"]) == (300e6, 17, 512)
    assert (low["fref"], low["band"], low["code"]) == (250e6, 9, 517)
    assert high["frequency"] == pytest.approx(4.8e9)
    assert low["frequency"] == pytest.approx(4e9 + 5 / 511 * 0.1e9)
    # one share and one pulse width serve both ends, and the ends say so
    for end in (low, high):
        assert (end["share"], end["pw_code"], end["width"]) == (0.45, 1, 50e-12)
        assert "one share for both ends" in end["inj_share_from"]


def test_fit_operating_takes_each_ends_own_injection():
    low, high = jitter.fit_operating(with_injection(PER_END))
    assert (low["share"], low["pw_code"], low["width"]) == (0.55, 2, 60e-12)
    assert (high["share"], high["pw_code"], high["width"]) == (0.41, 1, 50e-12)
    assert low["curve_shift"] == [-5e-12, 5e-12] and low["inj_share_from"] == "fit, this end"


def test_fit_operating_fails_on_a_garbled_fit():
    broken = {"fref": FIT["fref"], "ring": {"inj_share": 0.45, "band_hz": [4e9] * 32}}
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(broken)
    bad_share = {**FIT, "ring": {**FIT["ring"], "inj_share": 1.4}}
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(bad_share)
    no_width = {key: value for key, value in FIT.items() if key != "pulser"}
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(no_width)
    no_curve = {**FIT, "ring": {key: value for key, value in FIT["ring"].items() if key != "inj_curve_shift"}}
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(no_curve)


@pytest.mark.parametrize("change", [
    lambda entries: entries[:1],                                   # an end missing
    lambda entries: entries + [dict(entries[0])],                  # an end twice
    lambda entries: [{**entries[0], "inj_share": float("nan")}, entries[1]],
    lambda entries: [{**entries[0], "inj_share": 0.0}, entries[1]],
    lambda entries: [{**entries[0], "pw_code": 4}, entries[1]],
    lambda entries: [{**entries[0], "pw_code": 1.5}, entries[1]],
    lambda entries: [{**entries[0], "width": 4e-9}, entries[1]],
    lambda entries: [{**entries[0], "inj_curve_error": [1e-11]}, entries[1]],
    lambda entries: [{key: value for key, value in entries[0].items() if key != "width"}, entries[1]],
    lambda entries: {"fref": 300e6},                               # not a list
])
def test_per_end_injection_fails_when_garbled(change):
    with pytest.raises(jitter.JitterError):
        jitter.fit_operating(with_injection(change([dict(entry) for entry in PER_END])))


# ----------------------------------------------------------------------------
# Kick plan
# ----------------------------------------------------------------------------

def quadrature_rises(period, count=30, lag=0.75):
    first = 10e-12 + np.arange(count) * period
    return {"p1": first, "n1": first + period / 2, "p2": first + lag * period, "n2": first + ((lag + 0.5) % 1) * period}


@pytest.mark.parametrize("lag", [0.75, 0.25])
def test_kick_plan_spreads_the_isf_and_spaces_the_kicks(lag):
    period = 200e-12
    rises = quadrature_rises(period, lag=lag)
    offsets = jitter.node_offsets(rises, period, 0.0)
    assert offsets["n1"] == pytest.approx(0.5) and offsets["p2"] == pytest.approx(lag)
    plan = jitter.kick_plan(offsets)
    assert len(plan) == jitter.ISF_POINTS + jitter.CHECK_KICKS
    assert jitter.kick_plan(offsets, checks=False) == [kick for kick in plan if kick[3] == "isf"]
    isf = sorted(phase for _, phase, _, role in plan if role == "isf")
    tenths = np.arange(jitter.ISF_POINTS) / jitter.ISF_POINTS + jitter.KICK_PHASE
    assert isf == pytest.approx(tenths, abs=1e-9)
    assert {node for node, _, _, role in plan if role == "isf"} == set(jitter.RING_NODES)
    # the linearity kick doubles the charge of an ISF kick near the peak, and
    # the last kick puts p1 at the phase of a kick on the other stage
    twin = plan[jitter.LINEARITY_TWIN]
    assert plan[jitter.LINEARITY_TWIN + 1] == (twin[0], twin[1], 2.0, "linearity")
    assert twin[0] in ("p2", "n2") and twin[1] == pytest.approx(0.925)
    twin = next(kick for kick in plan if kick[3] == "isf" and kick[1] == pytest.approx(plan[-1][1]))
    assert plan[-1][0] == "p1" and plan[-1][3] == "symmetry" and twin[0] in ("p2", "n2")
    times = jitter.schedule(plan, rises, period, 0.0)
    gaps = np.diff(times) / period
    expected = np.full(len(plan) - 1, jitter.KICK_SPACING)
    expected[jitter.LINEARITY_TWIN] = 1.0
    assert gaps == pytest.approx(expected, abs=1e-9)
    for (node, phase, _, _), when in zip(plan, times):
        assert jitter.own_phase(rises[node], period, [when])[0] == pytest.approx(phase % 1.0, abs=1e-9)


@pytest.mark.parametrize("checks", [False, True])
def test_free_run_holds_the_latest_pulse_plan_of_a_slower_ring(checks):
    # first kick a period after the settling, the pulses from 2.5 periods after the last kick
    count = jitter.ISF_POINTS + (jitter.CHECK_KICKS if checks else 0)
    latest = (1 + (count - 1) * jitter.KICK_SPACING + 2.5 + 2 * jitter.PULSE_SPACING
              + jitter.PULSE_ERRORS[-1] + jitter.PULSE_SETTLE + 1.0)
    held = count * jitter.KICK_SPACING + 1.5 + jitter.PULSE_TAIL
    assert held >= 1.03 * latest


def test_schedule_fails_on_a_short_run():
    period = 200e-12
    rises = quadrature_rises(period, count=8)
    plan = jitter.kick_plan(jitter.node_offsets(rises, period, 0.0))
    with pytest.raises(jitter.JitterError):
        jitter.schedule(plan, rises, period, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.kick_plan({"p1": 0.0, "n1": 0.5})


# ----------------------------------------------------------------------------
# Both ends
# ----------------------------------------------------------------------------

def end_report(fref, total, sigma=1e-12, ring=1.0):
    return {"fref": fref, "rj_ps": total, "crossing_sigma": sigma,
            "share_ps": {"ring": ring, "reference_path": 0.3}}


@pytest.mark.parametrize("low_total, high_total", [(1.5, 1.2), (1.2, 1.5)])
def test_combine_takes_the_worse_end_in_either_order(low_total, high_total):
    low = end_report(250e6, low_total, sigma=1.4e-12, ring=0.9)
    high = end_report(300e6, high_total, sigma=1.1e-12, ring=1.1)
    worse = low if low_total > high_total else high
    for ends in ([low, high], [high, low]):
        report = jitter.combine(ends)
        assert report["rj_ps"] == max(low_total, high_total)
        assert report["share_ps"] == worse["share_ps"] and report["worse_fref"] == worse["fref"]
        assert (report["rj_ps_250"], report["rj_ps_300"]) == (low_total, high_total)
        assert report["crossing_sigma"] == 1.4e-12 and report["estimate"] is True
        assert [end["fref"] for end in report["ends"]] == [250e6, 300e6]


@pytest.mark.parametrize("ends", [
    [],
    [end_report(250e6, 1.2), end_report(250e6, 1.5)],
    [end_report(250e6, float("nan")), end_report(300e6, 1.5)],
    [end_report(250e6, -1.0), end_report(300e6, 1.5)],
    [{key: value for key, value in end_report(250e6, 1.2).items() if key != "rj_ps"}, end_report(300e6, 1.5)],
    [{**end_report(250e6, 1.2), "share_ps": {"ring": None}}, end_report(300e6, 1.5)],
    [{**end_report(250e6, 1.2), "crossing_sigma": "1e-12"}, end_report(300e6, 1.5)],
])
def test_combine_fails_on_missing_or_garbled_ends(ends):
    with pytest.raises(jitter.JitterError):
        jitter.combine(ends)


def test_reference_source_follows_each_ends_own_fref():
    # the same dBc floor is a larger timing noise at the lower reference
    def source_share(fref):
        frequency = jitter.offset_grid(1e3, jitter.F_HIGH)
        _, reference = jitter.injection_transfer(frequency, 0.45, fref)
        psd = np.abs(reference) ** 2 * 2 * 10 ** (jitter.SOURCE_FLOOR_DBC / 10) / (2 * math.pi * fref) ** 2
        return jitter.rms_jitter(frequency, jitter.timing_to_dbc(psd, 16 * fref), 16 * fref)
    # white floor through a unit low-pass: sqrt(2 L fref / 2) / (2 pi fref), about 0.15 ps at 300 MHz
    assert source_share(300e6) == pytest.approx(math.sqrt(1e-15 * 300e6) / (2 * math.pi * 300e6), rel=0.1)
    assert source_share(250e6) > source_share(300e6)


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


def write_ascii_sweep(path, points):
    lines = ["Title: test", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
             f"No. Points: {len(points)}", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(vi)\tvoltage",
             "Values:"]
    for index, (frequency, value) in enumerate(points):
        lines += [f" {index}\t{frequency:.6e},0.000000e+00", f"\t{value.real:.6e},{value.imag:.6e}", ""]
    path.write_text("\n".join(lines) + "\n")


def test_ascii_sweep_reads_every_point(tmp_path):
    path = tmp_path / "sweep.raw"
    write_ascii_sweep(path, [(1e3, 68e3 - 38j), (1e9, 0.28 - 121.8j)])
    found = jitter.read_ascii_sweep(path)
    assert found["frequency"].real.tolist() == [1e3, 1e9]
    assert found["v(vi)"][1] == pytest.approx(0.28 - 121.8j)
    assert jitter.read_ascii_complex(path)["v(vi)"] == pytest.approx(68e3 - 38j)


def test_ascii_sweep_fails_on_a_short_or_garbled_file(tmp_path):
    path = tmp_path / "sweep.raw"
    write_ascii_sweep(path, [(1e3, 68e3 - 38j), (1e9, 0.28 - 121.8j)])
    text = path.read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\n", 4)[0] + "\n")
    (tmp_path / "garbled.raw").write_text(text.replace("-1.218000e+02", "nonsense"))
    (tmp_path / "empty.raw").write_text(text.replace("No. Points: 2", "No. Points: 0"))
    for name in ("short.raw", "garbled.raw", "empty.raw", "none.raw"):
        with pytest.raises(jitter.JitterError):
            jitter.read_ascii_sweep(tmp_path / name)


def parallel_rc(frequency, resistance, capacitance):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


def test_rc_equivalent_recovers_known_r_and_c():
    frequency = np.logspace(3, 11, 17)
    resistance, capacitance, error = jitter.rc_equivalent(frequency, parallel_rc(frequency, 68.2e3, 1.3e-12))
    assert resistance == pytest.approx(68.2e3, rel=1e-9)
    assert capacitance == pytest.approx(1.3e-12, rel=1e-9)
    assert error < 1e-9


@pytest.mark.parametrize("where", [0, -1])
def test_rc_equivalent_reports_the_worst_point_at_either_end(where):
    frequency = np.logspace(3, 11, 17)
    impedance = parallel_rc(frequency, 3e3, 2e-12)
    # 10 % off at the second or the second-last point, 1 % at the other
    worse, milder = (1, -2) if where == 0 else (-2, 1)
    impedance[worse] *= 1.10
    impedance[milder] *= 1.01
    _, _, error = jitter.rc_equivalent(frequency, impedance)
    assert error == pytest.approx(0.10 / 1.10, rel=1e-6)


def test_rc_equivalent_fails_on_garbled_sweeps():
    frequency = np.logspace(3, 11, 17)
    impedance = parallel_rc(frequency, 68.2e3, 1.3e-12)
    bad = impedance.copy()
    bad[4] = np.nan
    cases = [(frequency[:-1], impedance), (frequency[::-1], impedance), (frequency, bad),
             (frequency, -impedance), (frequency, np.conj(impedance)), (frequency[:1], impedance[:1])]
    for sweep, values in cases:
        with pytest.raises(jitter.JitterError):
            jitter.rc_equivalent(sweep, values)


def test_source_lines_place_each_level_behind_its_r_and_c():
    sources = {"vi": {"volts": 0.336, "ohms": 68.2e3, "farads": 1.3e-12},
               "vmid": {"volts": 0.35, "ohms": 3e3, "farads": 2e-12}}
    lines = jitter.source_lines(sources)
    assert "Vsource_vi source_vi 0 0.336000" in lines
    assert "Rsource_vi source_vi vi 6.820000e+04" in lines
    assert "Csource_vmid vmid 0 2.000000e-12" in lines
    with pytest.raises(jitter.JitterError):
        jitter.source_lines({"vi": sources["vi"]})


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


# ----------------------------------------------------------------------------
# Generated table and plot
# ----------------------------------------------------------------------------

def script(name):
    path = Path(__file__).resolve().parent.parent / "scripts" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def full_end(fref, total, ring_bias):
    shares = {"ring": 1.0, "ring_devices": 0.8, "ring_bias": ring_bias, "dac_vi": 0.4, "pump_vp": 0.02,
              "reference_path": 0.33, "reference_source": 0.15}
    return {"fref": fref, "rj_ps": total, "share_ps": shares, "band": 11, "dac_code": 746, "ring_hz": 16 * fref,
            "inj_share": 0.47, "injection_corner_hz": 19.5e6, "pw_code": 1, "ring_power_w": 457e-6,
            "ring_white_c": 4.2e-16, "ring_flicker_corner_hz": 2.8e6, "crossing_sigma": 1.25e-12,
            "reference_path_white_s": 626e-15, "kvp_isf_hz_per_v": -174.6e6, "cpu_s": 49.0,
            "inj_share_from": "fit, this end",
            "isf": {"fit_residual": 0.0156, "linearity": -0.0123, "symmetry": 0.004},
            "carrier_hz": 16 * fref,
            "spectrum": {"frequency": [1e3, 1e6, 1e8], "l_dbc": {name: [-90.0, -110.0, -140.0] for name in shares
                                                                 if name != "ring"},
                         "total_l_dbc": [-85.0, -105.0, -135.0], "free_ring_l_dbc": [-40.0, -100.0, -140.0]}}


def write_run(folder, ends):
    folder.mkdir(parents=True, exist_ok=True)
    report = {"rj_ps": 1.5, "worse_fref": 250e6, "estimate": True, "corner": "tt", "cpu_s": 101.0, "ends": ends}
    (folder / "jitter.json").write_text(json.dumps(report))
    return folder


def test_jitter_table_known_answer(tmp_path):
    table = script("jitter_table")
    high = full_end(300e6, 1.2, 0.7)
    high["isf"].update({"linearity": None, "symmetry": None})
    run = write_run(tmp_path / "jitter-tt", [high, full_end(250e6, 1.5, 0.5)])
    lines = table.table_lines(table.load(run), "run/jitter-tt")
    text = "\n".join(lines)
    assert "generated by scripts/jitter_table.py" in text and "run/jitter-tt" in text
    header = next(line for line in lines if line.startswith("Figure"))
    assert header.split()[1:] == ["250", "MHz", "300", "MHz"]
    total = next(line for line in lines if line.startswith("total, rj_ps"))
    bias = next(line for line in lines if line.startswith("ring band bias"))
    linearity = next(line for line in lines if line.startswith("twice the charge"))
    assert total.split()[-2:] == ["1.500", "1.200"] and bias.split()[-2:] == ["0.500", "0.700"]
    assert linearity.split()[-3:] == ["-1.23", "not", "run"]
    assert "rj_ps is the worse end, 250 MHz, at 1.500 ps rms" in " ".join(lines)
    assert "Each end's injection share is the fit's own for that end." in " ".join(lines)
    document = f"Intro.\n\n{table.BEGIN}\nold table\n{table.END}\n\nAfter.\n"
    replaced = table.replace_table(document, lines)
    assert replaced.startswith("Intro.\n\n") and replaced.endswith(f"{table.END}\n\nAfter.\n")
    assert "old table" not in replaced and replaced.count(table.BEGIN) == 1


def test_jitter_table_fails_on_missing_or_garbled_input(tmp_path):
    table = script("jitter_table")
    with pytest.raises(table.TableError):
        table.load(tmp_path / "none")
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "jitter.json").write_text("{ not json")
    with pytest.raises(table.TableError):
        table.load(tmp_path / "bad")
    broken = full_end(250e6, 1.5, 0.5)
    del broken["share_ps"]["dac_vi"]
    run = write_run(tmp_path / "broken", [broken, full_end(300e6, 1.2, 0.7)])
    with pytest.raises(table.TableError):
        table.table_lines(table.load(run), "broken")
    nan = full_end(250e6, float("nan"), 0.5)
    run = write_run(tmp_path / "nan", [nan])
    with pytest.raises(table.TableError):
        table.table_lines(table.load(run), "nan")
    with pytest.raises(table.TableError):
        table.replace_table("a document without markers\n", ["x"])


def test_phase_noise_plot_fails_on_a_garbled_run(tmp_path):
    plot = script("phase_noise_plot")
    with pytest.raises(SystemExit):
        plot.read_ends(tmp_path / "jitter.json")
    broken = full_end(250e6, 1.5, 0.5)
    del broken["spectrum"]["total_l_dbc"]
    run = write_run(tmp_path / "broken", [broken])
    with pytest.raises(SystemExit):
        plot.read_ends(run / "jitter.json")
    _, ends = plot.read_ends(write_run(tmp_path / "good", [full_end(300e6, 1.2, 0.7),
                                                          full_end(250e6, 1.5, 0.5)]) / "jitter.json")
    assert [end["fref"] for end in ends] == [250e6, 300e6]
