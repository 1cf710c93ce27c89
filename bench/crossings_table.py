"""Writes doc/crossings.md from the signoff tables of `make crossings` (generated file)."""

import pathlib
import sys

CORNERS = {
    "ss_cold_high_vdd": "Transistors at ss, -40 C and 1.98 V, high resistors and capacitors",
    "ff_hot_low_vdd": "Transistors at ff, 125 C and 1.62 V, low resistors and capacitors",
    "ss_cold_low_rc": "Transistors at ss, -40 C and 1.62 V, low resistors and capacitors",
    "ff_hot_high_rc": "Transistors at ff, 125 C and 1.98 V, high resistors and capacitors",
}


def main(folder):
    folder = pathlib.Path(folder)
    out = ["# Crossings", "",
           "These runs cross the locked corners: each process extreme at the other end of supply",
           "and temperature, and each with the passives of the other extreme. They are made by",
           "`make crossings` outside CI, once for each bench named in the Makefile, with the",
           "drawn core extracted in osc and trim and every other block as schematic (signoff",
           "labels such mixed runs as schematic). This file is written from signoff's tables by",
           "`bench/crossings_table.py`. A status other than met is a finding; the design notes",
           "and signoff/pending say what became of it.", ""]
    for corner, words in CORNERS.items():
        table = folder / corner / "spec" / "table.md"
        out += [f"## {corner}", "", f"{words}.", ""]
        if not table.exists():
            out += [f"No table: the run at {corner} did not finish (see its log under {folder}).", ""]
            continue
        out += [table.read_text().rstrip(), ""]
    sys.stdout.write("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
