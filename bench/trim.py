"""Trim bench: the tester's search on the model, the code confirmed on transistors at 27 C and
1.8 V, then held at the corner's supply and temperature."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from euphony.blocks import SPICEINIT, BlockError  # noqa: E402
from euphony.measure import SETTLED_PERIODS, MeasureError, RecordTooShort, worst  # noqa: E402
from euphony.model import ModelError, count, predict, search  # noqa: E402
from euphony.osc import figures  # noqa: E402
from euphony.raw import RawError  # noqa: E402

TARGET_MHZ = 2.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
# enable and start-up ahead of the settled periods, for a slow ring that needs a longer run
STARTUP_ALLOWANCE = 6e-6
# transistor runs at most that the confirmation may make past the searched code
CONFIRM_STEPS = 4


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


def error_pct(f):
    return 100 * abs(f - TARGET_MHZ) / TARGET_MHZ


def drift_pct(f_held, f_trimmed):
    return 100 * max(abs(f_held - f_trimmed) / f_trimmed, abs(f_held - TARGET_MHZ) / TARGET_MHZ)


class Model:
    """The model's frequency in MHz at a code and condition, each run once, in its own folder.
    amp_control's amplitude and the blocks' compression are run once for each condition."""

    def __init__(self, folder):
        self.folder = folder
        self.runs = {}
        self.regulations = {}

    def __call__(self, code, vdd=TRIM_VDD, temp=TRIM_TEMP):
        key = (code, vdd, temp)
        if key not in self.runs:
            name = f"code{code}" if (vdd, temp) == (TRIM_VDD, TRIM_TEMP) else f"held{code}"
            prediction = predict(self.folder / name, code, temp, vdd,
                                 regulation=self.regulations.get((vdd, temp)))
            self.regulations.setdefault((vdd, temp), prediction.regulation)
            self.runs[key] = prediction.freq_hz / 1e6
            log(f"model code {code} at {temp} C and {vdd} V: {self.runs[key]:.5g} MHz at "
                f"{1e3 * prediction.amplitude_v:.4g} mV, gm2 x{prediction.scale:.4g}, "
                f"count {count(prediction.freq_hz)}")
        return self.runs[key]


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

    # the tester's search, on the model as the counter would see it
    model = Model(folder / "model")
    searched = search(lambda code: 1e6 * model(code))

    # confirmed on transistors: while the error is over half a step, move by as many codes as
    # the model's step says the error is worth, and by single codes once a move has crossed
    # the target; a crossing keeps the nearer of the two codes and ends on a single code
    code = searched
    trimmed = run(f"code{code}", code, TRIM_VDD, TRIM_TEMP)
    crossed_once = False
    for _ in range(CONFIRM_STEPS):
        error = trimmed["freq_mhz"] - TARGET_MHZ
        direction = 1 if error < 0 else -1
        if not 0 <= code + direction <= 63:
            break
        step = abs(model(code + direction) - model(code))
        if abs(error) <= step / 2:
            break
        codes = 1 if crossed_once else max(1, round(abs(error) / step))
        moved = min(63, max(0, code + direction * codes))
        stepped = run(f"code{moved}", moved, TRIM_VDD, TRIM_TEMP)
        crossed = (stepped["freq_mhz"] - TARGET_MHZ) * error < 0
        crossed_once = crossed_once or crossed
        if not crossed or abs(stepped["freq_mhz"] - TARGET_MHZ) < abs(error):
            code, trimmed = moved, stepped
        if crossed and codes == 1:
            break

    # held code at the corner's supply and temperature, and at its temperature alone
    held = run(f"held{code}", code, vdd, temp)
    at_temp = run(f"temp{code}", code, TRIM_VDD, temp)

    # the model against the transistors at the confirmed code, trimmed and held
    agreement = [(model(code), trimmed["freq_mhz"]), (model(code, vdd, temp), held["freq_mhz"])]
    model_error = worst(100 * abs(predicted - measured) / measured for predicted, measured in agreement)

    chosen = [trimmed, held, at_temp]
    print(f"code = {code}")
    print(f"searched_code = {searched}")
    print(f"code_room = {min(code, 63 - code)}")
    print(f"f_model_mhz = {model(code):.6g}")
    print(f"amplitude_model_mv = {1e3 * model.regulations[TRIM_VDD, TRIM_TEMP].amplitude_v:.6g}")
    print(f"f_trimmed_mhz = {trimmed['freq_mhz']:.6g}")
    print(f"trim_error_pct = {error_pct(trimmed['freq_mhz']):.6g}")
    print(f"f_held_model_mhz = {model(code, vdd, temp):.6g}")
    print(f"f_held_mhz = {held['freq_mhz']:.6g}")
    print(f"drift_pct = {drift_pct(held['freq_mhz'], trimmed['freq_mhz']):.6g}")
    print(f"temp_drift_pct = {drift_pct(at_temp['freq_mhz'], trimmed['freq_mhz']):.6g}")
    print(f"model_error_pct = {model_error:.6g}")
    print(f"thd_pct = {worst(r['thd_pct'] for r in chosen):.6g}")
    print(f"startup_us = {worst(r['startup_us'] for r in chosen):.6g}")
    print(f"amplitude_mv = {worst((r['amplitude_mv'] for r in chosen), larger_is_worse=False):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, MeasureError, ModelError, BlockError, KeyError) as error:
        log(f"trim failed: {error}")
        sys.exit(1)
