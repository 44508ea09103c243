# ============================================================================
# test_dacsteps.py  known-answer tests of the DAC step figures
# ============================================================================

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


def write_run(path, value, hold=2e-9, skip=(), stop=None):
    """A transient file of t and vi: value(n) at the end of code n's hold.

    Points inside each hold sit off the final level, as a settling run's do.
    """
    stop = 1024 * hold if stop is None else stop
    lines = [f" 0.00000000e+00  {value(0) + 1e-3:.9e} "]
    for code in range(1024):
        start = code * hold
        for share, level in ((0.005, value(code) + 5e-3), (0.4, value(code) + 1e-5)):
            if start + share * hold < stop:
                lines.append(f" {start + share * hold:.8e}  {level:.9e} ")
        if code not in skip and start + hold <= stop:
            lines.append(f" {start + hold:.8e}  {value(code):.9e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Transient files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("hold", [2e-9, 4e-9])
def test_read_holds_takes_each_code_at_its_hold_end(tmp_path, hold):
    levels = dacsteps.read_holds(write_run(tmp_path / "seed01.txt", falling, hold), hold)
    assert levels[0] == pytest.approx(0.5, abs=1e-9)
    assert levels[3] == pytest.approx(0.5 - 12e-4, abs=1e-9)
    assert levels[1023] == pytest.approx(0.5 - 4e-4 * 1023, abs=1e-9)
    assert np.all(np.diff(levels) < 0)


def test_read_holds_at_the_wrong_hold_fails(tmp_path):
    path = write_run(tmp_path / "seed01.txt", falling, 2e-9)
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_holds(path, 1e-9)
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_holds(path, 4e-9)


def test_read_holds_missing_file_fails(tmp_path):
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_holds(tmp_path / "seed07.txt", 2e-9)


def test_read_holds_garbled_line_fails(tmp_path):
    path = write_run(tmp_path / "seed01.txt", falling)
    lines = path.read_text().splitlines()
    lines[40] = " 2.00000000e-08  nan-ish"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_holds(path, 2e-9)


def test_read_holds_missing_hold_end_fails(tmp_path):
    path = write_run(tmp_path / "seed01.txt", falling, skip={700})
    with pytest.raises(dacsteps.StepError, match="code 700"):
        dacsteps.read_holds(path, 2e-9)


def test_read_holds_short_run_fails(tmp_path):
    path = write_run(tmp_path / "seed01.txt", falling, stop=1000 * 2e-9)
    with pytest.raises(dacsteps.StepError, match="ends"):
        dacsteps.read_holds(path, 2e-9)


def test_read_holds_shuffled_points_fail(tmp_path):
    path = write_run(tmp_path / "seed01.txt", falling)
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacsteps.StepError, match="rise"):
        dacsteps.read_holds(path, 2e-9)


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
    result = dacsteps.summary(dacsteps.read_holds(write_run(tmp_path / "s.txt", swapped), 2e-9))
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


@pytest.mark.parametrize("code", [0, 1, 31, 32, 33, 511, 512, 1022, 1023])
def test_code_lines_hold_each_code(code):
    hold, edge = 2e-9, 20e-12
    table = [dac_code.lines(value) for value in range(1024)]
    for index, name in enumerate(dac_code.ports()):
        fields = dac.pwl([row[index] for row in table], hold, edge).split()
        times = [float(value) for value in fields[0::2]]
        levels = [float(value.strip("{}").split("*")[0]) for value in fields[1::2]]
        for when in (code * hold + edge, (code + 1) * hold):
            level = np.interp(when, times, levels)
            assert level == pytest.approx(dac_code.lines(code)[index], abs=1e-6), name


def test_code_line_edge_starts_with_its_hold():
    fields = dac.pwl([0, 0, 1, 1, 0], 2e-9, 20e-12).split()
    assert fields == ["0", "{0*vdd}", "4e-09", "{0*vdd}", "4.02e-09", "{1*vdd}",
                      "8e-09", "{1*vdd}", "8.02e-09", "{0*vdd}"]


def test_deck_alters_every_device_of_every_seed():
    devices = ["n.xdut.nunit0", "n.xbias.npass", "npump"]
    text = dac.deck(devices, [0, 1, 2], 0.015, 2e-9)
    for name in devices:
        assert text.count(f"alter @{name}[delvtrand]") == 3
    assert text.count("tran 2e-09 2.048e-06 0 2e-09") == 3
    for seed in range(3):
        assert f"wrdata seed{seed:02d}.txt v(vi)" in text
    assert "alter @c.xdut.cpole[capacitance] = 1e-15" in text
    assert all(f"V{name} " in text for name in dac_code.ports())


def test_instances_of_dac_bias_and_pump():
    cells = CELLS + ".subckt bias a b\nNpass a b 0 0 pmos_lvt l=20n nfin=8\n.ends bias\n"
    assert dac.instances(cells) == ["n.xdut.nunit0", "n.xdut.nswitch", "n.xbias.npass", "npump"]


def test_offsets_echo_exactly():
    for value in dac.offsets(5, 200, 0.015):
        assert float(f"{value:g}") == value


def readback_log(devices, seeds, sigma, change=None):
    lines = []
    for seed in seeds:
        for name, value in zip(devices, dac.offsets(seed, len(devices), sigma)):
            if change and (seed, name) == change[0]:
                value = change[1]
            lines.append(f"delvtrand {seed} {name} = {value:g}")
    return "\n".join(lines)


def test_readback_passes_and_catches_a_lost_offset():
    devices, seeds = ["n.xdut.nunit0", "n.xdut.nswitch"], [0, 1, 2]
    dac.check_readback(readback_log(devices, seeds, 0.015), devices, seeds, 0.015)
    joined = readback_log(devices, seeds, 0.015).replace("\ndelvtrand 1", "Note: gmin\ndelvtrand 1", 1)
    dac.check_readback(joined.replace("\nNote: gmin", "Note: gmin"), devices, seeds, 0.015)
    with pytest.raises(dac.BenchError, match="reads"):
        dac.check_readback(readback_log(devices, seeds, 0.015, ((2, "n.xdut.nswitch"), 0.0)),
                           devices, seeds, 0.015)
    with pytest.raises(dac.BenchError, match="no offset"):
        dac.check_readback(readback_log(devices, [0, 1], 0.015), devices, seeds, 0.015)
    drifted = dac.offsets(1, 2, 0.015)[1] * (1 + 1e-5)
    with pytest.raises(dac.BenchError, match="reads"):
        dac.check_readback(readback_log(devices, seeds, 0.015, ((1, "n.xdut.nswitch"), drifted)),
                           devices, seeds, 0.015)


def test_pole_readback():
    dac.check_pole("Note: x\ndac_cpole = 1E-15\n")
    with pytest.raises(dac.BenchError, match="reads"):
        dac.check_pole("dac_cpole = 1.3E-12\n")
    with pytest.raises(dac.BenchError, match="no readback"):
        dac.check_pole("dac_cpole = \n")
