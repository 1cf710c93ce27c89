"""Writes the synthetic test-mode raw files of tests/cases (run: python3 tests/cases/make_testmode_cases.py).

The files are generated and carry the known answers that tests/test_testmode.py checks.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from make_cases import write  # noqa: E402

SUPPLY = 1.8
VCM = 0.9
STEP = 40e-9
STOP = 46e-6
AMPLITUDE = 0.15
COMPARATOR_DELAY = 10e-9
DONE_DELAY = 250e-9

# PHA runs at 2.0 MHz to 8 us, at 1.8 MHz through the counted window, then at 1.9 MHz,
# so a window one period off or taken from the wrong end of the record reads differently.
EARLY_HZ, COUNTED_HZ, LATE_HZ = 2.0e6, 1.8e6, 1.9e6
STEP_TIME = 8e-6
WINDOW_AFTER = 9e-6
PERIODS = 64
COUNT = 356


def frequency_plan(window_end):
    return [(0.0, EARLY_HZ), (STEP_TIME, COUNTED_HZ), (window_end + 100e-9, LATE_HZ)]


def phase_of(t, plan):
    """Phase of PHA in cycles, continuous across the frequency steps."""
    phase = np.zeros_like(t)
    start_phase = 0.0
    for i, (start, frequency) in enumerate(plan):
        end = plan[i + 1][0] if i + 1 < len(plan) else np.inf
        inside = (t >= start) & (t < end)
        phase[inside] = start_phase + frequency * (t[inside] - start)
        start_phase += frequency * (min(end, t[-1]) - start)
    return phase


def rising_times(plan, stop):
    """Times at which PHA = VCM + A cos(2 pi phase) rises through VCM (phase = k + 3/4)."""
    fine = np.arange(0, stop, 1e-9)
    phase = phase_of(fine, plan)
    targets = np.arange(0.75, phase[-1], 1.0)
    return np.interp(targets, phase, fine)


def ramp(t, edge):
    """0 to 1 across one sample step, centred on edge, so interpolation finds edge exactly."""
    return np.clip((t - edge) / STEP + 0.5, 0.0, 1.0)


def record(count_bits):
    # the window ends 64 SQA periods after the first rise past WINDOW_AFTER
    guess = frequency_plan(1.0)
    rises = rising_times(guess, STOP)
    first = np.nonzero(rises > WINDOW_AFTER)[0][0]
    window_end = rises[first + PERIODS]
    plan = frequency_plan(window_end)
    rises = rising_times(plan, STOP) + COMPARATOR_DELAY
    falls = rises + 0.5 / np.interp(rises, [p[0] for p in plan], [p[1] for p in plan])

    t = np.arange(0, STOP + STEP / 2, STEP)
    sqa = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        sqa += ramp(t, rise) - ramp(t, fall)
    done = ramp(t, rises[first + PERIODS] + DONE_DELAY)

    vectors = {
        "time": t,
        "v(pha)": VCM + AMPLITUDE * np.cos(2 * np.pi * phase_of(t, plan)),
        "v(sqa)": SUPPLY * sqa,
        "v(vddpin)": np.full_like(t, SUPPLY),
        "v(done)": SUPPLY * done,
        "v(below)": np.zeros_like(t),
        "v(above)": SUPPLY * done,
    }
    for bit in range(9, -1, -1):
        vectors[f"v(count{bit})"] = SUPPLY * done * count_bits[bit]
    return vectors


def bits(value):
    return [(value >> bit) & 1 for bit in range(10)]


def main():
    write("testmode_counted.raw", record(bits(COUNT)))

    vectors = record(bits(COUNT))
    vectors["v(done)"] = np.zeros_like(vectors["time"])
    write("testmode_no_done.raw", vectors)

    levels = bits(COUNT)
    levels[4] = 0.5
    write("testmode_unknown_count.raw", record(levels))


if __name__ == "__main__":
    main()
