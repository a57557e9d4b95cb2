import re
from pathlib import Path

import klayout.db as db
import pytest

from sarail.layout.__main__ import draw_cell, main as layout_main
from sarail.layout.access import AccessError, Pin, access_points, check_access, read_pins
from sarail.layout.cell import CellCanvas, PadPlan
from sarail.layout.layers import Layers
from sarail.layout.lef import LefError, port_lines, strip_header, write_lef
from sarail.layout.template import ROW, Tracks
from sarail.library import LibraryError, cells
from sarail.tech import load_layers, load_rules
from sarail.topology import load

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "cells" / "th22_1"
TOPOLOGY_CASES = ROOT / "tests" / "cases" / "topology"
# The first landing's twelve-transistor TH22 on the track template, which th12_1 and th44_1 still use.
CANVAS_EXAMPLE = TOPOLOGY_CASES / "th22_first"


def texts(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*layer)
    return {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}


def relabelled_gds(tmp_path, remove=(), add=()):
    """The built TH22 GDS with port labels removed from li1, or added on li1 with a pin shape under them."""
    assert layout_main(["th22_1", "--out", str(tmp_path / "built")]) == 0
    layers = load_layers()
    layout = db.Layout()
    layout.read(str(tmp_path / "built" / "sarail__th22_1.gds"))
    top = layout.top_cell()
    labels = top.shapes(layout.find_layer(*layers["li1.label"]))
    doomed = [shape for shape in labels.each() if shape.is_text() and shape.text.string in remove]
    assert len(doomed) == len(remove)
    for shape in doomed:
        labels.erase(shape)
    for name, box in add:
        labels.insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
        top.shapes(layout.find_layer(*layers["li1.pin"])).insert(box)
    gds = tmp_path / "relabelled" / "sarail__th22_1.gds"
    gds.parent.mkdir()
    layout.write(str(gds))
    return gds


def earlier_lef(tmp_path):
    target = tmp_path / "lef" / "sarail__th22_1.lef"
    target.parent.mkdir()
    target.write_text("# earlier abstract\n")
    return target


def without_device(tmp_path, name):
    """A copy of the track template's TH22 with one device removed from its list and its strip."""
    text = (CANVAS_EXAMPLE / "topology.toml").read_text()
    blocks = text.split("[[device]]")
    kept = [blocks[0]] + [block for block in blocks[1:] if f'name = "{name}"' not in block]
    assert len(kept) == len(blocks) - 1
    text = "[[device]]".join(kept)
    text = re.sub(rf'"{name}", ', "", text)
    folder = tmp_path / "cells" / "th22_first"
    folder.mkdir(parents=True)
    (folder / "topology.toml").write_text(text)
    (folder / "layout.py").write_text((CANVAS_EXAMPLE / "layout.py").read_text())
    return tmp_path / "cells"


# TRACKS
def test_tracks_of_the_example():
    tracks = Tracks(0.36, 0.63)
    rules = load_rules()
    for track in (tracks.track1, tracks.track2):
        steps = (sum(track) / 2 - ROW.met1_track_offset) / ROW.met1_track_pitch
        assert steps == pytest.approx(round(steps))
    assert tracks.track1[0] - tracks.n_jumper[1] >= rules["li.3"] - 1e-9
    assert tracks.p_diff[0] - tracks.track2[1] == pytest.approx(max(rules["licon.14"], rules["licon.9"]))
    assert tracks.p_diff[1] <= ROW.height - rules["difftap.3"] / 2


def test_tracks_refuse_a_diffusion_too_narrow_for_its_contact():
    with pytest.raises(ValueError, match="n diffusion too narrow"):
        Tracks(0.24, 0.63)


def test_tracks_refuse_a_p_diffusion_into_the_row_above():
    rules = load_rules()
    room = ROW.height - rules["poly.2"] / 2 - rules["poly.8"] - Tracks(0.36, 0.63).p_diff[0]
    Tracks(0.36, round(room, 3))
    with pytest.raises(ValueError, match="end caps too close to the row above"):
        Tracks(0.36, round(room + 0.005, 3))


