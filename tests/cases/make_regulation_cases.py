"""Writes the synthetic raw files of the regulation tests (run: python3 tests/cases/make_regulation_cases.py).

Each record is a settled three-phase ring whose envelope steps at STEP_TIME
and answers as a second-order system, so its overshoot is known in closed form.
"""

import pathlib

import numpy as np

from make_cases import VCM, write

HERE = pathlib.Path(__file__).parent
STEP = 8e-9
STOP = 12e-6
STEP_TIME = 7e-6
FREQUENCY = 2.0e6
BEFORE = 0.140
DECAY = 1.5e6
RINGING = 2.0e6
RAMP = 5e4


def envelope(t, after, ramp=0.0):
    """BEFORE at STEP_TIME, reached on a ramp of the given share per second, then a
    damped second-order approach to after."""
    x = np.clip(t - STEP_TIME, 0.0, None)
    approach = np.exp(-DECAY * x) * (np.cos(RINGING * x) + DECAY / RINGING * np.sin(RINGING * x))
    drift = BEFORE * ramp * np.clip(t - STEP_TIME, None, 0.0)
    return after + (BEFORE - after) * approach + drift


def record(after, ramp=0.0):
    """Unequal phases with their own offsets and harmonics, all on one envelope."""
    t = np.arange(0, STOP + STEP / 2, STEP)
    amplitude = envelope(t, after, ramp)
    vectors = {"time": t}
    shapes = (("v(pha)", 0, 1.00, 0.012, 0.02), ("v(phb)", 120, 0.97, -0.020, 0.0),
              ("v(phc)", 240, 1.03, 0.004, 0.01))
    for name, lag, gain, offset, hd3 in shapes:
        w = 2 * np.pi * FREQUENCY * t - np.radians(lag)
        vectors[name] = VCM + offset + gain * amplitude * (np.cos(w) + hd3 * np.cos(3 * w))
    return vectors


def main():
    write("regulation_up.raw", record(0.154))
    write("regulation_down.raw", record(0.126))
    write("regulation_flat.raw", record(BEFORE))
    # still moving at the step, by 5 % of the level in the last microsecond
    write("regulation_rising.raw", record(0.154, RAMP))
    write("regulation_falling.raw", record(0.154, -RAMP))


if __name__ == "__main__":
    main()
