# ============================================================================
# test_fit.py  deck pieces and corner input of the block fit
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import fit  # noqa: E402

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param vt_sigma=0.015
.param fref_low=250000000.0
.param fref_high=300000000.0
.param ndiv=16
"""


def pwl_points(line):
    numbers = [float(value) for value in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level_at(points, moment):
    times, values = zip(*points)
    return float(np.interp(moment, times, values))


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def test_corner_from_header(monkeypatch):
    for key in ("VDD", "TEMP", "FREF_LOW", "FREF_HIGH", "NDIV", "VT_SIGMA"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    corner = fit.Corner("tt", HEADER)
    assert (corner.vdd, corner.temp, corner.ndiv) == (0.7, 25.0, 16)
    assert corner.fref == [250e6, 300e6]


def test_corner_environment_wins(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FREF_HIGH", "280e6")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    corner = fit.Corner("slow", HEADER)
    assert corner.fref == [250e6, 280e6]
    assert corner.vdd == 0.665


def test_corner_missing_parameter_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NDIV", raising=False)
    with pytest.raises(fit.FitError):
        fit.Corner("tt", HEADER.replace(".param ndiv=16\n", ""))


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

class Supply:
    vdd = 0.7

    def level(self, bit):
        return f"{self.vdd if bit else 0.0:.4f}"


def test_code_lines_bit_order_and_timing():
    lines = fit.code_lines(Supply(), "dtc", 4, [(0.0, 0), (1e-9, 8), (2e-9, 7)])
    sources = {line.split()[0]: pwl_points(line) for line in lines}
    # code 8 sets bit 3 alone between the two changes, code 7 the three below
    assert level_at(sources["Vdtc3"], 1.5e-9) == pytest.approx(0.7)
    assert level_at(sources["Vdtc0"], 1.5e-9) == pytest.approx(0.0)
    assert level_at(sources["Vdtc3"], 2.5e-9) == pytest.approx(0.0)
    assert level_at(sources["Vdtc0"], 2.5e-9) == pytest.approx(0.7)
    # a change is complete one code edge after its time
    assert level_at(sources["Vdtc3"], 1e-9 + fit.CODE_EDGE / 2) == pytest.approx(0.35)


def test_source_edges_half_point_at_rise():
    line = fit.source_edges(Supply(), [1e-9, 2e-9], 0.3e-9, 3e-9)
    points = pwl_points(line)
    assert level_at(points, 1e-9) == pytest.approx(0.35)
    assert level_at(points, 2e-9) == pytest.approx(0.35)
    assert level_at(points, 1.2e-9) == pytest.approx(0.7)
    assert level_at(points, 1.5e-9) == pytest.approx(0.0)


def test_pwl_drops_repeated_times():
    points = pwl_points(fit.pwl([(0.0, 0.0), (1e-9, 0.0), (1e-9, 0.7), (2e-9, 0.7)]))
    assert [time for time, _ in points] == [0.0, 1e-9, 2e-9]


# ----------------------------------------------------------------------------
# Netlist input
# ----------------------------------------------------------------------------

CELLS = """* cells
.subckt pulser a b
Nother a b a a nmos_lvt nfin=1
.ends pulser
.subckt sampler inp inn samp sign vdd vss
Nbufpn inp_b inp vss vss nmos_lvt l=20n nfin=1
* comment
Ntail1 tail samp vss vss nmos_lvt l=20n nfin=4
Cw_tail tail vss {cwire}
.ends sampler
"""


def test_sampler_devices():
    assert fit.sampler_devices(CELLS) == ["nbufpn", "ntail1"]


def test_sampler_devices_missing_fails():
    with pytest.raises(fit.FitError):
        fit.sampler_devices(CELLS.replace("sampler", "latch"))


# ----------------------------------------------------------------------------
# Runs that stall
# ----------------------------------------------------------------------------

DECK = ["* deck", ".include header.spice", ".include cells.spice", ".options method=trap",
        "V1 a 0 1", ".control", "tran 2p 1n 0 2p uic", "  tran 2p 2n 0 2p", ".endc"]


def stalling_bench(tmp_path, failures, step=fit.STEP):
    bench = fit.Bench(tmp_path, None, lambda message: None, step)
    tried = []

    def fake_run(name, lines, expected=()):
        tried.append(lines)
        if len(tried) <= failures:
            raise fit.FitError("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
        return "done"

    bench._run = fake_run
    return bench, tried


def test_stall_tries_gear_then_tolerances_then_other_grid(tmp_path):
    bench, tried = stalling_bench(tmp_path, 3)
    assert bench.run("deck", DECK) == "done"
    assert ".options method=gear" in tried[1] and ".options method=trap" not in tried[1]
    assert fit.TIGHT not in tried[1] and "tran 2p 1n 0 2p uic" in tried[1]
    assert fit.TIGHT not in tried[0] and fit.TIGHT in tried[2] and ".options method=trap" in tried[2]
    assert "tran 1.9p 1n 0 1.9p uic" in tried[3] and "  tran 1.9p 2n 0 1.9p" in tried[3]
    assert fit.TIGHT not in tried[3] and ".options method=trap" in tried[3]
    assert len(tried) == 4


def test_stall_half_step_last(tmp_path):
    bench, tried = stalling_bench(tmp_path, 4)
    assert bench.run("deck", DECK) == "done"
    assert "tran 1p 1n 0 1p uic" in tried[4] and "  tran 1p 2n 0 1p" in tried[4]
    assert fit.TIGHT not in tried[4] and ".options method=trap" in tried[4]


def test_stall_starting_tight(tmp_path):
    bench, tried = stalling_bench(tmp_path, 2)
    bench.run("deck", DECK, tight=True)
    assert fit.TIGHT in tried[0] and fit.TIGHT in tried[1] and ".options method=gear" in tried[1]
    assert fit.TIGHT not in tried[2]


def test_stall_five_times_fails(tmp_path):
    bench, tried = stalling_bench(tmp_path, 5)
    with pytest.raises(fit.FitError):
        bench.run("deck", DECK)
    assert len(tried) == 5


def test_stall_repeats_follow_a_4p_step(tmp_path):
    bench, tried = stalling_bench(tmp_path, 4, step="4p")
    deck = [line.replace("2p", "4p") for line in DECK]
    assert bench.run("deck", deck) == "done"
    assert "tran 4p 1n 0 4p uic" in tried[0] and "tran 4p 1n 0 4p uic" in tried[1]
    assert "tran 3.8p 1n 0 3.8p uic" in tried[3] and "  tran 3.8p 2n 0 3.8p" in tried[3]
    assert "tran 2p 1n 0 2p uic" in tried[4] and "  tran 2p 2n 0 2p" in tried[4]


def test_stall_repeats_leave_other_times_alone(tmp_path):
    bench, tried = stalling_bench(tmp_path, 3, step="4p")
    bench.run("deck", [".control", "tran 4p 14p 0 4p", ".endc"])
    assert "tran 3.8p 14p 0 3.8p" in tried[3]


def test_scaled_step_known_answers():
    assert fit.scaled_step("2p", fit.OTHER_STEP) == "1.9p"
    assert fit.scaled_step("2p", fit.HALF_STEP) == "1p"
    assert fit.scaled_step("4p", fit.OTHER_STEP) == "3.8p"
    assert fit.scaled_step("4e-12", fit.HALF_STEP) == "2p"


@pytest.mark.parametrize("step", ["fast", "", None, "0", "-2p", "2n", "nan"])
def test_scaled_step_garbled_fails(step):
    with pytest.raises(fit.FitError):
        fit.scaled_step(step, fit.HALF_STEP)


def test_ring_options_above_the_default_step():
    assert fit.ring_options("2p") == "" and fit.ring_options("1p") == ""
    assert fit.ring_options("4p") == fit.FREE_RING
    assert fit.ring_options("2.5e-12") == fit.FREE_RING
    with pytest.raises(fit.FitError):
        fit.ring_options("slow")


def test_run_garbled_step_fails_before_any_run(tmp_path):
    with pytest.raises(fit.FitError):
        fit.run(tmp_path / "fit", "tt", lambda message: None, step="fast")
    assert not (tmp_path / "fit").exists()


def failing_bench(tmp_path, message):
    """A bench whose every deck fails with message, and the decks it tried."""
    bench = fit.Bench(tmp_path, None, lambda text: None)
    tried = []

    def fake_run(name, lines, expected=()):
        tried.append(lines)
        raise fit.FitError(message)

    bench._run = fake_run
    return bench, tried


def test_no_solution_at_the_first_time_point_is_not_retried(tmp_path):
    bench, tried = failing_bench(
        tmp_path, 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "p1"')
    with pytest.raises(fit.FitError) as failure:
        bench.run("deck", DECK)
    assert len(tried) == 1 and fit.starts_nowhere(failure.value)


def test_starts_nowhere_tells_a_start_from_a_stall():
    assert fit.starts_nowhere(fit.FitError("TRAN:  Timestep too small; Initial Timepoint: trouble"))
    assert not fit.starts_nowhere(fit.FitError("TRAN:  Timestep too small; time = 2.71e-10"))
    assert not fit.starts_nowhere(fit.FitError(""))


def test_other_failure_is_not_retried(tmp_path):
    bench, tried = failing_bench(tmp_path, "singular matrix")
    with pytest.raises(fit.FitError):
        bench.run("deck", DECK)
    assert len(tried) == 1


# ----------------------------------------------------------------------------
# Sampler trials that end at their decision
# ----------------------------------------------------------------------------

def decided_run(tmp_path, outp, outn, sign, expected=fit.HALTED):
    """Stop time of a 400 ps run whose latch outputs and sign1 follow PWL points in ps."""
    def source(name, node, points):
        return f"{name} {node} 0 PWL(" + " ".join(f"{t}p {v}" for t, v in points) + ")"

    lines = ["* decided", ".subckt latch outp_drive outn_drive", "Rp outp_drive outp 1",
             "Rn outn_drive outn 1", "Cp outp 0 1f", "Cn outn 0 1f", ".ends latch",
             "xsamp1 dp dn latch", source("Vdp", "dp", outp), source("Vdn", "dn", outn),
             source("Vsign", "sign1", sign), "Rsign sign1 0 1k", fit.decided_source(0.7),
             ".control", fit.decided_stop(0.7), "tran 1p 400p 0 1p",
             "let last = length(time) - 1", *fit.echo("stopped_at", "time[$&last]"),
             *fit.echo("sign_at_stop", "v(sign1)[$&last]"), ".endc", ".end"]
    bench = fit.Bench(tmp_path, None, lambda message: None)
    text = bench.run("decided", lines, retries=False, expected=expected)
    return bench.figures(text, ["stopped_at", "sign_at_stop"], "decided")


def test_trial_ends_when_sign1_follows_the_latch_high(tmp_path):
    # outn falls at 100-110 ps, sign1 rises over 120-140 ps and passes 0.63 V at 138 ps
    found = decided_run(tmp_path, [(0, 0.7)], [(0, 0.7), (100, 0.7), (110, 0.0)],
                        [(0, 0.0), (120, 0.0), (140, 0.7)])
    assert 136e-12 < found["stopped_at"] < 141e-12
    assert found["sign_at_stop"] > 0.63


def test_trial_ends_when_sign1_follows_the_latch_low(tmp_path):
    # outp falls at 100-110 ps and sign1 stays low, as when the latch keeps its state
    found = decided_run(tmp_path, [(0, 0.7), (100, 0.7), (110, 0.0)], [(0, 0.7)], [(0, 0.0)])
    assert 106e-12 < found["stopped_at"] < 111e-12
    assert found["sign_at_stop"] < 0.07


def test_trial_runs_on_while_sign1_disagrees(tmp_path):
    # outp falls but sign1 stays high: no decision, the run goes to its end
    found = decided_run(tmp_path, [(0, 0.7), (100, 0.7), (110, 0.0)], [(0, 0.7)], [(0, 0.7)])
    assert found["stopped_at"] == pytest.approx(400e-12, abs=1e-13)


def test_trial_runs_on_while_sign1_is_between_rails(tmp_path):
    # sign1 held at 0.6 V (0.86 vdd) never counts as decided
    found = decided_run(tmp_path, [(0, 0.7)], [(0, 0.7), (100, 0.7), (110, 0.0)],
                        [(0, 0.0), (120, 0.0), (140, 0.6)])
    assert found["stopped_at"] == pytest.approx(400e-12, abs=1e-13)


def test_halted_run_is_a_failure_unless_expected(tmp_path):
    with pytest.raises(fit.FitError):
        decided_run(tmp_path, [(0, 0.7)], [(0, 0.7), (100, 0.7), (110, 0.0)],
                    [(0, 0.0), (120, 0.0), (140, 0.7)], expected=())


# ----------------------------------------------------------------------------
# Operating band
# ----------------------------------------------------------------------------

def test_operating_band_at_the_search_code():
    bands = [4.0e9, 4.1e9, 4.2e9, 4.3e9]
    # at the search code every band runs 2.5 % faster: 4.1, 4.2, 4.3, 4.4 GHz
    assert fit.operating_band(bands, 4.2e9, 1.025) == 1
    assert fit.operating_band(bands, 4.29e9, 1.025) == 2
    assert fit.operating_band(bands, 4.2e9, 1.0) == 2


def test_operating_band_needs_two_bands():
    with pytest.raises(fit.FitError):
        fit.operating_band([4.0e9], 4.0e9, 1.0)
    with pytest.raises(fit.FitError):
        fit.operating_band([4.0e9, 4.1e9], 4.0e9, 0.0)


def operating_entry(at_mid, at_search):
    return {"code": [0, 512, 768, 1023], "hz": [at_mid * 0.98, at_mid, at_search, at_search * 1.02]}


def test_searched_band_from_the_measured_curve():
    # table 4.613 / 4.712 GHz at code 512; the run in band 18 reads 4.611 and
    # 4.7432 GHz, so band 19 scales to 4.847 GHz, nearer 4.8 than 4.7432
    bands = [0.0] * 18 + [4.613e9, 4.712e9, 4.811e9]
    assert fit.searched_band(bands, 18, operating_entry(4.611e9, 4.7432e9), 4.8e9) == 19
    # a curve that rises less keeps band 18
    assert fit.searched_band(bands, 18, operating_entry(4.611e9, 4.78e9), 4.8e9) == 18


def test_searched_band_takes_the_lower_band_on_a_tie():
    bands = [4.0e9, 4.2e9]
    assert fit.searched_band(bands, 1, operating_entry(4.2e9, 4.2e9), 4.1e9) == 0
    assert fit.searched_band(bands, 0, operating_entry(4.0e9, 4.0e9), 4.1e9) == 0


def test_searched_band_needs_both_codes():
    with pytest.raises(fit.FitError):
        fit.searched_band([4.0e9, 4.1e9], 0, {"code": [0, 1023], "hz": [4.0e9, 4.1e9]}, 4.05e9)


# ----------------------------------------------------------------------------
# Delta-T code table from its bits
# ----------------------------------------------------------------------------

def test_code_table_additive_sums_bits():
    # bits of 10, 20, 40 and 80 ps over a 100 ps base; code 15 reads 1 ps short
    bits = [10e-12, 20e-12, 40e-12, 80e-12]
    delays = [100e-12, 110e-12, 120e-12, 140e-12, 180e-12, 249e-12]
    table, error = fit.code_table(delays, True)
    assert table[0] == 0.0
    assert table[5] == pytest.approx(bits[0] + bits[2])
    assert table[7] == pytest.approx(70e-12)
    assert table[12] == pytest.approx(120e-12)
    assert table[15] == pytest.approx(149e-12)   # measured, not the sum
    assert error == pytest.approx(-1e-12)


def test_code_table_interpolated_in_value():
    # a delay that bends with the code's value: 2 ps a code, less 0.02 ps per code squared
    value = lambda code: 2e-12 * code - 0.02e-12 * code * code
    delays = [50e-12 + value(code) for code in fit.TABLE_CODES]
    table, error = fit.code_table(delays, False)
    assert table[4] == pytest.approx(value(4))
    assert table[6] == pytest.approx((value(4) + value(8)) / 2)
    assert table[12] == pytest.approx(value(8) + (value(15) - value(8)) * 4 / 7)
    assert error == pytest.approx(value(15) - sum(value(1 << bit) for bit in range(4)))
    assert error < 0


def test_code_table_wrong_count_fails():
    with pytest.raises(fit.FitError):
        fit.code_table([0.0, 1e-12, 2e-12], True)


# ----------------------------------------------------------------------------
# Band table from the measured bands
# ----------------------------------------------------------------------------

def test_band_curve_known_answer():
    bands = [0, 8, 16, 24, 31]
    cubic = [2.8e9 + 0.1e9 * band + 1e5 * band ** 3 for band in range(32)]
    table = fit.band_curve(bands, [cubic[band] for band in bands], 32)
    assert table == pytest.approx(cubic, rel=1e-9)


def test_band_curve_keeps_measured_bands():
    bands = [0, 8, 16, 24, 31]
    measured = [2.8e9, 3.6e9, 4.4e9 + 1e6, 5.2e9, 5.9e9]
    table = fit.band_curve(bands, measured, 32)
    assert table[16] == 4.4e9 + 1e6
    assert table[12] == pytest.approx(4.0e9, rel=2e-3)


def test_band_curve_falling_table_fails():
    with pytest.raises(fit.FitError):
        fit.band_curve([0, 8, 16, 24, 31], [5.9e9, 5.2e9, 4.4e9, 3.6e9, 2.8e9], 32)


def test_band_curve_short_or_bad_input_fails():
    with pytest.raises(fit.FitError):
        fit.band_curve([0, 16, 31], [2.8e9, 4.4e9, 5.9e9], 32)
    with pytest.raises(fit.FitError):
        fit.band_curve([0, 8, 16, 24, 31], [2.8e9, float("nan"), 4.4e9, 5.2e9, 5.9e9], 32)


# ----------------------------------------------------------------------------
# Ring snapshot
# ----------------------------------------------------------------------------

def ring_waves(frequency=5e9, step=1e-12, stop=1e-9):
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * (time - 0.3e-12)
    return {"time": time, "v(p1)": 0.35 + 0.35 * np.sin(phase), "v(n1)": 0.35 - 0.35 * np.sin(phase),
            "v(p2)": 0.35 + 0.35 * np.cos(phase), "v(n2)": 0.35 - 0.35 * np.cos(phase)}


def test_snapshot_at_the_last_rising_crossing():
    snapshot, lag = fit.snapshot_at_rise(ring_waves())
    # the last rising crossing lies at 0.8003 ns; the next point is 0.7 ps on
    assert lag == pytest.approx(0.7e-12, abs=1e-14)
    assert snapshot["p1"] > snapshot["n1"]
    assert snapshot["p2"] > 0.69


def test_snapshot_lag_moves_it_on_or_back():
    snapshot, lag = fit.snapshot_at_rise(ring_waves(), lag=20e-12)
    assert lag == pytest.approx(20.7e-12, abs=1e-14)
    assert snapshot["p1"] - snapshot["n1"] == pytest.approx(0.7 * np.sin(2 * np.pi * 5e9 * lag), abs=1e-6)
    # no room after the last crossing: the one before serves
    _, lag = fit.snapshot_at_rise(ring_waves(stop=0.81e-9), lag=30e-12)
    assert lag == pytest.approx(30.7e-12, abs=1e-14)


def test_snapshot_without_a_crossing_or_node_fails():
    waves = ring_waves()
    flat = dict(waves, **{"v(p1)": np.full_like(waves["time"], 0.7)})
    with pytest.raises(fit.FitError):
        fit.snapshot_at_rise(flat)
    with pytest.raises(fit.FitError):
        fit.snapshot_at_rise(waves, nodes=("p1", "xring.vband"))


# ----------------------------------------------------------------------------
# Sampler search
# ----------------------------------------------------------------------------

def test_near_steps_known_answer():
    assert fit.near_steps(10e-12, 7, (1.25e-12, 6.25e-12)) == 5
    assert fit.near_steps(12e-12, 6, (-3e-12, 3e-12)) == 4
    assert fit.near_steps(fit.WINDOW, fit.STEPS, fit.NEAR) == 4
    assert fit.near_steps(fit.SEED_SPAN, fit.SEED_STEPS, fit.SEED_NEAR) == 5


@pytest.mark.parametrize("near", [(1.3e-12, 6.3e-12),     # off the grid
                                  (1.25e-12, 5.9375e-12),  # 30 cells
                                  (6.25e-12, 1.25e-12),    # ends swapped
                                  (5e-12, 15e-12)])        # beyond the window
def test_near_steps_bad_range_fails(near):
    with pytest.raises(fit.FitError):
        fit.near_steps(10e-12, 7, near)


def full_bisection(balance, centre, window, steps):
    """The balance's cell of a bisection over centre +-window, as the search had it."""
    low, high = centre - window, centre + window
    for _ in range(steps):
        middle = (low + high) / 2
        if middle > balance:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def run_search(tmp_path, balance, ends, late_high=True, at_low=None, near=(1.25e-12, 6.25e-12)):
    """Runs the generated search in ngspice with a trial that decides on the edge alone."""
    def trial(expression):
        decide = "gt" if late_high else "lt"
        return [f"let edge = {expression}", "let trials = trials + 1",
                f"let decided = edge {decide} {balance:.6e}"]

    lines = ["* search", "V1 a 0 1", "R1 a 0 1k", ".control", "setplot const",
             "let unresolved = 0", "let misses = 0", "let wide = 0", "let trials = 0",
             "let guess = 100e-12"]
    if at_low is not None:
        lines.append(f"let at_low = {at_low}")
    lines += fit.search(trial, "test", "guess", 10e-12, 7, near, ends)
    lines += [*fit.echo("search_trials", "trials"), *fit.echo("search_wide", "wide"),
              *fit.echo("search_misses", "misses"), ".endc", ".end"]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    found = dict(fit.sim.figures(result.stdout))
    missing = [name for name in ("edge_test", "search_trials", "search_wide") if name not in found]
    assert not missing, result.stdout[-2000:]
    return found


