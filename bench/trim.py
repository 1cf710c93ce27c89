"""Trim bench: the code at 27 C and 1.8 V, then held at the corner's supply and temperature."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from euphony.measure import SETTLED_PERIODS, MeasureError, RecordTooShort, worst  # noqa: E402
from euphony.osc import figures  # noqa: E402
from euphony.raw import RawError  # noqa: E402

TARGET_MHZ = 2.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SEARCH_RUNS = 3
# enable and start-up ahead of the settled periods, for a slow ring that needs a longer run
STARTUP_ALLOWANCE = 6e-6
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class TrimError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def osc_deck(name, code, vdd, temp, stop=None):
    """The osc bench's own deck at another code, supply, temperature and length."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    subckts = re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M)
    drawn = {cell.lower() for cell in subckts}
    lines = (ROOT / "bench" / "osc.spice").read_text().replace("$ROOT", str(ROOT)).splitlines()

    body = []
    for line in lines[1:]:
        level = re.match(r"\.include\s+\S*/spice/(\w+)\.spice", line)
        if level and level.group(1).lower() in drawn:
            continue
        if line.startswith(".param code="):
            line = re.sub(r"\bcode=\S+", f"code={code}", line)
            if stop is not None:
                line = re.sub(r"\bstop=\S+", f"stop={stop:.4g}", line)
        body.append(line)
    return "\n".join([f"euphony-phase trim run {name}", f".include {header}", f".temp {temp}",
                      f".param vdd={vdd}", f".include {netlist}", *body]) + "\n"


def simulate(folder, name, code, vdd, temp):
    run = folder / name
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    stop = None
    for _ in range(2):
        (run / "osc.sp").write_text(osc_deck(name, code, vdd, temp, stop))
        raw = run / "osc.raw"
        if raw.exists():
            raw.unlink()
        log(f"trim run {name} code {code} at {temp} C and {vdd} V")
        with open(run / "osc.log", "w") as output:
            done = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=run,
                                  stdout=output, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise TrimError(f"ngspice failed on {name} (exit {done.returncode}), see {name}/osc.log")
        try:
            return figures(raw)
        except RecordTooShort as error:
            if stop is not None:
                raise TrimError(f"run {name}: {error}") from None
            stop = STARTUP_ALLOWANCE + SETTLED_PERIODS / error.frequency
            log(f"run {name}: {error}; again with {stop * 1e6:.3g} us")
        except (RawError, MeasureError) as error:
            raise TrimError(f"run {name}: {error}") from None
    raise TrimError(f"run {name}: no figures")


def first_order_code(f_mid):
    """Code that the law f proportional to (32 + TRIM) gives from a run at code 32."""
    code = round(64 * TARGET_MHZ / f_mid - 32)
    return min(63, max(0, code))


def next_code(tried, code):
    """Secant step through the two codes tried nearest the target, else one code on.

    f is not quite proportional to (32 + TRIM), mostly at ff, so the first estimate
    can miss by more than a step.
    """
    nearest = sorted(tried, key=lambda c: abs(tried[c]["freq_mhz"] - TARGET_MHZ))[:2]
    (c1, f1), (c2, f2) = ((c, tried[c]["freq_mhz"]) for c in nearest)
    guess = None
    if f1 != f2:
        guess = min(63, max(0, round(c1 + (TARGET_MHZ - f1) * (c2 - c1) / (f2 - f1))))
    if guess is None or guess in tried:
        guess = code + (1 if tried[code]["freq_mhz"] < TARGET_MHZ else -1)
    if guess in tried or not 0 <= guess <= 63:
        return None
    return guess


def error_pct(f):
    return 100 * abs(f - TARGET_MHZ) / TARGET_MHZ


def drift_pct(f_held, f_trimmed):
    return 100 * max(abs(f_held - f_trimmed) / f_trimmed, abs(f_held - TARGET_MHZ) / TARGET_MHZ)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    runs = {}

    def run(name, code, run_vdd, run_temp):
        key = (code, run_vdd, run_temp)
        if key not in runs:
            runs[key] = simulate(folder, name, code, run_vdd, run_temp)
        return runs[key]

    mid = run("mid", 32, TRIM_VDD, TRIM_TEMP)
    tried = {32: mid}
    code = first_order_code(mid["freq_mhz"])
    for _ in range(SEARCH_RUNS):
        tried[code] = run(f"code{code}", code, TRIM_VDD, TRIM_TEMP)
        frequency = tried[code]["freq_mhz"]
        if abs(frequency - TARGET_MHZ) <= frequency / (32 + code) / 2:
            break
        code = next_code(tried, code)
        if code is None:
            break
    code = min(tried, key=lambda c: error_pct(tried[c]["freq_mhz"]))
    trimmed = tried[code]

    # held code at the corner's supply and temperature, and at its temperature alone
    held = run(f"held{code}", code, vdd, temp)
    at_temp = run(f"temp{code}", code, TRIM_VDD, temp)

    chosen = [trimmed, held, at_temp]
    print(f"code = {code}")
    print(f"f_mid_mhz = {mid['freq_mhz']:.6g}")
    print(f"f_trimmed_mhz = {trimmed['freq_mhz']:.6g}")
    print(f"trim_error_pct = {error_pct(trimmed['freq_mhz']):.6g}")
    print(f"f_held_mhz = {held['freq_mhz']:.6g}")
    print(f"drift_pct = {drift_pct(held['freq_mhz'], trimmed['freq_mhz']):.6g}")
    print(f"temp_drift_pct = {drift_pct(at_temp['freq_mhz'], trimmed['freq_mhz']):.6g}")
    print(f"thd_pct = {worst(r['thd_pct'] for r in chosen):.6g}")
    print(f"startup_us = {worst(r['startup_us'] for r in chosen):.6g}")
    print(f"amplitude_mv = {worst((r['amplitude_mv'] for r in chosen), larger_is_worse=False):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, MeasureError, KeyError) as error:
        log(f"trim failed: {error}")
        sys.exit(1)
