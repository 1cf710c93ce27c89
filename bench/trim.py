"""Trim bench: choose the code at 27 C and 1.8 V, then hold it at the corner's supply and temperature.

The first code comes from the first-order law f proportional to (32 + TRIM), taken from
one transistor run at the mid code. Up to three transistor runs at 27 C and 1.8 V then
refine it by secant steps, and the code nearest 2.0 MHz is kept. THD, start-up and
amplitude are the worst over every transistor run at the chosen code.
"""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from euphony.measure import MeasureError, worst  # noqa: E402
from euphony.osc import figures  # noqa: E402
from euphony.raw import RawError  # noqa: E402

TARGET_MHZ = 2.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
ENABLE = 0.2e-6
STOP = "12.2u"
SEARCH_RUNS = 3
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class TrimError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def deck(name, code, vdd, temp):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    levels = "".join(f".include {ROOT / 'spice' / level}.spice\n"
                     for level in ("section", "core", "euphony"))
    return f"""euphony-phase trim run {name}
.include {header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
{levels}
.param code={code} ten={ENABLE} tm=0 en_dc=0
.include {ROOT / 'bench' / 'fixture.spice'}
.include {ROOT / 'bench' / 'whole_ip.spice'}
.save v(pha) v(phb) v(phc) v(vcm) v(vddpin)

.control
set filetype=binary
tran 1n {STOP} 0 2n
write {name}.raw v(pha) v(phb) v(phc) v(vcm) v(vddpin)
.endc
.end
"""


def simulate(folder, name, code, vdd, temp):
    (folder / f"{name}.sp").write_text(deck(name, code, vdd, temp))
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    log(f"trim run {name} code {code} at {temp} C and {vdd} V")
    with open(folder / f"{name}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise TrimError(f"ngspice failed on {name} (exit {done.returncode}), see {name}.log")
    try:
        return figures(raw, ENABLE)
    except (RawError, MeasureError) as error:
        raise TrimError(f"run {name}: {error}") from None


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
    (folder / ".spiceinit").write_text(SPICEINIT)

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
    with ThreadPoolExecutor(max_workers=2) as pool:
        held_job = pool.submit(run, f"held{code}", code, vdd, temp)
        temp_job = pool.submit(run, f"temp{code}", code, TRIM_VDD, temp)
        held, at_temp = held_job.result(), temp_job.result()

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
