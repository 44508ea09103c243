# ============================================================================
# test_params.py  known-answer tests of the model include file
# ============================================================================

import copy
import math
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.json"


def nominal():
    return json.loads(CASE.read_text())


def line_of(lines, name):
    found = [line for line in lines if f" {name} " in line]
    assert len(found) == 1, name
    return found[0]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_file_gives_known_lines():
    text = params.lines(params.collect(nominal(), 2.0e-12))
    assert text[1] == "// model_params.svh  model parameters fitted at corner tt"
    assert line_of(text, "STAGE2_HIGH_AT_RISE").endswith("= 1'b1;")
    assert line_of(text, "NDIV").endswith("= 16;")
    assert line_of(text, "PW_CODE").endswith("= 1;")
    assert line_of(text, "OPERATING").endswith("= 2;")
    assert line_of(text, "CP_ICP").endswith("= 2e-05;")
    assert line_of(text, "CP_RP").endswith("= 50000;")
    assert line_of(text, "PFD_RESET").endswith("= 4e-11;")
    assert line_of(text, "DECISION_MINUS_CENTRE").endswith("= -5e-13;")
    assert line_of(text, "CROSSING_SIGMA").endswith("= 2e-12;")
    assert line_of(text, "OPERATING_BAND").endswith("[0:1] = '{11, 18};")
    assert line_of(text, "OPERATING_CODE_NULL").endswith("[0:1] = '{515.57, 478.68};")
    assert line_of(text, "PULSER_WIDTH").endswith("[0:3] = '{4e-11, 5.1e-11, 6.1e-11, 7.2e-11};")
    band = line_of(text, "BAND_HZ")
    assert band.startswith("real BAND_HZ") and "[0:31]" in band
    assert band.count(",") == 31 and "'{2987400000, 3067700000," in band
    # operating points in fit order, flattened point by point
    assert line_of(text, "OPERATING_HZ").count(",") == 9
    assert "'{3814860000, 3908830000, 3998800000, 4084770000, 4166750000, 4592650000," \
        in line_of(text, "OPERATING_HZ")


def test_jitter_file_sets_the_crossing_noise_and_absence_gives_zero(tmp_path):
    fit = tmp_path / "fit.json"
    fit.write_text(CASE.read_text())
    jitter = tmp_path / "jitter.json"
    jitter.write_text(json.dumps({"rj_ps": 2.1, "crossing_sigma": 3.5e-12}))
    found = params.write(fit, tmp_path / "with.svh", jitter)
    assert found["CROSSING_SIGMA"] == 3.5e-12
    assert "CROSSING_SIGMA         = 3.5e-12;" in (tmp_path / "with.svh").read_text()
    found = params.write(fit, tmp_path / "without.svh")
    assert found["CROSSING_SIGMA"] == 0.0


def test_command_line_writes_the_file_and_fails_on_a_bad_one(tmp_path):
    target = tmp_path / "run" / "model_params.svh"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "params.py"), str(CASE), "-o", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "localparam real CP_VMID" in target.read_text()
    broken = tmp_path / "broken.json"
    broken.write_text(CASE.read_text()[:-40])
    done = subprocess.run([sys.executable, str(ROOT / "model" / "params.py"), str(broken), "-o",
                           str(tmp_path / "x.svh")], capture_output=True, text=True)
    assert done.returncode != 0 and "broken.json" in done.stderr
    assert not (tmp_path / "x.svh").exists()


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", [("ring", "band_hz"), ("ring", "stage2_high_at_rise"), ("cp", "icp"),
                                  ("dtline", "fine"), ("sampler", "offset_sigma"), ("pfd",),
                                  ("ring", "operating", 1, "code_null")])
def test_missing_key_fails(path):
    fit = nominal()
    table = fit
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(params.ParamsError):
        params.collect(fit)


