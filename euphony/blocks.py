"""Block runs for the model: each section's blocks apart, with the extracted core's wiring."""

import math
import os
import pathlib
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SECTIONS = ("a", "b", "c")
# the ring closes A -> C -> B -> A, so each section's OUTN drives the next one's V1
NEXT = {"a": "c", "c": "b", "b": "a"}
# the drive deck's bias start-up ahead of its first step, and the length of each step
DRIVE_SETTLE_S = 6e-6
DRIVE_HOLD_PERIODS = 2
# amp_control's run: the window at its end over which the amplitude must be still
DETECTOR_WINDOW_S = 1e-6
DETECTOR_SETTLED = 0.01
# phase of each section's drive in the block decks, as in the ring
DRIVE = {"a": 1.0, "b": np.exp(4j * np.pi / 3), "c": np.exp(2j * np.pi / 3)}
LEAVES = {"gain": "gain_ota", "amp": "miller_opamp", "loop": "loop_ota", "res": "mos_resistor"}
# section-level nets on each leaf's ports, as spice/section.spice wires them
LEAF_PORTS = {
    "gain": {"V1": "OUT"},
    "amp": {"V1": "INP", "V2": "INN", "PH": "OUT"},
    "loop": {"PH": "INP", "V2": "OUTP", "NEXT": "OUTN"},
    "res": {"V2": "A"},
}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class BlockError(Exception):
    pass


@dataclass
class Wiring:
    """Extracted wire capacitance of the core, split between the leaves and the section nets."""

    leaf: dict = field(default_factory=dict)  # (section, leaf) -> [(node, node, farads)]
    node: dict = field(default_factory=dict)  # (section, "V1" | "V2" | "PH") -> farads to ground

    def at(self, section, net):
        return self.node.get((section, net), 0.0)


def _section_net(name):
    match = re.fullmatch(r"v1([abc])", name)
    if match:
        return match.group(1), "V1"
    match = re.fullmatch(r"x([abc])_v2", name)
    if match:
        return match.group(1), "V2"
    # the regulator's detector inputs, tied to PH outside the core
    match = re.fullmatch(r"(?:ph|sense)([abc])", name)
    if match:
        return match.group(1), "PH"
    return None


def _leaf_net(name):
    match = re.fullmatch(r"x([abc])_x(gain|amp|loop|res)_(\w+)", name)
    return match.groups() if match else None


def _port_of(leaf, section, other):
    """The leaf's port on a section net, or None."""
    if other is None:
        return None
    other_section, net = other
    for wired, port in LEAF_PORTS[leaf].items():
        if wired == "NEXT":
            if net == "V1" and other_section == NEXT[section]:
                return port
        elif wired == net and other_section == section:
            return port
    return None


