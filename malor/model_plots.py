"""Draws doc/model_long_eye.png and doc/model_dynamic_range.png from the run folders of `make model-runs`.

Run as `python3 -m malor.model_plots RUNS OUT_FOLDER`, where RUNS holds one folder for each corner.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import prbs  # noqa: E402
from .data import BadInput, main_guard, read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
LABELS = {"hi": "high range, 20 uA pp", "lo": "low range, 200 uA pp"}
FOOTER = "Verilog-A model fitted to the transistors (extracted blocks) at each corner; drawn by malor/model_plots.py"


def long_eye(runs, out):
    figure, axes = plt.subplots(len(CORNERS), 2, figsize=(9, 3.2 * len(CORNERS)), squeeze=False)
    bit = prbs.BIT_NS * 1e-9
    start = (prbs.START_NS + prbs.SKIPPED_BITS * prbs.BIT_NS) * 1e-9
    for row, corner in enumerate(CORNERS):
        table = read_table(runs / corner / "long_eyes.txt", need=("time", "vd_long_hi", "vd_long_lo"))
        time = np.real(table["time"])
        grid = np.arange(start, time[-1] - 2 * bit, bit / 50)
        for column, band in enumerate(("hi", "lo")):
            signal = np.interp(grid, time, np.real(table[f"vd_long_{band}"])) * 1e3
            folded = ((grid - start) % (2 * bit)) * 1e9
            counts, x_edges, y_edges = np.histogram2d(folded, signal, bins=(100, 120))
            axis = axes[row][column]
            axis.imshow(np.log1p(counts.T), origin="lower", aspect="auto", cmap="magma",
                        extent=(x_edges[0], x_edges[-1], y_edges[0], y_edges[-1]))
            axis.set(xlabel="time (ns)", ylabel="v(outp, outn) (mV)", title=f"{corner}, {LABELS[band]}")
    figure.suptitle("PRBS15 eyes with seeded input noise, 32767 bits")
    figure.text(0.5, 0.005, FOOTER, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out, dpi=80)


def dynamic_range(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner, style in zip(CORNERS, ("-o", "--s", "-.^", ":v", "-d")):
        for band in ("hi", "lo"):
            path = runs / corner / f"sweep_{band}.txt"
            if not path.is_file():
                raise BadInput(f"{path} is missing")
            table = np.loadtxt(path, ndmin=2)
            label = f"{corner}, {'high' if band == 'hi' else 'low'} range"
            axes[0].semilogx(table[:, 0] * 1e6, np.clip(table[:, 2], -100, 100), style, markersize=3, label=label)
            axes[1].loglog(table[:, 0] * 1e6, table[:, 4] * 1e3, style, markersize=3, label=label)
    axes[0].axhline(60, color="grey", linewidth=0.8)
    axes[0].set(xlabel="input amplitude (uA pp)", ylabel="eye opening over settled swing (%)", ylim=(-100, 105))
    axes[1].set(xlabel="input amplitude (uA pp)", ylabel="settled swing (mV)")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Dynamic range, PRBS7 at 500 Mb/s with seeded input noise")
    figure.text(0.5, 0.005, FOOTER, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=80)


def main():
    if len(sys.argv) != 3:
        raise BadInput("usage: python3 -m malor.model_plots RUNS OUT_FOLDER")
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    long_eye(runs, folder / "model_long_eye.png")
    dynamic_range(runs, folder / "model_dynamic_range.png")


if __name__ == "__main__":
    main_guard(main)