@pytest.mark.parametrize("path, value", [
    (("cp", "rp"), "50k"),
    (("cp", "rp"), -50e3),
    (("vdd",), float("nan")),
    (("ring", "stage2_high_at_rise"), 1),
    (("ring", "inj_share"), 1.4),
    (("ring", "band_hz"), [4.0e9] * 31),
    (("dtline", "coarse"), [0.0] * 15 + ["x"]),
    (("pulser", "pw_code"), 4),
    (("dac", "code"), [0, 512, 256] + list(range(288, 1024, 32))),
    (("ring", "operating", 0, "hz"), [4.0e9] * 4),
    (("ring", "operating", 0, "band"), 32),
])
def test_garbled_value_fails(path, value):
    fit = copy.deepcopy(nominal())
    table = fit
    for key in path[:-1]:
        table = table[key]
    table[path[-1]] = value
    with pytest.raises(params.ParamsError):
        params.collect(fit)


def test_missing_file_and_negative_sigma_fail(tmp_path):
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "absent.json", tmp_path / "x.svh")
    with pytest.raises(params.ParamsError):
        params.crossing_sigma_of({"crossing_sigma": -1e-12})
    with pytest.raises(params.ParamsError):
        params.crossing_sigma_of({"rj_ps": 2.0})


# ----------------------------------------------------------------------------
# Injection curve
# ----------------------------------------------------------------------------

def test_injection_curve_from_the_fit():
    fit = nominal()
    fit["ring"]["inj_curve_error"] = [-26e-12, -10e-12, 4e-12, 22e-12]
    fit["ring"]["inj_curve_shift"] = [-4e-12, -3e-12, 3e-12, 5e-12]
    text = params.lines(params.collect(fit))
    assert line_of(text, "INJ_CURVE_POINTS").endswith("= 4;")
    assert line_of(text, "INJ_CURVE_ERROR").endswith("[0:3] = '{-2.6e-11, -1e-11, 4e-12, 2.2e-11};")
    assert line_of(text, "INJ_CURVE_SHIFT").endswith("[0:3] = '{-4e-12, -3e-12, 3e-12, 5e-12};")


def test_injection_curve_absent_is_the_share_line():
    fit = nominal()
    share = fit["ring"]["inj_share"]
    found = params.collect(fit)
    assert found["INJ_CURVE_ERROR"] == [-100e-12, 100e-12]
    assert found["INJ_CURVE_SHIFT"] == pytest.approx([-100e-12 * share, 100e-12 * share])


@pytest.mark.parametrize("errors, shifts", [
    ([4e-12, -10e-12], [3e-12, -3e-12]),          # errors out of order
    ([-10e-12, 4e-12], [-3e-12]),                 # one shift missing
    ([4e-12], [3e-12]),                           # one point
    ([-10e-12, "4e-12"], [-3e-12, 3e-12]),        # text
])
def test_garbled_injection_curve_fails(errors, shifts):
    fit = nominal()
    fit["ring"]["inj_curve_error"] = errors
    fit["ring"]["inj_curve_shift"] = shifts
    with pytest.raises(params.ParamsError):
        params.collect(fit)


def test_injection_curve_without_its_shifts_fails():
    fit = nominal()
    fit["ring"]["inj_curve_error"] = [-10e-12, 4e-12]
    with pytest.raises(params.ParamsError):
        params.collect(fit)


# ----------------------------------------------------------------------------
# Ring curve over vi
# ----------------------------------------------------------------------------

def test_operating_vi_comes_from_the_dac_table_when_the_fit_has_none():
    fit = nominal()
    found = params.collect(fit)
    vi = dict(zip(fit["dac"]["code"], fit["dac"]["vi"]))
    expected = [vi[code] for point in fit["ring"]["operating"] for code in point["code"]]
    assert found["OPERATING_VI"] == pytest.approx(expected, rel=1e-12)
    assert line_of(params.lines(found), "OPERATING_VI").startswith("real OPERATING_VI")


def test_operating_vi_of_the_fit_is_used_and_the_dac_table_read_between_codes():
    fit = nominal()
    fit["dac"]["code"] = [0, 512, 1023]
    fit["dac"]["vi"] = [0.55, 0.35, 0.15]
    assert params.interpolate(256, fit["dac"]["code"], fit["dac"]["vi"]) == pytest.approx(0.45)
    assert params.interpolate(768, fit["dac"]["code"], fit["dac"]["vi"]) == pytest.approx(0.35 - 0.2 * 256 / 511)
    levels = [0.56, 0.45, 0.34, 0.25, 0.16]
    fit["ring"]["operating"][0]["vi"] = levels
    found = params.collect(fit)
    assert found["OPERATING_VI"][:5] == levels
    assert found["OPERATING_VI"][5] == pytest.approx(0.55)


