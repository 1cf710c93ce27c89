"""Count of the test-mode run against the frequency of PHA over the counted window.

Usage: python3 -m euphony.testmode RAW
"""

import sys

import numpy as np

from .measure import MeasureError, post_main, refine_frequency
from .raw import RawError, transient

CLOCK_HZ = 10e6
PERIODS = 64
COUNT_BITS = 10
COUNT = tuple(f"v(count{bit})" for bit in range(COUNT_BITS - 1, -1, -1))

# DONE rises on the third CLK edge after the SQA edge that ends the window
# (two synchroniser flops, then the edge detect).
SYNC_EARLIEST = 1.5 / CLOCK_HZ
SYNC_LATEST = 3.5 / CLOCK_HZ


def rising_crossings(time, value, level):
    """Interpolated times at which value rises through level."""
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    a, b = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * -a / (b - a)


def logic_value(name, value, supply):
    """0 or 1 for a digital output seen through its bridge; the mid-rail level of an unknown is an error."""
    if value < 0.25 * supply:
        return 0
    if value > 0.75 * supply:
        return 1
    raise MeasureError(f"{name} is unknown ({value:.3g} V on a {supply:.3g} V supply)")


def done_time(time, done, supply):
    rises = rising_crossings(time, done - 0.75 * supply, 0.0)
    if len(rises) == 0:
        raise MeasureError("DONE never rises")
    return float(rises[0])


def read_bits(plot, names, at):
    """Logic values of the named outputs at time at, as one integer with the first name as MSB."""
    time = plot["time"]
    if at > time[-1]:
        raise MeasureError("record ends before the counter's outputs can be read")
    supply = float(np.interp(at, time, plot["v(vddpin)"]))
    word = 0
    for name in names:
        word = 2 * word + logic_value(name, float(np.interp(at, time, plot[name])), supply)
    return word


def counted_window(time, sqa, supply, done):
    """First and last SQA rising edge of the window that the counter closed at done."""
    rises = rising_crossings(time, sqa - supply / 2, 0.0)
    before = np.nonzero(rises < done - SYNC_EARLIEST)[0]
    if len(before) == 0 or rises[before[-1]] < done - SYNC_LATEST:
        raise MeasureError("no SQA edge closes the window two to three clocks before DONE")
    last = before[-1]
    if last < PERIODS:
        raise MeasureError(f"fewer than {PERIODS} SQA periods before DONE")
    return float(rises[last - PERIODS]), float(rises[last])


def figures(path):
    plot = transient(path)
    for name in ("v(pha)", "v(sqa)", "v(vddpin)", "v(done)", "v(below)", "v(above)", *COUNT):
        if name not in plot:
            raise MeasureError(f"{name} is not in the record")
    time = plot["time"]
    supply = plot["v(vddpin)"]

    done = done_time(time, plot["v(done)"], supply)
    read = done + 0.5 / CLOCK_HZ
    count = read_bits(plot, COUNT, read)
    if read_bits(plot, COUNT, time[-1]) != count:
        raise MeasureError("COUNT moves after DONE")
    below, above = (read_bits(plot, [name], read) for name in ("v(below)", "v(above)"))

    start, stop = counted_window(time, plot["v(sqa)"], supply, done)
    frequency = refine_frequency(time, plot["v(pha)"], start, stop)
    expected = PERIODS * CLOCK_HZ / frequency
    return {
        "count": count,
        "expected_count": expected,
        "count_error": abs(count - expected),
        "freq_mhz": frequency / 1e6,
        "window_start_us": start * 1e6,
        "done_us": done * 1e6,
        "below": below,
        "above": above,
    }


def main(argv):
    return post_main("testmode", figures, argv, (RawError, MeasureError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
