import math
import pathlib

import numpy as np
import pytest

from euphony import blocks, model


def ideal_ring(k=2.2, pole_hz=1.0e6, ratios=(1.0, 1.0, 1.0)):
    """Three sections with an ideal integrator, gm1 R of 0.25 and 1/gm2 at V1, so that
    H = -k / (1 + j f / pole) for each."""
    freq = np.geomspace(10, 1e7, 400)
    sections = {}
    for name, ratio in zip(blocks.SECTIONS, ratios):
        gm2 = 40e-6
        gm1r = 0.25
        bandwidth = ratio * pole_hz / gm1r
        a = bandwidth / (1j * freq)
        t2 = np.full(freq.shape, gm1r, complex)
        # Gn / Y1 * (1 / gm1r) = -k at DC
        gn = np.full(freq.shape, -k * gm2 * gm1r, complex)
        sections[name] = model.Section(
            freq=freq, y1=np.full(freq.shape, gm2, complex), yo=np.zeros(freq.shape, complex),
            a=a, t2=t2, gn=gn, r=np.full(freq.shape, 10e3, complex))
    return model.Ring(sections)


def test_ideal_ring_runs_at_root_three_times_its_pole():
    ring = ideal_ring(k=2.2, pole_hz=1.0e6)
    assert ring.frequency() == pytest.approx(math.sqrt(3) * 1.0e6, rel=2e-3)
    assert ring.margin() == pytest.approx(2.2 / 2 - 1, rel=1e-2)
    assert ring.dc_gain("a") == pytest.approx(2.2, rel=1e-6)


def test_ring_below_k_of_two_does_not_start():
    ring = ideal_ring(k=1.8)
    assert ring.margin() < 0
    with pytest.raises(model.ModelError):
        ring.regulated(0.1)


def test_regulation_brings_k_to_two():
    # ideal sections lose their excess gain k / 2 to gm2; the frequency stays sqrt(3) wp
    ring = ideal_ring(k=2.2, pole_hz=1.0e6)
    freq, scale = ring.regulated(0.14)
    assert scale == pytest.approx(1.1, rel=2e-3)
    assert freq == pytest.approx(math.sqrt(3) * 1.0e6, rel=2e-3)
    assert abs(ring.loop(freq, 0.14, scale)) == pytest.approx(1.0, rel=1e-3)


def test_regulation_past_its_range_fails():
    with pytest.raises(model.ModelError):
        ideal_ring(k=9.0).regulated(0.14)


def test_spread_sections_take_the_mean_pole():
    even = ideal_ring(pole_hz=1.0e6).frequency()
    spread = ideal_ring(pole_hz=1.0e6, ratios=(0.95, 1.0, 1.05)).frequency()
    assert spread == pytest.approx(even, rel=5e-3)


def test_count_is_whole_clock_periods():
    assert model.count(2.0e6) == 320
    assert model.count(2.001e6) == 319
    assert model.count(1.999e6) == 320
    assert model.count(1.0e6) == 640


def law(f_mid):
    return lambda code: f_mid * (32 + code) / 64


def test_search_finds_the_nearer_code():
    # 1.8 MHz at code 32: 2.0 MHz at 39.11, so code 39 (1.9969 MHz, count 320.5) against
    # code 40 (2.025 MHz, count 316)
    f = law(1.8e6)
    code = model.search(f)
    assert code == 39
    assert abs(f(code) - 2.0e6) <= abs(f(code + 1) - 2.0e6)


def test_search_takes_the_upper_code_when_it_is_nearer():
    # 2.0 MHz falls at code 36.2 for 1.88 MHz at code 32: code 36 counts 322, code 37 counts 315
    assert model.search(law(1.88e6)) == 36
    assert model.search(law(1.86e6)) == 37


def test_search_stops_at_the_ends():
    assert model.search(law(1.0e6)) == 63
    assert model.search(law(4.5e6)) == 0


def test_search_on_both_orders_of_a_falling_law():
    # a slow process needs a high code and a fast one a low code
    slow, fast = model.search(law(1.5e6)), model.search(law(2.2e6))
    assert slow > 32 > fast


CAPACITORS = [
    ("xa_xamp_nz", "pha", 96e-15),       # inside the op-amp to its own output: stays across
    ("xa_xamp_nz", "vss", 10e-15),       # to a quiet net: to ground inside the op-amp
    ("xa_xloop_ga", "xa_xloop_gb", 5e-15),  # inside OTA1: stays between its nets
    ("v1a", "vdd", 50e-15),              # section net to a rail: V1 of A
    ("v1a", "v1b", 20e-15),              # two V1 nets: to ground at both
    ("xa_v2", "xa_xamp_x1", 7e-15),      # V2 to inside the op-amp, whose INN it is: across
    ("xa_v2", "xb_xgain_da", 3e-15),     # V2 to inside another section: to ground at both
    ("v1c", "xa_xloop_db", 4e-15),       # OTA1's OUTN net to its inside: across in the copy
]


def test_split_wiring_sorts_each_capacitor():
    wiring = blocks.split_wiring(CAPACITORS)
    assert wiring.at("a", "V1") == pytest.approx(70e-15)
    assert wiring.at("b", "V1") == pytest.approx(20e-15)
    assert wiring.at("a", "V2") == pytest.approx(3e-15)
    assert wiring.at("a", "PH") == 0.0
    amp = wiring.leaf[("a", "amp")]
    assert ("nz", "OUT", 96e-15) in amp
    assert ("nz", "0", 10e-15) in amp
    assert ("x1", "INN", 7e-15) in amp
    assert ("da", "0", 3e-15) in wiring.leaf[("b", "gain")]
    loop = wiring.leaf[("a", "loop")]
    assert ("ga", "gb", 5e-15) in loop
    assert ("db", "OUTN", 4e-15) in loop


