"""Figures of one whole-circuit run, printed as name = value for the sign-off command.

Usage: python3 -m euphony.osc RAW [ENABLE_TIME_S]
"""

import sys

from .measure import MeasureError, phase_figures
from .raw import RawError, transient

PHASES = ("v(pha)", "v(phb)", "v(phc)")


def figures(path, enable):
    plot = transient(path)
    time = plot["time"]
    return phase_figures(time, [plot[name] for name in PHASES], plot["v(vcm)"], enable)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    enable = float(argv[2]) if len(argv) == 3 else 0.0
    try:
        result = figures(argv[1], enable)
    except (RawError, MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