def core_capacitors(netlist_text):
    """Capacitors of the core subcircuit of the sign-off netlist (none for a schematic core)."""
    match = re.search(r"^\.subckt\s+core\b.*?^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise BlockError("the netlist has no core subcircuit")
    capacitors = []
    for line in match.group(0).splitlines():
        if re.match(r"c\S*\s", line, re.I):
            parts = line.split()
            if len(parts) < 4:
                raise BlockError(f"unparsed capacitor line: {line!r}")
            capacitors.append((parts[1].lower(), parts[2].lower(), float(parts[3])))
    return capacitors


def split_wiring(capacitors):
    """Each extracted capacitor goes inside a leaf copy where one end is inside that leaf,
    and to ground on a section net otherwise. A capacitor between the inside of a leaf
    and one of its own ports stays across them; every other coupling goes to ground."""
    wiring = Wiring()
    for first, second, farads in capacitors:
        for end, other in ((first, second), (second, first)):
            inside = _leaf_net(end)
            if inside:
                section, leaf, net = inside
                key = (section, leaf)
                partner = _leaf_net(other)
                if partner and partner[:2] == key:
                    if end < other:
                        wiring.leaf.setdefault(key, []).append((net, partner[2], farads))
                    continue
                port = _port_of(leaf, section, _section_net(other))
                wiring.leaf.setdefault(key, []).append((net, port or "0", farads))
                continue
            wired = _section_net(end)
            if wired:
                partner = _leaf_net(other)
                if partner and _port_of(partner[1], partner[0], wired):
                    continue
                wiring.node[wired] = wiring.node.get(wired, 0.0) + farads
    return wiring


def leaf_copies(netlist_text, wiring):
    """One copy of each section leaf for each section, named LEAF_S, with its wiring inside."""
    copies = []
    for leaf, cell in LEAVES.items():
        match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends[^\n]*", netlist_text, re.I | re.M | re.S)
        if not match:
            raise BlockError(f"the netlist has no {cell} subcircuit")
        body = match.group(0)
        for section in SECTIONS:
            lines = body.splitlines()
            lines[0] = re.sub(rf"(\.subckt\s+){cell}\b", rf"\g<1>{cell}_{section}", lines[0], flags=re.I)
            added = [f"Cwire{index} {a} {b} {farads:.6g}"
                     for index, (a, b, farads) in enumerate(wiring.leaf.get((section, leaf), []))]
            copies.append("\n".join(lines[:-1] + added + [lines[-1]]))
    return "\n\n".join(copies) + "\n"


# amp_control's ports as the core wires them (instance Xreg in spice/core.spice)
REGULATOR_PORTS = {"vdd": "VDD", "vss": "VSS", "vcm": "VCM", "sensea": "PHA", "senseb": "PHB",
                   "sensec": "PHC", "iamp": "IBIAS", "en": "EN", "preset": "PRESET",
                   "ib2a": "IKA", "ib2b": "IKB", "ib2c": "IKC"}


def regulator_copy(netlist_text, capacitors):
    """amp_control as amp_control_drawn, with the extracted core's wiring of its inner nets:
    between two inner nets, from an inner net to its own port, or else to ground."""
    match = re.search(r"^\.subckt\s+amp_control\b.*?^\.ends[^\n]*", netlist_text, re.I | re.M | re.S)
    if not match:
        raise BlockError("the netlist has no amp_control subcircuit")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"(\.subckt\s+)amp_control\b", r"\g<1>amp_control_drawn", lines[0], flags=re.I)
    added = []
    for first, second, farads in capacitors:
        inner = [name[5:] for name in (first, second) if name.startswith("xreg_")]
        if not inner:
            continue
        if len(inner) == 2:
            a, b = inner
        else:
            a = inner[0]
            other = second if first.startswith("xreg_") else first
            b = REGULATOR_PORTS.get(other, "0")
        added.append(f"Cwire{len(added)} {a} {b} {farads:.6g}")
    return "\n".join(lines[:-1] + added + [lines[-1]]) + "\n"


def node_wiring(wiring):
    """The section nets' wiring as capacitors to ground, for the block decks. Without it a
    section's V1 node rings near 36 MHz at ff_cold, which the drawn ring does not do."""
    lines = ["* extracted wiring of the section nets"]
    for section in SECTIONS:
        for net in ("V1", "V2", "PH"):
            farads = wiring.at(section, net)
            if farads:
                lines.append(f"Cwire_{net.lower()}{section} {net}{section.upper()} 0 {farads:.6g}")
    return "\n".join(lines) + "\n"


def _deck(template, header, netlist, temp, vdd, code, drive_hz=None):
    lines = (ROOT / "bench" / template).read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param code="):
            line = re.sub(r"\bcode=\S+", f"code={code}", line)
        if drive_hz and line.startswith(".param fdrive="):
            line = re.sub(r"\bfdrive=\S+", f"fdrive={drive_hz:.6g}", line)
            line = re.sub(r"\bhold=\S+", f"hold={{{DRIVE_HOLD_PERIODS}/fdrive}}", line)
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", *body]) + "\n"