def test_node_wiring_names_the_section_nets():
    wiring = blocks.split_wiring(CAPACITORS)
    lines = blocks.node_wiring(wiring).splitlines()
    assert "Cwire_v1a V1A 0 7e-14" in lines
    assert "Cwire_v2a V2A 0 3e-15" in lines
    assert not any("PHA" in line for line in lines)


def test_schematic_core_has_no_wiring():
    text = ".subckt core VDD VSS\nXa VDD VSS section\n.ends core\n"
    assert blocks.core_capacitors(text) == []


def test_netlist_without_core_fails():
    with pytest.raises(blocks.BlockError):
        blocks.core_capacitors(".subckt other A B\n.ends\n")


def test_garbled_capacitor_fails():
    with pytest.raises(blocks.BlockError):
        blocks.core_capacitors(".subckt core A B\nCw0 A\n.ends core\n")


def test_leaf_copy_carries_its_wiring():
    text = ".subckt miller_opamp VDD VSS INP INN OUT IBIAS EN\nXM1 A B C D nfet\n.ends miller_opamp\n"
    for cell in ("loop_ota", "gain_ota", "mos_resistor"):
        text += f".subckt {cell} A B\n.ends {cell}\n"
    wiring = blocks.split_wiring([("xb_xamp_nz", "phb", 96e-15)])
    copies = blocks.leaf_copies(text, wiring)
    block = copies.split(".subckt miller_opamp_b")[1].split(".ends")[0]
    assert "Cwire0 nz OUT 9.6e-14" in block
    assert ".subckt miller_opamp_a" in copies and ".subckt mos_resistor_c" in copies


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks._table(tmp_path / "fed.txt", 15)
    path = tmp_path / "outn.txt"
    path.write_text("1 2 3 4\n5 6 7 8\n")
    with pytest.raises(blocks.BlockError):
        blocks._table(path, 3)


def test_noise_without_total_fails(tmp_path, monkeypatch):
    run = blocks.BlockRun(tmp_path, "header", pathlib.Path("netlist"), np.array([1.0]), {},
                          blocks.Wiring(), 27.0, 1.8, 32)
    (tmp_path / "density.txt").write_text("1e5 1e-8\n1e6 2e-8\n")
    (tmp_path / "contributions.txt").write_text("inoise_total = 1e-6\n")
    monkeypatch.setattr(blocks, "_run", lambda folder, name, deck: None)
    with pytest.raises(blocks.BlockError):
        blocks.run_noise(run)


def detector_run(tmp_path, monkeypatch, rows):
    run = blocks.BlockRun(tmp_path, "header", pathlib.Path("netlist"), np.array([1.0]), {},
                          blocks.Wiring(), 27.0, 1.8, 32)
    monkeypatch.setattr(blocks, "_run", lambda folder, name, deck: None)
    monkeypatch.setattr(blocks, "_deck", lambda *arguments: "")
    if rows is not None:
        (tmp_path / "detector.txt").write_text("\n".join(f"{t:.9g} {a:.9g}" for t, a in rows) + "\n")
    return run


def test_detector_gives_the_settled_amplitude(tmp_path, monkeypatch):
    # a step response settling to 140 mV with a 0.5 us time constant, 8 us long
    rows = [(t, 0.14 + 0.1 * math.exp(-t / 0.5e-6)) for t in np.arange(0, 8e-6, 10e-9)]
    run = detector_run(tmp_path, monkeypatch, rows)
    assert blocks.run_detector(run) == pytest.approx(0.14, rel=2e-3)


def test_detector_still_moving_fails(tmp_path, monkeypatch):
    # still falling 20 mV per us at the end of the run
    rows = [(t, 0.3 - 2e4 * t) for t in np.arange(0, 8e-6, 10e-9)]
    run = detector_run(tmp_path, monkeypatch, rows)
    with pytest.raises(blocks.BlockError):
        blocks.run_detector(run)


def test_detector_without_its_table_fails(tmp_path, monkeypatch):
    run = detector_run(tmp_path, monkeypatch, None)
    with pytest.raises(blocks.BlockError):
        blocks.run_detector(run)


def test_regulator_copy_carries_its_inner_wiring():
    text = (".subckt amp_control VDD VSS VCM PHA PHB PHC IBIAS EN PRESET IKA IKB IKC\n"
            "XM1 S TA VDD VSS nfet\n.ends amp_control\n")
    capacitors = [("xreg_ta", "vss", 30e-15),     # inner net to a port: stays on the port
                  ("xreg_ta", "xreg_n", 2e-15),   # two inner nets: across
                  ("xreg_xa", "sensea", 5e-15),   # the detector input's pin is PHA inside
                  ("xreg_s", "v1a", 1e-15),       # to a ring net: to ground
                  ("v1a", "pha", 9e-15)]          # not the regulator's: left out
    copy = blocks.regulator_copy(text, capacitors)
    assert copy.startswith(".subckt amp_control_drawn VDD")
    lines = copy.splitlines()
    assert "Cwire0 ta VSS 3e-14" in lines
    assert "Cwire1 ta n 2e-15" in lines
    assert "Cwire2 xa PHA 5e-15" in lines
    assert "Cwire3 s 0 1e-15" in lines
    assert len([line for line in lines if line.startswith("Cwire")]) == 4
    assert copy.rstrip().endswith(".ends amp_control")


def test_netlist_without_regulator_fails():
    with pytest.raises(blocks.BlockError):
        blocks.regulator_copy(".subckt other A\n.ends\n", [])
