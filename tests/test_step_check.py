# ============================================================================
# test_step_check.py  verdict of the time-step check
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import step_check  # noqa: E402


def test_move_within_a_fifth_of_the_margin():
    # lock 1.0 ps at 2 ps against a 5 ps limit: margin 4 ps, a fifth 0.8 ps
    assert step_check.judged(1.7, 1.0, 5.0, True) == (pytest.approx(0.7), 4.0, True)
    assert step_check.judged(1.9, 1.0, 5.0, True)[2] is False
    assert step_check.judged(0.3, 1.0, 5.0, True)[2] is True


def test_move_is_judged_both_ways():
    # margin 3.5 ps at 2 ps, a fifth 0.7 ps
    assert step_check.judged(1.0, 1.5, 5.0, True)[0] == pytest.approx(-0.5)
    assert step_check.judged(1.0, 1.5, 5.0, True)[2] is True
    assert step_check.judged(1.0, 2.2, 5.0, True)[2] is False


def test_spur_margin_below_the_limit():
    # -45 dBc against at most -30: margin 15 dB
    move, margin, within = step_check.judged(-43.0, -45.0, -30.0, True)
    assert margin == pytest.approx(15.0) and move == pytest.approx(2.0) and within


def test_no_margin_is_never_within():
    assert step_check.judged(5.2, 5.1, 5.0, True)[2] is False


def test_loop_figures_take_a_withheld_timing_error():
    text = "lock_ps = 1.5\ninj_error_unsettled_ps = 7.9\nspur_dbc = -40\nstep_agree_pct = 6.7\n"
    figures = step_check.loop_figures(text, "run")
    assert figures["inj_error_ps"] == pytest.approx(7.9)


def test_loop_figures_missing_one_fails():
    with pytest.raises(SystemExit):
        step_check.loop_figures("lock_ps = 1.5\nspur_dbc = -40\n", "run")