def test_tracks_refuse_n_end_caps_into_the_row_below():
    rules = dict(load_rules())
    Tracks(0.36, 0.63, rules)
    rules["poly.8"] = Tracks(0.36, 0.63).n_diff[0] - rules["poly.2"] / 2 + 0.005
    with pytest.raises(ValueError, match="n gate end caps too close to the row below"):
        Tracks(0.36, 0.63, rules)


# PLACEMENT
def test_canvas_example_is_eight_sites_wide():
    component, _ = draw_cell("th22_first", cells=TOPOLOGY_CASES)
    assert component.dbbox().width() == pytest.approx(8 * ROW.site + 2 * ROW.well_overhang)
    canvas = CellCanvas(load(CANVAS_EXAMPLE / "topology.toml"))
    assert [column.gate for column in canvas.columns] == ["Z", "B", "A", "A", "B", "X_Z", "X_Z"]


@pytest.mark.parametrize("missing, side", [("MN_HOLD1_Z", "n"), ("MP_HOLD0_Z", "p")])
def test_layout_copes_with_one_device_missing(tmp_path, missing, side):
    cells = without_device(tmp_path, missing)
    component, topology = draw_cell("th22_first", cells=cells)
    assert component.dbbox().width() == pytest.approx(8 * ROW.site + 2 * ROW.well_overhang)
    canvas = CellCanvas(topology)
    key = "n_device" if side == "n" else "p_device"
    assert getattr(canvas.columns[0], key) is None
    assert all(getattr(column, key) for column in canvas.columns[1:])


def test_strip_with_mixed_widths_is_refused(tmp_path):
    text = (CANVAS_EXAMPLE / "topology.toml").read_text()
    text = text.replace('name = "MN_SET_A"\nmodel = "sky130_fd_pr__special_nfet_01v8"', 'name = "MN_SET_A"\nmodel = "sky130_fd_pr__nfet_01v8"')
    text = text.replace('gate = "A"\nsource = "VGND"\nbulk = "VNB"\nw = 0.36', 'gate = "A"\nsource = "VGND"\nbulk = "VNB"\nw = 0.42', 1)
    path = tmp_path / "topology.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="mixes finger widths"):
        CellCanvas(load(path))


# BUILT VIEWS
def test_gds_labels_the_storage_node_and_ports(tmp_path):
    assert layout_main(["th22_1", "--out", str(tmp_path)]) == 0
    gds = tmp_path / "sarail__th22_1.gds"
    layers = load_layers()
    assert texts(gds, layers["li1.label"]) == {"A", "B", "Z", "X_Z"}
    assert texts(gds, layers["met1.label"]) == {"VGND", "VPWR"}
    assert not list(tmp_path.glob("*.partial.gds"))


def test_lef_needs_a_gds(tmp_path):
    topology = load(EXAMPLE / "topology.toml")
    with pytest.raises(LefError, match="no GDS"):
        write_lef(tmp_path / "missing.gds", topology, tmp_path / "out.lef")
    assert not (tmp_path / "out.lef").exists()


def test_lef_refuses_a_port_without_a_label(tmp_path):
    gds = relabelled_gds(tmp_path, remove=["B"])
    target = earlier_lef(tmp_path)
    with pytest.raises(LefError, match=re.escape(f"{gds}: no port label for B")):
        write_lef(gds, load(EXAMPLE / "topology.toml"), target)
    assert target.read_text() == "# earlier abstract\n"
    assert list(target.parent.iterdir()) == [target]


def test_lef_refuses_a_pin_that_is_no_port(tmp_path):
    # An OBS rectangle of li1, labelled C and drawn on li1.pin, becomes a port when Magic reads the GDS.
    gds = relabelled_gds(tmp_path, add=[("C", db.DBox(0.195, 2.135, 0.365, 2.465))])
    target = earlier_lef(tmp_path)
    with pytest.raises(LefError, match=re.escape(f"{gds}: ") + r".*\bpin C is no port of the topology"):
        write_lef(gds, load(EXAMPLE / "topology.toml"), target)
    assert target.read_text() == "# earlier abstract\n"
    assert list(target.parent.iterdir()) == [target]


