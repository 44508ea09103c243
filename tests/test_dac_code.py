# ============================================================================
# test_dac_code.py  known answers of the DAC code lines
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dac_code  # noqa: E402


def asserted(code):
    return {name for name, level in zip(dac_code.ports(), dac_code.lines(code)) if level}


def test_ports_follow_the_schematic():
    declared = dac_code.schematic_ports()
    assert declared[-4:] == ["ibias", "vi", "vdd", "vss"]
    assert declared[:-4] == dac_code.ports()
    assert len(declared) <= 100


def test_port_order():
    names = dac_code.ports()
    assert names[:2] == ["dac_top30", "dac_top29"]
    assert names[30:33] == ["dac_top0", "dac_fine31", "dac_fine30"]
    assert names[-1] == "dac_tap0"
    assert len(names) == 95


@pytest.mark.parametrize("code, expected", [
    (0, {"dac_fine0", "dac_tap0"}),
    (31, {"dac_fine0", "dac_tap31"}),
    (32, {"dac_top0", "dac_fine1", "dac_tap0"}),
    (1023, {f"dac_top{unit}" for unit in range(31)} | {"dac_fine31", "dac_tap31"}),
])
def test_known_codes(code, expected):
    assert asserted(code) == expected


def test_code_one_step_below_a_carry_differs():
    assert asserted(33) == {"dac_top0", "dac_fine1", "dac_tap1"}
    assert asserted(63) != asserted(64)
    assert len(dac_code.lines(700)) == len(dac_code.ports())


@pytest.mark.parametrize("code", [-1, 1024, 3.0, "5", True, None])
def test_bad_code_fails(code):
    with pytest.raises(dac_code.CodeError):
        dac_code.lines(code)


def test_schematic_without_the_subcircuit_fails():
    with pytest.raises(dac_code.CodeError):
        dac_code.schematic_ports(".subckt ring vp vi vdd vss\n.ends\n")
