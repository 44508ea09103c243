#!/usr/bin/env python3
# ============================================================================
# phase_noise_plot.py  phase noise by source from a jitter run
# ============================================================================

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LABELS = {"ring_devices": "ring devices", "ring_bias": "ring band bias", "dac_vi": "DAC (vi)",
          "pump_vp": "pump (vp)", "reference_path": "reference path", "reference_source": "reference source"}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "run" / "jitter-tt"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "phase_noise.png"
    path = folder / "jitter.json"
    if not path.exists():
        raise SystemExit(f"phase_noise_plot.py: no {path}")
    report = json.loads(path.read_text())
    try:
        spectrum = report["spectrum"]
        frequency = [value / 1e6 for value in spectrum["frequency"]]
        shares = report["share_ps"]
    except KeyError as error:
        raise SystemExit(f"phase_noise_plot.py: {path} lacks {error}") from None

    figure, axes = plt.subplots(figsize=(8.0, 4.3))
    axes.semilogx(frequency, spectrum["free_ring_l_dbc"], color="0.6", linestyle="--",
                  label="ring free-running (all its sources)")
    for name, values in spectrum["l_dbc"].items():
        axes.semilogx(frequency, values, label=f"{LABELS.get(name, name)}, {shares[name]:.2f} ps")
    axes.semilogx(frequency, spectrum["total_l_dbc"], color="black", linewidth=2,
                  label=f"total in lock, {report['rj_ps']:.2f} ps rms")
    axes.set_xlabel("offset (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(1e-2, frequency[-1])
    lowest = min(min(values) for values in spectrum["l_dbc"].values())
    axes.set_ylim(max(lowest, -170) - 5, max(spectrum["total_l_dbc"]) + 20)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7)
    axes.set_title(f"Phase noise ESTIMATE at {report['carrier_hz'] / 1e9:.2f} GHz, corner {report['corner']}, "
                   f"run {folder.name}\n(integrated 100 kHz to 125 MHz, made by scripts/phase_noise_plot.py)",
                   fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
