"""Model bench: the ring model at the corner from block runs, its parameters and a noise estimate.

EUPHONY_MODEL_CODES=all (or a comma list) adds the model's frequency at those codes and
writes them to codes.csv; EUPHONY_MODEL_AT=TEMP,VDD moves every run to that condition;
EUPHONY_MODEL_HELD=1 takes the code that the tester's search finds on the recorded code
curve of the corner's process and writes its frequency over temperature and supply to
held.csv; EUPHONY_MODEL_JOBS sets how many runs go side by side.
"""

import math
import os
import pathlib
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from euphony.blocks import SECTIONS, BlockError, run_noise  # noqa: E402
from euphony.model import CODES, ModelError, predict, search  # noqa: E402

MID_CODE = 32
CURVE = ROOT / "doc" / "model_codes.csv"
HELD_TEMPS = (-40, 0, 27, 85, 125)
HELD_VDDS = (1.62, 1.8, 1.98)


def log(text):
    print(text, file=sys.stderr, flush=True)


def spread_pct(values):
    values = list(values)
    mean = sum(values) / len(values)
    return 100 * (max(values) - min(values)) / mean


def condition():
    at = os.environ.get("EUPHONY_MODEL_AT")
    if at:
        temp, vdd = (float(value) for value in at.split(","))
        return temp, vdd
    return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def codes_asked():
    asked = os.environ.get("EUPHONY_MODEL_CODES", "").strip()
    if not asked:
        return []
    if asked == "all":
        return list(CODES)
    codes = [int(code) for code in asked.split(",")]
    if any(code not in CODES for code in codes):
        raise ModelError(f"EUPHONY_MODEL_CODES holds a code outside 0 to 63: {asked}")
    return codes


def predict_code(arguments):
    folder, code, temp, vdd, regulation = arguments
    name = f"code{code}_{temp:g}_{vdd:g}"
    return (code, temp, vdd), predict(folder / name, code, temp, vdd, regulation=regulation).freq_hz


def recorded_code(process):
    """The code that the tester's search finds on the recorded curve of this process."""
    curve = {}
    for line in CURVE.read_text().splitlines():
        fields = line.split(",")
        if line.startswith("#") or fields[0] in ("corner", ""):
            continue
        if len(fields) != 3:
            raise ModelError(f"{CURVE}: unparsed line {line!r}")
        if fields[0] == process:
            curve[int(fields[1])] = 1e6 * float(fields[2])
    if set(curve) != set(CODES):
        raise ModelError(f"{CURVE} has no whole curve for {process}")
    return search(curve.__getitem__)


def run_side_by_side(work):
    jobs = int(os.environ.get("EUPHONY_MODEL_JOBS", "1"))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(predict_code, work))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp, vdd = condition()
    log(f"model at code {MID_CODE}, {temp} C and {vdd} V")
    mid = predict(folder / f"code{MID_CODE}", MID_CODE, temp, vdd)
    ring = mid.ring
    section = ring.sections["a"]
    bandwidth, second_pole = section.opamp_poles()

    print(f"freq_mhz = {mid.freq_hz / 1e6:.6g}")
    print(f"small_signal_mhz = {mid.small_signal_hz / 1e6:.6g}")
    print(f"amplitude_mv = {1e3 * mid.amplitude_v:.6g}")
    print(f"gm2_scale = {mid.scale:.6g}")
    print(f"k_regulated = {ring.dc_gain('a') / mid.scale:.6g}")
    print(f"startup_margin = {ring.margin():.6g}")
    print(f"ideal_mhz = {math.sqrt(3) * section.pole_hz() / 1e6:.6g}")
    print(f"b_mhz = {bandwidth / 1e6:.6g}")
    print(f"a0_db = {20 * math.log10(section.a0):.6g}")
    print(f"p2_mhz = {second_pole / 1e6:.6g}")
    print(f"gm1r = {section.gm1r:.6g}")
    print(f"r_kohm = {section.resistance / 1e3:.6g}")
    print(f"gm2_us = {1e6 * section.gm2:.6g}")
    print(f"outn_mohm = {section.outn_resistance / 1e6:.6g}")
    print(f"k = {ring.dc_gain('a'):.6g}")
    print(f"k_spread_pct = {spread_pct(ring.dc_gain(name) for name in SECTIONS):.6g}")
    print(f"pole_spread_pct = {spread_pct(ring.sections[name].pole_hz() for name in SECTIONS):.6g}")
    for net in ("v1", "v2", "ph"):
        print(f"wire_{net}_ff = {1e15 * getattr(section, 'c_' + net):.6g}")

    # .noise of section A: the ring's own noise has no analysis in ngspice, so this is an estimate
    noise = run_noise(mid.run)
    print(f"noise_estimate_uv = {1e6 * noise.total_v:.6g}")
    print(f"noise_density_estimate_nv = {1e9 * noise.density_at(2e6):.6g}")
    print(f"poly_noise_sources = {noise.poly_sources}")
    if noise.poly_sources == 0:
        raise BlockError("no poly resistor made noise in the .noise run")

    corner = os.environ["SIGNOFF_CORNER"]
    codes = codes_asked()
    if codes:
        curve = run_side_by_side([(folder, code, temp, vdd, mid.regulation) for code in codes])
        with open(folder / "codes.csv", "w") as table:
            table.write("corner,code,temp,vdd,freq_mhz\n")
            for code in codes:
                table.write(f"{corner},{code},{temp:g},{vdd:g},{curve[code, temp, vdd] / 1e6:.6g}\n")
        for code in codes:
            print(f"code{code}_mhz = {curve[code, temp, vdd] / 1e6:.6g}")

    if os.environ.get("EUPHONY_MODEL_HELD"):
        process = os.environ["SIGNOFF_PROCESS"]
        code = recorded_code(process)
        grid = [(held_temp, held_vdd) for held_temp in HELD_TEMPS for held_vdd in HELD_VDDS]
        held = run_side_by_side([(folder, code, t, v, None) for t, v in grid])
        with open(folder / "held.csv", "w") as table:
            table.write("corner,code,temp,vdd,freq_mhz\n")
            for t, v in grid:
                table.write(f"{process},{code},{t:g},{v:g},{held[code, t, v] / 1e6:.6g}\n")
        print(f"held_code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, BlockError, KeyError, ValueError) as error:
        log(f"model failed: {error}")
        sys.exit(1)
