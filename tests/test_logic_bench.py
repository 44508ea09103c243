# ============================================================================
# test_logic_bench.py  parsing of the logic bench and reset test logs
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import logic  # noqa: E402

LOG = """INFO logic_tt cold 250 MHz: band 9
PASS logic_tt cold 250 MHz: band search picks band 9
FAIL logic_tt cal 6 ps: code within 2 ps of the noiseless one
PASS logic_tt standby: no injection
2 passed, 1 failed
"""


# ----------------------------------------------------------------------------
# Bench summary
# ----------------------------------------------------------------------------

def test_summary_counts_and_names():
    passed, fails = logic.parse_bench(LOG)
    assert passed == 2
    assert fails == ["logic_tt cal 6 ps: code within 2 ps of the noiseless one"]


def test_all_passing():
    passed, fails = logic.parse_bench("PASS a\nPASS b\nPASS c\n3 passed, 0 failed\n")
    assert (passed, fails) == (3, [])


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(LOG.replace("2 passed, 1 failed\n", ""))


def test_summary_inside_a_line_is_not_taken():
    text = LOG.replace("2 passed, 1 failed\n", "INFO so far 2 passed, 1 failed\n")
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text)


def test_garbled_count_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(LOG.replace("2 passed, 1 failed", "2 passed, x failed"))
    with pytest.raises(logic.LogicError):
        logic.parse_bench(LOG.replace("2 passed, 1 failed", "2 passed, -1 failed"))


def test_summary_disagreeing_with_lines_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(LOG.replace("2 passed, 1 failed", "3 passed, 0 failed"))
    with pytest.raises(logic.LogicError):
        logic.parse_bench(LOG.replace("2 passed, 1 failed", "1 passed, 2 failed"))


def test_two_summaries_fail():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(LOG + "2 passed, 1 failed\n")


def test_empty_bench_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("0 passed, 0 failed\n")


def test_crash_or_cycle_limit_voids_a_run():
    assert logic.judge_run(LOG, 0) == (2, ["logic_tt cal 6 ps: code within 2 ps of the noiseless one"])
    with pytest.raises(logic.LogicError):
        logic.judge_run(LOG, 1)
    limited = LOG.replace("2 passed, 1 failed", "LIMIT logic_tt 250 MHz: run stopped\n2 passed, 1 failed")
    with pytest.raises(logic.LogicError):
        logic.judge_run(limited, 0)


# ----------------------------------------------------------------------------
# Plans of a case
# ----------------------------------------------------------------------------

def test_plans_of_a_case(tmp_path):
    normal = tmp_path / "logic_a.json"
    normal.write_text(json.dumps({"corner": "tt"}))
    assert logic.plans(normal) == [(250e6, "main"), (300e6, "fail"), (250e6, "edge"), (300e6, "edge"),
                                   (250e6, "skip_allowed"), (300e6, "skip_refused")]
    short = tmp_path / "logic_b.json"
    short.write_text(json.dumps({"corner": "tt", "bench_plan": "range"}))
    assert logic.plans(short) == [(250e6, "range"), (300e6, "range")]


def test_plans_of_a_bad_case_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.plans(tmp_path / "missing.json")
    garbled = tmp_path / "logic_c.json"
    garbled.write_text("{\"corner\": ")
    with pytest.raises(logic.LogicError):
        logic.plans(garbled)
    unknown = tmp_path / "logic_d.json"
    unknown.write_text(json.dumps({"bench_plan": "fast"}))
    with pytest.raises(logic.LogicError):
        logic.plans(unknown)


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

MISS = {"case": "logic_ss", "run": "300 MHz edge", "check": "CAL_DT at 6 ps noise, seed 3: decision 2.91 ps",
        "reason": "walk ends two fine steps out"}
FAILED = "logic_ss 300 MHz: CAL_DT at 6 ps noise, seed 3: decision 2.91 ps"


def test_listed_miss_matches_its_own_run_only():
    misses = [MISS]
    assert logic.listed_reason(misses, "logic_ss", "300 MHz edge", FAILED) == "walk ends two fine steps out"
    assert logic.listed_reason(misses, "logic_tt", "300 MHz edge", FAILED.replace("logic_ss", "logic_tt")) is None
    assert logic.listed_reason(misses, "logic_ss", "250 MHz edge", FAILED.replace("300", "250")) is None
    assert logic.listed_reason(misses, "logic_ss", "300 MHz main", FAILED) is None
    assert logic.listed_reason(misses, "logic_ss", "300 MHz edge", FAILED.replace("seed 3", "seed 4")) is None
    assert logic.listed_reason(misses, "logic_ss", "300 MHz edge", FAILED.replace("2.91", "8.38")) is None
    assert logic.listed_reason(misses, "logic_ss", "300 MHz edge", FAILED + " more") is None
    assert logic.listed_reason([], "logic_ss", "300 MHz edge", FAILED) is None


def test_listed_misses_file(tmp_path):
    path = tmp_path / "misses.json"
    path.write_text(json.dumps({"misses": [MISS]}))
    assert logic.load_misses(path) == [MISS]
    path.write_text(json.dumps({"misses": []}))
    assert logic.load_misses(path) == []


def test_listed_misses_missing_or_garbled_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.load_misses(tmp_path / "missing.json")
    path = tmp_path / "misses.json"
    for text in ['{"misses": ', '{"other": []}', '[]',
                 json.dumps({"misses": [{**MISS, "reason": ""}]}),
                 json.dumps({"misses": [{key: MISS[key] for key in ("case", "run", "check")}]})]:
        path.write_text(text)
        with pytest.raises(logic.LogicError):
            logic.load_misses(path)


def test_project_misses_file_loads():
    logic.load_misses(logic.MISSES)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_count():
    assert logic.parse_reset("INFO reset held: 0\nreset_unknowns = 3\n") == 3
    assert logic.parse_reset("reset_unknowns = 0\n") == 0


def test_reset_missing_or_garbled_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_reset("INFO reset held: 0\n")
    with pytest.raises(logic.LogicError):
        logic.parse_reset("reset_unknowns = x\n")
    with pytest.raises(logic.LogicError):
        logic.parse_reset("reset_unknowns = 0\nreset_unknowns = 0\n")
