# ============================================================================
# test_fit_compare.py  figure comparison of two block fits
# ============================================================================

import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import fit_compare  # noqa: E402

FIT = {
    "corner": "tt",
    "ring": {"band_hz": [4.0e9, 4.1e9],
             "operating": [{"fref": 3e8, "band": 18, "code": [0, 512, 1023],
                            "hz": [4.5e9, 4.6e9, 4.9e9], "vi": [0.545, 0.35, 0.15],
                            "kvp": -1.677e8, "code_null": 832.5}],
             "inj_share": 0.484, "inj_curve_error": [-2e-11, 3e-11], "inj_curve_shift": [-8e-12, 5e-12]},
    "dac": {"code": [0, 512, 1023], "vi": [0.545, 0.35, 0.15], "pole_hz": 2.3e6},
    "cp": {"icp": 1.99e-5, "rp": 5e4, "cp": 3e-13, "vmid": 0.35, "mismatch": -0.0046},
    "dtline": {"centre0": 2.34e-10, "coarse": [16e-12 * code for code in range(16)],
               "fine": [1.18e-12 * code for code in range(16)], "fine_per_coarse": 13.6},
    "sampler": {"decision_minus_centre": -2.06e-13, "offset_sigma": 1.12e-12},
}


def verdicts(new, reference=FIT):
    return {row[0]: row[5] for row in fit_compare.compare(reference, new)}


def test_identical_fits_pass():
    assert all(verdicts(copy.deepcopy(FIT)).values())


@pytest.mark.parametrize("path, change, passed", [
    (("ring", "band_hz", 1), 1.5e-4, True),             # relative 2e-4
    (("ring", "band_hz", 1), 2.5e-4, False),
    (("ring", "operating", 0, "kvp"), -0.009, True),    # relative 1 %
    (("ring", "operating", 0, "kvp"), 0.011, False),
    (("ring", "inj_share"), 0.018, True),               # absolute 0.01
    (("ring", "inj_share"), 0.025, False),
    (("dtline", "centre0"), 0.09e-12 / 2.34e-10, True),  # absolute 0.1 ps
    (("dtline", "centre0"), 0.11e-12 / 2.34e-10, False),
])
def test_bounds_both_orders(path, change, passed):
    new = copy.deepcopy(FIT)
    node = new
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] *= 1 + change
    found = verdicts(new)
    swapped = verdicts(FIT, reference=new)
    moved = [key for key, value in found.items() if not value]
    assert (not moved) == passed, moved
    # the bound holds the same way with the fits swapped
    assert [key for key, value in swapped.items() if not value] == moved
    assert all(key.startswith(path[0]) for key in moved)


def test_kvi_is_derived_and_bounded():
    new = copy.deepcopy(FIT)
    new["ring"]["operating"][0]["hz"][2] *= 1.03     # steeper above the null
    found = verdicts(new)
    assert found["ring.operating[0].kvi"] is False
    assert "ring.operating[0].kvi" in {row[0] for row in fit_compare.compare(FIT, FIT)}


def test_missing_figure_fails():
    new = copy.deepcopy(FIT)
    del new["sampler"]["offset_sigma"]
    assert verdicts(new)["sampler.offset_sigma"] is False


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{ not json")
    with pytest.raises(fit_compare.CompareError):
        fit_compare.load(path)
    new = copy.deepcopy(FIT)
    new["dac"]["vi"] = "garbled"
    with pytest.raises(fit_compare.CompareError):
        fit_compare.compare(FIT, new)


def test_main_exit_codes(tmp_path, capsys):
    reference, same, moved = (tmp_path / name for name in ("a.json", "b.json", "c.json"))
    reference.write_text(json.dumps(FIT))
    same.write_text(json.dumps(FIT))
    shifted = copy.deepcopy(FIT)
    shifted["sampler"]["offset_sigma"] *= 1.2
    moved.write_text(json.dumps(shifted))
    assert fit_compare.main(["fit_compare.py", str(reference), str(same)]) == 0
    assert fit_compare.main(["fit_compare.py", str(reference), str(moved)]) == 1
    assert "sampler.offset_sigma" in capsys.readouterr().out.splitlines()[-1]
    assert fit_compare.main(["fit_compare.py", str(reference), str(tmp_path / "none.json")]) == 1
