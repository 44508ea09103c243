# ============================================================================
# test_loop.py  DAC lines of the closed-loop deck
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402


class Presets:
    def __init__(self, whole, track, code=None):
        self.whole = whole
        self.code_track = track
        self.code = whole + 0.4 if code is None else code


def test_span_takes_the_margin_both_ways():
    assert loop.code_span(Presets(830, 834)) == (827, 837)
    assert loop.code_span(Presets(834, 830)) == (827, 838)


def test_span_holds_the_held_code():
    assert loop.code_span(Presets(830, 831, code=824.6)) == (821, 834)
    assert loop.code_span(Presets(830, 831, code=836.2)) == (827, 840)


def test_dynamic_lines_across_a_unit_carry():
    lines = loop.dac_dynamic(Presets(830, 834))
    # codes 827-837 hold unit 25 on taps 27-31, then unit 26 on taps 0-5
    assert {"dac_top25", "dac_fine25", "dac_fine26"} <= lines
    assert {f"dac_tap{tap}" for tap in (27, 28, 31, 0, 5)} <= lines
    assert "dac_top24" not in lines and "dac_top26" not in lines and "dac_tap6" not in lines


def test_dynamic_lines_within_one_unit():
    lines = loop.dac_dynamic(Presets(100, 102))
    assert lines == {f"dac_tap{tap}" for tap in range(1, 10)}


def test_window_holds_the_dynamic_lines():
    assert loop.select_window(Presets(830, 834)) == (25, 27)
    assert loop.select_window(Presets(1020, 1021)) == (30, 1017 & 31)


def test_window_too_narrow_fails():
    with pytest.raises(loop.LoopError):
        loop.select_window(Presets(800, 830))


def levels_of(code):
    return loop.dac_code.levels(code)


def test_window_code_reads_back_both_units():
    unit, tap = loop.select_window(Presets(830, 834))
    for code in (827, 831, 832, 837):
        assert loop.window_code(levels_of(code), unit, tap) == code


def test_window_code_outside_is_none():
    unit, tap = loop.select_window(Presets(830, 834))
    assert loop.window_code(levels_of(870), unit, tap) is None
    assert loop.window_code(levels_of(700), unit, tap) is None
    broken = dict(levels_of(831))
    broken["dac_tap0"] = 1
    assert loop.window_code(broken, unit, tap) is None


# ----------------------------------------------------------------------------
# Free-run frequency
# ----------------------------------------------------------------------------

def test_settled_frequency_known_answer():
    time = np.arange(0.0, 10e-9, 1e-12)
    # a ring that speeds up from 4.7 to 4.8 GHz in its first 3 ns
    frequency = 4.8e9 - 0.1e9 * np.clip(1 - time / 3e-9, 0, None)
    diff = np.sin(2 * np.pi * np.cumsum(frequency) * 1e-12)
    assert loop.settled_frequency(time, diff, 3.5e-9, 9.5e-9) == pytest.approx(4.8e9, rel=2e-4)
    assert loop.settled_frequency(time, diff, 0.0, 2e-9) < 4.76e9


def test_settled_frequency_needs_crossings():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(loop.LoopError):
        loop.settled_frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.1e-9, 0.9e-9)


# ----------------------------------------------------------------------------
# Band-leg bias of the free run
# ----------------------------------------------------------------------------

class BiasCorner:
    behavioural = False
    method = "trap"
    folder = Path("/nonexistent")
    vdd = 0.7

    def level(self, bit):
        return f"{self.vdd if bit else 0.0:.4f}"


def test_ring_bias_ic_from_the_operating_point(monkeypatch):
    decks = []
    text = "\n".join(["ring_vband = 0.412344", "ring_gate0 = 0.412340", "ring_gate1 = 0.7",
                      "ring_gate2 = 0.7", "ring_gate3 = 0.412341", "ring_gate4 = 0.7"])
    monkeypatch.setattr(loop.sim, "run_deck", lambda deck, folder, name: decks.append(deck) or text)
    line = loop.ring_bias_ic(BiasCorner(), 9)
    assert line == (".ic v(xring.vband)=0.41234 v(xring.gate0)=0.41234 v(xring.gate1)=0.70000 "
                    "v(xring.gate2)=0.70000 v(xring.gate3)=0.41234 v(xring.gate4)=0.70000")
    # band 9 = 01001: bits 3 and 0 asserted
    assert "Vband3 band3 0 0.7000" in decks[0] and "Vband4 band4 0 0.0000" in decks[0]
    assert "Vband0 band0 0 0.7000" in decks[0] and "Vring_en ring_en 0 0" in decks[0]


def test_ring_bias_ic_fails_on_a_missing_node(monkeypatch):
    monkeypatch.setattr(loop.sim, "run_deck", lambda deck, folder, name: "ring_vband = 0.41\nring_gate0 = x")
    with pytest.raises(loop.LoopError, match="gate0"):
        loop.ring_bias_ic(BiasCorner(), 9)


def test_picoseconds_known_answer():
    assert loop.picoseconds("4p") == 4.0
    assert loop.picoseconds("1.9p") == 1.9
    assert loop.picoseconds("2p") < loop.picoseconds("4p")


def test_picoseconds_garbled_fails():
    with pytest.raises(ValueError):
        loop.picoseconds("4n")
    with pytest.raises(ValueError):
        loop.picoseconds("")
