import pathlib

import numpy as np
import pytest

from euphony import testmode
from euphony.measure import MeasureError
from euphony.raw import RawError

CASES = pathlib.Path(__file__).parent / "cases"

# testmode_counted.raw, by construction in make_testmode_cases.py
COUNTED_HZ = 1.8e6
COUNT = 356


def test_count_against_the_counted_window():
    result = testmode.figures(CASES / "testmode_counted.raw")
    expected = 64 * 10e6 / COUNTED_HZ
    assert result["count"] == COUNT
    assert result["freq_mhz"] == pytest.approx(COUNTED_HZ / 1e6, rel=1e-5)
    assert result["expected_count"] == pytest.approx(expected, abs=2e-3)
    assert result["count_error"] == pytest.approx(COUNT - expected, abs=2e-3)
    assert (result["below"], result["above"]) == (0, 1)


def test_main_prints_the_figures(capsys):
    assert testmode.main(["testmode", str(CASES / "testmode_counted.raw")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "count = 356" in lines
    assert any(line.startswith("count_error = 0.444") for line in lines)


@pytest.mark.parametrize("name, message", [
    ("testmode_no_done.raw", "DONE never rises"),
    ("testmode_unknown_count.raw", "count4.* is unknown"),
])
def test_missing_result_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        testmode.figures(CASES / name)


@pytest.mark.parametrize("name", ["testmode_no_done.raw", "testmode_unknown_count.raw",
                                  "garbled.raw", "truncated.raw", "three_phase.raw"])
def test_main_fails_without_a_figure(name, capsys):
    assert testmode.main(["testmode", str(CASES / name)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_record_fails():
    with pytest.raises(RawError):
        testmode.figures(CASES / "garbled.raw")


def test_window_needs_an_edge_just_before_done():
    period = 1 / 2e6
    time = np.linspace(0, 40e-6, 40001)
    sqa = np.where((time % period) < period / 2, 1.8, 0.0)
    supply = np.full_like(time, 1.8)
    first, last = testmode.counted_window(time, sqa, supply, 35.25e-6)
    assert last == pytest.approx(35.0e-6, abs=2e-9)
    assert last - first == pytest.approx(64 * period, abs=2e-9)
    with pytest.raises(MeasureError, match="closes the window"):
        testmode.counted_window(time, sqa, supply, 35.45e-6)
    with pytest.raises(MeasureError, match="fewer than 64"):
        testmode.counted_window(time, sqa, supply, 20.25e-6)
