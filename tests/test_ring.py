# ============================================================================
# test_ring.py  figures of the ring bench
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ring  # noqa: E402

LEVELS = {"vi_low_v": 0.550408, "vi_high_v": 0.153003, "rout_low_ohm": 71959.0,
          "rout_high_ohm": 53247.0, "cout_low_f": 1.30315e-12, "cout_high_f": 1.31147e-12,
          "vmid_v": 0.349999, "rmid_ohm": 3000.0, "cmid_f": 2.00015e-12}


def test_figures_are_read_from_the_log():
    text = "noise\nvi_low_v = 0.550408\nvi_high_v = 0.153003\nrout_low_ohm = 71959\n" \
           "rout_high_ohm = 53247\ncout_low_f = 1.30315E-12\ncout_high_f = 1.31147e-12\n" \
           "vmid_v = 0.349999\nrmid_ohm = 3000\ncmid_f = 2.00015e-12\n"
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
    assert ".param vmid=0.349999 rmid=3000 cmid=2.00015e-12" in lines
    assert "Vvi     vi_open 0   {vi_low + dac_level * (vi_high - vi_low)}" in lines
    assert "Vvp     vp_open 0   {vmid}" in lines


def band_log(change=None):
    lines = ["band4                                        0"]
    for level in (0, 1):
        for band in range(32):
            value = 2.8 + 0.1 * band + 0.4 * level
            if change and change[0] == (level, band):
                value *= change[1]
            lines.append(f"band {band} dac {level} frequency {value:.6g} GHz")
    return "\n".join(lines + ["f_low_ghz = 2.8", "f_high_ghz = 6.5", "overlap_pct = 70"]) + "\n"


def test_every_band_is_read_from_the_log():
    found = ring.band_frequencies(band_log())
    assert len(found) == 64
    assert found[(0, 0)] == pytest.approx(2.8)
    assert found[(1, 31)] == pytest.approx(6.3)
    assert found[(0, 31)] < found[(1, 31)]


def test_a_missing_band_fails():
    text = band_log().replace("band 17 dac 1 frequency", "")
    with pytest.raises(ring.RingError, match="17/1"):
        ring.band_frequencies(text)


def test_a_garbled_or_repeated_band_fails():
    with pytest.raises(ring.RingError, match="garbled"):
        ring.band_frequencies(band_log().replace("band 5 dac 0 frequency 3.3 GHz",
                                                 "band 5 dac 0 frequency GHz"))
    with pytest.raises(ring.RingError, match="twice"):
        ring.band_frequencies(band_log() + "band 5 dac 0 frequency 3.3 GHz\n")
    with pytest.raises(ring.RingError, match="out of range"):
        ring.band_frequencies(band_log() + "band 32 dac 0 frequency 3.3 GHz\n")