@pytest.mark.parametrize("late_high", [True, False])
@pytest.mark.parametrize("offset, wide", [(3.3e-12, 0), (5.9e-12, 0), (1.5e-12, 0),
                                          (0.3e-12, 1), (8.2e-12, 1), (-7.7e-12, 1)])
def test_search_gives_the_full_answer(tmp_path, offset, wide, late_high):
    found = run_search(tmp_path, 100e-12 + offset, "both", late_high)
    expected = full_bisection(100e-12 + offset, 100e-12, 10e-12, 7)
    assert found["edge_test"] == pytest.approx(expected, abs=1e-15)
    assert found["search_wide"] == wide
    # one end and five steps inside the near range; both ends and seven more over the
    # window (the echo keeps six digits, 1 fs here)
    assert found["search_trials"] == 6 + wide * 9


@pytest.mark.parametrize("late_high", [True, False])
@pytest.mark.parametrize("offset, wide", [(4.1e-12, 0), (5.4e-12, 0), (3.7e-12, 0),
                                          (3.5e-12, 1), (5.85e-12, 1)])
def test_search_over_the_fit_range(tmp_path, offset, wide, late_high):
    found = run_search(tmp_path, 100e-12 + offset, "both", late_high, near=fit.NEAR)
    expected = full_bisection(100e-12 + offset, 100e-12, fit.WINDOW, fit.STEPS)
    assert found["edge_test"] == pytest.approx(expected, abs=1e-15)
    assert found["search_wide"] == wide
    assert found["search_trials"] == 5 + wide * 9


