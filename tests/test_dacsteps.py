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


def write_sweep(path, places, values, between=True, skip=()):
    """A sweep file of position and vi with the given values at places.

    Points between the places sit off the levels, as a sweep's do.
    """
    lines = []
    for index, (place, value) in enumerate(zip(places, values)):
        if index and between:
            for step in range(places[index - 1] + 1, place):
                lines.append(f" {float(step):.8e}  {value + 5e-3:.9e} ")
        if index not in skip:
            lines.append(f" {float(place):.8e}  {value:.9e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_boundary_codes_hold_every_carry_and_segment_end():
    codes = dacsteps.boundary_codes()
    assert len(codes) == 128
    assert codes[:2] == [0, 1] and codes[-2:] == [1022, 1023]
    for unit in range(1, 32):
        assert set(range(32 * unit - 2, 32 * unit + 2)) <= set(codes)
    starts, _, _ = dacsteps.steps_lsb(codes, falling(np.array(codes)))
    assert len(starts) == 95
    assert {31, 32, 30, 991, 992, 990, 0, 1022} <= set(starts.tolist())
    assert 2 not in starts and 500 not in starts


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def test_read_sweep_takes_each_code_at_its_place(tmp_path):
    places = [0, 2, 5, 7]
    values = [0.5, 0.4996, 0.4992, 0.40]
    levels = dacsteps.read_sweep(write_sweep(tmp_path / "seed01.txt", places, values), places)
    assert levels == pytest.approx(values, abs=1e-12)


def test_read_sweep_at_the_wrong_places_fails(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", [0, 2, 5], [0.5, 0.4, 0.3], between=False)
    with pytest.raises(dacsteps.StepError, match="no sweep point"):
        dacsteps.read_sweep(path, [0, 3, 5])
    with pytest.raises(dacsteps.StepError, match="ends"):
        dacsteps.read_sweep(path, [0, 2, 6])


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_sweep(tmp_path / "seed07.txt", [0, 2])


def test_read_sweep_garbled_line_fails(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", [0, 2, 4], [0.5, 0.4, 0.3])
    lines = path.read_text().splitlines()
    lines[2] = " 2.00000000e+00  nan-ish"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacsteps.StepError):
        dacsteps.read_sweep(path, [0, 2, 4])
    lines[2] = " 2.00000000e+00  0.4  0.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacsteps.StepError, match="columns"):
        dacsteps.read_sweep(path, [0, 2, 4])


def test_read_sweep_missing_place_fails(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", [0, 2, 4, 6], [0.5, 0.4, 0.3, 0.2], skip={2})
    with pytest.raises(dacsteps.StepError, match="no sweep point at 4"):
        dacsteps.read_sweep(path, [0, 2, 4, 6])


def test_read_sweep_shuffled_points_fail(tmp_path):
    path = write_sweep(tmp_path / "seed01.txt", [0, 2, 4], [0.5, 0.4, 0.3])
    lines = path.read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dacsteps.StepError, match="rise"):
        dacsteps.read_sweep(path, [0, 2, 4])


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def test_steps_known_answer():
    starts, steps, lsb = dacsteps.steps_lsb([0, 1, 2, 3], [3.0, 2.0, 0.0, 0.0], full=4)
    assert lsb == pytest.approx(1.0)
    assert starts.tolist() == [0, 1, 2]
    assert steps == pytest.approx([1.0, 2.0, 0.0])


def test_steps_only_between_adjacent_codes():
    codes = [0, 1, 5, 6, 9]
    starts, steps, lsb = dacsteps.steps_lsb(codes, [0.9, 0.8, 0.5, 0.3, 0.0], full=10)
    assert lsb == pytest.approx(0.1)
    assert starts.tolist() == [0, 5]
    assert steps == pytest.approx([1.0, 2.0])


def test_steps_sign_follows_a_falling_vi():
    _, steps, _ = dacsteps.steps_lsb([0, 1, 2, 3], [0.40, 0.30, 0.35, 0.10], full=4)
    assert steps == pytest.approx([1.0, -0.5, 2.5])


def test_rising_transfer_fails():
    with pytest.raises(dacsteps.StepError):
        dacsteps.steps_lsb([0, 1, 2], [0.1, 0.2, 0.3], full=3)


def test_transfer_with_a_gap_fails():
    with pytest.raises(dacsteps.StepError):
        dacsteps.steps_lsb([0, 1, 2], [0.4, np.nan, 0.1], full=3)


def test_codes_without_both_ends_fail():
    with pytest.raises(dacsteps.StepError, match="from 0"):
        dacsteps.steps_lsb([0, 1, 2], [0.4, 0.3, 0.2])
    with pytest.raises(dacsteps.StepError, match="from 0"):
        dacsteps.steps_lsb([1, 2, 1023], [0.4, 0.3, 0.2])
    with pytest.raises(dacsteps.StepError, match="rise"):
        dacsteps.steps_lsb([0, 2, 1, 1023], [0.4, 0.3, 0.35, 0.2])
    with pytest.raises(dacsteps.StepError, match="adjacent"):
        dacsteps.steps_lsb([0, 1023], [0.4, 0.2])


def test_summary_finds_codes_of_extremes():
    codes = dacsteps.boundary_codes()
    full = 0.5 - 4e-4 * np.arange(1024)
    full[600:] -= 8e-4          # step 575 -> 576 stays, 599 -> 600 is not held
    full[608:] -= 8e-4          # step 607 -> 608 is three nominal LSB
    full[768:] += 4e-4          # step 767 -> 768 is zero
    levels = full[codes]
    result = dacsteps.summary(codes, levels)
    lsb = (full[0] - full[-1]) / 1023
    assert result["code_max"] == 607
    assert result["step_max"] == pytest.approx(12e-4 / lsb)
    assert result["code_min"] == 767
    assert result["step_min"] == pytest.approx(0.0, abs=1e-9)
    assert result["lsb"] == pytest.approx(lsb)
    assert result["steps"] == 95


def test_summary_of_a_light_unit_before_a_heavy_one():
    # unit 4 weighs half a unit and the carry into unit 5 steps back
    full = 0.5 - 4e-4 * np.arange(1024)
    full[128:160] += 2e-4 * np.arange(32)
    full[160:] += 8e-3
    full[160:192] -= 4e-4 * np.arange(32)
    full[192:] -= 4e-4 * 31
    codes = dacsteps.boundary_codes()
    result = dacsteps.summary(codes, full[codes])
    lsb = (full[0] - full[-1]) / 1023
    assert result["code_min"] == 159
    assert result["step_min"] == pytest.approx(-14e-4 / lsb)
    assert result["code_max"] in (160, 190)
    assert result["step_max"] == pytest.approx(8e-4 / lsb)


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


def line_sources(text):
    """Level of every code line as a function of the sweep position."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][1:] not in dac_code.ports():
            continue
        if fields[0].startswith("V"):
            level = float(fields[3].strip("{}").split("*")[0])
            found[fields[1]] = lambda place, level=level: level
        else:
            numbers = [float(value) for value in
                       line.split("pwl(v(sweep),")[1].rstrip(")").split(",")]
            places, levels = numbers[0::2], numbers[1::2]
            found[fields[1]] = lambda place, p=places, v=levels: float(np.interp(place, p, v))
    return found


SWEEP = [1023, 1022, 993, 992, 991, 990, 961, 960, 33, 32, 31, 30, 1, 0]


def test_sweep_decodes_every_code_at_its_place():
    text = dac.deck(["npump"], [0], 0.015, SWEEP)
    sources = line_sources(text)
    assert sorted(sources) == sorted(dac_code.ports())
    for code, place in zip(SWEEP, dac.positions(SWEEP)):
        for index, name in enumerate(dac_code.ports()):
            assert sources[name](place) == pytest.approx(dac_code.lines(code)[index]), (code, name)


def test_sweep_places_of_carries_taps_and_far_taps():
    assert dac.positions([993, 992, 991, 990, 961]) == [0, 2, 5, 7, 8]
    assert dac.positions([0, 1, 2]) == [0, 2, 4]
    assert [dac.kind(*pair) for pair in ((32, 31), (31, 32), (62, 33), (33, 34))] == \
        ["carry", "carry", "travel", "swap"]


def test_switches_close_before_the_others_open():
    # code 992 to 991: unit 30 leaves the top for tap 31 and unit 31 leaves tap 0 for the dump
    sources = line_sources(dac.deck(["npump"], [0], 0.015, [992, 991]))
    assert sources["dac_fine30"](1) == 1 and sources["dac_tap31"](1) == 1
    assert sources["dac_fine31"](1) == 1 and sources["dac_tap0"](1) == 1
    assert sources["dac_top30"](1) == 1 and sources["dac_top30"](2) == 0
    assert sources["dac_fine31"](2) == 1 and sources["dac_fine31"](3) == 0
    assert sources["dac_tap0"](2) == 1 and sources["dac_tap0"](3) == 0


def test_taps_along_one_unit_change_at_one_point():
    # code 990 to 961: unit 30 moves from tap 30 to tap 1
    sources = line_sources(dac.deck(["npump"], [0], 0.015, [991, 990, 961]))
    assert sources["dac_tap30"](2) == 1 and sources["dac_tap1"](2) == 0
    assert sources["dac_tap30"](3) == 0 and sources["dac_tap1"](3) == 1
    assert sources["dac_tap30"](2.5) == pytest.approx(0.5)


def test_every_sweep_point_sits_on_a_flat_part_of_every_line():
    sources = line_sources(dac.deck(["npump"], [0], 0.015, SWEEP))
    for place in range(dac.positions(SWEEP)[-1] + 1):
        for name, level in sources.items():
            held = level(place)
            assert held in (0.0, 1.0), (name, place)
            assert level(place - 0.2) == held and level(place + 0.2) == held, (name, place)


def test_ramp_known_answer_of_a_swap_in_both_orders():
    assert dac.ramp([0, 1, 1], [0, 2, 3], False) == "0,0, 0.25,0, 0.75,1, 3,1"
    assert dac.ramp([1, 0, 0], [0, 2, 3], False) == "0,1, 1.25,1, 1.75,0, 3,0"


def test_ramp_of_a_top_line_at_a_carry():
    assert dac.ramp([1, 0], [0, 3], True) == "0,1, 1.25,1, 1.75,0, 3,0"


def test_ramp_with_garbled_positions_fails():
    with pytest.raises(ValueError):
        dac.ramp([0, 1], [0, 2, 3], False)
    with pytest.raises(ValueError):
        dac.ramp([0, 1, 0], [0, 2, 2], False)
    with pytest.raises(ValueError):
        dac.ramp([0], [0], False)


def test_deck_alters_every_device_of_every_seed():
    devices = ["n.xdut.nunit0", "n.xbias.npass0_upper", "npump"]
    text = dac.deck(devices, [0, 1, 2], 0.015, SWEEP)
    for name in devices:
        assert text.count(f"alter @{name}[delvtrand]") == 3
    last = dac.positions(SWEEP)[-1]
    assert text.count(f"dc vsweep 0 {last} 1") == 3
    for seed in range(3):
        assert f"wrdata seed{seed:02d}.txt v(vi)" in text
        assert f'echo "dac_current {seed} = $&current"' in text
    assert text.count("rusage totiter") == 3
    assert "klu" not in text.lower()


def test_seed_figures_known_answer_and_gaps():
    log = ("dac_current 0 = 1.00021E-05\nTotal iterations = 2181\n"
           "Note: x\ndac_current 1 = 5.15E-06\nTotal iterations = 7795\n")
    currents, iterations = dac.seed_figures(log, [0, 1])
    assert currents == {0: pytest.approx(10.0021e-6), 1: pytest.approx(5.15e-6)}
    assert iterations == {0: 2181, 1: 5614}
    with pytest.raises(dac.BenchError, match="seed 2"):
        dac.seed_figures(log, [0, 1, 2])
    with pytest.raises(dac.BenchError, match="iteration"):
        dac.seed_figures(log.replace("Total iterations = 7795", ""), [0, 1])
    with pytest.raises(dac.BenchError, match="iteration"):
        dac.seed_figures(log.replace("7795", "2000"), [0, 1])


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
