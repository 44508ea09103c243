# ============================================================================
# test_model.py  known-answer and assertion tests of the real-number model
# ============================================================================

import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402
import run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.json"
FREF = 300e6


def nominal():
    return json.loads(CASE.read_text())


def curve(point, code):
    """Ring frequency along an operating point's code curve, as the model reads it."""
    codes, frequencies = point["code"], point["hz"]
    for i in range(len(codes) - 1):
        if code <= codes[i + 1] or i == len(codes) - 2:
            return frequencies[i] + (frequencies[i + 1] - frequencies[i]) * (code - codes[i]) \
                / (codes[i + 1] - codes[i])


BAND_CODE = 768   # the logic's band-search code


def band_curve(fit, band, code):
    """Ring frequency of a band, the operating curve scaled as the model scales it."""
    point = fit["ring"]["operating"][1]
    return fit["ring"]["band_hz"][band] / curve(point, 512) * curve(point, code)


def searched_band(fit):
    """Band whose frequency at the band-search code is nearest the target."""
    return min(range(32), key=lambda band: abs(band_curve(fit, band, BAND_CODE) - 16 * FREF))


def null_code(fit, band):
    low, high = 0.0, 1023.0
    for _ in range(60):
        middle = (low + high) / 2
        if band_curve(fit, band, middle) < 16 * FREF:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calibrate")
    return folder, run.calibrate(folder, nominal(), FREF, log=lambda message: None)


# ----------------------------------------------------------------------------
# Cold start at tt, 300 MHz
# ----------------------------------------------------------------------------

def test_cold_start_holds_the_null_code_and_the_pump_static_phase(calibrated):
    _, cal = calibrated
    fit = nominal()
    point = fit["ring"]["operating"][1]
    band = searched_band(fit)
    null = null_code(fit, band)
    assert cal["band"] == band
    assert abs(cal["code_cal"] - null) < 1.0

    # residual of the held code on the anchored curve
    target = 16 * FREF
    frequency = band_curve(fit, band, cal["code_cal"])
    assert cal["held_residual_hz"] == pytest.approx(frequency - target, rel=0.02, abs=2e3)

    # fb lead that gives the pump's mean current for that residual, with the
    # up/down mismatch over the reset overlap
    pump = fit["cp"]
    relative_kvp = point["kvp"] / curve(point, 512)
    vp_offset = (target / frequency - 1) / relative_kvp
    up = pump["icp"] * (1 + pump["mismatch"] / 2)
    down = pump["icp"] * (1 - pump["mismatch"] / 2)
    charge = vp_offset / pump["rp"] / FREF + (up - down) * fit["pfd"]["reset"]
    assert cal["static_phase_s"] == pytest.approx(charge / down, rel=0.1, abs=0.2e-12)

    # the delta-sigma holds the fraction, so the pump needs almost no phase
    assert abs(cal["code_cal"] - null) < 0.25
    assert abs(cal["static_phase_s"]) < 1e-12


def test_ftl_settles_where_the_sampler_is_nulled(calibrated):
    # The FTL balances the samplers, which decide before the pulse centre, so
    # the ring runs fast by inj_share x delta x f0 x fref.
    _, cal = calibrated
    fit = nominal()
    band = searched_band(fit)
    null = null_code(fit, band)
    lsb = band_curve(fit, band, null + 0.5) - band_curve(fit, band, null - 0.5)
    residual = fit["ring"]["inj_share"] * -fit["sampler"]["decision_minus_centre"] * 16 * FREF * FREF
    assert cal["code_track"] - null == pytest.approx(residual / lsb, abs=0.15)
    assert abs(cal["track_pulse_error_mean_s"] + fit["sampler"]["decision_minus_centre"]) < 0.2e-12


# ----------------------------------------------------------------------------
# Step with injection on
# ----------------------------------------------------------------------------