def test_lef_port_order_follows_the_topology():
    topology = load(EXAMPLE / "topology.toml")
    names = [line.split()[0] for line in port_lines(topology).splitlines()]
    assert names == ["A", "B", "Z", "VGND", "VNB", "VPB", "VPWR"]
    assert "VGND inout ground abutment" in port_lines(topology)


def test_written_lef_has_no_wire_extension_statement(tmp_path):
    assert layout_main(["th22_1", "--out", str(tmp_path / "built")]) == 0
    target = write_lef(tmp_path / "built" / "sarail__th22_1.gds", load(EXAMPLE / "topology.toml"), tmp_path / "sarail__th22_1.lef")
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# sarail__th22_1 abstract, written by Magic's lef write")
    assert "drops NOWIREEXTENSIONATPIN" in lines[0]
    assert not [line for line in lines[1:] if "NOWIREEXTENSIONATPIN" in line]
    assert lines[1] == "VERSION 5.7 ;"


MAGIC_HEADER = 'VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\nMACRO sarail__case_1\n'


def test_header_loses_only_the_wire_extension_statement():
    text = strip_header(MAGIC_HEADER + "END sarail__case_1\nEND LIBRARY\n", "cell.gds")
    assert text == 'VERSION 5.7 ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\nMACRO sarail__case_1\nEND sarail__case_1\nEND LIBRARY\n'


def test_unexpected_header_statement_is_refused():
    text = MAGIC_HEADER.replace("MACRO", "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nMACRO")
    with pytest.raises(LefError, match=r"cell.gds: line 5 of magic's LEF header is unexpected: UNITS"):
        strip_header(text, "cell.gds")


# PIN ACCESS
CASES = ROOT / "tests" / "cases" / "lef"


@pytest.mark.parametrize("cell", cells())
def test_committed_pins_meet_the_met1_grid(cell):
    assert check_access(ROOT / "lef" / f"sarail__{cell}.lef") == []


def test_pin_that_just_fits_an_mcon_on_the_grid_is_reached():
    assert check_access(CASES / "pin_exact_fit.lef") == []
    assert access_points(read_pins(CASES / "pin_exact_fit.lef")["A"]) == [("li1", 0.51, 1.53)]


def test_pin_five_nm_off_the_grid_is_not_reached():
    problems = check_access(CASES / "pin_five_nm_off.lef")
    assert len(problems) == 1 and "pin A has no point on the met1 routing grid" in problems[0]


FITTING, OFF_GRID = (0.425, 1.445, 0.595, 1.615), (0.430, 1.445, 0.600, 1.615)


@pytest.mark.parametrize("case, order", [
    ("pin_fitting_rect_first", [FITTING, OFF_GRID]),
    ("pin_fitting_rect_last", [OFF_GRID, FITTING]),
])
def test_any_rectangle_of_a_pin_may_give_access(case, order):
    pin = read_pins(CASES / f"{case}.lef")["A"]
    assert [rect[1:5] for rect in pin.rects] == order
    assert access_points(pin) == [("li1", 0.51, 1.53)]
    assert check_access(CASES / f"{case}.lef") == []


def test_garbled_rect_names_file_and_line():
    with pytest.raises(AccessError, match=re.escape(f"{CASES / 'pin_garbled_rect.lef'}:10: RECT does not parse")):
        read_pins(CASES / "pin_garbled_rect.lef")


def test_garbled_obs_rect_names_file_and_line():
    with pytest.raises(AccessError, match=re.escape(f"{CASES / 'obs_garbled_rect.lef'}:24: RECT does not parse")):
        read_pins(CASES / "obs_garbled_rect.lef")


