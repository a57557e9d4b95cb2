import json
import re
import tomllib
from pathlib import Path

import klayout.db
import pytest

from sarail.characterise.arcs import arcs, states
from sarail.characterise.config import Corner
from sarail.characterise.liberty import Measured, library_text
from sarail.characterise.session import LOADS_PF, SLEWS_NS
from sarail.topology import load
from sarail.views.datasheet import (
    CORNERS, DESCRIPTIONS, KIT_CAUSES, KIT_CORNERS, KIT_NEIGHBOURS, DatasheetError, cell_datasheet, kit_area, kit_gds, main,
    read_values, whole_run,
)

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "doc" / "datasheets" / "spec_values.csv"
SIX = ("th22_1", "th22_2", "th22n_1", "th22d_1", "th12_1", "th44_1")
NEW = ("th24comp_1", "thand0_1")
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


def libraries(folder, names=SIX + NEW):
    for name, (process, vdd, temp) in SUPPLIES.items():
        corner = Corner(name, process, vdd, temp)
        measured = [synthetic(load(ROOT / "cells" / cell / "topology.toml"), corner) for cell in names]
        (folder / f"sarail__{name}.lib").write_text(library_text(corner, measured, "test"))
    return folder


def spec_values(cell, rows):
    return {(f"{row}_{cell}", corner): value for row, value in rows.items() for corner in CORNERS}


HELD_ROWS = {"hold_margin": 30.0, "invariant_errors": 0.0, "partial_null_errors": 0.0}
KIT_FIGURES = {
    "rise": (193.0, 166.0, 1.163), "fall": (279.0, 279.0, 1.0), "energy": (64.9, 51.7, 1.255), "capacitance": (3.77, 2.86, 1.318),
}
UNITS = {"rise": "ps", "fall": "ps", "energy": "fj", "capacitance": "ff"}
# The kit's GDS gives maj3_1 a bounding box of 4.06 by 3.2 um.
MAJ3_AREA = 12.992


def kit_values(figures=KIT_FIGURES, corners=KIT_CORNERS, bench="c_element_kit", prefix="th22", area=14.464, cell="th22_1"):
    values = {}
    for name, (ours, kit, ratio) in figures.items():
        for corner in corners:
            values[(f"{bench}_{prefix}_{name}_{UNITS[name]}", corner)] = ours
            values[(f"{bench}_kit_{name}_{UNITS[name]}", corner)] = kit
            values[(f"{bench}_{name}_ratio", corner)] = ratio
    if area is not None:
        values[(f"area_{cell}", f"the bounding box of sarail__{cell}")] = area
    return values


KIT_VALUES = kit_values()
OR_FIGURES = {"rise": (140.7, 142.7, 0.986), "fall": (260.7, 268.9, 0.970), "energy": (52.6, 53.0, 0.992)}
OR_VALUES = kit_values(OR_FIGURES, bench="or_kit", prefix="th12", area=None)
TH24COMP_FIGURES = {
    "rise": (201.2, 128.7, 1.563), "fall": (378.4, 129.0, 2.934), "energy": (57.8, 45.8, 1.262), "capacitance": (2.63, 2.06, 1.280),
}
TH24COMP_VALUES = kit_values(TH24COMP_FIGURES, bench="th24comp_kit", prefix="th24comp", area=12.0, cell="th24comp_1")
THAND0_FIGURES = {
    "rise": (231.4, 140.0, 1.653), "fall": (380.3, 138.4, 2.748), "energy": (59.7, 51.6, 1.156), "capacitance": (3.91, 1.97, 1.986),
}
THAND0_VALUES = kit_values(THAND0_FIGURES, bench="thand0_kit", prefix="thand0", area=13.0, cell="thand0_1")
BENCH_VALUES = {"th22_1": KIT_VALUES, "th12_1": OR_VALUES, "th24comp_1": TH24COMP_VALUES, "thand0_1": THAND0_VALUES}


@pytest.fixture(scope="module")
def lib_folder(tmp_path_factory):
    return libraries(tmp_path_factory.mktemp("lib"))


