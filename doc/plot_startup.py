"""Draws the three phase outputs of one osc run, from enable to the end of the record.

Usage: python3 doc/plot_startup.py RAW PNG TITLE
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from euphony.osc import enable_time  # noqa: E402
from euphony.raw import transient  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    plot = transient(argv[1])
    time = plot["time"] * 1e6
    enable = 1e6 * enable_time(plot["time"], plot["v(en)"], plot["v(vddpin)"])

    figure, axes = plt.subplots(figsize=(7, 3), dpi=100)
    for name, label in (("v(pha)", "PHA"), ("v(phb)", "PHB"), ("v(phc)", "PHC")):
        axes.plot(time, plot[name], linewidth=0.7, label=label)
    axes.plot(time, plot["v(vcm)"], linewidth=0.5, color="grey", label="VCM")
    axes.set_xlabel(f"time (us), EN rises at {enable:.2g} us")
    axes.set_ylabel("V")
    axes.set_ylim(0, plot["v(vddpin)"].max())
    axes.set_title(argv[3], fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncol=4, loc="lower right")
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