def _run(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BlockError(f"ngspice failed on {folder / name}.sp (exit {done.returncode})")


def interpolate(freq, values, f):
    """Complex response at f, linear in log frequency."""
    x = np.log(freq)
    return np.interp(math.log(f), x, values.real) + 1j * np.interp(math.log(f), x, values.imag)


def _load(path, columns):
    if not path.exists():
        raise BlockError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise BlockError(f"{path}: {data.shape[1]} columns, expected {columns}")
    return data


def _table(path, complex_columns):
    """wrdata output: each vector as a (scale, value) pair of columns."""
    data = _load(path, 4 * complex_columns)
    scale = data[:, 0]
    values = [data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3] for k in range(complex_columns)]
    return scale, values


@dataclass
class BlockRun:
    """Measured small-signal responses of each section's blocks against frequency."""

    folder: pathlib.Path
    header: str
    netlist: pathlib.Path
    freq: np.ndarray
    responses: dict  # (section, name) -> complex array over freq
    wiring: Wiring
    temp: float
    vdd: float
    code: int


@dataclass
class DriveRun:
    """Each block's response at one frequency and rising PH amplitude, over its small-signal one."""

    drive_hz: float
    amplitude: dict  # section -> PH amplitudes, volts
    compression: dict  # (section, "y1" | "a" | "t2" | "gn") -> complex ratio


