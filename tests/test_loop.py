import importlib.util
import math
import pathlib

import numpy as np
import pytest

from euphony import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


inphase = load("bench/inphase_loop.py", "inphase_bench")

FREQ = np.geomspace(1e2, 1e9, 561)


def three_poles(gain, pole_hz=1e6, freq=FREQ):
    return gain / (1 + 1j * freq / pole_hz) ** 3


# Middlebrook's two runs
def test_two_runs_give_the_loaded_loop_gain():
    # forward gain G behind a source impedance Zs into a load Zl: T = G Zl / (Zl + Zs)
    s = 2j * np.pi * FREQ
    forward = 9 / (1 + s / 2e7)
    source = 3e3 + s * 1e-6
    load_side = 1 / (1e-3 + s * 1e-12)
    tv = forward + source / load_side
    ti = (1 + forward) * load_side / source
    expected = forward * load_side / (load_side + source)
    assert np.allclose(loop.combine(tv, ti), expected, rtol=1e-9)
    # the voltage run alone reads several times high where the source is not stiff
    assert abs(tv[-1]) > 2 * abs(expected[-1])


def test_runs_at_the_break_give_the_loop_gain():
    # node voltages of the voltage run and the current's share of the current run,
    # as the same two-port gives them
    s = 2j * np.pi * FREQ
    forward_gain = 9 / (1 + s / 2e7)
    source = 3e3 + s * 1e-6
    load_side = 1 / (1e-3 + s * 1e-12)
    tv = forward_gain + source / load_side
    ti = (1 + forward_gain) * load_side / source
    forward = 1 / (1 + tv)
    returned = forward - 1
    through = ti / (1 + ti)
    expected = forward_gain * load_side / (load_side + source)
    assert np.allclose(loop.loop_gain(returned, forward, through), expected, rtol=1e-9)
    # the current run's share taken the other way round is caught
    assert not np.allclose(loop.loop_gain(returned, forward, -through), expected, rtol=1e-2)


# gain margin
def test_gain_margin_of_three_equal_poles():
    # phase -180 where f = sqrt(3) pole, and |T| = gain / 8 there
    result = loop.margins(FREQ, three_poles(2.0))
    assert result.gain_margin_db == pytest.approx(20 * math.log10(4), abs=0.02)
    assert result.crossing_hz == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)
    assert result.crossings == 1


def test_twice_the_gain_costs_six_db():
    low = loop.margins(FREQ, three_poles(2.0)).gain_margin_db
    high = loop.margins(FREQ, three_poles(4.0)).gain_margin_db
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.02)


def test_gain_above_one_at_the_crossing_is_negative():
    assert loop.margins(FREQ, three_poles(16.0)).gain_margin_db == pytest.approx(-6.02, abs=0.02)


def test_phase_margin_of_three_equal_poles():
    gain = 2.0
    x = math.sqrt(gain ** (2 / 3) - 1)
    result = loop.margins(FREQ, three_poles(gain))
    assert result.unity_hz == pytest.approx(x * 1e6, rel=0.01)
    assert result.phase_margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)


def test_positive_feedback_at_dc_fails():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQ, -three_poles(2.0))


def test_phase_that_never_crosses_is_reported_at_its_closest_point():
    # two poles only reach -180 degrees at infinite frequency
    response = 3.0 / (1 + 1j * FREQ / 1e5) / (1 + 1j * FREQ / 1e7)
    result = loop.margins(FREQ, response)
    assert result.crossings == 0
    assert result.crossing_hz == pytest.approx(FREQ[-1])
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(abs(response[-1])), abs=1e-6)


def two_crossings(first_gain, second_gain):
    # phase down through -180 near 300 kHz, back up near 18 MHz and down again near
    # 180 MHz, the gain held flat at each passage
    decade = np.log10(FREQ)
    phase = np.interp(decade, [2, 5, 6, 7, 7.5, 8, 8.5, 9], [0, -170, -190, -190, -170, -170, -190, -190])
    gain = np.interp(decade, [2, 4.8, 7.6, 7.9, 9], [1, first_gain, first_gain, second_gain, second_gain])
    return gain * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, worst_db", [(0.5, 0.25, 6.02), (0.25, 0.5, 6.02)])
def test_worst_crossing_in_either_order(first, second, worst_db):
    result = loop.margins(FREQ, two_crossings(first, second))
    assert result.crossings >= 2
    assert result.gain_margin_db == pytest.approx(worst_db, abs=0.3)


# wrdata files
def write_table(path, freq, vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, freq, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_wrdata_reads_back(tmp_path):
    values = [three_poles(2.0), 1j * three_poles(3.0)]
    write_table(tmp_path / "run.txt", FREQ, values)
    freq, vectors = loop.read_wrdata(tmp_path / "run.txt", 2)
    assert np.allclose(freq, FREQ)
    assert np.allclose(vectors[1], values[1])


def test_wrdata_with_other_columns_fails(tmp_path):
    write_table(tmp_path / "run.txt", FREQ, [three_poles(2.0)])
    with pytest.raises(loop.LoopError):
        loop.read_wrdata(tmp_path / "run.txt", 2)


def test_garbled_or_missing_wrdata_fails(tmp_path):
    (tmp_path / "run.txt").write_text("frequency v(pha)\n1e3 0.5 oops\n")
    with pytest.raises(loop.LoopError):
        loop.read_wrdata(tmp_path / "run.txt", 1)
    with pytest.raises(loop.LoopError):
        loop.read_wrdata(tmp_path / "absent.txt", 1)


# bench command
def test_worst_section_in_either_order():
    low = loop.Margins(5.0, 17e6, 2, 70.0, 4e6)
    high = loop.Margins(8.0, 18e6, 2, 75.0, 4e6)
    assert inphase.worst({"a": low, "b": high, "c": high}) is low
    assert inphase.worst({"a": high, "b": high, "c": low}) is low


def test_shared_nets_take_every_coupling():
    capacitors = [("vr", "xa_xgain_da", 1e-15), ("vcm", "vr", 2e-15), ("vc", "vss", 4e-15),
                  ("pha", "phb", 8e-15)]
    text = inphase.shared_wiring(capacitors)
    assert "Cwire_vr_core VR 0 3e-15" in text
    assert "Cwire_vcm_core VCM 0 2e-15" in text
    assert "Cwire_vc_core VC 0 4e-15" in text


def test_deck_takes_the_added_current(tmp_path):
    inphase.write_deck(tmp_path, "header.spice", "cells.spice", 125, 1.98, "8e-06")
    deck = (tmp_path / "inphase.sp").read_text()
    assert "ib2_extra=8e-06" in deck
    assert "ib2_extra=0 " not in deck
    assert ".temp 125" in deck


def test_deck_without_the_parameter_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param code=32\n.end\n")
    monkeypatch.setattr(inphase, "DECK", deck)
    with pytest.raises(loop.LoopError):
        inphase.write_deck(tmp_path, "header.spice", "cells.spice", 27, 1.8, "0")
