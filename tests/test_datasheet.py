import json
import re
from pathlib import Path

import pytest

from sarail.characterise.arcs import arcs, states
from sarail.characterise.config import Corner
from sarail.characterise.liberty import Measured, library_text
from sarail.characterise.session import LOADS_PF, SLEWS_NS
from sarail.topology import load
from sarail.views.datasheet import (
    CORNERS, DESCRIPTIONS, KIT_CORNERS, KIT_NEIGHBOURS, DatasheetError, cell_datasheet, main, read_values, whole_run,
)

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "doc" / "datasheets" / "spec_values.csv"
SIX = ("th22_1", "th22_2", "th22n_1", "th22d_1", "th12_1", "th44_1")
SUPPLIES = {"tt_025C_1v80": ("tt", 1.8, 25.0), "ss_125C_1v60": ("ss", 1.6, 125.0), "ff_n40C_1v95": ("ff", 1.95, -40.0)}


@pytest.mark.parametrize("cell", ["th22_1"])
def test_committed_datasheet_is_the_rebuilt_one(cell, monkeypatch):
    monkeypatch.chdir(ROOT)
    name = f"sarail__{cell}"
    text = "<!-- written by python -m sarail.views.datasheet -->\n" + cell_datasheet(cell, ROOT / "lib", read_values(VALUES), DESCRIPTIONS[name])
    assert (ROOT / "doc" / "datasheets" / f"{name}.md").read_text() == text


def test_values_are_keyed_by_row_and_corner():
    values = read_values(VALUES)
    assert values[("partial_null_errors_th22_1", "ss_125C_1v60")] == 0.0


def test_garbled_value_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhold_margin_th22_1,tt_025C_1v80,lots,uA,layout\n")
    with pytest.raises(DatasheetError, match=r"values.csv:2: 'lots' is not a number"):
        read_values(path)