def run_blocks(folder, code, temp, vdd, header=None, netlist=None):
    """The small-signal block deck at one code, temperature and supply, in folder."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(netlist or os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    wiring = split_wiring(core_capacitors(text))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leaves.spice").write_text(leaf_copies(text, wiring))
    (folder / "wiring.spice").write_text(node_wiring(wiring))
    (folder / "regulator.spice").write_text(regulator_copy(text, core_capacitors(text)))
    _run(folder, "blocks", _deck("model_blocks.spice", header, netlist, temp, vdd, code))

    responses = {}
    freq, fed = _table(folder / "fed.txt", 15)
    _, outn = _table(folder / "outn.txt", 3)
    for index, section in enumerate(SECTIONS):
        for offset, name in enumerate(("y1", "gn", "a", "t2", "r")):
            responses[section, name] = fed[5 * index + offset]
        responses[section, "y1"] = DRIVE[section] * responses[section, "y1"]
        responses[section, "yo"] = outn[index] / DRIVE[section]
    return BlockRun(folder, header, netlist, np.real(freq), responses, wiring, temp, vdd, code)


def _phasor(time, values, drive_hz):
    """Fundamental at drive_hz, fitted together with an offset, a drift and the low
    harmonics, so that neither a node still settling nor the distortion leaks into it."""
    angle = 2 * np.pi * drive_hz * time
    columns = [np.ones_like(time), time - time.mean(), np.cos(angle), np.sin(angle)]
    for harmonic in (2, 3, 4, 5):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    (_, _, cosine, sine, *_), *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    # a cos(wt) + b sin(wt) is the phasor a - j b
    return cosine - 1j * sine


def run_drive(blocks, drive_hz):
    """The sections fed with sines of rising amplitude at drive_hz, beside the block run."""
    folder = blocks.folder
    _run(folder, "drive", _deck("model_drive.spice", blocks.header, blocks.netlist,
                                blocks.temp, blocks.vdd, blocks.code, drive_hz))
    path = folder / "drive.txt"
    data = _load(path, 36)
    time = data[:, 0] - DRIVE_SETTLE_S
    period = 1 / drive_hz
    hold = DRIVE_HOLD_PERIODS * period
    steps = int(round(time[-1] / hold))
    if steps < 2:
        raise BlockError(f"{path}: the run ended after {time[-1]:.3g} s")

    amplitude, compression = {}, {}
    for index, section in enumerate(SECTIONS):
        # the sixth vector of each section, the current through R, is not used here
        v1, ph, v2, fed, out, _ = (data[:, 2 * (6 * index + k) + 1] for k in range(6))
        levels, responses = [], {name: [] for name in ("y1", "a", "t2", "gn")}
        for step in range(steps):
            # the last period of each step, after the others have settled
            window = (time >= (step + 1) * hold - period) & (time <= (step + 1) * hold)
            phasor = {name: _phasor(time[window], values[window], drive_hz)
                      for name, values in (("v1", v1), ("ph", ph), ("v2", v2), ("fed", fed), ("out", out))}
            levels.append(abs(phasor["ph"]))
            responses["y1"].append(phasor["fed"] / phasor["v1"])
            responses["a"].append(phasor["ph"] / (phasor["v1"] - phasor["v2"]))
            responses["t2"].append(phasor["v2"] / phasor["ph"])
            responses["gn"].append(phasor["out"] / phasor["ph"])
        # once PH stops rising the section is out of its range, and the steps above say nothing
        top = 1
        while top < len(levels) and levels[top] > levels[top - 1]:
            top += 1
        if top < 3:
            raise BlockError(f"{path}: PH amplitude of section {section} does not rise with the drive")
        amplitude[section] = np.array(levels[:top])
        for name, values in responses.items():
            values = values[:top]
            at_drive = interpolate(blocks.freq, blocks.responses[section, name], drive_hz)
            compression[section, name] = np.array(values) / at_drive
    return DriveRun(drive_hz, amplitude, compression)


def run_detector(blocks):
    """amp_control alone, fed by a stand-in ring whose amplitude falls with the current
    added to IB2, at the block run's condition. The amplitude that it settles at, volts,
    is where the detector meets the target, whatever the stand-in's slope."""
    folder = blocks.folder
    _run(folder, "detector", _deck("model_detector.spice", blocks.header, blocks.netlist,
                                   blocks.temp, blocks.vdd, blocks.code))
    path = folder / "detector.txt"
    data = _load(path, 2)
    time, amplitude = data[:, 0], data[:, 1]
    last = time >= time[-1] - DETECTOR_WINDOW_S
    before = (time >= time[-1] - 2 * DETECTOR_WINDOW_S) & ~last
    if not np.any(before) or not np.any(last):
        raise BlockError(f"{path}: the run ended after {time[-1]:.3g} s")
    settled, earlier = float(np.mean(amplitude[last])), float(np.mean(amplitude[before]))
    if settled <= 0 or abs(settled - earlier) > DETECTOR_SETTLED * settled:
        raise BlockError(f"{path}: the amplitude has not settled ({1e3 * earlier:.4g} mV, "
                         f"then {1e3 * settled:.4g} mV)")
    return settled


@dataclass
class NoiseRun:
    """Section A's output noise at PH from .noise: the spectrum, its total and the poly share."""

    freq: np.ndarray
    density: np.ndarray  # V per root hertz
    total_v: float
    poly_sources: int

    def density_at(self, f):
        return float(np.interp(math.log(f), np.log(self.freq), self.density))


def run_noise(blocks):
    """The noise deck beside the block run, with the same leaves and condition."""
    folder = blocks.folder
    _run(folder, "noise", _deck("model_noise.spice", blocks.header, blocks.netlist,
                                blocks.temp, blocks.vdd, blocks.code))
    data = _load(folder / "density.txt", 2)

    total, poly = None, 0
    path = folder / "contributions.txt"
    if not path.exists():
        raise BlockError(f"{path} was not written")
    for line in path.read_text().splitlines():
        match = re.match(r"(onoise_total\S*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "onoise_total":
            total = value
        # the kit's poly resistors are subcircuits whose parts print as r.PATH.rbody and so on
        elif name.startswith("onoise_total_r.") and name.endswith("_thermal") and value > 0:
            poly += 1
    if total is None:
        raise BlockError(f"{path} has no onoise_total")
    return NoiseRun(data[:, 0], data[:, 1], total, poly)
