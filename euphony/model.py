"""Ring model of euphony-phase: three sections, each from its measured blocks, closed in a ring.

Section s takes V1 to the next section's V1. Its op-amp integrates V1 - V2 with gain A,
OTA1 returns gm1 R of PH to V2 (T2), and OTA1's inverted output drives a current Gn PH
into the next node, whose admittance is OTA2's 1/gm2 with the op-amp input (Y1) and the
driving OUTN's own output admittance (Yo):

    PH / V1 = A / (1 + A T2)                 (the local loop, pole wp = gm1 R B)
    H_s     = Gn (PH / V1) / (Y1 + Yo)

Each block is measured in place with the extracted core's wiring on V1, V2 and PH, so
Y1 holds jw C_V1, T2 the pole of R with C_V2, and A the op-amp's second pole with C_PH.

At low frequency H_s = -k with k = 1/(R gm2). The ring oscillates where the three
sections' phases add to 180 degrees beyond their inversions (60 each, so w = sqrt(3) wp
for ideal sections). amp_control holds PH at the amplitude where its detector meets its
target and raises IB2 until the loop gain there is one. The model therefore takes that
amplitude from a run of amp_control alone, and solves for the frequency where the phase
closes and the rise of gm2 that brings the loop gain to one. Each block's response at
that amplitude is its small-signal response times its describing response over the
small-signal one, from a run that feeds V1 with sines of rising amplitude near the
oscillation frequency.
"""

import math
from dataclasses import dataclass

import numpy as np

from euphony import blocks
from euphony.blocks import NEXT, SECTIONS

CLOCK_MHZ = 10.0
PERIODS = 64
TARGET_MHZ = 2.0
TARGET_COUNT = round(PERIODS * CLOCK_MHZ / TARGET_MHZ)
CODES = range(64)
REFERENCE_HZ = 2e6
# range of gm2 over its value at the fixed IB2 that the regulation may need
SCALE_RANGE = (0.5, 4.0)
# how near the solved frequency the blocks must have been driven
DRIVE_TOLERANCE = 0.03


class ModelError(Exception):
    pass


@dataclass
class Section:
    """One section's measured responses over freq and its wiring from the extracted core."""

    freq: np.ndarray
    y1: np.ndarray  # V1's admittance: OTA2 as 1/gm2 and the op-amp's input
    yo: np.ndarray  # OUTN's output admittance, seen at the next V1
    a: np.ndarray  # op-amp gain PH / (V1 - V2) with the coil-driver load
    t2: np.ndarray  # gm1 R: (V2 - VR) / (PH - VCM)
    gn: np.ndarray  # OTA1's inverted output current over PH - VCM
    r: np.ndarray  # R between V2 and VR
    # wiring from the extracted core, which the responses above already hold
    c_v1: float = 0.0
    c_v2: float = 0.0
    c_ph: float = 0.0
    # each block's describing response over its small-signal one, against PH amplitude
    drive_amplitude: np.ndarray = None
    drive: dict = None

    def at(self, name, f):
        return blocks.interpolate(self.freq, getattr(self, name), f)

    def compression(self, name, amplitude):
        """The block's describing response at this PH amplitude over its small-signal one,
        which is one at zero amplitude."""
        if self.drive_amplitude is None:
            return 1.0
        if amplitude > self.drive_amplitude[-1]:
            raise ModelError(f"PH amplitude {amplitude:.3g} V beyond the driven range")
        levels = np.concatenate(([0.0], self.drive_amplitude))
        ratio = np.concatenate(([1.0], self.drive[name]))
        return np.interp(amplitude, levels, ratio.real) + 1j * np.interp(amplitude, levels, ratio.imag)

    # textbook figures, from the low end of the sweep and the reference frequency
    @property
    def a0(self):
        return abs(self.a[0])

    def opamp_poles(self):
        """B and the second pole p2 of A = A0 / ((1 + j f A0/B)(1 + j f/p2)) through A at 2 MHz."""
        z = self.a0 / self.at("a", REFERENCE_HZ)
        # (1 + jx)(1 + jy) = z with x = f A0/B and y = f/p2
        total, product = z.imag, 1 - z.real
        root = total * total - 4 * product
        if root < 0:
            raise ModelError("the op-amp's gain does not fit two real poles at 2 MHz")
        x = (total + math.sqrt(root)) / 2
        y = (total - math.sqrt(root)) / 2
        bandwidth = REFERENCE_HZ * self.a0 / x
        second = REFERENCE_HZ / y if y > 0 else math.inf
        return bandwidth, second

    @property
    def gm1r(self):
        return abs(self.t2[0])

    @property
    def resistance(self):
        return abs(self.r[0])

    @property
    def gm2(self):
        return self.y1[0].real

    @property
    def outn_resistance(self):
        return 1 / self.yo[0].real

    def pole_hz(self):
        """wp = gm1 R B of the local loop."""
        return self.gm1r * self.opamp_poles()[0]


