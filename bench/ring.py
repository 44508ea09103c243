#!/usr/bin/env python3
# ============================================================================
# ring.py  band coverage of the loaded ring
# ============================================================================
"""Ring bench: the DAC's output at both ends and vmid, then every band at both.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. By
hand it takes --corner and works in run/ring-CORNER.
"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

ROOT = sim.ROOT
DAC_DECK = ROOT / "bench" / "ring_dac.sp"
RING_DECK = ROOT / "bench" / "ring.sp"
DAC_FIGURES = ("vi_low_v", "vi_high_v", "rout_low_ohm", "rout_high_ohm", "cout_low_f", "cout_high_f",
               "vmid_v", "rmid_ohm", "cmid_f")
RING_FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_pct")
BANDS = 32
BAND_START = re.compile(r"^band \d")
BAND_LINE = re.compile(r"^band (\d+) dac ([01]) frequency ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?) GHz$")


class RingError(RuntimeError):
    pass


def pick(text, names, deck):
    """The named figures that a deck printed, each once and finite."""
    found = {}
    for name, value in sim.figures(text):
        if name in names:
            if name in found:
                raise RingError(f"{deck} printed {name} twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RingError(f"{deck} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise RingError(f"{deck} printed a value that is not finite for {', '.join(bad)}")
    return found


def band_frequencies(text):
    """Every band's frequency in GHz at both DAC ends, keyed (dac level, band)."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not BAND_START.match(line):
            continue
        match = BAND_LINE.match(line)
        if not match:
            raise RingError(f"ring.sp printed a garbled band line: {line!r}")
        band, level, value = int(match.group(1)), int(match.group(2)), float(match.group(3))
        if band >= BANDS or (level, band) in found:
            raise RingError(f"ring.sp printed band {band} at DAC end {level} out of range or twice")
        if not math.isfinite(value):
            raise RingError(f"ring.sp printed a frequency that is not finite for band {band}")
        found[(level, band)] = value
    missing = [f"{band}/{level}" for level in (0, 1) for band in range(BANDS)
               if (level, band) not in found]
    if missing:
        raise RingError(f"ring.sp printed no frequency for band/DAC end {', '.join(missing[:4])}"
                        + (" and others" if len(missing) > 4 else ""))
    return found


def ring_text(levels):
    """The ring deck with the DAC's output at both ends as parameters."""
    lines = sim.wrap(RING_DECK).splitlines()
    params = [f".param vi_low={levels['vi_low_v']:.6f} vi_high={levels['vi_high_v']:.6f}",
              f".param rout_low={levels['rout_low_ohm']:.6g} rout_high={levels['rout_high_ohm']:.6g}",
              f".param cout_low={levels['cout_low_f']:.6g} cout_high={levels['cout_high_f']:.6g}",
              f".param vmid={levels['vmid_v']:.6f} rmid={levels['rmid_ohm']:.6g} cmid={levels['cmid_f']:.6g}"]
    return "\n".join(lines[:3] + params + lines[3:]) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=sorted(sim.MODELS))
    parser.add_argument("--dir")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "run" / f"ring-{args.corner}")
    sim.prepare(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))

    try:
        text = sim.run_deck(sim.wrap(DAC_DECK), folder, "ring_dac")
        levels = pick(text, DAC_FIGURES, "ring_dac.sp")
        if not levels["vi_low_v"] > levels["vi_high_v"] > 0:
            raise RingError(f"DAC output {levels['vi_low_v']:.4f} V at code 0 and "
                            f"{levels['vi_high_v']:.4f} V at 1023 is not a falling range")
        passive = [name for name in DAC_FIGURES[2:] if not levels[name] > 0]
        if passive:
            raise RingError(f"DAC or vmid output is not a positive level, R and C: {', '.join(passive)}")
        text = sim.run_deck(ring_text(levels), folder, "ring")
        bands = pick(text, RING_FIGURES, "ring.sp")
        # every band printed once
        band_frequencies(text)
    except (RingError, RuntimeError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1

    for key, value in {**levels, **bands, "cpu_s": cpu_seconds()}.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
