import pathlib

import numpy as np
import pytest

from euphony import measure
from euphony.osc import figures
from euphony.raw import RawError, read_raw

CASES = pathlib.Path(__file__).parent / "cases"
ENABLE = 0.5e-6

# three_phase.raw, by construction in make_cases.py
GROWTH_START = 1.0e-6
GROWTH_TAU = 0.8e-6


def case(name):
    return figures(CASES / name)


def test_three_phase_known_answers():
    result = case("three_phase.raw")
    assert result["freq_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert result["amplitude_mv"] == pytest.approx(130.0, rel=2e-3)
    assert result["thd_pct"] == pytest.approx(2.0, rel=0.02)
    assert result["phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert result["offset_mv"] == pytest.approx(12.0, abs=0.05)
    settled = GROWTH_START + GROWTH_TAU * np.log(10) - ENABLE
    assert settled * 1e6 <= result["startup_us"] <= settled * 1e6 + 0.5


def test_ascii_raw_reads_the_same():
    assert case("three_phase_ascii.raw") == pytest.approx(case("three_phase.raw"), rel=1e-6)


def test_swapped_phase_order_is_120_degrees_off():
    assert case("swapped_order.raw")["phase_error_deg"] == pytest.approx(121.0, abs=0.05)


def test_doubled_frequency():
    result = case("doubled_frequency.raw")
    assert result["freq_mhz"] == pytest.approx(4.0, rel=1e-4)
    # 31 points a period: linear interpolation loses about 0.3 % of the peak
    assert result["amplitude_mv"] == pytest.approx(150.0, rel=5e-3)
    assert result["thd_pct"] < 0.05


def test_dying_ring_never_starts():
    result = case("dying_ring.raw")
    assert result["startup_us"] == pytest.approx(12.0 - ENABLE * 1e6, abs=0.01)
    assert result["amplitude_mv"] < 100


def test_slow_ring_gets_a_window_of_whole_periods():
    result = case("three_phase_slow.raw")
    assert result["freq_mhz"] == pytest.approx(0.8, rel=1e-4)
    assert result["amplitude_mv"] == pytest.approx(150.0, rel=2e-3)
    assert result["thd_pct"] == pytest.approx(1.0, rel=0.02)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.02)


def test_slow_ring_in_a_short_record_fails():
    with pytest.raises(measure.RecordTooShort) as error:
        case("slow_short_record.raw")
    assert error.value.frequency == pytest.approx(0.8e6, rel=0.01)


def test_record_without_enable_fails():
    with pytest.raises(measure.MeasureError, match="v\\(en\\)"):
        case("no_enable.raw")


def test_enable_time_from_the_pin():
    from euphony.osc import enable_time
    time = np.linspace(0, 2e-6, 2001)
    supply = np.full_like(time, 1.8)
    enable = np.where(time >= 0.75e-6, 1.8, 0.0)
    assert enable_time(time, enable, supply) == pytest.approx(0.75e-6, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        enable_time(time, np.zeros_like(time), supply)


@pytest.mark.parametrize("name", ["truncated.raw", "garbled.raw", "missing.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(RawError):
        read_raw(CASES / name)


def test_bad_raw_fails_from_the_command_line(capsys):
    from euphony.osc import main
    assert main(["osc", str(CASES / "truncated.raw")]) == 1
    assert "truncated" in capsys.readouterr().err


def test_phase_sign_and_factor_of_two():
    t = np.linspace(0, 5e-6, 20001)
    a = 0.1 * np.cos(2 * np.pi * 2e6 * t)
    b = 0.2 * np.cos(2 * np.pi * 2e6 * t - np.radians(120))
    ca = measure.coefficients(t, a, 2e6, 1e-6, 4)
    cb = measure.coefficients(t, b, 2e6, 1e-6, 4)
    assert abs(cb[1]) == pytest.approx(2 * abs(ca[1]), rel=1e-4)
    assert measure.wrap(np.degrees(np.angle(cb[1] / ca[1]))) == pytest.approx(-120, abs=0.01)


def test_phase_errors_order():
    assert max(measure.phase_errors([0, -120, -240])) == pytest.approx(0, abs=1e-9)
    assert max(measure.phase_errors([0, -240, -120])) == pytest.approx(120, abs=1e-9)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 3.0
    assert measure.worst(values, larger_is_worse=False) == 1.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [None, 2.0]])
def test_worst_refuses_missing(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


def test_flat_record_is_no_oscillation():
    t = np.linspace(0, 12e-6, 3001)
    flat = np.full_like(t, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.phase_figures(t, [flat, flat, flat], flat, ENABLE)


def test_rail_room_takes_the_nearer_rail_and_its_window():
    from euphony.osc import rail_room
    time = np.linspace(0, 10e-6, 1001)
    supply = np.full_like(time, 1.8)
    early = np.where(time < 2e-6, 1.7, 0.9 + 0.2 * np.sin(2 * np.pi * 2e6 * time))
    low = np.where(time < 2e-6, 0.9, 0.9 + 0.45 * np.sin(2 * np.pi * 2e6 * time))
    assert rail_room(time, [early, low], supply, 0.0) == pytest.approx(100, abs=1)
    assert rail_room(time, [early, low], supply, 3e-6) == pytest.approx(450, abs=2)
    assert rail_room(time, [low, early], supply, 3e-6) == pytest.approx(450, abs=2)
    with pytest.raises(measure.MeasureError):
        rail_room(time, [early], supply, 11e-6)