def test_pin_open_at_obs_fails(tmp_path):
    path = tmp_path / "open.lef"
    path.write_text((CASES / "obs_garbled_rect.lef").read_text().replace("  END VGND\n", ""))
    with pytest.raises(AccessError, match=re.escape(f"{path}:20: PIN VGND has no END before OBS")):
        read_pins(path)


@pytest.mark.parametrize("line", ["      LAYER\n", "    USE ;\n"])
def test_keyword_without_a_value_names_file_and_line(tmp_path, line):
    path = tmp_path / "bare.lef"
    text = (CASES / "pin_exact_fit.lef").read_text()
    path.write_text(text.replace("    USE SIGNAL ;\n", line))
    with pytest.raises(AccessError, match=re.escape(f"{path}:7: {line.split()[0]} does not parse")):
        read_pins(path)


def test_missing_lef_is_named(tmp_path):
    with pytest.raises(AccessError, match=re.escape(str(tmp_path / "none.lef"))):
        read_pins(tmp_path / "none.lef")
    with pytest.raises(AccessError, match=re.escape(str(tmp_path / "none.lef"))):
        check_access(tmp_path / "none.lef")


@pytest.mark.parametrize("shift, reached", [(0.0, True), (0.005, False)])
def test_met1_pin_needs_room_for_a_minimum_wire_on_the_grid(shift, reached):
    half = load_rules()["m1.1"] / 2
    pin = Pin("Z", rects=[("met1", 0.51 - half + shift, 1.0, 0.51 + half + shift, 2.0, 1)])
    assert bool(access_points(pin)) is reached


def test_lef_without_a_macro_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(AccessError, match="expected one MACRO, found 0"):
        read_pins(path)


def test_pin_without_end_fails(tmp_path):
    path = tmp_path / "open.lef"
    text = (CASES / "pin_exact_fit.lef").read_text().replace("  END A\n", "")
    path.write_text(text)
    with pytest.raises(AccessError, match="PIN A has no END"):
        read_pins(path)


# CELL LIST
MAKEFILES = ROOT / "tests" / "cases" / "makefile"


def test_cell_list_is_read_from_the_makefile():
    assert cells(MAKEFILES / "two_cells.mk") == ["th22_1", "th33_1"]
    assert "th22_1" in cells()


@pytest.mark.parametrize("case, where, reason", [
    ("no_cells_line", "", "has no CELLS := line"),
    ("empty_cells_line", ":2", "CELLS := names no cell"),
    ("garbled_cells_line", ":3", "CELLS := line does not parse"),
    ("two_cells_lines", ":3", "second CELLS := line"),
])
def test_cell_list_refusals_name_file_and_line(case, where, reason):
    path = MAKEFILES / f"{case}.mk"
    with pytest.raises(LibraryError, match=re.escape(f"{path}{where}: {reason}")):
        cells(path)


def test_missing_makefile_is_named(tmp_path):
    with pytest.raises(LibraryError, match=re.escape(str(tmp_path / "Makefile"))):
        cells(tmp_path / "Makefile")


# ROUTING TRACKS

@pytest.fixture(scope="module")
def canvas():
    return CellCanvas(load(CANVAS_EXAMPLE / "topology.toml"))


@pytest.mark.parametrize(
    "value, below, track",
    [
        (0.17, False, 0.17),
        (0.339, False, 0.17),
        (0.341, False, 0.51),
        (0.339, True, 0.17),
        (0.509, True, 0.17),
        (0.51, True, 0.51),
        (1.88, False, 1.87),
        (1.86, False, 1.87),
    ],
)
def test_routing_track(canvas, value, below, track):
    # Just under half a pitch past a track stays on it, just over goes up; 'below' never goes up.
    assert canvas.routing_track(value, below=below) == pytest.approx(track)


def polygon_count(canvas):
    return sum(len(shapes) for shapes in canvas.component.get_polygons().values())


def test_reach_track_runs_li1_to_the_track_on_either_side(canvas):
    before = polygon_count(canvas)
    assert canvas.reach_track("track1", 0.60) == pytest.approx(0.51)
    assert polygon_count(canvas) == before + 1
    assert canvas.reach_track("track1", 0.75) == pytest.approx(0.85)
    assert polygon_count(canvas) == before + 2


