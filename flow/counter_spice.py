"""SPICE subcircuit freq_counter from its yosys gate netlist, on the kit's sky130_fd_sc_hd cells."""

import argparse
import json
import os
import pathlib
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# the order that bench/powerdown.spice instantiates, after VDD and VSS
PORTS = ("clk", "rst_n", "tm", "sqa", "win_lo", "win_hi", "count", "done", "below", "above")


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Port order of every .subckt in the kit's standard-cell SPICE."""
    ports = {}
    text = pathlib.Path(path).read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)", text, re.M | re.I):
        ports[match.group(1)] = match.group(2).replace("\n+", " ").split()
    return ports


def node_name(name, index, width):
    """SPICE node of one bit: win_lo[3] becomes WIN_LO3."""
    name = re.sub(r"\W", "_", name.lstrip("\\")).upper()
    return f"{name}{index}" if width > 1 else name


def direction(netlist, kind, pin):
    """A pin's direction from the cell's blackbox, which read_liberty -lib puts in the netlist."""
    return netlist["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction")


def to_spice(netlist, cells, top="freq_counter", kit_include=None, ports=None):
    module = netlist["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    if ports is not None and tuple(module["ports"]) != tuple(ports):
        raise NetlistError(f"ports of {top} are {', '.join(module['ports'])}, not {', '.join(ports)}")

    # bit numbers to nodes: ports by name, constants to the rails, the rest numbered
    nodes = {"0": "VSS", "1": "VDD"}
    port_nodes = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        offset = module["netnames"].get(name, {}).get("offset", 0)
        upto = module["netnames"].get(name, {}).get("upto", 0)
        names = []
        for position, bit in enumerate(port["bits"]):
            index = offset + (width - 1 - position if upto else position)
            node = node_name(name, index, width)
            if bit in ("x", "z"):
                raise NetlistError(f"port bit {node} is {bit}")
            if bit in nodes and nodes[bit] != node:
                raise NetlistError(f"port bits {nodes[bit]} and {node} are one net")
            nodes[bit] = node
            names.append(node)
        port_nodes += reversed(names)

    lines = []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in cells:
            raise NetlistError(f"cell {instance} is {kind}, not a kit standard cell")
        name = f"X{number}"
        connections = []
        for pin in cells[kind]:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and direction(netlist, kind, pin) == "output":
                # an output left open, such as the unused side of a tie cell
                connections.append(f"OPEN{number}_{pin}")
                continue
            if bits is None or len(bits) != 1:
                raise NetlistError(f"cell {instance} ({kind}) has no single net on {pin}")
            bit = bits[0]
            if bit in ("x", "z"):
                raise NetlistError(f"cell {instance} pin {pin} is {bit}")
            connections.append(nodes.setdefault(bit, f"N{bit}"))
        unused = set(cell["connections"]) - set(cells[kind])
        if unused:
            raise NetlistError(f"cell {instance} ({kind}) has pins {sorted(unused)} the kit cell lacks")
        lines.append(f"{name} {' '.join(connections)} {kind}")

    header = [f"* {top}: yosys gate netlist on sky130_fd_sc_hd cells, {len(lines)} instances"]
    if kit_include:
        header.append(f".include {kit_include}")
    body = [f".subckt {top} VDD VSS"]
    for start in range(0, len(port_nodes), 12):
        body.append("+ " + " ".join(port_nodes[start:start + 12]))
    return "\n".join(header + body + lines + [f".ends {top}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("output")
    default_kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref",
                               "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    parser.add_argument("--kit", default=default_kit, help="the kit's standard-cell SPICE")
    parser.add_argument("--include-kit", action="store_true", help="include the kit's cells ahead of the subcircuit")
    args = parser.parse_args()

    try:
        cells = kit_cells(args.kit)
        netlist = json.loads(pathlib.Path(args.netlist).read_text())
        text = to_spice(netlist, cells, kit_include=args.kit if args.include_kit else None, ports=PORTS)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"counter_spice: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
