import json
from pathlib import Path

import pytest

from sarail.views.datasheet import DESCRIPTIONS, DatasheetError, cell_datasheet, read_values, whole_run

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "doc" / "datasheets" / "spec_values.csv"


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
