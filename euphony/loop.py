"""Loop gain of a broken loop from its voltage and current runs, and its margins."""

import math
from dataclasses import dataclass

import numpy as np


class LoopError(Exception):
    pass


@dataclass
class Margins:
    gain_margin_db: float
    crossing_hz: float
    crossings: int
    phase_margin_deg: float | None
    unity_hz: float | None


def read_wrdata(path, count):
    """count complex vectors, each written by wrdata as real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from error
    if data.shape[1] != 4 * count:
        raise LoopError(f"{path}: {data.shape[1]} columns, expected {4 * count}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: too few rows or values that are not numbers")
    freq = data[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: the frequencies do not rise")
    vectors = [data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3] for k in range(count)]
    return freq, vectors


def combine(tv, ti):
    """Loop gain T from Middlebrook's two ratios: Tv = -v(return)/v(forward) with a series
    voltage source, Ti = i(return)/i(forward) with a shunt current source."""
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(returned, forward, through):
    """T at a break from its two AC runs, each driven with unit amplitude. The voltage
    run gives the node voltages on the return (source) side and the forward (load)
    side of the series source; the current run gives the share of the injected
    current that flows through the series source into the return side."""
    returned, forward, through = (np.asarray(value, complex) for value in (returned, forward, through))
    return combine(-returned / forward, through / (1 - through))


def phase_deg(loop):
    """Unwrapped phase in degrees, starting within half a turn of zero."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360 * np.round(phase[0] / 360)


def _between(freq, values, index, fraction):
    lo, hi = math.log(freq[index]), math.log(freq[index + 1])
    return math.exp(lo + fraction * (hi - lo)), values[index] + fraction * (values[index + 1] - values[index])


def margins(freq, loop):
    """Gain margin where the phase of T passes -180 degrees (or any odd multiple), the
    smallest of all such crossings, and phase margin where |T| falls through one.

    T is taken as the gain of a negative-feedback loop, so it must start near zero
    degrees. When the phase never reaches the critical value in the sweep, the loop
    gain where the phase comes closest to it is returned as the margin, with
    crossings = 0, so that a loop that only just misses the line is not read as safe."""
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    if freq.shape != loop.shape or freq.size < 2:
        raise LoopError("frequency and loop gain differ in length, or hold under two points")
    if np.any(loop == 0) or not np.all(np.isfinite(loop)):
        raise LoopError("the loop gain holds zeros or values that are not numbers")
    phase = phase_deg(loop)
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain starts at {phase[0]:.1f} degrees, not as negative feedback")
    gain_db = 20 * np.log10(np.abs(loop))

    # every crossing of an odd multiple of 180 degrees
    found = []
    for index in range(freq.size - 1):
        first, second = phase[index], phase[index + 1]
        low, high = sorted((first, second))
        turn = math.ceil((low - 180) / 360)
        while 360 * turn + 180 <= high:
            critical = 360 * turn + 180
            if first != second and low < critical <= high:
                fraction = (critical - first) / (second - first)
                f, gain = _between(freq, gain_db, index, fraction)
                found.append((-gain, f))
            turn += 1
    if found:
        margin, crossing = min(found)
        crossings = len(found)
    else:
        turned = (phase + 180) % 360
        nearest = int(np.argmin(np.minimum(turned, 360 - turned)))
        margin, crossing, crossings = -gain_db[nearest], freq[nearest], 0

    # phase margin wherever |T| falls through 0 dB
    unity = []
    for index in range(freq.size - 1):
        if gain_db[index] > 0 >= gain_db[index + 1]:
            fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
            f, at = _between(freq, phase, index, fraction)
            unity.append((float(180 + at), float(f)))
    phase_margin, unity_hz = min(unity) if unity else (None, None)
    return Margins(float(margin), float(crossing), crossings, phase_margin, unity_hz)
