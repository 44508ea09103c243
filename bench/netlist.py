# ============================================================================
# netlist.py  transistor count and raw-file reader
# ============================================================================

import re
from pathlib import Path

import numpy as np


class NetlistError(RuntimeError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _instance_cell(fields):
    """Subcircuit name of an X line: the last field that is not name=value."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise NetlistError(f"cannot read instance line: {' '.join(fields)}")
    return names[-1].lower()


def count_transistors(text):
    """FinFETs (instances named N...) under the top level of a flat deck text.

    Subcircuits are expanded; an instance of an undefined subcircuit fails.
    """
    bodies = {}
    top = []
    current = None
    for line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword == ".control":
            current = "#control"
            bodies[current] = []
        elif keyword == ".endc":
            current = None
        elif current is not None:
            bodies[current].append(fields)
        else:
            top.append(fields)

    memo = {}

    def count(lines, stack):
        total = 0
        for fields in lines:
            first = fields[0][0].lower()
            if first == "n":
                total += 1
            elif first == "x":
                cell = _instance_cell(fields)
                if cell not in bodies:
                    raise NetlistError(f"undefined subcircuit {cell}")
                if cell in stack:
                    raise NetlistError(f"recursive subcircuit {cell}")
                if cell not in memo:
                    memo[cell] = count(bodies[cell], stack | {cell})
                total += memo[cell]
        return total

    return count(top, frozenset())


def subckt_devices(text, cell):
    """Names of the FinFETs (instances named N...) written in one subcircuit."""
    names = []
    inside = False
    for line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends" and inside:
            if not names:
                raise NetlistError(f"subcircuit {cell} holds no transistor")
            return names
        elif inside and keyword[0] == "n":
            names.append(fields[0].lower())
    raise NetlistError(f"no complete subcircuit {cell}")


def expand_includes(path, seen=None):
    """Deck text with every .include inlined (paths relative to the deck)."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    parts = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.inc(lude)?\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(2))
            if not target.is_absolute():
                target = path.parent / target
            if target.name.endswith(".pm"):
                continue
            if not target.exists():
                raise NetlistError(f"{path}: missing include {target}")
            parts.append(expand_includes(target, seen))
        else:
            parts.append(line)
    return "\n".join(parts)


def read_raw(path):
    """Reads an ngspice binary raw file of a transient run.

    Returns a dict from lower-case vector name to a float array.
    """
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NetlistError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count_vars = count_points = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise NetlistError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if not count_vars or count_points is None or len(names) != count_vars:
        raise NetlistError(f"{path}: unreadable header")
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype=np.float64)
    if body.size < count_vars * count_points:
        raise NetlistError(f"{path}: {body.size} values, expected {count_vars * count_points}")
    table = body[:count_vars * count_points].reshape(count_points, count_vars)
    return {name: table[:, index] for index, name in enumerate(names)}
