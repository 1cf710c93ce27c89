"""Frequency, amplitude, THD, phase spacing, offset and start-up of the phase outputs.

Every figure comes from the fundamental over whole periods. A crossing only
gives the first guess of the period, because a 15 mV offset on a 150 mV sine
moves a crossing by 6 degrees.
"""

import sys

import numpy as np


class MeasureError(Exception):
    pass


class RecordTooShort(MeasureError):
    """The record holds too few settled periods; frequency is the coarse estimate in Hz."""

    def __init__(self, message, frequency):
        super().__init__(message)
        self.frequency = frequency


HARMONICS = 9
SETTLED_PERIODS = 8


def uniform(time, value, points_per_period, period, start, stop):
    count = int(round((stop - start) / period * points_per_period))
    grid = np.linspace(start, stop, count, endpoint=False)
    return grid, np.interp(grid, time, value)


def coarse_period(time, value, start, stop):
    """Period from the rising crossings of the signal's own mean in [start, stop]."""
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    if len(t) < 8:
        raise MeasureError("too few points in the window")
    v = v - v.mean()
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(rising) < 3:
        raise MeasureError("fewer than three rising crossings: no oscillation")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (crossings[-1] - crossings[0]) / (len(crossings) - 1)


def coefficients(time, value, frequency, start, periods):
    """Complex Fourier coefficients 0..HARMONICS over whole periods from start.

    Coefficient h is the peak amplitude of harmonic h with its phase as a cosine,
    coefficient 0 the mean.
    """
    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("window outside the record")
    grid, v = uniform(time, value, 256, period, start, stop)
    phase = 2 * np.pi * frequency * (grid - start)
    result = np.empty(HARMONICS + 1, dtype=complex)
    result[0] = v.mean()
    for h in range(1, HARMONICS + 1):
        result[h] = 2 * np.mean(v * np.exp(-1j * h * phase))
    return result


def refine_frequency(time, value, start, stop):
    """Frequency from the drift of the fundamental's phase along the window."""
    period = coarse_period(time, value, start, stop)
    frequency = 1.0 / period
    for _ in range(3):
        periods = int((stop - start) * frequency)
        if periods < 4:
            raise MeasureError("window shorter than four periods")
        half = periods // 2
        first = coefficients(time, value, frequency, start, half)[1]
        second_start = start + half / frequency
        second = coefficients(time, value, frequency, second_start, half)[1]
        drift = np.angle(second / first)
        frequency += drift / (2 * np.pi * (second_start - start))
    return frequency


def thd(coefficient):
    return float(np.sqrt(np.sum(np.abs(coefficient[2:]) ** 2)) / np.abs(coefficient[1]))


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def phase_errors(phases):
    """Departure of each spacing from 120 degrees, phases in order A, B, C.

    B must lag A and C must lag B, so a swapped order reads as 120 degrees off.
    """
    a, b, c = phases
    spacings = [(a - b) % 360.0, (b - c) % 360.0, (c - a) % 360.0]
    return [abs(s - 120.0) for s in spacings]


def envelope(time, value, frequency, start, stop):
    """Fundamental amplitude in one-period windows stepped by half a period."""
    period = 1.0 / frequency
    centres, amplitudes = [], []
    t = start
    while t + period <= stop:
        amplitudes.append(abs(coefficients(time, value, frequency, t, 1)[1]))
        centres.append(t + period / 2)
        t += period / 2
    return np.array(centres), np.array(amplitudes)


def startup_time(time, value, frequency, enable, final, tolerance=0.1):
    """Time from enable until the envelope stays within tolerance of final.

    A window counts at its end, so the figure errs late by up to half a period.
    A record that never settles returns its whole length.
    """
    period = 1.0 / frequency
    centres, amplitudes = envelope(time, value, frequency, enable, time[-1])
    outside = np.nonzero(np.abs(amplitudes - final) > tolerance * final)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(amplitudes) - 1:
        return float(time[-1] - enable)
    return float(centres[last] + period / 2 - enable)


def worst(values, larger_is_worse=True):
    """Worst of several figures. An empty list or a NaN is an error."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to pick the worst from")
    if any(v is None or not np.isfinite(v) for v in values):
        raise MeasureError("a figure is missing or not finite")
    return max(values) if larger_is_worse else min(values)


def phase_figures(time, phases, vcm, enable, periods=SETTLED_PERIODS):
    """All figures of the three phases, taken over the last whole periods of the record.

    phases are the three voltage records A, B, C on a common time axis and vcm
    the reference record. Returns a dict in MHz, mV, percent, degrees and us.
    """
    stop = time[-1]
    if stop <= enable:
        raise MeasureError("record ends before enable")

    # the window is a count of periods of the frequency found in the record's second half
    coarse = 1.0 / coarse_period(time, phases[0], enable + (stop - enable) / 2, stop)
    start = stop - periods / coarse
    if start <= enable:
        raise RecordTooShort(f"record too short for {periods} periods at {coarse / 1e6:.4f} MHz: "
                             f"{(stop - enable) * 1e6:.3g} us after enable", coarse)

    frequencies = [refine_frequency(time, v, start, stop) for v in phases]
    frequency = float(np.mean(frequencies))
    if max(frequencies) - min(frequencies) > 0.01 * frequency:
        raise MeasureError("the three phases run at different frequencies: "
                           + ", ".join(f"{f / 1e6:.4f} MHz" for f in frequencies))

    periods = int((stop - start) * frequency)
    window = stop - periods / frequency
    coefficient = [coefficients(time, v, frequency, window, periods) for v in phases]
    reference = coefficients(time, vcm, frequency, window, periods)[0].real

    amplitudes = [abs(c[1]) for c in coefficient]
    angles = [np.degrees(np.angle(c[1])) for c in coefficient]
    starts = [startup_time(time, v, frequency, enable, a) for v, a in zip(phases, amplitudes)]
    return {
        "freq_mhz": frequency / 1e6,
        "amplitude_mv": 1e3 * worst(amplitudes, larger_is_worse=False),
        "thd_pct": 100 * worst(thd(c) for c in coefficient),
        "phase_error_deg": worst(phase_errors(angles)),
        "offset_mv": 1e3 * worst(abs(c[0].real - reference) for c in coefficient),
        "startup_us": 1e6 * worst(starts),
    }


def post_main(tool, figures, argv, errors):
    """A post script's command line: one raw file in, its figures out as name = number."""
    if len(argv) != 2:
        print(f"usage: python3 -m euphony.{tool} RAW", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