def test_reach_track_draws_nothing_when_the_pad_covers_the_mcon(canvas):
    before = polygon_count(canvas)
    assert canvas.reach_track("track1", 0.51) == pytest.approx(0.51)
    assert polygon_count(canvas) == before


# CANVAS ADDITIONS OF THE REGISTER CELLS

@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_pad_plan_keeps_the_greater_distance(first, second):
    plan = PadPlan()
    plan.keep(3, first)
    plan.keep(3, second)
    assert plan.least == {3: 1.0}


def test_gate_contact_outside_refuses_a_column_with_both_strips(canvas):
    shared = next(column for column in canvas.columns if column.n_device and column.p_device)
    with pytest.raises(ValueError, match="has both strips"):
        canvas.gate_contact_outside(shared, 0.0)


@pytest.mark.parametrize("side", ["n", "p"])
def test_thin_jumper_is_minimum_width_on_the_rail_side(side):
    drawn = CellCanvas(load(CANVAS_EXAMPLE / "topology.toml"))
    drawn.place(PadPlan())
    rules, tracks = drawn.rules, drawn.tracks
    drawn.jumper(side, f"{side}_hold", thin=True)
    contact = tracks.n_mcon if side == "n" else tracks.p_mcon
    bottom = contact - rules["m1.4"]
    top = contact + rules["ct.1_a"] + rules["m1.4"]
    expected = (bottom, bottom + rules["m1.1"]) if side == "n" else (top - rules["m1.1"], top)
    boxes = drawn.component.get_polygons(by="tuple")[tuple(Layers.met1)]
    spans = {(round(box.bbox().bottom * 0.001, 3), round(box.bbox().top * 0.001, 3)) for box in boxes}
    assert tuple(round(value, 3) for value in expected) in spans


def labels_of(canvas):
    found = {}
    for label in canvas.component.get_labels(Layers.li1_label):
        found[label.string] = (round(label.x, 3), round(label.y, 3))
    return found


@pytest.mark.parametrize("method, track", [("joined_pin", "track1"), ("bridged_pin", "track2")])
def test_input_pin_lies_between_its_two_columns_on_its_track(method, track):
    drawn = CellCanvas(load(CANVAS_EXAMPLE / "topology.toml"))
    drawn.place(PadPlan())
    first, second = drawn.column("A", 0), drawn.column("A", 1)
    getattr(drawn, method)("A", first, second, track)
    x, y = labels_of(drawn)["A"]
    assert x == pytest.approx((first.x + second.x) / 2, abs=0.0051)
    assert y == pytest.approx(sum(drawn.tracks.track(track)) / 2, abs=0.0051)


def test_tie_rails_ties_every_supply_contact():
    drawn = CellCanvas(load(CANVAS_EXAMPLE / "topology.toml"))
    drawn.place(PadPlan())
    before = sum(len(shapes) for shapes in drawn.component.get_polygons().values())
    drawn.tie_rails()
    after = sum(len(shapes) for shapes in drawn.component.get_polygons().values())
    assert after - before == len(drawn.nodes_of("n", "VGND")) + len(drawn.nodes_of("p", "VPWR"))


@pytest.mark.parametrize("strap_index", [0, 1])
def test_storage_label_sits_on_the_strap_column(strap_index):
    drawn = CellCanvas(load(CANVAS_EXAMPLE / "topology.toml"))
    drawn.place(PadPlan())
    fingers = [drawn.column("X_Z", 0), drawn.column("X_Z", 1)]
    drawn.storage_to_inverter(fingers[0], fingers[1], fingers[strap_index])
    x, y = labels_of(drawn)["X_Z"]
    assert x == pytest.approx(fingers[strap_index].x, abs=0.0051)
    assert y == pytest.approx(sum(drawn.tracks.track1) / 2, abs=0.0051)
