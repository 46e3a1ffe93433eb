"""Datasheet plots from a typical run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bench.compression import sweep  # noqa: E402
from eurypa import det  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def compression_plot(run, path):
    """Gain and AM-PM against available input power, pump on and off."""
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    for name, label in (("on", "PUMP_EN high"), ("off", "PUMP_EN low")):
        each = sweep(run, name)
        phase = each.phase_deg - each.phase_deg[0]
        gain_axis.plot(each.input_dbm, each.gain_db, "o-", label=label, markersize=3)
        phase_axis.plot(each.input_dbm, phase, "o-", label=label, markersize=3)
    gain_axis.set(xlabel="available input power (dBm)", ylabel="gain (dB)", title="60 GHz gain")
    phase_axis.set(xlabel="available input power (dBm)", ylabel="phase change (deg)", title="AM-PM")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}", flush=True)


def det_plot(path):
    """The fixed DET curve."""
    curve = det.read_curve(ROOT / "data" / "det_curve.csv")
    figure, axis = plt.subplots(figsize=(3.8, 3.2), dpi=100)
    axis.plot(curve.pout_dbm, curve.det_v, "o-", markersize=3)
    axis.axvspan(-8, 2, alpha=0.1)
    axis.set(xlabel="output power (dBm)", ylabel="DET (V)", title="DET fixed curve")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}", flush=True)


def main(folder):
    # draw each plot from the run folder
    compression_plot(Path(folder) / "spec" / "compression" / "tt", ROOT / "doc" / "compression.png")
    det_plot(ROOT / "doc" / "det_curve.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/main")