def test_reset_arcs_are_in_the_datasheet(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = cell_datasheet("th22n_1", lib_folder, spec_values("th22n_1", HELD_ROWS), "")
    lines = text.splitlines()
    # At the second slew and load: 0.05 + 0.02 + 0.3 * 0.0531 + 4 * 0.0034 ns for the rise of the third arc, and 1.2 times
    # that for its fall. Out of a held state the fall is that of the fifth arc, the slower of the two, with 0.04 for 0.02.
    assert "| RST to Z rise, when A&B | 99.5 | 99.5 | 99.5 |" in lines
    assert "| RST to Z fall, when A&B | 119.4 | 119.4 | 119.4 |" in lines
    assert "| RST to Z fall, when (!A&B) \\| (A&!B) | 143.4 | 143.4 | 143.4 |" in lines
    assert "| A to Z rise, when B&!RST | 79.5 | 79.5 | 79.5 |" in lines
    assert "| RST | input | 1.56 |" in lines
    assert "| hold margin (uA) | 30.0 | 30.0 | 30.0 |" in lines
    assert "| 1 | 1 | 1 | 0 |" in lines


def test_cell_without_state_has_no_hold_rows(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = cell_datasheet("th12_1", lib_folder, spec_values("th12_1", {"invariant_errors": 0.0}) | OR_VALUES, "")
    assert "hold margin" not in text
    assert "partial-NULL" not in text
    assert "holds" not in text
    assert "held output" not in text
    assert "| invariant errors | 0 | 0 | 0 |" in text.splitlines()
    assert "| A to Z fall, when !B | 95.4 | 95.4 | 95.4 |" in text.splitlines()


def test_hold_figure_of_a_cell_without_state_is_refused(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = spec_values("th12_1", {"invariant_errors": 0.0, "hold_margin": 20.0}) | OR_VALUES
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
    with pytest.raises(DatasheetError, match=r"sarail__ss_125C_1v60.lib: sarail__th22n_1 has no cell_rise from RST to Z when A&B"):
        cell_datasheet("th22n_1", tmp_path, spec_values("th22n_1", HELD_ROWS), "")


def test_reset_group_missing_at_the_typical_corner_only_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    libraries(tmp_path, names=("th22n_1",))
    path = tmp_path / "sarail__tt_025C_1v80.lib"
    text = path.read_text()
    start = text.rindex("timing () {", 0, text.index('when : "(!A&B) | (A&!B)"'))
    end = text.index("}\n            }", start) + len("}\n            }")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(DatasheetError, match=r"sarail__tt_025C_1v80.lib: sarail__th22n_1 has no cell_fall from RST to Z when \(!A&B\) \| \(A&!B\)"):
        cell_datasheet("th22n_1", tmp_path, spec_values("th22n_1", HELD_ROWS), "")


def doubled_cell_rise(group):
    start = group.index("values (", group.index("cell_rise ("))
    end = group.index(");", start)
    values = re.sub(r"\d+\.\d+", lambda match: f"{2 * float(match.group()):.6f}", group[start:end])
    return group[:start] + values + group[end:]


@pytest.mark.parametrize("order", ["copy_first", "copy_last"])
def test_greatest_of_two_groups_with_one_when_is_taken(tmp_path, monkeypatch, order):
    monkeypatch.chdir(ROOT)
    libraries(tmp_path, names=("th22n_1",))
    for corner in CORNERS:
        path = tmp_path / f"sarail__{corner}.lib"
        text = path.read_text()
        start = text.rindex("timing () {", 0, text.index('when : "A&B"'))
        end = text.index("internal_power () {", start)
        group = text[start:end]
        copy = doubled_cell_rise(group)
        pair = copy + group if order == "copy_first" else group + copy
        path.write_text(text[:start] + pair + text[end:])
    lines = cell_datasheet("th22n_1", tmp_path, spec_values("th22n_1", HELD_ROWS), "").splitlines()
    # The copy's rise is twice the 99.53 ps of the group it copies.
    assert "| RST to Z rise, when A&B | 199.1 | 199.1 | 199.1 |" in lines
    assert "| RST to Z fall, when A&B | 119.4 | 119.4 | 119.4 |" in lines


@pytest.mark.parametrize("cell", SIX)
def test_every_cell_has_a_description(cell, lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    rows = {"invariant_errors": 0.0} if cell == "th12_1" else HELD_ROWS
    kit = "".join(f"{row},{corner},{value}\n" for (row, corner), value in BENCH_VALUES.get(cell, {}).items())
    values.write_text("row,where,value\n" + kit + "".join(
        f"{row}_{cell},{corner},{value}\n" for row, value in rows.items() for corner in CORNERS))
    assert main([cell, "--values", str(values), "--lib", str(lib_folder), "--out", str(tmp_path / "out")]) == 0
    assert f"sarail__{cell}" in DESCRIPTIONS
    assert f"sarail__{cell}" in KIT_NEIGHBOURS


# BESIDE THE KIT

def th22_page(lib_folder, values):
    return cell_datasheet("th22_1", lib_folder, spec_values("th22_1", HELD_ROWS) | values, "")


def new_page(cell, lib_folder, values, lef_folder):
    """The page of a cell without a layout, with the LEF of a test case under its name."""
    text = (ROOT / "tests" / "cases" / "lef" / "tracks_met1_pin.lef").read_text().replace("sarail__case_1", f"sarail__{cell}")
    (lef_folder / f"sarail__{cell}.lef").write_text(text)
    return cell_datasheet(cell, lib_folder, spec_values(cell, HELD_ROWS) | values, "", lef_folder=lef_folder)


def above_lines(text):
    return [line for line in text.splitlines() if line.startswith("- ")]


def test_kit_table_gives_both_figures_and_the_ratio_at_tt_and_ss(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = th22_page(lib_folder, KIT_VALUES).splitlines()
    assert "## Beside the kit" in lines
    assert (
        "| figure | th22_1 at tt_025C_1v80 | maj3_1 at tt_025C_1v80 | ratio at tt_025C_1v80 "
        "| th22_1 at ss_125C_1v60 | maj3_1 at ss_125C_1v60 | ratio at ss_125C_1v60 | from |"
    ) in lines
    assert "| rise delay from B (ps) | 193.0 | 166.0 | 1.163 | 193.0 | 166.0 | 1.163 | c_element_kit bench |" in lines
    assert "| energy per cycle (fJ) | 64.9 | 51.7 | 1.255 | 64.9 | 51.7 | 1.255 | c_element_kit bench |" in lines
    assert "| input capacitance of B (fF) | 3.77 | 2.86 | 1.318 | 3.77 | 2.86 | 1.318 | c_element_kit bench |" in lines
    assert not [line for line in lines if line.startswith("| rise delay") and "ff_n40C_1v95" in line]


def test_kit_table_rows_come_in_the_order_of_the_work_order(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = th22_page(lib_folder, KIT_VALUES).splitlines()
    start = lines.index("## Beside the kit")
    rows = [line for line in lines[start:] if line.startswith("| ") and line.endswith(("bench |", "GDS |"))]
    labels = [line.split(" | ")[0][2:] for line in rows]
    assert labels == ["area (um2)", "rise delay from B (ps)", "fall delay from B (ps)", "energy per cycle (fJ)", "input capacitance of B (fF)"]


def test_area_row_sets_our_bounding_box_beside_the_kit_gds(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    ratio = 14.464 / MAJ3_AREA
    line = f"| area (um2) | 14.464 | 12.992 | {ratio:.3f} | 14.464 | 12.992 | {ratio:.3f} | lvs check, and the kit's GDS |"
    assert line in th22_page(lib_folder, KIT_VALUES).splitlines()


@pytest.mark.parametrize("kit, area", [("sky130_fd_sc_hd__maj3_1", "area_th22_1"), ("sky130_fd_sc_hd__or2_1", "area_th12_1")])
def test_kit_area_is_the_gds_bounding_box_that_the_area_limits_take(kit, area):
    rows = tomllib.loads((ROOT / "signoff" / "sarail.toml").read_text())["spec"]
    limit = next(row["max"] for row in rows if row["name"] == area)
    assert kit_area(kit) == pytest.approx(limit, abs=1e-9)


def test_missing_kit_gds_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DatasheetError, match=re.escape(f"{kit_gds()}: no such file")):
        kit_area("sky130_fd_sc_hd__maj3_1")


def test_kit_cell_missing_from_the_gds_is_named(tmp_path):
    gds = tmp_path / "kit.gds"
    layout = klayout.db.Layout()
    layout.cell(layout.add_cell("sky130_fd_sc_hd__or2_1")).shapes(layout.layer(64, 20)).insert(klayout.db.Box(0, 0, 460, 2720))
    layout.write(str(gds))
    assert kit_area("sky130_fd_sc_hd__or2_1", gds) == pytest.approx(0.46 * 2.72)
    with pytest.raises(DatasheetError, match=re.escape(f"{gds}: no cell sky130_fd_sc_hd__maj3_1")):
        kit_area("sky130_fd_sc_hd__maj3_1", gds)


def test_garbled_kit_gds_is_named(tmp_path):
    gds = tmp_path / "kit.gds"
    gds.write_text("not a stream file\n")
    with pytest.raises(DatasheetError, match=re.escape(f"{gds}:")):
        kit_area("sky130_fd_sc_hd__maj3_1", gds)


def test_ratio_above_one_is_stated_with_its_cause_and_one_is_not(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = dict(KIT_FIGURES, energy=(52.0, 51.7, 1.001))
    values = kit_values(figures)
    values[("c_element_kit_rise_ratio", "tt_025C_1v80")] = 0.99
    above = above_lines(th22_page(lib_folder, values))
    assert (
        "- The ratio is above 1.0 in rise delay from B at ss_125C_1v60 (1.163), and in energy per cycle at "
        f"tt_025C_1v80 (1.001) and ss_125C_1v60 (1.001). {KIT_CAUSES[('sarail__th22_1', 'rise')]}"
    ) in above
    assert KIT_CAUSES[("sarail__th22_1", "energy")] == KIT_CAUSES[("sarail__th22_1", "rise")]
    assert not [line for line in above if "fall" in line or "tt_025C_1v80 (0.990)" in line]


def test_ratio_above_one_without_a_cause_says_so(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delitem(KIT_CAUSES, ("sarail__th22_1", "area"))
    above = above_lines(th22_page(lib_folder, KIT_VALUES))
    area = [line for line in above if "in area" in line]
    assert area == [f"- The ratio is above 1.0 in area ({14.464 / MAJ3_AREA:.3f}). The cause is not stated yet."]


def test_area_just_under_the_kit_gives_no_sentence(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = kit_values(area=12.991)
    assert not [line for line in above_lines(th22_page(lib_folder, values)) if "area" in line]
    values = kit_values(area=12.993)
    assert [line for line in above_lines(th22_page(lib_folder, values)) if "area" in line]


def test_no_ratio_above_one_gives_no_sentence(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = {name: (ours, kit, 1.0) for name, (ours, kit, _) in KIT_FIGURES.items()}
    text = th22_page(lib_folder, kit_values(figures, area=MAJ3_AREA))
    assert "above 1.0" not in text
    assert not above_lines(text)


def test_th12_page_keeps_its_or_kit_rows_from_a(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = cell_datasheet("th12_1", lib_folder, spec_values("th12_1", {"invariant_errors": 0.0}) | OR_VALUES, "").splitlines()
    assert "## Beside the kit" in lines
    assert (
        "| figure | th12_1 at tt_025C_1v80 | or2_1 at tt_025C_1v80 | ratio at tt_025C_1v80 "
        "| th12_1 at ss_125C_1v60 | or2_1 at ss_125C_1v60 | ratio at ss_125C_1v60 | from |"
    ) in lines
    assert "| rise delay from A (ps) | 140.7 | 142.7 | 0.986 | 140.7 | 142.7 | 0.986 | or_kit bench |" in lines
    assert "| fall delay from A (ps) | 260.7 | 268.9 | 0.970 | 260.7 | 268.9 | 0.970 | or_kit bench |" in lines
    assert "| energy per cycle (fJ) | 52.6 | 53.0 | 0.992 | 52.6 | 53.0 | 0.992 | or_kit bench |" in lines
    assert not [line for line in lines if line.startswith("| area") or line.startswith("| input capacitance")]
    assert not above_lines("\n".join(lines))


def test_th12_page_without_an_or_kit_row_is_refused(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = spec_values("th12_1", {"invariant_errors": 0.0}) | OR_VALUES
    del values[("or_kit_th12_fall_ps", "ss_125C_1v60")]
    with pytest.raises(DatasheetError, match="spec row or_kit_th12_fall_ps has no figure at ss_125C_1v60"):
        cell_datasheet("th12_1", lib_folder, values, "")


@pytest.mark.parametrize("cell, kit, values, pin", [
    ("th24comp_1", "o22a_1", TH24COMP_VALUES, "D"),
    ("thand0_1", "a22o_1", THAND0_VALUES, "A"),
])
def test_new_cells_stand_beside_their_kit_cells(cell, kit, values, pin, lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = new_page(cell, lib_folder, values, tmp_path).splitlines()
    bench = f"{cell.removesuffix('_1')}_kit bench"
    assert "## Beside the kit" in lines
    assert (
        f"| figure | {cell} at tt_025C_1v80 | {kit} at tt_025C_1v80 | ratio at tt_025C_1v80 "
        f"| {cell} at ss_125C_1v60 | {kit} at ss_125C_1v60 | ratio at ss_125C_1v60 | from |"
    ) in lines
    labels = (
        f"rise delay from {pin} (ps)", "fall delay from the releasing input (ps)", "energy per cycle (fJ)",
        f"input capacitance of {pin} (fF)",
    )
    for label in labels:
        row = [line for line in lines if line.startswith(f"| {label} |")]
        assert len(row) == 1, label
        assert row[0].endswith(f"| {bench} |")
    area = kit_area(f"sky130_fd_sc_hd__{kit}")
    ours = values[(f"area_{cell}", f"the bounding box of sarail__{cell}")]
    ratio = ours / area
    assert (
        f"| area (um2) | {ours:.3f} | {area:.3f} | {ratio:.3f} | {ours:.3f} | {area:.3f} | {ratio:.3f} | lvs check, and the kit's GDS |"
    ) in lines
    assert f"We put sarail__{cell} beside the kit's sky130_fd_sc_hd__{kit}." in "\n".join(lines)


@pytest.mark.parametrize("cell", NEW)
def test_new_cells_have_a_description_and_a_page(cell, lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    rows = spec_values(cell, HELD_ROWS) | BENCH_VALUES[cell]
    values.write_text("row,where,value\n" + "".join(f"{name},{where},{value}\n" for (name, where), value in rows.items()))
    text = (ROOT / "tests" / "cases" / "lef" / "tracks_met1_pin.lef").read_text().replace("sarail__case_1", f"sarail__{cell}")
    (tmp_path / f"sarail__{cell}.lef").write_text(text)
    arguments = [cell, "--values", str(values), "--lib", str(lib_folder), "--lef", str(tmp_path), "--out", str(tmp_path / "out")]
    assert main(arguments) == 0
    page = (tmp_path / "out" / f"sarail__{cell}.md").read_text()
    assert DESCRIPTIONS[f"sarail__{cell}"] in page
    assert "## Beside the kit" in page


@pytest.mark.parametrize("cell, values", [("th24comp_1", TH24COMP_VALUES), ("thand0_1", THAND0_VALUES)])
def test_every_ratio_above_one_of_a_new_cell_is_stated(cell, values, lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    above = above_lines(new_page(cell, lib_folder, values, tmp_path))
    subjects = {"area": "in area (", "rise": "in rise delay", "fall": "in fall delay", "energy": "in energy per cycle",
                "capacitance": "in input capacitance"}
    for name, subject in subjects.items():
        line = [line for line in above if subject in line]
        assert len(line) == 1, subject
        assert line[0].endswith(KIT_CAUSES.get((f"sarail__{cell}", name), "The cause is not stated yet.")), line[0]
    assert len(above) == len(set(KIT_CAUSES.get((f"sarail__{cell}", name)) for name in subjects))


@pytest.mark.parametrize("row, corner", [
    ("c_element_kit_fall_ratio", "ss_125C_1v60"),
    ("c_element_kit_rise_ratio", "tt_025C_1v80"),
    ("c_element_kit_kit_energy_fj", "tt_025C_1v80"),
    ("c_element_kit_th22_rise_ps", "ss_125C_1v60"),
    ("c_element_kit_th22_capacitance_ff", "tt_025C_1v80"),
    ("c_element_kit_capacitance_ratio", "ss_125C_1v60"),
    ("area_th22_1", "the bounding box of sarail__th22_1"),
])
def test_values_without_a_kit_row_are_refused(lib_folder, monkeypatch, row, corner):
    monkeypatch.chdir(ROOT)
    values = dict(KIT_VALUES)
    del values[(row, corner)]
    with pytest.raises(DatasheetError, match=f"spec row {row} has no figure at {corner}"):
        th22_page(lib_folder, values)


@pytest.mark.parametrize("cell, row, corner", [
    ("th22_1", "c_element_kit_energy_ratio", "ss_125C_1v60"),
    ("th22_1", "c_element_kit_kit_capacitance_ff", "tt_025C_1v80"),
    ("th24comp_1", "th24comp_kit_th24comp_capacitance_ff", "ss_125C_1v60"),
    ("thand0_1", "area_thand0_1", "the bounding box of sarail__thand0_1"),
])
def test_values_file_without_a_kit_row_fails_naming_the_file(cell, row, corner, lib_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    rows = spec_values(cell, HELD_ROWS) | BENCH_VALUES[cell]
    del rows[(row, corner)]
    values.write_text("row,where,value\n" + "".join(f"{name},{where},{value}\n" for (name, where), value in rows.items()))
    lef = tmp_path / "lef"
    lef.mkdir()
    text = (ROOT / "tests" / "cases" / "lef" / "tracks_met1_pin.lef").read_text().replace("sarail__case_1", f"sarail__{cell}")
    (lef / f"sarail__{cell}.lef").write_text(text)
    arguments = [cell, "--values", str(values), "--lib", str(lib_folder), "--lef", str(lef), "--out", str(tmp_path / "out")]
    assert main(arguments) == 1
    assert f"{values}: spec row {row} has no figure at {corner}" in capsys.readouterr().err
    assert not (tmp_path / "out" / f"sarail__{cell}.md").exists()


def test_other_cells_have_no_kit_table(lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert "Beside the kit" not in cell_datasheet("th22_2", lib_folder, spec_values("th22_2", HELD_ROWS), "")


# ROUTING

@pytest.mark.parametrize("cell, kit, free", [
    ("th22_1", "sky130_fd_sc_hd__maj3_1", 6), ("th12_1", "sky130_fd_sc_hd__or2_1", 6), ("th44_1", "sky130_fd_sc_hd__and4_1", 0),
])
def test_track_table_names_both_cells_and_counts(cell, kit, free, lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = {"invariant_errors": 0.0} if cell == "th12_1" else HELD_ROWS
    values = spec_values(cell, rows) | BENCH_VALUES.get(cell, {})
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


# TAKING A WHOLE RUN

WHOLE_RUN = ROOT / "tests" / "cases" / "datasheet" / "whole_run"
OLD_VALUES = "# values of an earlier run\nrow,where,value\n"
OLD_PAGE = "# page of an earlier run\n"


def taken_run(folder, verdict="OPEN", drop=(), change=None):
    """A copy of the trimmed whole run with its verdict set; values lines that start with an entry of drop are left out."""
    report = json.loads((WHOLE_RUN / "report.json").read_text())
    if verdict is None:
        del report["verdict"]
    else:
        report["verdict"] = verdict
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    lines = [line for line in (WHOLE_RUN / "spec" / "values.csv").read_text().splitlines() if not line.startswith(tuple(drop))]
    text = "\n".join(lines) + "\n"
    for old, new in (change or {}).items():
        text = text.replace(old, new)
    (folder / "spec" / "values.csv").write_text(text)
    return folder / "report.json"


def take(report, cells, lib_folder, tmp_path):
    """Run --take into tmp_path, where a page and a values file of an earlier run are already written."""
    values, out = tmp_path / "spec_values.csv", tmp_path / "out"
    out.mkdir()
    values.write_text(OLD_VALUES)
    for cell in cells:
        (out / f"sarail__{cell}.md").write_text(OLD_PAGE)
    code = main([*cells, "--take", str(report), "--values", str(values), "--lib", str(lib_folder), "--out", str(out)])
    return code, values, out


def assert_nothing_written(values, out):
    assert values.read_text() == OLD_VALUES
    assert all(page.read_text() == OLD_PAGE for page in out.glob("*.md"))
    assert not list(out.glob(".*"))


@pytest.mark.parametrize("verdict", ["PASS", "OPEN"])
def test_take_publishes_a_run_that_passed_or_is_open(verdict, lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    report = taken_run(tmp_path / "run", verdict)
    code, values, out = take(report, ["th22d_1", "th12_1"], lib_folder, tmp_path)
    assert code == 0
    assert "| hold margin (uA) | 21.0 | 12.8 | 31.1 |" in (out / "sarail__th22d_1.md").read_text().splitlines()
    assert "| invariant errors | 0 | 0 | 0 |" in (out / "sarail__th12_1.md").read_text().splitlines()
    first, *copied = values.read_text().splitlines()
    assert first.endswith(f"of a whole run of signoff 1.6c, verdict {verdict}")
    assert copied == (report.parent / "spec" / "values.csv").read_text().splitlines()


@pytest.mark.parametrize("verdict, message", [
    ("FAIL", r"report.json:5: the verdict of the run is 'FAIL'"),
    ("ERROR", r"report.json:5: the verdict of the run is 'ERROR'"),
    ("pass", r"report.json:5: the verdict of the run is 'pass'"),
    (None, r"report.json: the run gives no verdict"),
])
def test_take_refuses_a_run_that_did_not_pass(verdict, message, lib_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    # A run that stopped on an error can leave a zero where a figure was never measured.
    report = taken_run(tmp_path / "run", verdict, change={"hold_margin_th22d_1,tt_025C_1v80,21.0164": "hold_margin_th22d_1,tt_025C_1v80,0.0"})
    code, values, out = take(report, ["th22d_1"], lib_folder, tmp_path)
    assert code == 1
    assert re.search(message, capsys.readouterr().err)
    assert_nothing_written(values, out)


def test_take_refuses_an_early_run(tmp_path):
    report = taken_run(tmp_path / "run", "PASS")
    data = json.loads(report.read_text())
    report.write_text(json.dumps(data | {"early": True}, indent=1) + "\n")
    with pytest.raises(DatasheetError, match=r"report.json:\d+: an early run is no sign-off"):
        whole_run(report)


@pytest.mark.parametrize("cell, drop, row, corner", [
    ("th22d_1", "hold_margin_th22d_1,", "hold_margin_th22d_1", "tt_025C_1v80"),
    ("th22d_1", "partial_null_errors_th22d_1,", "partial_null_errors_th22d_1", "tt_025C_1v80"),
    ("th22d_1", "invariant_errors_th22d_1,", "invariant_errors_th22d_1", "tt_025C_1v80"),
    ("th22d_1", "hold_margin_th22d_1,ss_125C_1v60,", "hold_margin_th22d_1", "ss_125C_1v60"),
    ("th12_1", "invariant_errors_th12_1,", "invariant_errors_th12_1", "tt_025C_1v80"),
])
def test_take_refuses_a_missing_row(cell, drop, row, corner, lib_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = taken_run(tmp_path / "run", drop=[drop])
    code, values, out = take(report, [cell], lib_folder, tmp_path)
    assert code == 1
    assert f"{tmp_path / 'run' / 'spec' / 'values.csv'}: spec row {row} has no figure at {corner}" in capsys.readouterr().err
    assert_nothing_written(values, out)


def test_take_publishes_nothing_when_a_later_cell_fails(lib_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = taken_run(tmp_path / "run", drop=["invariant_errors_th12_1,"])
    code, values, out = take(report, ["th22d_1", "th12_1"], lib_folder, tmp_path)
    assert code == 1
    assert "invariant_errors_th12_1 has no figure" in capsys.readouterr().err
    assert_nothing_written(values, out)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_take_refuses_a_value_that_is_not_finite(value, lib_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = taken_run(tmp_path / "run", change={"ss_125C_1v60,12.8229": f"ss_125C_1v60,{value}"})
    code, values, out = take(report, ["th22d_1"], lib_folder, tmp_path)
    assert code == 1
    assert f"values.csv:9: '{value}' is not a finite number" in capsys.readouterr().err
    assert_nothing_written(values, out)


def test_take_refuses_a_repeated_row_and_corner(lib_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    report = taken_run(tmp_path / "run")
    path = report.parent / "spec" / "values.csv"
    with path.open("a") as stream:
        stream.write("hold_margin_th22d_1,tt_025C_1v80,30.0,uA,layout\n")
    last = len(path.read_text().splitlines())
    code, values, out = take(report, ["th22d_1"], lib_folder, tmp_path)
    assert code == 1
    assert f"values.csv:{last}: hold_margin_th22d_1 at tt_025C_1v80 repeats line 8" in capsys.readouterr().err
    assert_nothing_written(values, out)


@pytest.mark.parametrize("row", ["hold_margin", "partial_null_errors"])
def test_holding_cell_without_a_hold_row_is_refused(row, lib_folder, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = spec_values("th22_2", {name: value for name, value in HELD_ROWS.items() if name != row})
    with pytest.raises(DatasheetError, match=f"spec row {row}_th22_2 has no figure at tt_025C_1v80"):
        cell_datasheet("th22_2", lib_folder, values, "")


# LIBERTY UNITS

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


def _scaled(text, factor):
    return re.sub(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", lambda number: f"{float(number.group()) * factor:.12g}", text)


def rescaled(path, time=1.0, capacitance=1.0, voltage=1.0, leakage=1.0):
    """Rewrite a library in other units: each factor is how many of its new units make one old unit."""
    text = path.read_text()
    units = {
        'time_unit : "1ns"': {1.0: "1ns", 1e3: "1ps", 1e-3: "1us"}[time],
        'capacitive_load_unit (1.0, "pf")': {1.0: '1.0, "pf"', 1e3: '1.0, "ff"', 1e-3: '1.0, "nf"', 1e2: '10.0, "ff"'}[capacitance],
        'voltage_unit : "1V"': {1.0: "1V", 1e3: "1mV"}[voltage],
        'leakage_power_unit : "1nW"': {1.0: "1nW", 1e3: "1pW", 1e-3: "1uW"}[leakage],
    }
    for old, new in units.items():
        assert old in text
        name = old.split()[0]
        text = text.replace(old, f'{name} ({new})' if "(" in old else f'{name} : "{new}"')
    energy = capacitance * voltage * voltage
    for name, factor in (("index_1", time), ("index_2", capacitance)):
        text = re.sub(rf'{name} \("([^"]*)"\)', lambda match: f'{name} ("{_scaled(match.group(1), factor)}")', text)
    for kinds, factor in ((TIME_TABLES, time), (ENERGY_TABLES, energy)):
        pattern = rf'((?:{"|".join(kinds)}) \("\w+"\) \{{.*?values \()(.*?)(\);)'
        text = re.sub(pattern, lambda match: match.group(1) + _scaled(match.group(2), factor) + match.group(3), text, flags=re.S)
    for names, factor in (
        (r"capacitance|rise_capacitance|fall_capacitance|max_capacitance", capacitance),
        (r"value|cell_leakage_power", leakage),
        (r"voltage|nom_voltage", voltage),
        (r"default_max_transition", time),
    ):
        text = re.sub(rf"(\b(?:{names}) : )([^;]+);", lambda match: match.group(1) + _scaled(match.group(2), factor) + ";", text)
    text = re.sub(r'(voltage_map \("\w+", )([^)]+)\)', lambda match: match.group(1) + _scaled(match.group(2), voltage) + ")", text)
    path.write_text(text)


@pytest.mark.parametrize("corners, units", [
    (["tt_025C_1v80"], {"time": 1e3}),
    (CORNERS, {"time": 1e3, "capacitance": 1e3, "leakage": 1e3}),
    (["ss_125C_1v60"], {"capacitance": 1e2, "voltage": 1e3}),
    (["tt_025C_1v80", "ff_n40C_1v95"], {"time": 1e-3, "capacitance": 1e-3, "leakage": 1e-3}),
])
def test_page_is_the_same_in_other_units(corners, units, lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = libraries(tmp_path, names=("th22n_1",))
    for corner in corners:
        rescaled(folder / f"sarail__{corner}.lib", **units)
    values = spec_values("th22n_1", HELD_ROWS)
    assert cell_datasheet("th22n_1", folder, values, "") == cell_datasheet("th22n_1", lib_folder, values, "")


def test_slew_in_picoseconds_is_stated_in_picoseconds(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = libraries(tmp_path, names=("th22n_1",))
    rescaled(folder / "sarail__tt_025C_1v80.lib", time=1e3)
    text = cell_datasheet("th22n_1", folder, spec_values("th22n_1", HELD_ROWS), "")
    assert "at an input slew of 53.1 ps and a load of 3.4 fF" in text
    assert "| RST to Z rise, when A&B | 99.5 | 99.5 | 99.5 |" in text.splitlines()


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1pf";', r"sarail__tt_025C_1v80.lib:5: the library gives an unknown '1pf' as time_unit"),
    ('time_unit : "1ns";', 'time_unit : "one ns";', r"sarail__tt_025C_1v80.lib:5: the library gives an unknown 'one ns' as time_unit"),
    ('time_unit : "1ns";', 'time_unit : "0ns";', r"sarail__tt_025C_1v80.lib:5: the library gives an unknown '0ns' as time_unit"),
    ('    time_unit : "1ns";\n', "", r"sarail__tt_025C_1v80.lib:2: the library gives no time_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1mA";', r"sarail__tt_025C_1v80.lib:6: the library gives an unknown '1mA' as voltage_unit"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nA";', r"sarail__tt_025C_1v80.lib:8: the library gives an unknown '1nA' as leakage_power_unit"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "ps");', r"sarail__tt_025C_1v80.lib:10: the library gives an unknown '1ps' as capacitive_load_unit"),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (0, "pf");', r"sarail__tt_025C_1v80.lib:10: the library gives an unknown '0 pf' as capacitive_load_unit"),
    ('    capacitive_load_unit (1.0, "pf");\n', "", r"sarail__tt_025C_1v80.lib:2: the library gives no capacitive_load_unit"),
])
def test_unit_the_page_cannot_read_is_refused(old, new, message, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = libraries(tmp_path, names=("th22n_1",))
    path = folder / "sarail__tt_025C_1v80.lib"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        cell_datasheet("th22n_1", folder, spec_values("th22n_1", HELD_ROWS), "")


def test_corner_at_another_grid_point_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = libraries(tmp_path, names=("th22n_1",))
    path = folder / "sarail__ss_125C_1v60.lib"
    path.write_text(path.read_text().replace("0.01, 0.0531,", "0.01, 0.0532,"))
    with pytest.raises(DatasheetError, match=r"sarail__ss_125C_1v60.lib:\d+: cell_rise has its grid point at 53.2 ps and 3.4 fF"):
        cell_datasheet("th22n_1", folder, spec_values("th22n_1", HELD_ROWS), "")


def test_figure_without_its_row_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nhold_margin_th22_1,tt_025C_1v80,30.0\n,ss_125C_1v60,20.0\n")
    with pytest.raises(DatasheetError, match=r"values.csv:3: a figure needs both its row and its where"):
        read_values(path)


# GREATEST OVER TIMING AND POWER GROUPS

def with_second_group(path, group, table, value, first):
    """Copy the group of pin A that holds this table, with every figure of the table set to value, before or after it."""
    text = path.read_text()
    found = next(
        match for match in re.finditer(rf"( {{12}}{group} \(\) \{{\n.*?\n {{12}}\}}\n)", text, re.S)
        if 'related_pin : "A";' in match.group() and f"{table} (" in match.group()
    )
    copy = re.sub(
        rf'({table} \("\w+"\) \{{.*?values \()(.*?)(\);)',
        lambda match: match.group(1) + re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", str(value), match.group(2)) + match.group(3),
        found.group(), flags=re.S,
    )
    pair = copy + found.group() if first else found.group() + copy
    path.write_text(text[:found.start()] + pair + text[found.end():])


@pytest.mark.parametrize("group, table, value, line", [
    ("timing", "cell_rise", 0.5, "| A to Z rise, when B | 500.0 | 500.0 | 500.0 |"),
    ("internal_power", "rise_power", 0.25, "| A to Z rise, when B | 250.0 | 250.0 | 250.0 |"),
])
@pytest.mark.parametrize("first", [True, False], ids=["greater_first", "greater_second"])
def test_page_gives_the_greatest_over_the_groups_of_a_pin(group, table, value, line, first, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = libraries(tmp_path, names=("th22_2",))
    for corner in CORNERS:
        with_second_group(folder / f"sarail__{corner}.lib", group, table, value, first)
    lines = cell_datasheet("th22_2", folder, spec_values("th22_2", HELD_ROWS), "").splitlines()
    assert line in lines


def test_verdict_on_one_line_is_named_by_its_line(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"version": "1.6c", "not_run": [],\n "verdict": "FAIL"}\n')
    with pytest.raises(DatasheetError, match=r"report.json:2: the verdict of the run is 'FAIL'"):
        whole_run(report)


def test_function_table_marks_inputs_with_both_rails_of_a_group_high(lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = new_page("thand0_1", lib_folder, THAND0_VALUES, tmp_path).splitlines()
    assert "| 1 | 0 | 1 | 0 | not legal, both rails of a group high |" in lines
    assert "| 0 | 1 | 0 | 1 | not legal, both rails of a group high |" in lines
    assert "| 1 | 0 | 0 | 1 | 1 |" in lines
    assert "| 0 | 0 | 0 | 1 | holds |" in lines


def test_when_with_an_or_stays_in_one_cell(lib_folder, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = new_page("thand0_1", lib_folder, THAND0_VALUES, tmp_path).splitlines()
    rows = [line for line in lines if line.startswith("| A to Z rise, when ")]
    assert rows
    for row in rows:
        cells = [cell for cell in row.replace("\\|", "").split("|")[1:-1]]
        assert len(cells) == 4, row
