import pathlib
import sys

import numpy as np
import pytest

from euphony import regulation
from euphony.measure import MeasureError
from euphony.raw import RawError

CASES = pathlib.Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_regulation_cases as cases  # noqa: E402

STEP_US = cases.STEP_TIME * 1e6


def figures(name):
    return regulation.figures(CASES / name, cases.STEP_TIME)


def expected_settle(after):
    """Last time the closed-form envelope leaves the 2 % band, from the step."""
    t = np.arange(cases.STEP_TIME, cases.STOP, 1e-9)
    outside = np.nonzero(np.abs(cases.envelope(t, after) - after) > 0.02 * after)[0]
    return (t[outside[-1]] - cases.STEP_TIME) * 1e6


def test_step_up_known_answers():
    result = figures("regulation_up.raw")
    overshoot = 100 * np.exp(-np.pi * cases.DECAY / cases.RINGING)
    assert result["overshoot_pct"] == pytest.approx(overshoot, rel=0.1)
    assert result["settle_us"] == pytest.approx(expected_settle(0.154), abs=0.3)
    assert result["amplitude_before_mv"] == pytest.approx(140.0, rel=2e-3)
    assert result["amplitude_after_mv"] == pytest.approx(154.0, rel=2e-3)
    assert result["step_pct"] == pytest.approx(10.0, abs=0.1)


def test_step_down_reads_the_same_overshoot():
    up, down = figures("regulation_up.raw"), figures("regulation_down.raw")
    assert down["overshoot_pct"] == pytest.approx(up["overshoot_pct"], rel=0.05)
    assert down["step_pct"] == pytest.approx(-10.0, abs=0.1)
    assert down["settle_us"] == pytest.approx(expected_settle(0.126), abs=0.3)


def test_envelope_ignores_offsets_and_unequal_phases():
    record = cases.record(0.154)
    grid, amplitude = regulation.envelope(record["time"], [record[n] for n in regulation.PHASES],
                                          1 / cases.FREQUENCY)
    settled = grid < cases.STEP_TIME - 1e-6
    assert np.ptp(amplitude[settled]) < 1e-4
    assert np.mean(amplitude[settled]) == pytest.approx(0.140, rel=1e-3)


def test_settled_ring_shows_no_drift():
    assert figures("regulation_up.raw")["drift_pct"] < 0.1
    assert figures("regulation_down.raw")["drift_pct"] < 0.1


def test_ring_moving_at_the_step_is_a_figure_not_an_error():
    rising, falling = figures("regulation_rising.raw"), figures("regulation_falling.raw")
    assert rising["drift_pct"] == pytest.approx(5.0, rel=0.1)
    assert falling["drift_pct"] == pytest.approx(rising["drift_pct"], rel=0.05)
    assert rising["drift_pct"] > 100 * regulation.BAND


def test_moving_ring_without_a_step_still_prints():
    record = cases.record(cases.BEFORE * (1 - cases.RAMP * 1e-6), cases.RAMP)
    grid, amplitude = regulation.envelope(record["time"], [record[n] for n in regulation.PHASES],
                                          1 / cases.FREQUENCY)
    result = regulation.step_response(grid, amplitude, cases.STEP_TIME, 1 / cases.FREQUENCY)
    assert result["drift_pct"] > 100 * regulation.BAND


def test_no_step_fails():
    with pytest.raises(MeasureError, match="no step"):
        figures("regulation_flat.raw")


def test_step_outside_the_record_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        regulation.figures(CASES / "regulation_up.raw", 20e-6)


def test_step_too_close_to_the_start_fails():
    with pytest.raises(MeasureError, match="before the step"):
        regulation.figures(CASES / "regulation_up.raw", 0.9e-6)


def test_missing_and_garbled_records_fail():
    with pytest.raises(RawError):
        figures("no_such_record.raw")
    with pytest.raises(RawError):
        figures("garbled.raw")
    with pytest.raises(RawError):
        figures("truncated.raw")


def test_record_without_phases_fails():
    with pytest.raises(MeasureError, match="not in the record"):
        figures("testmode_counted.raw")


def test_command_line(capsys):
    assert regulation.main(["regulation", str(CASES / "regulation_up.raw"), str(STEP_US)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_pct"]) > 5
    assert regulation.main(["regulation", str(CASES / "garbled.raw"), str(STEP_US)]) == 1
    assert regulation.main(["regulation", str(CASES / "regulation_up.raw")]) == 2
    assert regulation.main(["regulation", str(CASES / "regulation_up.raw"), "soon"]) == 2



def test_period_longer_than_the_record_before_the_step_fails():
    record = cases.record(0.154)
    grid, amplitude = regulation.envelope(record["time"], [record[n] for n in regulation.PHASES],
                                          1 / cases.FREQUENCY)
    with pytest.raises(MeasureError, match="a period before the step"):
        regulation.step_response(grid, amplitude, cases.STEP_TIME, cases.STEP_TIME)
