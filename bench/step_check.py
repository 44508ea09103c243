#!/usr/bin/env python3
# ============================================================================
# step_check.py  loop figures at a 2 ps and a 1 ps time step
# ============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

FIGURES = ["step_ps", "lock_ps", "inj_error_ps", "spur_dbc", "power_mw", "step_agree_pct", "cpu_s_per_cycle"]


def run(corner, step, folder, earlier=None):
    command = [sys.executable, str(sim.ROOT / "bench" / "loop.py"), "--corner", corner,
               "--step", step, "--dir", str(folder)]
    # The 1 ps run takes the 2 ps run's fit and calibration, so only the
    # time step differs between the two.
    if earlier:
        command += ["--fit", str(earlier / "fit" / "fit.json"),
                    "--calibration", str(earlier / "calibration.json")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"step_check.py: loop run at {step} failed, see {folder}")
    figures = dict(sim.figures(result.stdout))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"step_check.py: the {step} run printed no {', '.join(missing)}")
    return figures


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    base = sim.ROOT / "run"
    coarse = run(corner, "2p", base / f"step-2p-{corner}")
    fine = run(corner, "1p", base / f"step-1p-{corner}", base / f"step-2p-{corner}")
    print(f"{'figure':<16} {'2 ps':>10} {'1 ps':>10} {'change':>10}")
    for name in FIGURES:
        print(f"{name:<16} {coarse[name]:>10.3f} {fine[name]:>10.3f} {coarse[name] - fine[name]:>+10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
