import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("bench/logic.py", "logic_bench")
flow = load("flow/flow.py", "flow_bench")
counter_spice = load("flow/counter_spice.py", "counter_spice")


# code curve
def test_model_curve_reads_back():
    rows = logic.read_codes(logic.CODES)
    assert len(rows) == 3 * 64
    curve = {(corner, code): freq for corner, code, freq in rows}
    assert curve["ss", 32] < curve["tt", 32] < curve["ff", 32]
    assert all(curve[corner, code] < curve[corner, code + 1] for corner in ("ss", "tt", "ff") for code in range(63))


def test_comments_and_header_are_skipped(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("# model run\ncorner,code,freq_mhz\n# tt first\ntt, 5, 1.2\nss,6,0.9\n")
    assert logic.read_codes(path) == [("tt", 5, 1.2), ("ss", 6, 0.9)]


@pytest.mark.parametrize("text", ["tt,32\n", "tt,32,fast\n", "tt,64,2.0\n", "tt,3,-1\n",
                                  "# only a comment\n", "tt,32,2.0,extra\n"])
def test_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_codes(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_codes(tmp_path / "none.csv")


def test_cases_bracket_two_megahertz():
    rows = [("tt", code, 1.8 * (32 + code) / 64) for code in range(64)]
    codes = [code for corner, code, _ in logic.pick_cases(rows) if corner == "tt"]
    # 1.8 (32 + 39) / 64 = 1.997 and code 40 gives 2.025 MHz
    assert 39 in codes and 40 in codes
    assert {0, 32, 63} <= set(codes)
    assert logic.pick_cases(rows)[-1] == logic.SATURATION


# testbench output
def test_figures_known_answer():
    text = "FAIL tt code 3 open: count 12\ncases = 4\nchecks = 120\nfailed = 1\n"
    assert logic.parse_figures(text, ["cases", "checks", "failed"]) == {
        "cases": 4, "checks": 120, "failed": 1}


@pytest.mark.parametrize("text", ["checks = 120\n", "checks = 120\nfailed = x\n",
                                  "checks = 1\nfailed = 0\nfailed = 0\n",
                                  "ERROR cannot open cases.txt\nchecks = 0\nfailed = 0\n", ""])
def test_figures_garbled_or_missing_fail(text):
    with pytest.raises(logic.LogicError):
        logic.parse_figures(text, ["checks", "failed"])


# flow reports
def test_slack_known_answer_takes_each_corner():
    text = "OpenROAD\nslack slow 77.5 0.93\nslack fast 78.9 0.097\n"
    assert flow.parse_slack(text) == {"slow": (77.5, 0.93), "fast": (78.9, 0.097)}


@pytest.mark.parametrize("text", ["slack slow 77.5 0.93\n", "slack slow 1 2\nslack fast nan-ish 2\n",
                                  "slack slow 1e39 0.5\nslack fast 1 2\n", "slack slow 1 inf\nslack fast 1 2\n",
                                  "slack slow 1 2\nslack fast 1\n",
                                  "slack slow 1 2\nslack slow 1 2\nslack fast 1 2\n", ""])
def test_slack_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_route_violations_known_answer(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({flow.ROUTE_KEY + "__iter:0": 29, flow.ROUTE_KEY: 3}))
    assert flow.route_violations(path) == 3


@pytest.mark.parametrize("text", ['{"other": 0}', '{"%s": "none"}' % flow.ROUTE_KEY, "{", ""])
def test_route_violations_garbled_or_missing_fails(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(path)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "absent.json")


# gate netlist to SPICE
KIT = """* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def gate_netlist(cells):
    return {"modules": {
        "top": {"ports": {"a": {"direction": "input", "bits": [2, 3]},
                          "y": {"direction": "output", "bits": [4]}},
                "netnames": {},
                "cells": cells},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}}}}


def test_spice_known_answer(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    cells = counter_spice.kit_cells(tmp_path / "kit.spice")
    netlist = gate_netlist({"inv": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [7]}},
                            "tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [4]}}})
    lines = counter_spice.to_spice(netlist, cells, top="top").splitlines()
    # bus ports go MSB first, supplies to VDD and VSS, the open tie output gets its own node
    assert lines[1:3] == [".subckt top VDD VSS", "+ A1 A0 Y"]
    assert lines[3] == "X1 A1 VSS VSS VDD VDD N7 sky130_fd_sc_hd__inv_1"
    assert lines[4] == "X2 VSS VSS VDD VDD Y OPEN2_LO sky130_fd_sc_hd__conb_1"


@pytest.mark.parametrize("cells", [
    {"u": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}},
    {"u": {"type": "$_AND_", "connections": {}}},
    {"u": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [7]}}},
    {"u": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["x"], "Y": [7]}}},
    {"u": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [7], "B": [3]}}},
])
def test_spice_unknown_cell_or_pin_fails(tmp_path, cells):
    (tmp_path / "kit.spice").write_text(KIT)
    with pytest.raises(counter_spice.NetlistError):
        counter_spice.to_spice(gate_netlist(cells), counter_spice.kit_cells(tmp_path / "kit.spice"), top="top")


def test_spice_port_order_is_held(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    cells = counter_spice.kit_cells(tmp_path / "kit.spice")
    netlist = gate_netlist({})
    assert counter_spice.to_spice(netlist, cells, top="top", ports=("a", "y"))
    with pytest.raises(counter_spice.NetlistError):
        counter_spice.to_spice(netlist, cells, top="top", ports=("y", "a"))
