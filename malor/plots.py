"""Plots of the main curves for the documents, from a `signoff sim` run of the ac and eye testbenches.

Run as `python3 -m malor.plots RUNS OUT.png`, where RUNS is the spec folder of that run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import prbs  # noqa: E402
from .data import read_table  # noqa: E402


def main():
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    figure, axes = plt.subplots(1, 3, figsize=(13, 3.6))
    response = read_table(runs / "ac" / "tt" / "ac_response.txt")
    for band, label in (("hi", "high range"), ("lo", "low range")):
        axes[0].semilogx(response["frequency"].real, 20 * np.log10(np.abs(response[f"zt_{band}"])), label=label)
    axes[0].set(xlabel="frequency (Hz)", ylabel="transimpedance (dBohm)", xlim=(1e3, 1e10), ylim=(20, 80))
    axes[0].legend()
    axes[0].grid(True, which="both", alpha=0.3)
    bit = prbs.BIT_NS * 1e-9
    for axis, band, label in ((axes[1], "hi", "high range, 20 uA pp"), (axes[2], "lo", "low range, 200 uA pp")):
        table = read_table(runs / "eye" / "tt" / f"eye_{band}.txt")
        time, signal = table["time"], table["vdiff"]
        start = (prbs.START_NS + prbs.SKIPPED_BITS * prbs.BIT_NS) * 1e-9
        keep = time >= start
        folded = ((time[keep] - start) % (2 * bit)) * 1e9
        cuts = np.nonzero(np.diff(folded) < 0)[0] + 1
        for piece_time, piece in zip(np.split(folded, cuts), np.split(signal[keep] * 1e3, cuts)):
            axis.plot(piece_time, piece, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set(xlabel="time (ns)", ylabel="v(outp, outn) (mV)", title=f"PRBS7 eye, {label}")
        axis.grid(True, alpha=0.3)
    figure.suptitle("MALOR at tt, extracted blocks")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
