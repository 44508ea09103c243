# ============================================================================
# test_ring.py  figures of the ring bench
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ring  # noqa: E402

LEVELS = {"vi_low_v": 0.550408, "vi_high_v": 0.153003, "rout_low_ohm": 71959.0,
          "rout_high_ohm": 53247.0, "cout_low_f": 1.30315e-12, "cout_high_f": 1.31147e-12}


def test_figures_are_read_from_the_log():
    text = "noise\nvi_low_v = 0.550408\nvi_high_v = 0.153003\nrout_low_ohm = 71959\n" \
           "rout_high_ohm = 53247\ncout_low_f = 1.30315E-12\ncout_high_f = 1.31147e-12\n"
    assert ring.pick(text, ring.DAC_FIGURES, "deck") == pytest.approx(LEVELS)


def test_a_missing_figure_fails():
    with pytest.raises(ring.RingError, match="f_high_ghz"):
        ring.pick("f_low_ghz = 2.8\noverlap_pct = 74\n", ring.RING_FIGURES, "deck")


def test_an_empty_or_repeated_figure_fails():
    with pytest.raises(ring.RingError):
        ring.pick("f_low_ghz = \nf_high_ghz = 6.3\noverlap_pct = 74\n", ring.RING_FIGURES, "deck")
    with pytest.raises(ring.RingError, match="twice"):
        ring.pick("f_low_ghz = 2.8\nf_low_ghz = 2.9\nf_high_ghz = 6.3\noverlap_pct = 74\n",
                  ring.RING_FIGURES, "deck")


def test_the_ring_deck_takes_both_ends():
    text = ring.ring_text(LEVELS)
    lines = text.splitlines()
    assert lines[1].startswith(".include") and lines[2].startswith(".include")
    assert ".param vi_low=0.550408 vi_high=0.153003" in lines
    assert ".param rout_low=71959 rout_high=53247" in lines
    assert ".param cout_low=1.30315e-12 cout_high=1.31147e-12" in lines
    assert "Vvi     vi_open 0   {vi_low + dac_level * (vi_high - vi_low)}" in lines
