# ============================================================================
# test_ring_compare.py  band comparison of two ring bench runs
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ring_compare  # noqa: E402
import ring  # noqa: E402

from test_ring import band_log  # noqa: E402


def run(folder, text):
    folder.mkdir(parents=True)
    (folder / "ring.log").write_text(text)
    return folder


def verdicts(base, new_text, reference_text=None):
    reference = run(base / "reference", reference_text or band_log())
    new = run(base / "new", new_text)
    rows = ring_compare.compare(ring_compare.read(reference), ring_compare.read(new))
    return {row[0]: row[4] for row in rows}


def test_equal_runs_pass(tmp_path):
    result = verdicts(tmp_path, band_log())
    assert len(result) == 67 and all(result.values())


@pytest.mark.parametrize("factor, passed", [(1.004, True), (1.006, False), (0.996, True), (0.994, False)])
def test_a_band_is_held_to_half_a_percent(tmp_path, factor, passed):
    result = verdicts(tmp_path, band_log(((1, 12), factor)))
    assert result["band 12 dac 1"] is passed
    assert result["band 11 dac 1"] and result["band 12 dac 0"]


def test_a_move_is_caught_in_both_orders(tmp_path):
    moved = band_log(((0, 3), 1.01))
    assert not verdicts(tmp_path / "up", moved)["band 3 dac 0"]
    assert not verdicts(tmp_path / "down", band_log(), moved)["band 3 dac 0"]


def test_figures_have_their_own_bounds(tmp_path):
    text = band_log().replace("f_high_ghz = 6.5", "f_high_ghz = 6.52").replace("overlap_pct = 70", "overlap_pct = 70.9")
    result = verdicts(tmp_path / "near", text)
    assert not result["f_high_ghz"]
    assert result["overlap_pct"] and result["f_low_ghz"]
    result = verdicts(tmp_path / "far", band_log().replace("overlap_pct = 70", "overlap_pct = 68.9"))
    assert not result["overlap_pct"]


def test_a_missing_or_incomplete_run_fails(tmp_path):
    reference = run(tmp_path / "reference", band_log())
    with pytest.raises(ring.RingError):
        ring_compare.read(tmp_path / "absent")
    incomplete = run(tmp_path / "incomplete", band_log().replace("band 0 dac 1 frequency", "band 0 dac 1 freq"))
    with pytest.raises(ring.RingError):
        ring_compare.read(incomplete)
    assert ring_compare.main(["ring_compare.py", str(reference), str(tmp_path / "absent")]) == 1
