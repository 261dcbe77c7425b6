#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_ac.py    datasheet plot of the held IF response
# ----------------------------------------------------------------------------
"""Plot the ac bench's raw files of one or more corners into a PNG.
Usage: plot_ac.py OUT.png RUN_FOLDER [RUN_FOLDER ...], each folder holding
ac_a.raw, ac_b.raw and ac_c.raw, labelled by the folder's name (the corner)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elkhorn import raw  # noqa: E402


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for folder in map(Path, argv[2:]):
        for setting, style in (("a", "-"), ("b", "--"), ("c", ":")):
            plot = raw.read_one(folder / f"ac_{setting}.raw")
            gain = (plot["v(ifp)"] - plot["v(ifn)"]) / (plot["v(rfp)"] - plot["v(rfn)"])
            axes.plot(plot["frequency"].real / 1e6, 20 * np.log10(np.abs(gain)), style,
                      label=f"{setting.upper()} {folder.name}")
    axes.set_xlim(50, 400)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("held gain (dB)")
    axes.set_title("IF response, quad held switched (extracted macro, ac bench)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