@pytest.mark.parametrize("levels", [[0.56, 0.45, 0.47, 0.25, 0.16], [0.56, 0.45, 0.34, 0.25],
                                    [0.56, 0.45, "0.34", 0.25, 0.16]])
def test_garbled_operating_vi_fails(levels):
    fit = nominal()
    fit["ring"]["operating"][1]["vi"] = levels
    with pytest.raises(params.ParamsError):
        params.collect(fit)


# ----------------------------------------------------------------------------
# Reference ends
# ----------------------------------------------------------------------------

def two_ends(fit):
    fit["ring"]["injection"] = [
        {"fref": 250e6, "inj_share": 0.55, "inj_null_error": 1e-12, "pw_code": 2,
         "inj_curve_error": [-20e-12, 20e-12], "inj_curve_shift": [-9e-12, 9e-12]},
        {"fref": 300e6, "inj_share": 0.45, "inj_null_error": 1e-12, "pw_code": 1,
         "inj_curve_error": [-20e-12, 20e-12], "inj_curve_shift": [-8e-12, 8e-12]}]
    return fit


def test_injection_of_the_run_end_is_used():
    fit = two_ends(nominal())
    low, high = params.collect(fit, 0.0, 250e6), params.collect(fit, 0.0, 300e6)
    assert (low["INJ_SHARE"], low["PW_CODE"], low["INJ_CURVE_SHIFT"]) == (0.55, 2, [-9e-12, 9e-12])
    assert (high["INJ_SHARE"], high["PW_CODE"], high["INJ_CURVE_SHIFT"]) == (0.45, 1, [-8e-12, 8e-12])
    # without a reference end, or at an end the list lacks, the single fields serve
    share = fit["ring"]["inj_share"]
    assert params.collect(fit)["INJ_SHARE"] == share
    assert params.collect(fit, 0.0, 275e6)["INJ_SHARE"] == share


def test_missing_or_garbled_injection_ends_fail():
    fit = two_ends(nominal())
    del fit["ring"]["inj_share"]
    with pytest.raises(params.ParamsError):
        params.collect(fit, 0.0, 275e6)
    fit["ring"]["injection"][0]["inj_share"] = "0.5"
    with pytest.raises(params.ParamsError):
        params.collect(fit, 0.0, 250e6)
    for garbled in ([], {"fref": 250e6}, [{"inj_share": 0.5}], ["end"]):
        fit["ring"]["injection"] = garbled
        with pytest.raises(params.ParamsError):
            params.collect(fit, 0.0, 250e6)


def test_crossing_sigma_of_each_end():
    jitter = {"crossing_sigma": 1.2e-12, "fref": 300e6}
    # the single figure moved to the longer cycle as a white-FM walk
    assert params.crossing_sigma_of(jitter, 250e6) == pytest.approx(1.2e-12 * math.sqrt(1.2))
    assert params.crossing_sigma_of(jitter, 300e6) == pytest.approx(1.2e-12)
    assert params.crossing_sigma_of(jitter) == pytest.approx(1.2e-12)
    jitter["ends"] = [{"fref": 250e6, "crossing_sigma": 1.5e-12}, {"fref": 300e6, "rj_ps": 1.2}]
    assert params.crossing_sigma_of(jitter, 250e6) == pytest.approx(1.5e-12)
    assert params.crossing_sigma_of(jitter, 300e6) == pytest.approx(1.2e-12)


@pytest.mark.parametrize("ends", [[{"fref": 250e6, "crossing_sigma": -1e-12}],
                                  [{"crossing_sigma": 1e-12}], "250", []])
def test_garbled_jitter_ends_fail(ends):
    with pytest.raises(params.ParamsError):
        params.crossing_sigma_of({"crossing_sigma": 1.2e-12, "ends": ends}, 250e6)