class Ring:
    """Three sections closed A -> C -> B -> A."""

    def __init__(self, sections):
        self.sections = sections

    def gain(self, name, f, amplitude=0.0, scale=1.0):
        """H_s from V1 of section name to V1 of the next section, at PH amplitude, with
        gm2 of every section raised scale times by the regulation's added IB2."""
        section = self.sections[name]
        after = self.sections[NEXT[name]]

        a = section.at("a", f) * section.compression("a", amplitude)
        t2 = section.at("t2", f) * section.compression("t2", amplitude)
        local = a / (1 + a * t2)

        current = section.at("gn", f) * section.compression("gn", amplitude)
        node = (after.at("y1", f) * after.compression("y1", amplitude) + (scale - 1) * after.gm2
                + section.at("yo", f))
        return current * local / node

    def loop(self, f, amplitude=0.0, scale=1.0):
        product = 1.0 + 0j
        for name in SECTIONS:
            product *= self.gain(name, f, amplitude, scale)
        return product

    def dc_gain(self, name):
        return abs(self.gain(name, self.sections[name].freq[0]))

    def frequency(self, amplitude=0.0, scale=1.0):
        """Where the phase of -loop falls through -180 degrees."""
        grid = np.geomspace(2e5, 9e6, 120)
        phase = np.unwrap([np.angle(-self.loop(f, amplitude, scale)) for f in grid])
        phase -= 2 * np.pi * round(phase[0] / (2 * np.pi))
        below = np.nonzero(phase <= -np.pi)[0]
        if not len(below) or below[0] == 0:
            raise ModelError("the ring's phase never reaches 180 degrees in 0.2 to 9 MHz")
        low, high = grid[below[0] - 1], grid[below[0]]
        phase_low = phase[below[0] - 1]
        for _ in range(30):
            middle = math.sqrt(low * high)
            phase_middle = phase_low + np.angle(self.loop(middle, amplitude, scale)
                                                / self.loop(low, amplitude, scale))
            if phase_middle > -np.pi:
                low, phase_low = middle, phase_middle
            else:
                high = middle
        return math.sqrt(low * high)

    def margin(self):
        """Small-signal loop gain per section at the small-signal frequency, less one."""
        f = self.frequency()
        return abs(self.loop(f)) ** (1 / 3) - 1

    def regulated(self, amplitude):
        """Frequency, and gm2 over its unregulated value, of the ring held at this PH
        amplitude: the loop gain is one where the phase closes."""
        if self.margin() <= 0:
            raise ModelError("the ring has no small-signal gain to start")

        def excess(scale):
            return abs(self.loop(self.frequency(amplitude, scale), amplitude, scale)) - 1

        low, high = SCALE_RANGE
        if excess(low) <= 0:
            raise ModelError(f"the loop gain is under one at {1e3 * amplitude:.4g} mV of PH "
                             f"even with gm2 at {low} of its value")
        if excess(high) > 0:
            raise ModelError(f"the loop gain stays above one at {1e3 * amplitude:.4g} mV of PH "
                             f"with gm2 at {high} times its value")
        for _ in range(30):
            middle = (low + high) / 2
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        scale = (low + high) / 2
        return self.frequency(amplitude, scale), scale


