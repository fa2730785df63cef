"""Datasheet plots from the last whole signoff run: tuning curves, lock transient, closed loop and phase noise."""

import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure

RUNS = Path(os.environ.get("PLOT_RUNS", ROOT / "build" / "signoff" / "furrow" / "spec"))
SCHEMATIC_RUNS = ROOT / "build" / "signoff" / "vco_schematic"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_hot", "ff_cold")


def band_curves(table):
    rows = list(csv.DictReader(open(table)))
    for band in range(16):
        points = [row for row in rows if int(row["band"]) == band]
        yield band, [float(row["vctrl_v"]) for row in points], [float(row["frequency_hz"]) / 1e6 for row in points]


def tuning():
    """Extracted vco from the last signoff run, with the bare schematic of make tuning-schematic dashed where run."""
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = RUNS / "vco" / corner / "tuning.csv"
        if not table.is_file():
            raise SystemExit(f"{table} is missing: run make signoff")
        colours = plt.cm.viridis(np.linspace(0, 0.9, 16))
        for band, vctrl, frequency in band_curves(table):
            axis.plot(vctrl, frequency, color=colours[band], linewidth=1)
        schematic = SCHEMATIC_RUNS / corner / "spec" / "vco" / corner / "tuning.csv"
        title = f"{corner}, extracted"
        if schematic.is_file():
            for band, vctrl, frequency in band_curves(schematic):
                axis.plot(vctrl, frequency, color=colours[band], linewidth=0.8, linestyle="--")
            title += " (schematic dashed)"
        axis.axhspan(398, 800, color="0.9", zorder=0)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (MHz)")
    figure.suptitle("vco bench: 16 bands inside VLO to VHI")
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning.png", dpi=80)


def lock(corner="tt"):
    folder = RUNS / "loop" / corner
    for name in ("vctrl.txt", "phase_error.txt"):
        if not (folder / name).is_file():
            raise SystemExit(f"{folder / name} is missing: run make signoff")
    vctrl = np.loadtxt(folder / "vctrl.txt")
    error = np.loadtxt(folder / "phase_error.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(error[:, 0] * 1e6, error[:, 2] * 1e9, marker=".", markersize=2, linewidth=0.8)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"loop bench, settling run at {corner}: N = 15.8, 2 ns step at 1.5 us\n"
                  "(transistor bias, pfd, pump and filter; phase-domain oscillator and divider)", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "lock.png", dpi=80)


def closed_loop():
    from model import linear

    folders = {corner: RUNS / "linear" / corner for corner in CORNERS}
    for folder in folders.values():
        if not (folder / linear.TABLE).is_file():
            raise SystemExit(f"{folder / linear.TABLE} is missing: run make signoff")
    linear.closed_loop_plot(folders, PLOTS / "closed_loop.png")


def phase_noise(corner="tt"):
    from model import noise

    folder = RUNS / "noise" / corner
    if not (folder / "phase_noise.csv").is_file():
        raise SystemExit(f"{folder / 'phase_noise.csv'} is missing: run make signoff")
    noise.plot(folder, PLOTS / "phase_noise.png")


PLOTTERS = {"tuning": tuning, "lock": lock, "closed_loop": closed_loop, "phase_noise": phase_noise}

if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[1:] or list(PLOTTERS):
        PLOTTERS[name]()
