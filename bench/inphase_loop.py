"""inphase_loop bench: the ring's in-phase loop gain, with the drawn core's wiring."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from euphony import blocks  # noqa: E402
from euphony.loop import LoopError, loop_gain, margins, read_wrdata  # noqa: E402

DECK = ROOT / "bench" / "inphase_loop.spice"
SECTIONS = ("a", "b", "c")
# nets shared by the three sections, which the in-phase mode moves together
SHARED_NETS = ("vr", "vcm", "vc")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def log(text):
    print(text, file=sys.stderr, flush=True)


def shared_wiring(capacitors):
    """Each shared net's extracted capacitance, every coupling taken to ground."""
    lines = ["* extracted wiring of the shared nets"]
    for net in SHARED_NETS:
        farads = sum(value for first, second, value in capacitors
                     if (first == net) != (second == net))
        if farads:
            lines.append(f"Cwire_{net}_core {net.upper()} 0 {farads:.6g}")
    return "\n".join(lines) + "\n"


def worst(results):
    """The section with the smallest gain margin."""
    return min(results.values(), key=lambda result: result.gain_margin_db)


def write_deck(folder, header, netlist, temp, vdd, ib2_extra):
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param ") and "ib2_extra=" in line:
            line = re.sub(r"\bib2_extra=\S+", f"ib2_extra={ib2_extra}", line)
            ib2_extra = None
        body.append(line)
    if ib2_extra is not None:
        raise LoopError(f"{DECK} has no ib2_extra parameter to set")
    deck = "\n".join([lines[0], f".include {header}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", *body]) + "\n"
    (folder / "inphase.sp").write_text(deck)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the row's `at` sets the current added to each IB2; a plain run adds none
    ib2_extra = os.environ.get("SIGNOFF_IB2_EXTRA", "0").strip() or "0"

    # leaves with their share of the drawn wiring, section and shared nets to ground
    text = netlist.read_text()
    capacitors = blocks.core_capacitors(text)
    if not capacitors:
        log("inphase_loop: the core has no extracted capacitance (schematic run), no wiring added")
    wiring = blocks.split_wiring(capacitors)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leaves.spice").write_text(blocks.leaf_copies(text, wiring))
    (folder / "wiring.spice").write_text(blocks.node_wiring(wiring) + shared_wiring(capacitors))
    write_deck(folder, header, netlist, temp, vdd, ib2_extra)

    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "inphase.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", "inphase.sp"], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise LoopError(f"ngspice failed on {folder / 'inphase.sp'} (exit {done.returncode})")
    added = re.search(r"^ib2_added_ua = (\S+)", (folder / "inphase.log").read_text(), re.M)
    if not added:
        raise LoopError(f"{folder / 'inphase.log'} does not give the added IB2")

    # Middlebrook's two runs at each break, and the worst section's margins
    freq, voltage = read_wrdata(folder / "voltage.txt", 6)
    current_freq, current = read_wrdata(folder / "current.txt", 3)
    if current_freq.shape != freq.shape or abs(current_freq / freq - 1).max() > 1e-9:
        raise LoopError("the voltage and current runs have different frequencies")
    results = {}
    for index, section in enumerate(SECTIONS):
        returned, forward = voltage[2 * index], voltage[2 * index + 1]
        results[section] = margins(freq, loop_gain(returned, forward, current[index]))
    for section, result in results.items():
        log(f"inphase_loop section {section}: gain margin {result.gain_margin_db:.2f} dB at "
            f"{result.crossing_hz / 1e6:.2f} MHz ({result.crossings} crossings)")
    least = worst(results)
    if least.crossings == 0:
        log("inphase_loop: the phase never reaches -180 degrees; gain_margin_db is the loop "
            "gain below 0 dB where it comes closest")

    print(f"ib2_added_ua = {float(added.group(1)):.4g}")
    print(f"gain_margin_db = {least.gain_margin_db:.4g}")
    print(f"crossing_mhz = {least.crossing_hz / 1e6:.4g}")
    print(f"phase_crossings = {least.crossings}")
    if least.phase_margin_deg is not None:
        print(f"phase_margin_deg = {least.phase_margin_deg:.4g}")
        print(f"unity_mhz = {least.unity_hz / 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, blocks.BlockError, KeyError, OSError) as error:
        log(f"inphase_loop: {error}")
        sys.exit(1)