def section_from_run(run, name, drive=None):
    """A Section from the block runs of euphony.blocks."""
    responses = run.responses
    section = Section(
        freq=run.freq, y1=responses[name, "y1"], yo=responses[name, "yo"], a=responses[name, "a"],
        t2=responses[name, "t2"], gn=responses[name, "gn"], r=responses[name, "r"],
        c_v1=run.wiring.at(name, "V1"), c_v2=run.wiring.at(name, "V2"), c_ph=run.wiring.at(name, "PH"))
    if drive:
        section.drive_amplitude = drive.amplitude[name]
        section.drive = {block: drive.compression[name, block] for block in ("y1", "a", "t2", "gn")}
    return section


def ring_from_run(run, drive=None):
    return Ring({name: section_from_run(run, name, drive) for name in SECTIONS})


@dataclass
class Regulation:
    """The PH amplitude that amp_control settles at, measured once for a condition, and the
    large-signal drives run at that condition, which codes whose ring runs within
    DRIVE_TOLERANCE of a drive's frequency share."""

    amplitude_v: float
    drives: list
    ratio: float = 1.0  # the last solved frequency over its small-signal one

    def drive_near(self, freq_hz):
        return min(self.drives, key=lambda drive: abs(drive.drive_hz - freq_hz))


@dataclass
class Prediction:
    run: blocks.BlockRun
    ring: Ring
    freq_hz: float
    amplitude_v: float
    scale: float
    small_signal_hz: float
    regulation: Regulation


def predict(folder, code, temp, vdd, header=None, netlist=None, regulation=None):
    """Block runs at one code and condition, then the ring held at the regulated amplitude.

    amp_control is run here unless a regulation of the same condition is given. The blocks
    are taken from the drive nearest the expected frequency, and driven anew at the solved
    frequency when that lies more than DRIVE_TOLERANCE from it."""
    run = blocks.run_blocks(folder, code, temp, vdd, header, netlist)
    small_signal_hz = ring_from_run(run).frequency()
    if regulation is None:
        regulation = Regulation(blocks.run_detector(run), [])
    expected_hz = small_signal_hz * regulation.ratio
    if not regulation.drives:
        regulation.drives.append(blocks.run_drive(run, expected_hz))
    drive = regulation.drive_near(expected_hz)
    ring = ring_from_run(run, drive)
    freq_hz, scale = ring.regulated(regulation.amplitude_v)
    if abs(freq_hz - drive.drive_hz) > DRIVE_TOLERANCE * freq_hz:
        drive = blocks.run_drive(run, freq_hz)
        regulation.drives.append(drive)
        ring = ring_from_run(run, drive)
        freq_hz, scale = ring.regulated(regulation.amplitude_v)
    regulation.ratio = freq_hz / small_signal_hz
    return Prediction(run, ring, freq_hz, regulation.amplitude_v, scale, small_signal_hz, regulation)


def count(freq_hz):
    """CLK periods that the counter sees over PERIODS periods of SQA."""
    return math.floor(PERIODS * CLOCK_MHZ * 1e6 / freq_hz)


def search(frequency_of):
    """The tester's search: bits from the MSB, each kept while the count stays above target,
    then the nearer of the two neighbouring codes. frequency_of(code) gives Hz."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if count(frequency_of(trial)) > TARGET_COUNT:
            code = trial
    if code < 63:
        below, above = count(frequency_of(code)), count(frequency_of(code + 1))
        if abs(above - TARGET_COUNT) < abs(below - TARGET_COUNT):
            code += 1
    return code