def test_step_is_removed_by_the_injection_share_each_cycle(calibrated):
    folder, cal = calibrated
    fit = nominal()
    figures = run.step_run(folder, fit, FREF, cal, step_s=30e-12, cycles=40)
    share = fit["ring"]["inj_share"]

    # the pulse lands 30 ps late on the ring, then the error shrinks by the share
    assert figures["error_0"] == pytest.approx(30e-12, abs=2e-12)
    for index in range(3):
        ratio = figures[f"error_{index + 1}"] / figures[f"error_{index}"]
        assert ratio == pytest.approx(1 - share, abs=0.04)
    assert abs(figures["error_39"]) < 1e-12

    # Against the stepped grid the ring reads early by the error before the
    # cycle's pulse for the crossings ahead of it, and by the next error for
    # the rest. It returns to within the pump's static phase of where it was
    # before the step.
    final = figures["response_39"]
    for index in range(1, 4):
        early = figures[f"response_{index}"] - final
        assert -(figures[f"error_{index}"] - figures["error_39"]) - 0.3e-12 < early
        assert early < -(figures[f"error_{index + 1}"] - figures["error_39"]) + 0.3e-12
    assert final == pytest.approx(figures["before_4"], abs=2e-12)


def test_large_error_takes_the_fitted_shift_curve(calibrated):
    folder, cal = calibrated
    fit = nominal()
    # 0.25 of the error up to 20 ps, then a shift held at 5 ps
    fit["ring"]["inj_curve_error"] = [-20e-12, 20e-12]
    fit["ring"]["inj_curve_shift"] = [-5e-12, 5e-12]
    figures = run.step_run(folder / "curve", fit, FREF, cal, step_s=30e-12, cycles=12)
    assert figures["error_0"] == pytest.approx(30e-12, abs=2e-12)
    assert figures["error_1"] == pytest.approx(figures["error_0"] - 5e-12, abs=0.5e-12)
    assert figures["error_2"] == pytest.approx(figures["error_1"] - 5e-12, abs=0.5e-12)
    assert figures["error_5"] / figures["error_4"] == pytest.approx(0.75, abs=0.04)


def test_step_response_is_a_list_of_seconds(calibrated):
    folder, cal = calibrated
    response = run.step_response(folder, nominal(), FREF, cal, cycles=12, log=lambda message: None)
    assert len(response) == 12
    assert all(abs(value) < 1.0 / (16 * FREF) * 2 for value in response)


# ----------------------------------------------------------------------------
# Assertions
# ----------------------------------------------------------------------------

def free_run(folder, fit, parameters, plusargs, rtl=None):
    run.build(folder, fit)
    vvp = run.compile_bench(folder, "tb_run", {"FREF": FREF, **parameters}, rtl)
    return run.simulate(folder, vvp, ["mode=run"] + plusargs, "run")


def test_standby_in_band_wakes_to_band_without_a_failure(tmp_path):
    figures = free_run(tmp_path, nominal(), {}, ["cycles=40", "standby_at=10", "wake_at=20"])
    assert figures["state_15"] == 4 and figures["error_15"] == 0.0
    assert figures["state_30"] == 0


def test_ring_turning_the_other_way_fails_the_run(tmp_path):
    fit = copy.deepcopy(nominal())
    fit["ring"]["stage2_high_at_rise"] = False
    with pytest.raises(run.ModelError, match="assertions failed.*FTL_POLARITY"):
        free_run(tmp_path, fit, {}, ["cycles=4"])


def patched_rtl(folder, old, new):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / "sequencer.sv").read_text()
    assert text.count(old) == 1
    note = "// Deliberate test bug: a planted fault for the model's assertions.\n"
    (rtl / "sequencer.sv").write_text(note + text.replace(old, new))
    return rtl


def test_injection_before_calibration_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path, "inj_en  <= next_state == TRACK;",
                      "inj_en  <= next_state == TRACK || next_state == CAL_DT;")
    with pytest.raises(run.ModelError, match="assertions failed.*(injection|injected)"):
        free_run(tmp_path, nominal(), {"WARM_RESET": 1}, ["cycles=6"], rtl)


def test_wake_into_track_without_calibration_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path, "STANDBY:  next_state = (track_reached && !cal_fail) ? TRACK : BAND;",
                      "STANDBY:  next_state = TRACK;")
    with pytest.raises(run.ModelError, match="assertions failed.*TRACK entered from state 4"):
        free_run(tmp_path, nominal(), {}, ["cycles=40", "standby_at=10", "wake_at=20"], rtl)


