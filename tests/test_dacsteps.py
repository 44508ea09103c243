# ============================================================================
# test_dacsteps.py  known-answer tests of the DAC step figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dac  # noqa: E402
import dac_code  # noqa: E402
import dacsteps  # noqa: E402
import netlist  # noqa: E402


def falling(code):
    return 0.5 - 4e-4 * code


def write_sweep(path, value, substeps=2, skip=()):
    """A sweep file of x and vi, with value(n) at every whole x = n."""
    lines = []
    for point in range(1023 * substeps + 1):
        if point in skip:
            continue
        index, part = divmod(point, substeps)
        level = value(index) if part == 0 else 0.3
        lines.append(f" {point / substeps:.8e}  {level:.9e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("substeps", [1, 6])
def test_read_sweeps_puts_each_code_in_place(tmp_path, substeps):
    path = write_sweep(tmp_path / "seed01.txt", falling, substeps)
    levels = dacsteps.read_sweeps(path)
    assert levels[0] == pytest.approx(0.5)
    assert levels[3] == pytest.approx(0.5 - 12e-4)
    assert levels[1023] == pytest.approx(0.5 - 4e-4 * 1023)
    assert np.all(np.diff(levels) < 0)


def test_read_sweeps_missing_file_fails(tmp_path):
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_sweeps(tmp_path / "seed07.txt")


def test_read_sweeps_garbled_line_fails(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", falling)
    lines = path.read_text().splitlines()
    lines[40] = " 2.00000000e+01  nan-ish"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_sweeps(path)


def test_read_sweeps_missing_point_fails(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", falling, skip={700})
    with pytest.raises(dacsteps.StepError, match="sub-steps"):
        dacsteps.read_sweeps(path)


def test_read_sweeps_short_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", falling, substeps=1, skip=set(range(1000, 1024)))
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_sweeps(path)


def test_read_sweeps_shuffled_points_fail(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", falling)
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacsteps.StepError, match="point 10"):
        dacsteps.read_sweeps(path)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def test_steps_known_answer():
    steps, lsb = dacsteps.steps_lsb([3.0, 2.0, 0.0, 0.0])
    assert lsb == pytest.approx(1.0)
    assert steps == pytest.approx([1.0, 2.0, 0.0])


def test_steps_sign_follows_a_falling_vi():
    steps, _ = dacsteps.steps_lsb([0.40, 0.30, 0.35, 0.10])
    assert steps == pytest.approx([1.0, -0.5, 2.5])


def test_rising_transfer_fails():
    with pytest.raises(dacsteps.StepError):
        dacsteps.steps_lsb([0.1, 0.2, 0.3])


def test_transfer_with_a_gap_fails():
    with pytest.raises(dacsteps.StepError):
        dacsteps.steps_lsb([0.4, np.nan, 0.1])


def test_summary_finds_codes_of_extremes():
    levels = 0.5 - 4e-4 * np.arange(1024)
    levels[600:] -= 8e-4          # step 599 -> 600 is three nominal LSB
    levels[800:] += 4e-4          # step 799 -> 800 is zero
    result = dacsteps.summary(levels)
    lsb = (levels[0] - levels[-1]) / 1023
    assert result["code_max"] == 599
    assert result["step_max"] == pytest.approx(12e-4 / lsb)
    assert result["code_min"] == 799
    assert result["step_min"] == pytest.approx(0.0, abs=1e-9)
    assert result["lsb"] == pytest.approx(lsb)


def test_summary_of_a_swapped_leg_is_negative(tmp_path):
    # leg 1 weighs 1 LSB and leg 0 two, so 1 -> 2 steps back by one
    def swapped(code):
        return 0.5 - 4e-4 * ((code & ~3) + 2 * (code & 1) + (code >> 1 & 1))
    result = dacsteps.summary(dacsteps.read_sweeps(write_sweep(tmp_path / "s.txt", swapped)))
    lsb = (swapped(0) - swapped(1023)) / 1023
    assert result["step_min"] == pytest.approx(-4e-4 / lsb)
    assert result["code_min"] == 1
    assert result["step_max"] == pytest.approx(8e-4 / lsb)
    assert result["code_max"] == 0


def test_worst_picks_seeds_in_either_order():
    high = {"step_max": 3.1, "code_max": 511, "step_min": 0.8, "code_min": 7}
    low = {"step_max": 1.2, "code_max": 31, "step_min": -0.2, "code_min": 992}
    for results in ({4: high, 9: low}, {9: low, 4: high}):
        spread = dacsteps.worst(results)
        assert (spread["step_max"], spread["seed_max"], spread["code_max"]) == (3.1, 4, 511)
        assert (spread["step_min"], spread["seed_min"], spread["code_min"]) == (-0.2, 9, 992)
    swapped = dacsteps.worst({4: low, 9: high})
    assert (swapped["seed_max"], swapped["seed_min"]) == (9, 4)


def test_worst_of_nothing_fails():
    with pytest.raises(dacsteps.StepError):
        dacsteps.worst({})


# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------

CELLS = """* cells
.subckt other a b vdd vss
Nfirst a b vss vss nmos_lvt l=20n nfin=1
.ends other
.subckt dac d1 d0 ibias vi vdd vss
Nunit0 u0 pbias vdd vdd pmos_lvt l=400n
+ nfin=2
Rload vi vss 50k
NSwitch vi d0 u0 vdd pmos_lvt l=20n nfin=8
.ends dac
"""


def test_devices_of_one_subcircuit():
    assert netlist.subckt_devices(CELLS, "dac") == ["nunit0", "nswitch"]


def test_devices_of_missing_subcircuit_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.subckt_devices(CELLS, "ring")
    with pytest.raises(netlist.NetlistError):
        netlist.subckt_devices(".subckt dac a b\nR1 a b 1k\n.ends\n", "dac")


def test_header_parameters_and_missing_one(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VT_SIGMA", raising=False)
    monkeypatch.delenv("SIGNOFF_MISMATCH_SEEDS", raising=False)
    params = dac.header_params("* tt\n.param vdd=0.7\n.param vt_sigma=0.015\n")
    assert dac.parameter(params, "vt_sigma") == pytest.approx(0.015)
    with pytest.raises(dac.BenchError):
        dac.parameter(params, "mismatch_seeds")
    with pytest.raises(dac.BenchError):
        dac.parameter({"vt_sigma": "fifteen"}, "vt_sigma")


def test_offsets_are_fixed_and_scaled():
    first = dac.offsets(3, 2000, 0.015)
    assert first == pytest.approx(dac.offsets(3, 2000, 0.015))
    assert np.std(first) == pytest.approx(0.015, rel=0.1)
    assert not np.allclose(first, dac.offsets(4, 2000, 0.015))
    assert np.all(dac.offsets(0, 10, 0.015) == 0)


def evaluate(expression, sweep):
    text = expression.replace("v(code)", "x")
    return eval(text, {"floor": math.floor, "abs": abs, "min": min, "max": max, "x": sweep})


@pytest.mark.parametrize("code", [0, 1, 31, 32, 33, 511, 512, 1022, 1023])
def test_line_levels_are_the_code_lines_at_whole_values(code):
    levels = [evaluate(dac.line_level(name), float(code)) for name in dac_code.ports()]
    assert levels == pytest.approx(dac_code.lines(code), abs=1e-12)


def test_line_levels_move_together_across_a_carry():
    before, after = dac_code.levels(63), dac_code.levels(64)
    for name in dac_code.ports():
        middle = evaluate(dac.line_level(name), 63.25)
        assert middle == pytest.approx(before[name] + 0.25 * (after[name] - before[name]))


def test_line_level_of_an_unknown_port_fails():
    with pytest.raises(dac.BenchError):
        dac.line_level("dac_dump3")


def test_deck_alters_every_device_of_every_seed():
    text = dac.deck(["nunit0", "nswitch"], [0, 1, 2], 0.015, [1, 4])
    assert text.count("alter @n.xdut.nunit0[delvtrand]") == 3
    assert text.count("alter @n.xdut.nswitch[delvtrand]") == 3
    assert text.count("dc vcode 0 1023.5 1.0") == 3
    assert text.count("dc vcode 0 1023.125 0.25") == 3
    assert text.count(f"if $count = {1023 * 4 + 1}") == 3
    assert all(f"B{name} " in text for name in dac_code.ports())


def readback_log(devices, seeds, sigma, change=None):
    lines = []
    for seed in seeds:
        for name, value in zip(devices, dac.offsets(seed, len(devices), sigma)):
            if change and (seed, name) == change[0]:
                value = change[1]
            lines.append(f"delvtrand {seed} {name} = {value:.6e}")
    return "\n".join(lines)


def test_readback_passes_and_catches_a_lost_offset():
    devices, seeds = ["nunit0", "nswitch"], [0, 1, 2]
    dac.check_readback(readback_log(devices, seeds, 0.015), devices, seeds, 0.015)
    joined = readback_log(devices, seeds, 0.015).replace("\ndelvtrand 1", "Note: gmin\ndelvtrand 1", 1)
    dac.check_readback(joined.replace("\nNote: gmin", "Note: gmin"), devices, seeds, 0.015)
    with pytest.raises(dac.BenchError, match="reads"):
        dac.check_readback(readback_log(devices, seeds, 0.015, ((2, "nswitch"), 0.0)),
                           devices, seeds, 0.015)
    with pytest.raises(dac.BenchError, match="no offset"):
        dac.check_readback(readback_log(devices, [0, 1], 0.015), devices, seeds, 0.015)
