#!/usr/bin/env python3
# ============================================================================
# step_check.py  loop at its own step against 2 ps
# ============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

# figure, limit, and whether the limit is an upper one
ROWS = [("lock_ps", 5.0, True), ("inj_error_ps", 10.0, True), ("spur_dbc", -30.0, True),
        ("step_agree_pct", 20.0, True)]
PRINTED = ["step_ps", "inj_error_end_ps", "power_mw", "cpu_s_per_cycle"]
SHARE = 0.2   # largest move, as a share of the figure's margin


def run(corner, folder, extra, earlier=None):
    command = [sys.executable, str(sim.ROOT / "bench" / "loop.py"), "--corner", corner,
               "--dir", str(folder)] + extra
    # The 2 ps run takes the first run's fit and calibration, so only the
    # step and the tolerances differ between the two.
    if earlier:
        command += ["--fit", str(earlier / "fit" / "fit.json"),
                    "--calibration", str(earlier / "calibration.json")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"step_check.py: loop run in {folder} failed")
    return loop_figures(result.stdout, folder)


def loop_figures(text, folder):
    """The judged figures of a loop run's output, a withheld timing error included."""
    figures = dict(sim.figures(text))
    if "inj_error_unsettled_ps" in figures:
        figures["inj_error_ps"] = figures["inj_error_unsettled_ps"]
    missing = [name for name, _, _ in ROWS if name not in figures]
    if missing:
        raise SystemExit(f"step_check.py: the output of {folder} holds no {', '.join(missing)}")
    return figures


def judged(own, fine, limit, upper):
    """Move of a figure, its margin at the fine step, and whether the move is within SHARE of it."""
    margin = (limit - fine) if upper else (fine - limit)
    if margin <= 0:
        return own - fine, margin, False
    move = own - fine
    return move, margin, abs(move) < SHARE * margin


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss"
    base = sim.ROOT / "run"
    # An earlier run at the corner's own step, whose output sits beside its
    # folder as FOLDER.out, spares the first run.
    if len(sys.argv) > 2:
        earlier = Path(sys.argv[2]).resolve()
        own = loop_figures((earlier.parent / f"{earlier.name}.out").read_text(), earlier)
    else:
        earlier = base / f"step-own-{corner}"
        own = run(corner, earlier, [])
    fine = run(corner, base / f"step-2p-{corner}", ["--step", "2p", "--default-tolerances"], earlier)
    print(f"{'figure':<16} {'own step':>10} {'2 ps':>10} {'move':>9} {'margin':>9}  verdict")
    failed = 0
    for name, limit, upper in ROWS:
        move, margin, within = judged(own[name], fine[name], limit, upper)
        verdict = "within" if within else "over"
        failed += not within
        print(f"{name:<16} {own[name]:>10.3f} {fine[name]:>10.3f} {move:>+9.3f} {margin:>9.3f}  "
              f"{verdict} a fifth of the margin")
    for name in PRINTED:
        if name in own and name in fine:
            print(f"{name:<16} {own[name]:>10.3f} {fine[name]:>10.3f} {own[name] - fine[name]:>+9.3f}")
    print(f"step_check_over = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
