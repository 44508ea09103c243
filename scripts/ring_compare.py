#!/usr/bin/env python3
# ============================================================================
# ring_compare.py  band-by-band comparison of two ring bench runs
# ============================================================================
"""Compares two ring bench run folders figure by figure and band by band.

python3 scripts/ring_compare.py REFERENCE_FOLDER NEW_FOLDER

Exits 1 when a figure or a band moves beyond its bound or a log is missing,
garbled or incomplete.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ring  # noqa: E402

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

# figure, kind of bound, bound
BOUNDS = [
    ("f_low_ghz",   "relative", 0.003),
    ("f_high_ghz",  "relative", 0.003),
    ("overlap_pct", "absolute", 1.0),
]
BAND_BOUND = 0.005


def read(folder):
    """Figures and band frequencies of one run from its ring.log."""
    log = Path(folder) / "ring.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ring.RingError(f"{log}: {error}") from None
    return ring.pick(text, ring.RING_FIGURES, str(log)), ring.band_frequencies(text)


def moved(old, new, kind, bound):
    difference = new - old
    if kind == "relative":
        measured = abs(difference) / abs(old) if old != 0 else float("inf")
    else:
        measured = abs(difference)
    return measured > bound


def compare(reference, new):
    """Rows of (name, reference, new, bound text, passed) for every figure and band."""
    (old_figures, old_bands), (new_figures, new_bands) = reference, new
    rows = []
    for name, kind, bound in BOUNDS:
        old, now = old_figures[name], new_figures[name]
        rows.append((name, old, now, f"{kind} {bound:g}", not moved(old, now, kind, bound)))
    for level, band in sorted(old_bands):
        old, now = old_bands[(level, band)], new_bands[(level, band)]
        rows.append((f"band {band} dac {level}", old, now, f"relative {BAND_BOUND:g}",
                     not moved(old, now, "relative", BAND_BOUND)))
    return rows


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = compare(read(argv[1]), read(argv[2]))
    except ring.RingError as error:
        print(f"ring comparison failed: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<18} {'reference':>10} {'new':>10} {'change %':>9}  {'bound':<15} verdict")
    for name, old, now, bound, passed in rows:
        change = (now - old) / old * 100 if old != 0 else float("inf")
        print(f"{name:<18} {old:>10.6g} {now:>10.6g} {change:>+9.3f}  {bound:<15} "
              f"{'ok' if passed else 'MOVED'}")
    failed = [row[0] for row in rows if not row[4]]
    print(f"{len(rows)} figures, {len(failed)} beyond their bound"
          + (": " + ", ".join(failed) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