def test_values_without_their_columns_are_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,figure\nhold,34\n")
    with pytest.raises(DatasheetError, match="no row, where and value columns"):
        read_values(path)


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_partial_run_is_refused(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "PARTIAL", "not_run": ["drc"]}))
    with pytest.raises(DatasheetError, match="left out drc"):
        whole_run(report)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_is_refused(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(f"# copied\nrow,where,value\nhold_margin_th22_1,tt_025C_1v80,30.0\nhold_margin_th22_1,ss_125C_1v60,{value}\n")
    with pytest.raises(DatasheetError, match=rf"values.csv:4: '{value}' is not a finite number"):
        read_values(path)


def test_repeated_row_and_corner_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(
        "# copied\nrow,where,value\nhold_margin_th22_1,tt_025C_1v80,30.0\n"
        "hold_margin_th22_1,ss_125C_1v60,20.0\nhold_margin_th22_1,tt_025C_1v80,31.0\n"
    )
    with pytest.raises(DatasheetError, match=r"values.csv:5: hold_margin_th22_1 at tt_025C_1v80 repeats line 3"):
        read_values(path)


def test_same_row_at_two_corners_is_no_repeat(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nhold_margin_th22_1,tt_025C_1v80,30.0\nhold_margin_th22_1,ss_125C_1v60,30.0\n")
    assert len(read_values(path)) == 2


def test_corner_without_a_figure_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = read_values(VALUES) | KIT_VALUES
    del values[("hold_margin_th22_1", "ff_n40C_1v95")]
    with pytest.raises(DatasheetError, match="hold_margin_th22_1 has no figure at ff_n40C_1v95"):
        cell_datasheet("th22_1", ROOT / "lib", values, "")


# LIBRARIES WRITTEN FOR THE TEST

def synthetic(topology, corner, skip=()):
    """Figures that grow with slew and load; the arcs of pins in skip are left out of the library."""
    points = {}
    for number, arc in enumerate(arcs(topology)):
        for slew_index, slew in enumerate(SLEWS_NS):
            for load_index, load_value in enumerate(LOADS_PF):
                delay = (0.05 + 0.01 * number + 0.3 * slew + 4.0 * load_value) * 1e-9
                points[(number, slew_index, load_index)] = {
                    "delay_rise": delay, "transition_rise": 0.5 * delay, "delay_fall": 1.2 * delay, "transition_fall": 0.6 * delay,
                    "supply_rise": -(8e-15 + load_value * 1e-12 * corner.vdd), "bulk_rise": 0.0,
                    "supply_fall": -1.3e-14, "bulk_fall": 0.0,
                    "pin_rise": -2.9e-15, "pin_fall": 2.7e-15, "window_rise": 2e-9, "window_fall": 2e-9,
                }
    leakage = {
        number: {"supply": -1e-13, "bulk": -2e-12, **{f"level_{name.lower()}": corner.vdd * value for name, value in state.outputs}}
        for number, state in enumerate(states(topology))
    }
    return Measured(topology, corner, points, leakage, 10.0096)


def libraries(folder, names=SIX):
    for name, (process, vdd, temp) in SUPPLIES.items():
        corner = Corner(name, process, vdd, temp)
        measured = [synthetic(load(ROOT / "cells" / cell / "topology.toml"), corner) for cell in names]
        (folder / f"sarail__{name}.lib").write_text(library_text(corner, measured, "test"))
    return folder


def spec_values(cell, rows):
    return {(f"{row}_{cell}", corner): value for row, value in rows.items() for corner in CORNERS}


HELD_ROWS = {"hold_margin": 30.0, "invariant_errors": 0.0, "partial_null_errors": 0.0}
KIT_FIGURES = {
    "rise": (193.0, 166.0, 1.163), "fall": (279.0, 279.0, 1.0), "energy": (64.9, 51.7, 1.255),
}


def kit_values(figures=KIT_FIGURES, corners=KIT_CORNERS):
    values = {}
    for name, (ours, kit, ratio) in figures.items():
        unit = "fj" if name == "energy" else "ps"
        for corner in corners:
            values[(f"c_element_kit_th22_{name}_{unit}", corner)] = ours
            values[(f"c_element_kit_kit_{name}_{unit}", corner)] = kit
            values[(f"c_element_kit_{name}_ratio", corner)] = ratio
    return values


KIT_VALUES = kit_values()


@pytest.fixture(scope="module")
def lib_folder(tmp_path_factory):
    return libraries(tmp_path_factory.mktemp("lib"))


def test_reset_arcs_are_in_the_datasheet(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = cell_datasheet("th22n_1", lib_folder, spec_values("th22n_1", HELD_ROWS), "")
    lines = text.splitlines()
    # At the second slew and load: 0.05 + 0.02 + 0.3 * 0.0531 + 4 * 0.0034 ns for the rise, 1.2 times that for the fall.
    assert "| RST to Z rise, when A&B | 99.5 | 99.5 | 99.5 |" in lines
    assert "| RST to Z fall, when A&B | 119.4 | 119.4 | 119.4 |" in lines
    assert "| A to Z rise, when B&!RST | 79.5 | 79.5 | 79.5 |" in lines
    assert "| RST | input | 1.56 |" in lines
    assert "| hold margin (uA) | 30.0 | 30.0 | 30.0 |" in lines
    assert "| 1 | 1 | 1 | 0 |" in lines


def test_cell_without_state_has_no_hold_rows(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = cell_datasheet("th12_1", lib_folder, spec_values("th12_1", {"invariant_errors": 0.0}), "")
    assert "hold margin" not in text
    assert "partial-NULL" not in text
    assert "holds" not in text
    assert "held output" not in text
    assert "| invariant errors | 0 | 0 | 0 |" in text.splitlines()
    assert "| A to Z fall, when !B | 95.4 | 95.4 | 95.4 |" in text.splitlines()


def test_hold_figure_of_a_cell_without_state_is_refused(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = spec_values("th12_1", {"invariant_errors": 0.0, "hold_margin": 20.0})
    with pytest.raises(DatasheetError, match="hold_margin_th12_1 is given, but sarail__th12_1 holds no state"):
        cell_datasheet("th12_1", lib_folder, values, "")


def test_library_without_the_reset_arc_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    libraries(tmp_path, names=("th22n_1",))
    path = tmp_path / "sarail__ss_125C_1v60.lib"
    text = path.read_text()
    start = text.index('related_pin : "RST"')
    start = text.rindex("timing () {", 0, start)
    end = text.index("internal_power () {", start)
    path.write_text(text[:start] + text[end:])
    with pytest.raises(DatasheetError, match=r"sarail__ss_125C_1v60.lib: sarail__th22n_1 has no cell_rise from RST to Z"):
        cell_datasheet("th22n_1", tmp_path, spec_values("th22n_1", HELD_ROWS), "")


@pytest.mark.parametrize("cell", SIX)
def test_every_cell_has_a_description(cell, lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    rows = {"invariant_errors": 0.0} if cell == "th12_1" else HELD_ROWS
    kit = "".join(f"{row},{corner},{value}\n" for (row, corner), value in KIT_VALUES.items()) if cell == "th22_1" else ""
    values.write_text("row,where,value\n" + kit + "".join(
        f"{row}_{cell},{corner},{value}\n" for row, value in rows.items() for corner in CORNERS))
    assert main([cell, "--values", str(values), "--lib", str(lib_folder), "--out", str(tmp_path / "out")]) == 0
    assert f"sarail__{cell}" in DESCRIPTIONS
    assert f"sarail__{cell}" in KIT_NEIGHBOURS


# AGAINST THE KIT

def th22_page(lib_folder, values):
    return cell_datasheet("th22_1", lib_folder, spec_values("th22_1", HELD_ROWS) | values, "")


def test_kit_table_gives_both_figures_and_the_ratio_at_tt_and_ss(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = th22_page(lib_folder, KIT_VALUES).splitlines()
    assert "## Against the kit" in lines
    assert "| rise delay from B (ps) | 193.0 | 166.0 | 1.163 | 193.0 | 166.0 | 1.163 |" in lines
    assert "| energy per cycle (fJ) | 64.9 | 51.7 | 1.255 | 64.9 | 51.7 | 1.255 |" in lines
    assert not [line for line in lines if line.startswith("| rise delay") and "ff_n40C_1v95" in line]


def test_ratio_above_one_is_stated_and_one_is_not(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = dict(KIT_FIGURES, energy=(52.0, 51.7, 1.001))
    values = kit_values(figures)
    values[("c_element_kit_rise_ratio", "tt_025C_1v80")] = 0.99
    text = th22_page(lib_folder, values)
    above = [line for line in text.splitlines() if "above 1.0" in line]
    assert len(above) == 1
    assert "rise delay from B at ss_125C_1v60 (1.163)" in above[0]
    assert "energy per cycle at tt_025C_1v80 (1.001) and ss_125C_1v60 (1.001)" in above[0]
    assert "tt_025C_1v80 (0.990)" not in above[0]
    assert "fall" not in above[0]


def test_no_ratio_above_one_gives_no_sentence(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = {name: (ours, kit, 1.0) for name, (ours, kit, _) in KIT_FIGURES.items()}
    assert "above 1.0" not in th22_page(lib_folder, kit_values(figures))


@pytest.mark.parametrize("row, corner", [
    ("c_element_kit_fall_ratio", "ss_125C_1v60"),
    ("c_element_kit_rise_ratio", "tt_025C_1v80"),
    ("c_element_kit_kit_energy_fj", "tt_025C_1v80"),
    ("c_element_kit_th22_rise_ps", "ss_125C_1v60"),
])
def test_values_without_a_kit_row_are_refused(lib_folder, monkeypatch, row, corner):
    monkeypatch.chdir(ROOT)
    values = dict(KIT_VALUES)
    del values[(row, corner)]
    with pytest.raises(DatasheetError, match=f"spec row {row} has no figure at {corner}"):
        th22_page(lib_folder, values)


def test_values_file_without_a_ratio_row_fails(lib_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    rows = spec_values("th22_1", HELD_ROWS) | KIT_VALUES
    del rows[("c_element_kit_energy_ratio", "ss_125C_1v60")]
    values.write_text("row,where,value\n" + "".join(f"{row},{corner},{value}\n" for (row, corner), value in rows.items()))
    assert main(["th22_1", "--values", str(values), "--lib", str(lib_folder), "--out", str(tmp_path / "out")]) == 1
    assert "c_element_kit_energy_ratio has no figure at ss_125C_1v60" in capsys.readouterr().err
    assert not (tmp_path / "out" / "sarail__th22_1.md").exists()


def test_other_cells_have_no_kit_table(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert "Against the kit" not in cell_datasheet("th22_2", lib_folder, spec_values("th22_2", HELD_ROWS), "")


# ROUTING

@pytest.mark.parametrize("cell, kit, free", [("th22_1", "sky130_fd_sc_hd__maj3_1", 6), ("th12_1", "sky130_fd_sc_hd__or2_1", 0)])
def test_track_table_names_both_cells_and_counts(cell, kit, free, lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = {"invariant_errors": 0.0} if cell == "th12_1" else HELD_ROWS
    values = spec_values(cell, rows) | (KIT_VALUES if cell == "th22_1" else {})
    lines = cell_datasheet(cell, lib_folder, values, "").splitlines()
    assert "## Routing" in lines
    assert "| cell | free met1 tracks |" in lines
    assert f"| sarail__{cell} | {free} |" in lines
    assert f"| {kit} | 6 |" in lines


def test_track_table_reads_the_cell_lef_it_is_given(lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = (ROOT / "tests" / "cases" / "lef" / "tracks_met1_pin.lef").read_text().replace("sarail__case_1", "sarail__th22_2")
    (tmp_path / "sarail__th22_2.lef").write_text(text)
    lines = cell_datasheet("th22_2", lib_folder, spec_values("th22_2", HELD_ROWS), "", lef_folder=tmp_path).splitlines()
    assert "| sarail__th22_2 | 5 |" in lines
    assert "| sky130_fd_sc_hd__maj3_2 | 6 |" in lines
    assert any("0.51, 1.19, 1.53, 1.87, 2.21" in line for line in lines)


def test_missing_cell_lef_is_named(lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match=re.escape(str(tmp_path / "sarail__th22_2.lef"))):
        cell_datasheet("th22_2", lib_folder, spec_values("th22_2", HELD_ROWS), "", lef_folder=tmp_path)


def test_kit_lef_missing_fails(lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DatasheetError, match=re.escape(str(tmp_path / "nokit"))):
        cell_datasheet("th22_2", lib_folder, spec_values("th22_2", HELD_ROWS), "")