def test_nominal_parameter_sets_are_accepted():
    for corner in ("tt", "ss", "ff"):
        fit = json.loads((ROOT / "tests" / "cases" / f"model_{corner}.json").read_text())
        assert "not a fit" in fit["source"]
        found = params.collect(fit)
        assert found["corner"] == corner


# ----------------------------------------------------------------------------
# Ring curve over vi and the ring's phase walk
# ----------------------------------------------------------------------------

def vi_curve(fit, point, code):
    """Ring frequency at a code through the DAC table and the point's vi curve."""
    vi = params.interpolate(code, fit["dac"]["code"], fit["dac"]["vi"])
    levels, frequencies = point["vi"][::-1], point["hz"][::-1]
    return params.interpolate(vi, levels, frequencies)


def test_ring_frequency_follows_the_dac_table_and_the_vi_curve(tmp_path):
    fit = nominal()
    # a DAC that is far from a line in code, and a ring that is a line in vi
    fit["dac"]["code"] = [0, 256, 768, 1023]
    fit["dac"]["vi"] = [0.55, 0.52, 0.25, 0.15]
    point = fit["ring"]["operating"][1]
    point["vi"] = [0.56, 0.45, 0.34, 0.23, 0.14]
    point["hz"] = [4.5e9 + (0.56 - vi) * 1e9 for vi in point["vi"]]
    free_run(tmp_path, fit, {"BAND_RESET": point["band"]}, ["cycles=1"])
    figures = run.simulate(tmp_path, tmp_path / "tb_run.vvp", ["mode=curve"], "curve")
    anchor = 16 * point["fref"] / vi_curve(fit, point, point["code_null"])
    for code in (0, 128, 512, 704, 1023):
        assert figures[f"curve_{code}"] == pytest.approx(anchor * vi_curve(fit, point, code), rel=1e-6)
    # between codes 256 and 768 the DAC's own line sets the shape, not the code
    low, high = figures["curve_256"], figures["curve_768"]
    assert figures["curve_512"] == pytest.approx((low + high) / 2, rel=1e-9)
    assert figures["curve_128"] - figures["curve_0"] == pytest.approx((low - figures["curve_0"]) / 2, rel=1e-6)


def bandwidth_run(folder, fit, walk, rows):
    folder.mkdir(parents=True, exist_ok=True)
    found = params.collect(fit, 1e-12, FREF)
    (folder / "model_params.svh").write_text("\n".join(params.lines(found)) + "\n")
    point = fit["ring"]["operating"][1]
    (folder / "plan.txt").write_text("".join(rows))
    parameters = {"FREF": f"{FREF:.6e}", "BAND_RESET": point["band"],
                  "DAC_RESET": round(point["code_null"]), "PW_RESET": found["PW_CODE"]}
    target = folder / "tb_bandwidth.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(target)]
    command += [f"-Ptb_bandwidth.{key}={value}" for key, value in parameters.items()]
    sources = [run.MODEL / "tb_bandwidth.sv", run.MODEL / "pll_model.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(command + [str(path) for path in sources], check=True)
    figures = run.simulate(folder, target, ["plan=plan.txt", "out=out.txt", f"walk={walk}",
                                            "inloop_settle=128", "inloop_cycles=1024"], "bandwidth")
    table = np.loadtxt(folder / "out.txt", skiprows=1, ndmin=2) if rows else None
    return figures, table


def test_phase_walk_sets_the_inloop_error_and_cancels_against_its_reference(tmp_path):
    row = "0 0 1.0 0 1 1.0e6 60 300\n"
    once, table = bandwidth_run(tmp_path / "once", nominal(), 1.0, [row])
    twice, _ = bandwidth_run(tmp_path / "twice", nominal(), 2.0, [])
    assert once["held"] == 1 and once["held_errors"] == 0
    # the loop is linear in the walk, and a 1 ps walk a cycle gives ps of error
    assert twice["inloop_rms_s"] == pytest.approx(2 * once["inloop_rms_s"], rel=0.15)
    assert 1e-12 < once["inloop_rms_s"] < 20e-12
    # with no stimulus the segment less its reference is far below the walk
    assert len(table) == 300
    assert np.sqrt(np.mean(table[:, 5] ** 2)) < 0.05 * once["inloop_rms_s"]
