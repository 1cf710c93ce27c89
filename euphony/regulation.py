"""Overshoot and settling of the amplitude envelope after a step of the regulation target.

Usage: python3 -m euphony.regulation RAW STEP_US
"""

import sys

import numpy as np

from .measure import MeasureError, coarse_period
from .raw import RawError, transient

PHASES = ("v(pha)", "v(phb)", "v(phc)")
POINTS_PER_PERIOD = 200
BAND = 0.02
WINDOW = 1e-6


def running_mean(value, points):
    """Mean over a centred window of points samples; the result is points - 1 shorter."""
    total = np.concatenate(([0.0], np.cumsum(value)))
    return (total[points:] - total[:-points]) / points


def envelope(time, phases, period):
    """Amplitude of the three-phase set on a uniform grid, sqrt(2/3 sum (PH_k - mean_k)^2).

    Each phase's mean and the envelope itself are averaged over one period, so
    an unequal amplitude or a harmonic leaves no ripple. Returns the grid and
    the envelope, a period shorter than the record at either end.
    """
    step = period / POINTS_PER_PERIOD
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 4 * POINTS_PER_PERIOD:
        raise MeasureError("record shorter than four periods")
    values = [np.interp(grid, time, v) for v in phases]

    half = POINTS_PER_PERIOD // 2
    centred = [v[half:half + len(v) - POINTS_PER_PERIOD + 1] - running_mean(v, POINTS_PER_PERIOD)
               for v in values]
    square = 2.0 / 3.0 * sum(c ** 2 for c in centred)
    smooth = running_mean(square, POINTS_PER_PERIOD)
    return grid[2 * half:2 * half + len(smooth)], np.sqrt(smooth)


def step_response(grid, amplitude, step_time, period=0.0):
    """Figures of the envelope after a step at step_time, in percent and us.

    The envelope averages over a period either side, so its drift before the
    step is read in a window that ends a period before it.
    """
    before = (grid >= step_time - WINDOW) & (grid < step_time)
    final_window = grid >= grid[-1] - WINDOW
    after = grid >= step_time
    if grid[0] > step_time - WINDOW or not np.any(before):
        raise MeasureError("the record holds no settled envelope before the step")
    if grid[-1] - step_time < 2 * WINDOW:
        raise MeasureError("the record ends too soon after the step")

    initial = float(np.mean(amplitude[before]))
    final = float(np.mean(amplitude[final_window]))

    # A ring still moving before the step gives no sound figures, so its
    # movement is printed as a figure of its own and fails that row.
    quiet = (grid >= step_time - WINDOW - period) & (grid < step_time - period)
    if not np.any(quiet):
        raise MeasureError("the record holds no envelope a period before the step")
    drift = float(np.ptp(amplitude[quiet])) / initial
    change = final - initial
    if abs(change) < BAND * initial and drift <= BAND:
        raise MeasureError(f"no step in the envelope: {1e3 * initial:.4g} mV before, "
                           f"{1e3 * final:.4g} mV at the end")

    direction = np.sign(change) if change != 0 else 1.0
    excursion = direction * (amplitude[after] - final)
    overshoot = max(0.0, float(np.max(excursion))) / max(abs(change), BAND * initial)

    outside = np.nonzero(np.abs(amplitude[after] - final) > BAND * final)[0]
    settle = 0.0 if len(outside) == 0 else float(grid[after][outside[-1]] - step_time)
    return {
        "overshoot_pct": 100 * overshoot,
        "settle_us": 1e6 * settle,
        "amplitude_before_mv": 1e3 * initial,
        "amplitude_after_mv": 1e3 * final,
        "step_pct": 100 * change / initial,
        "drift_pct": 100 * drift,
    }


def figures(path, step_time):
    plot = transient(path)
    for name in PHASES:
        if name not in plot:
            raise MeasureError(f"{name} is not in the record")
    time = plot["time"]
    if not time[0] < step_time < time[-1]:
        raise MeasureError(f"the step at {1e6 * step_time:.4g} us is outside the record")
    phases = [plot[name] for name in PHASES]
    period = coarse_period(time, phases[0], step_time, time[-1])
    grid, amplitude = envelope(time, phases, period)
    return step_response(grid, amplitude, step_time, period)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m euphony.regulation RAW STEP_US", file=sys.stderr)
        return 2
    try:
        step_time = float(argv[2]) * 1e-6
    except ValueError:
        print(f"regulation: step time {argv[2]!r} is not a number", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1], step_time)
    except (RawError, MeasureError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
