"""Figures of one whole-circuit run, printed as name = value for the sign-off command.

Usage: python3 -m euphony.osc RAW
"""

import sys

import numpy as np

from .measure import SETTLED_PERIODS, MeasureError, phase_figures, post_main
from .raw import RawError, transient

PHASES = ("v(pha)", "v(phb)", "v(phc)")


def rail_room(time, phases, supply, start):
    """Closest approach of any phase output to either rail from start on, in mV."""
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the start of the rail window")
    return 1e3 * min(min(np.min(v[after]), np.min(supply[after] - v[after])) for v in phases)


def enable_time(time, enable, supply):
    """First time the EN pin rises through half the supply."""
    high = np.nonzero(enable > supply / 2)[0]
    if len(high) == 0:
        raise MeasureError("EN never rises in the record")
    i = high[0]
    if i == 0:
        raise MeasureError("EN is already high at the start of the record")
    a, b = enable[i - 1] - supply[i - 1] / 2, enable[i] - supply[i] / 2
    return float(time[i - 1] + (time[i] - time[i - 1]) * -a / (b - a))


def figures(path):
    plot = transient(path)
    for name in (*PHASES, "v(vcm)", "v(en)", "v(vddpin)"):
        if name not in plot:
            raise MeasureError(f"{name} is not in the record")
    time = plot["time"]
    phases = [plot[name] for name in PHASES]
    supply = plot["v(vddpin)"]
    enable = enable_time(time, plot["v(en)"], supply)
    result = phase_figures(time, phases, plot["v(vcm)"], enable)
    result["rail_room_mv"] = rail_room(time, phases, supply, enable)
    settled = time[-1] - SETTLED_PERIODS / (result["freq_mhz"] * 1e6)
    result["running_rail_room_mv"] = rail_room(time, phases, supply, settled)
    return result


def main(argv):
    return post_main("osc", figures, argv, (RawError, MeasureError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