def test_search_without_ends_takes_the_given_polarity(tmp_path):
    found = run_search(tmp_path, 103.3e-12, "none", at_low=0)
    assert found["edge_test"] == pytest.approx(full_bisection(103.3e-12, 100e-12, 10e-12, 7), abs=1e-15)
    assert found["search_trials"] == 5
    # the wrong polarity never moves the low end, so the search goes wide and ends in
    # the window's lowest cell
    found = run_search(tmp_path, 103.3e-12, "none", at_low=1)
    assert found["search_wide"] == 1
    assert found["edge_test"] < 90.2e-12


# ----------------------------------------------------------------------------
# Delta-T table run
# ----------------------------------------------------------------------------

def test_table_slots_share_code_8_once():
    slots = fit.table_slots()
    assert len(slots) == len(set(slots)) == 2 * len(fit.TABLE_CODES) - 1
    # 15/0 right before 8/0, which opens the fine half
    assert slots[slots.index((8, 0)) - 1] == (15, 0)
    assert slots[slots.index((8, 0)) + 1] == (8, 1)


def test_table_delays_known_answer():
    slots = fit.table_slots()
    delays = [1e-12 * (100 + 16 * coarse + fine) for coarse, fine in slots]
    coarse, fine = fit.table_delays(slots, delays)
    assert coarse == pytest.approx([1e-12 * (100 + 16 * code) for code in fit.TABLE_CODES])
    assert fine == pytest.approx([1e-12 * (228 + code) for code in fit.TABLE_CODES])
    # coarse and fine halves not swapped: the coarse half spans 15 steps of 16 ps
    assert coarse[-1] - coarse[0] == pytest.approx(240e-12)


def test_table_delays_missing_or_short_fails():
    slots = fit.table_slots()
    with pytest.raises(fit.FitError):
        fit.table_delays(slots, [1e-12] * (len(slots) - 1))
    with pytest.raises(fit.FitError):
        fit.table_delays([slot for slot in slots if slot != (8, 0)] + [(3, 0)], [1e-12] * len(slots))
