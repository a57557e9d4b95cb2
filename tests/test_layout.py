import re
from pathlib import Path

import klayout.db as db
import pytest

from sarail.layout.__main__ import draw_cell, main as layout_main
from sarail.layout.cell import CellCanvas
from sarail.layout.lef import LefError, port_lines, write_lef
from sarail.layout.template import ROW, Tracks
from sarail.tech import load_layers, load_rules
from sarail.topology import load

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "cells" / "th22_1"


def texts(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*layer)
    return {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}


def without_device(tmp_path, name):
    """A copy of the TH22 topology with one device removed from its list and its strip."""
    text = (EXAMPLE / "topology.toml").read_text()
    blocks = text.split("[[device]]")
    kept = [blocks[0]] + [block for block in blocks[1:] if f'name = "{name}"' not in block]
    assert len(kept) == len(blocks) - 1
    text = "[[device]]".join(kept)
    text = re.sub(rf'"{name}", ', "", text)
    folder = tmp_path / "cells" / "th22_1"
    folder.mkdir(parents=True)
    (folder / "topology.toml").write_text(text)
    (folder / "layout.py").write_text((EXAMPLE / "layout.py").read_text())
    return tmp_path / "cells"


# TRACKS
def test_tracks_of_the_example():
    tracks = Tracks(0.36, 0.64)
    rules = load_rules()
    assert tracks.track1[0] - tracks.n_jumper[1] == pytest.approx(rules["li.3"])
    assert tracks.p_diff[0] - tracks.track2[1] == pytest.approx(max(rules["licon.14"], rules["licon.9"]))
    assert tracks.p_diff[1] <= ROW.height - rules["difftap.3"] / 2


def test_tracks_refuse_a_diffusion_too_narrow_for_its_contact():
    with pytest.raises(ValueError, match="n diffusion too narrow"):
        Tracks(0.24, 0.64)


def test_tracks_refuse_a_p_diffusion_into_the_row_above():
    rules = load_rules()
    room = ROW.height - rules["difftap.3"] / 2 - Tracks(0.36, 0.64).p_diff[0]
    Tracks(0.36, round(room, 3))
    with pytest.raises(ValueError, match="row above"):
        Tracks(0.36, round(room + 0.005, 3))


# PLACEMENT
def test_example_is_eight_sites_wide():
    component, _ = draw_cell("th22_1")
    assert component.dbbox().width() == pytest.approx(8 * ROW.site + 2 * ROW.well_overhang)
    canvas = CellCanvas(load(EXAMPLE / "topology.toml"))
    assert [column.gate for column in canvas.columns] == ["Z", "B", "A", "A", "B", "X_Z", "X_Z"]


@pytest.mark.parametrize("missing, side", [("MN_HOLD1_Z", "n"), ("MP_HOLD0_Z", "p")])
def test_layout_copes_with_one_device_missing(tmp_path, missing, side):
    cells = without_device(tmp_path, missing)
    component, topology = draw_cell("th22_1", cells=cells)
    assert component.dbbox().width() == pytest.approx(8 * ROW.site + 2 * ROW.well_overhang)
    canvas = CellCanvas(topology)
    key = "n_device" if side == "n" else "p_device"
    assert getattr(canvas.columns[0], key) is None
    assert all(getattr(column, key) for column in canvas.columns[1:])


def test_strip_with_mixed_widths_is_refused(tmp_path):
    text = (EXAMPLE / "topology.toml").read_text()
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


def test_lef_port_order_follows_the_topology():
    topology = load(EXAMPLE / "topology.toml")
    names = [line.split()[0] for line in port_lines(topology).splitlines()]
    assert names == ["A", "B", "Z", "VGND", "VNB", "VPB", "VPWR"]
    assert "VGND inout ground abutment" in port_lines(topology)
