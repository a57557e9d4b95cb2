import json
from pathlib import Path

import pytest

from sarail.characterise.arcs import arcs, states
from sarail.characterise.config import Corner
from sarail.characterise.liberty import Measured, library_text
from sarail.characterise.session import LOADS_PF, SLEWS_NS
from sarail.topology import load
from sarail.views.datasheet import CORNERS, DESCRIPTIONS, DatasheetError, cell_datasheet, main, read_values, whole_run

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


def test_corner_without_a_figure_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = read_values(VALUES)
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
    values.write_text("row,where,value\n" + "".join(
        f"{row}_{cell},{corner},{value}\n" for row, value in rows.items() for corner in CORNERS))
    assert main([cell, "--values", str(values), "--lib", str(lib_folder), "--out", str(tmp_path / "out")]) == 0
    assert f"sarail__{cell}" in DESCRIPTIONS
