# ============================================================================
# dac_code.py  code lines of the steered integral DAC
# ============================================================================

import re
from pathlib import Path

UNITS = 32
CODES = UNITS * UNITS
SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "dac.sp"


class CodeError(ValueError):
    pass


def ports():
    """Code ports of the subcircuit in port order, each group from its top bit down.

    Unit 31 never feeds the top, so dac_top31 has no port. A unit's dump switch
    is a pMOS on the top select of the unit below, so dac_dump has none either.
    """
    return ([f"dac_top{index}" for index in reversed(range(UNITS - 1))]
            + [f"dac_fine{index}" for index in reversed(range(UNITS))]
            + [f"dac_tap{index}" for index in reversed(range(UNITS))])


def split(code):
    """Unit k on the taps and the tap j that it feeds."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise CodeError(f"DAC code {code!r} is not a whole number")
    if not 0 <= code < CODES:
        raise CodeError(f"DAC code {code} outside 0-{CODES - 1}")
    return divmod(code, UNITS)


def levels(code):
    """Level of every code port by name, 1 for a select asserted."""
    unit, tap = split(code)
    found = {}
    for index in range(UNITS):
        found[f"dac_top{index}"] = int(index < unit)
        found[f"dac_fine{index}"] = int(index == unit)
        found[f"dac_tap{index}"] = int(index == tap)
    return found


def lines(code):
    found = levels(code)
    return [found[name] for name in ports()]


def schematic_ports(text=None):
    """Ports of the dac subcircuit as the schematic declares them."""
    text = SCHEMATIC.read_text() if text is None else text
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+dac\s+(.*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CodeError("no dac subcircuit in the schematic")
    return match.group(1).split()
