"""Figures of one whole-circuit run, printed as name = value for the sign-off command.

Usage: python3 -m euphony.osc RAW [ENABLE_TIME_S]
"""

import sys

import numpy as np

from .measure import MeasureError, phase_figures
from .raw import RawError, transient

PHASES = ("v(pha)", "v(phb)", "v(phc)")
SETTLED = 4e-6


def rail_room(time, phases, supply, start):
    """Closest approach of any phase output to either rail from start on, in mV."""
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the start of the rail window")
    return 1e3 * min(min(np.min(v[after]), np.min(supply[after] - v[after])) for v in phases)


def figures(path, enable):
    plot = transient(path)
    time = plot["time"]
    phases = [plot[name] for name in PHASES]
    result = phase_figures(time, phases, plot["v(vcm)"], enable, SETTLED)
    if "v(vddpin)" in plot:
        supply = plot["v(vddpin)"]
        result["rail_room_mv"] = rail_room(time, phases, supply, enable)
        result["running_rail_room_mv"] = rail_room(time, phases, supply, time[-1] - SETTLED)
    return result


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
