"""Counter benches in Icarus on the RTL and its gate netlist: the self-checking bench, then the reset test."""

import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "freq_counter.sv"
GATES = ROOT / "build" / "counter" / "freq_counter_gates.v"
BENCH = ROOT / "bench" / "freq_counter_tb.sv"
RESET_BENCH = ROOT / "bench" / "freq_counter_reset_tb.sv"
CODES = ROOT / "doc" / "model_codes.csv"

SEED = 20240611
CODE_COUNT = 64
TARGET_MHZ = 2.0
# code ends, the MSB steps of the tester's search and both sides of the mid code
PICKED_CODES = (0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63)
# a slow SQA that runs the count into its 10-bit ceiling
SATURATION = ("saturation", -1, 0.5)

# first-order code curve at each process corner, until the model writes its own


class LogicError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_codes(path):
    """Rows of (corner, code, freq_mhz) from the model's CSV."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no code curve")
    rows = []
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    for number, fields in enumerate(csv.reader(lines), 1):
        fields = [field.strip() for field in fields]
        if number == 1 and fields == ["corner", "code", "freq_mhz"]:
            continue
        if len(fields) != 3:
            raise LogicError(f"{path}: line {number} has {len(fields)} fields, not 3")
        corner, code, freq = fields
        try:
            code, freq = int(code), float(freq)
        except ValueError:
            raise LogicError(f"{path}: line {number} is not corner,code,freq_mhz: {','.join(fields)}")
        if not re.fullmatch(r"\w+", corner) or not 0 <= code < CODE_COUNT or not freq > 0:
            raise LogicError(f"{path}: line {number} is out of range: {','.join(fields)}")
        rows.append((corner, code, freq))
    if not rows:
        raise LogicError(f"{path}: no codes")
    return rows


def pick_cases(rows):
    """The picked codes at every corner, the two codes around 2.0 MHz, and the saturation case."""
    corners = {}
    for corner, code, freq in rows:
        corners.setdefault(corner, {})[code] = freq
    cases = []
    for corner, curve in corners.items():
        wanted = {code for code in PICKED_CODES if code in curve}
        below = [code for code in curve if curve[code] <= TARGET_MHZ]
        above = [code for code in curve if curve[code] > TARGET_MHZ]
        if below:
            wanted.add(max(below, key=lambda code: curve[code]))
        if above:
            wanted.add(min(above, key=lambda code: curve[code]))
        cases += [(corner, code, curve[code]) for code in sorted(wanted)]
    cases.append(SATURATION)
    return cases


def parse_figures(text, names):
    """The named integer figures that a testbench printed as 'name = N', each exactly once."""
    if re.search(r"^ERROR", text, re.M):
        raise LogicError("testbench error: " + re.search(r"^ERROR.*$", text, re.M).group(0))
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise LogicError(f"testbench printed {name} {len(found)} times, or not as a count")
        figures[name] = int(found[0])
    return figures


def designs():
    """Sources and defines of the RTL and of the gate netlist with the kit's cell models."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in [RTL, GATES, *models]:
        if not path.is_file():
            raise LogicError(f"{path}: missing")
    # the cell models' own functional view, with a unit delay on every cell
    return {"rtl": ([RTL], []), "gates": ([GATES, *models], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])}


def simulate(work, name, bench, design, plusargs):
    sources, defines = design
    binary = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", *defines, "-o", str(binary), str(bench), *map(str, sources)]
    compile_run = subprocess.run(command, capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode:
        raise LogicError(f"iverilog failed on {bench.name}:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                         cwd=work)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise LogicError(f"vvp failed on {bench.name}:\n{run.stderr}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", default=str(CODES), help="code curve, corner,code,freq_mhz")
    args = parser.parse_args()

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    failures = unknown = 0
    try:
        cases = pick_cases(read_codes(args.codes))
        (work / "cases.txt").write_text("".join(f"{corner} {code} {freq:.6f}\n"
                                                for corner, code, freq in cases))

        for kind, design in designs().items():
            output = simulate(work, f"bench_{kind}", BENCH, design,
                              [f"+cases={work / 'cases.txt'}", f"+seed={SEED}"])
            bench = parse_figures(output, ["cases", "checks", "failed"])
            if bench["cases"] != len(cases) or bench["checks"] == 0:
                raise LogicError(f"{kind} bench ran {bench['cases']} of {len(cases)} cases, "
                                 f"{bench['checks']} checks")
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    log(f"{kind}: {line}")

            output = simulate(work, f"reset_{kind}", RESET_BENCH, design, [])
            reset = parse_figures(output, ["outputs_checked", "unknown"])
            if reset["outputs_checked"] == 0:
                raise LogicError(f"{kind} reset test checked no output")
            for line in output.splitlines():
                if line.startswith("UNKNOWN"):
                    log(f"{kind}: {line}")

            log(f"logic: {kind}, {bench['cases']} cases, {bench['checks']} checks, {bench['failed']} failed; "
                f"reset test {reset['outputs_checked']} output bits, {reset['unknown']} unknown")
            failures += bench["failed"]
            unknown += reset["unknown"]
    except (LogicError, OSError) as error:
        log(f"logic: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
