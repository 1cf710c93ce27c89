import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"

ROWS = [
    {"name": "freq_trimmed", "figure": "trim.trim_error_pct", "max": 3, "unit": "%",
     "about": "Frequency after trim"},
    {"name": "amplitude", "figure": "osc.amplitude_mv", "min": 100, "unit": "mV",
     "about": "Smallest amplitude"},
    {"name": "frequency_typ", "figure": "osc.freq_mhz", "min": 1.7, "max": 2.3, "unit": "MHz",
     "about": "Frequency at the mid code"},
    {"name": "freq_untrimmed", "figure": "osc.freq_mhz", "unit": "MHz", "stretch": True,
     "about": "Frequency before trim"},
    {"name": "area", "figure": "core.area_um2", "unit": "um2", "about": "Core area"},
    {"name": "gain_ota_offset", "figure": "offset_gain_ota.offset_mv", "unit": "mV", "samples": 20,
     "statistic": "sigma", "stretch": True, "about": "Input offset of OTA2"},
    {"name": "inphase_gain_margin", "figure": "inphase_loop.gain_margin_db", "min": 6, "unit": "dB",
     "at": {"ib2_extra": [0, 8e-6]}, "about": "Gain margin of the in-phase mode"},
]
BENCHES = [{"name": "osc", "deck": "bench/osc.spice"},
           {"name": "trim", "command": "python3 bench/trim.py", "cell": ["core"]},
           {"name": "powerdown", "deck": "bench/powerdown.spice"},
           {"name": "section_loop", "deck": "bench/section_loop.spice"},
           {"name": "offset_gain_ota", "deck": "bench/offset_gain_ota.spice"},
           {"name": "inphase_loop", "command": "python3 bench/inphase_loop.py", "cell": ["core"]},
           {"name": "regulation", "deck": "bench/regulation.spice"},
           {"name": "regulator_range", "deck": "bench/regulator_range.spice"}]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    entries = [("tt", 0.38, "%"), ("ff_cold", 0.51, "%"), ("ss_hot", 0.21, "%")][::order]
    assert datasheet.worst_entry({"max": 3}, entries)[0] == "ff_cold"
    assert datasheet.worst_entry({"min": 0}, entries)[0] == "ss_hot"
    both = [("tt", 1.8, ""), ("ss", 1.72, ""), ("ff", 2.25, "")][::order]
    assert datasheet.worst_entry({"min": 1.7, "max": 2.3}, both)[0] == "ss"
    assert datasheet.worst_entry({}, entries) is None


def test_rows_table():
    lines = datasheet.rows_table([RUN], ROWS, BENCHES)
    cells = {line.split("`")[1]: [c.strip() for c in line.strip("|").split("|")] for line in lines[2:]}
    assert cells["freq_trimmed"][1:] == ["at most 3 %", "0.38 %", "0.51 % at ff_cold", "extracted core",
                                         "trim", "met"]
    assert cells["amplitude"][3] == "248 mV at ss_cold"
    assert cells["frequency_typ"][1:4] == ["1.7 to 2.3 MHz", "1.799 MHz", "1.799 MHz at tt"]
    assert cells["freq_untrimmed"][3] == "1.366 at ss_cold to 2.181 MHz at ff_hot"
    assert cells["area"][2:] == ["not run", "not run", "layout", "core", "not run"]
    assert cells["gain_ota_offset"][2:4] == ["", "10.4 mV at tt, sigma of 20 samples"]
    assert cells["inphase_gain_margin"][2:5] == ["7.496 dB at ib2_extra=0", "5.841 dB at ff_hot ib2_extra=0",
                                                 "section leaves with the extracted wiring"]


def test_netlist_of_a_block_bench():
    # section_loop includes core.spice for its levels but builds the section from leaf cells
    row = {"name": "section_stability", "figure": "section_loop.phase_margin_deg"}
    assert datasheet.netlist_kind(row, BENCHES) == "schematic"
    row = {"name": "powerdown", "figure": "powerdown.idd_ua"}
    assert datasheet.netlist_kind(row, BENCHES) == "extracted core"


def test_netlist_of_a_bench_that_holds_the_core_without_the_pin_fixture():
    # regulation builds the IP from euphony_blocks itself, so it runs the drawn core
    row = {"name": "regulation_overshoot", "figure": "regulation.overshoot_pct"}
    assert datasheet.netlist_kind(row, BENCHES) == "extracted core"
    row = {"name": "regulator_current_max", "figure": "regulator_range.ik_max_ua"}
    assert datasheet.netlist_kind(row, BENCHES) == "schematic"


def test_holds_core_reads_continuation_lines():
    deck = "Xip A B C\n+ D E euphony_blocks\nXres V2 VR VC VSS mos_resistor\n"
    assert datasheet.holds_core(deck)
    assert not datasheet.holds_core("Xres V2 VR VC VSS mos_resistor\n.include core.spice\n")


def test_table_between_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text(f"# Page\n\n{datasheet.TABLE_START}\nold\n{datasheet.TABLE_END}\n\nAfter.\n")
    datasheet.replace_table(page, [RUN], ["| a |", "|---|"])
    text = page.read_text()
    assert "old" not in text and "| a |" in text and text.endswith("\n\nAfter.\n")
    page.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_table(page, [RUN], ["| a |"])


def test_model_file_needs_its_columns(tmp_path):
    model = tmp_path / "model_codes.csv"
    model.write_text("# stand-in\ncorner,code,freq_mhz\ntt,32,1.8\ntt,33,1.83\n")
    rows = datasheet.read_model(model, ("corner", "code", "freq_mhz"))
    assert rows[1] == {"corner": "tt", "code": 33.0, "freq_mhz": 1.83}
    model.write_text("corner,code\ntt,32\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_model(model, ("corner", "code", "freq_mhz"))
    model.write_text("corner,code,freq_mhz\ntt,32,fast\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_model(model, ("corner", "code", "freq_mhz"))
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_model(tmp_path / "none.csv", ("corner",))


@pytest.mark.parametrize("about, short", [
    ("Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz", "Frequency after trim at 27 C and 1.8 V"),
    ("Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads)",
     "Phase margin of a section's local loop"),
    ("Section DC gain k = 1/(R gm2)", "Section DC gain k = 1/(R gm2)"),
    ("Closest approach of any op-amp output (phase output) to either rail after enable",
     "Closest approach of any op-amp output (phase output) to either rail after enable"),
])
def test_short_description(about, short):
    assert datasheet.short_about({"name": "row", "about": about}) == short


def test_short_description_names_its_statistic():
    row = {"name": "row", "about": "Input offset of OTA2, sigma over the samples", "statistic": "sigma",
           "samples": 20}
    assert datasheet.short_about(row) == "Input offset of OTA2 (sigma of 20 samples)"
