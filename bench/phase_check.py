#!/usr/bin/env python3
# ============================================================================
# phase_check.py  loop starts 20 ps apart give the same inj_error
# ============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

SHIFT_PS = 20.0
LIMIT_PS = 2.0
CYCLES   = 7


def run(corner, shift, folder, earlier=None):
    command = [sys.executable, str(sim.ROOT / "bench" / "loop.py"), "--corner", corner,
               "--cycles", str(CYCLES), "--phase-ps", str(shift), "--dir", str(folder)]
    if earlier:
        command += ["--fit", str(earlier / "fit" / "fit.json"),
                    "--calibration", str(earlier / "calibration.json")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"phase_check.py: loop run at {shift} ps failed, see {folder}")
    figures = dict(sim.figures(result.stdout))
    if "inj_error_signed_ps" not in figures:
        raise SystemExit(f"phase_check.py: run at {shift} ps printed no inj_error")
    return figures["inj_error_signed_ps"]


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    base = sim.ROOT / "run"
    first = run(corner, 0.0, base / f"phase-0-{corner}")
    second = run(corner, SHIFT_PS, base / f"phase-20-{corner}", base / f"phase-0-{corner}")
    difference = abs(second - first)
    print(f"inj_error_start0_ps = {first:.3f}")
    print(f"inj_error_start20_ps = {second:.3f}")
    print(f"inj_error_difference_ps = {difference:.3f}")
    print(f"phase check {'met' if difference <= LIMIT_PS else 'missed'}: limit {LIMIT_PS} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
