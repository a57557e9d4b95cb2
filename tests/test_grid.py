import importlib.util
import re
from pathlib import Path

import pytest

from sarail.layout.__main__ import draw_cell
from sarail.layout.grid import Grid, GridCanvas
from sarail.layout.template import ROW
from sarail.tech import load_rules
from sarail.topology import load

ROOT = Path(__file__).resolve().parents[1]
TH22 = ROOT / "cells" / "th22_1"
POSITIONS = [2, 5, 7, 9, 11, 13, 15.3]


def th22():
    return load(TH22 / "topology.toml")


# GRID

def test_levels_sit_on_contacts_and_met1_tracks():
    grid = Grid(0.15, load_rules())
    assert grid.pitch == pytest.approx(0.21)
    assert grid.first == pytest.approx(0.28)
    assert grid.levels == pytest.approx([0.42, 0.85, 1.19, 1.53, 1.87, 2.30])
    for level in grid.levels[1:-1]:
        steps = (level - ROW.met1_track_offset) / ROW.met1_track_pitch
        assert steps == pytest.approx(round(steps))
    assert grid.n_bottom == pytest.approx(0.235)
    assert grid.p_top == pytest.approx(ROW.height - 0.235)


def test_grid_refuses_contacts_below_the_diffusion():
    rules = dict(load_rules())
    rules["poly.8"] = 0.2
    with pytest.raises(ValueError, match="cannot reach below its contacts"):
        Grid(0.15, rules)


# PLACEMENT

def test_neighbouring_columns_need_two_positions():
    with pytest.raises(ValueError, match="positions 5 and 6.9 overlap"):
        GridCanvas(th22(), 9, [2, 5, 6.9, 9, 11, 13, 15.3])


def test_cell_too_narrow_for_its_strips_is_refused():
    GridCanvas(th22(), 9, POSITIONS)
    with pytest.raises(ValueError, match="more than 8 sites"):
        GridCanvas(th22(), 8, POSITIONS)


def test_position_count_must_match_the_columns():
    with pytest.raises(ValueError, match="6 positions for 7 columns"):
        GridCanvas(th22(), 9, POSITIONS[:-1])


@pytest.mark.parametrize("position, refused", [(15.2619, False), (15.238, True)])
def test_diffusion_step_keeps_the_gate_overhang(position, refused):
    # The output inverter is wider than its neighbour B, so its diffusion steps up in the VGND node
    # between them: poly.7 past the inverter's gate and poly.4 from B's.
    canvas = GridCanvas(th22(), 9, POSITIONS[:-1] + [position])
    if refused:
        with pytest.raises(ValueError, match="steps up between columns at x = 2.8 and 3.27"):
            canvas.draw_strips()
    else:
        canvas.draw_strips()


# DRAWING

def test_route_refuses_a_diagonal_step():
    canvas = GridCanvas(th22(), 9, POSITIONS)
    with pytest.raises(ValueError, match=re.escape("route step (3, 2) to (4, 3) is not straight")):
        canvas.route((3, 2), (4, 3))


def test_uncontacted_node_takes_no_contact():
    canvas = GridCanvas(th22(), 9, POSITIONS)
    with pytest.raises(ValueError, match="the n node n_set at position 3 needs no contact"):
        canvas.diffusion_contact("n", 3)


def test_position_without_diffusion_is_named():
    canvas = GridCanvas(th22(), 9, POSITIONS)
    with pytest.raises(ValueError, match="no n diffusion node at position 5"):
        canvas.diffusion_contact("n", 5)


def without_hold_branch(tmp_path):
    """sarail__th22_1 with its Z.B hold branch removed and its n strip split where the branch stood."""
    text = (TH22 / "topology.toml").read_text()
    for name in ("MN_HOLD1_ZB", "MN_HOLD1_B"):
        start = text.index(f'[[device]]\nname = "{name}"')
        text = text[:start] + text[text.index("[[device]]", start + 1):]
    old = '"MN_HOLD1_ZA", "MN_HOLD1_ZB", "MN_HOLD1_B", "MN_OUT"]'
    assert text.count(old) == 1
    text = text.replace(old, '"MN_HOLD1_ZA"]\n\n[[strip]]\nside = "n"\ndevices = ["MN_OUT"]')
    folder = tmp_path / "cells" / "th22_1"
    folder.mkdir(parents=True)
    (folder / "topology.toml").write_text(text)
    (folder / "layout.py").write_text((TH22 / "layout.py").read_text())
    return tmp_path / "cells"


def test_layout_copes_with_a_hold_branch_missing(tmp_path):
    component, topology = draw_cell("th22_1", cells=without_hold_branch(tmp_path))
    assert component.dbbox().width() == pytest.approx(9 * ROW.site + 2 * ROW.well_overhang)
    canvas = GridCanvas(topology, 9, POSITIONS)
    assert [column.n_device is None for column in canvas.columns] == [False, False, False, False, True, True, False]
    ends = [(node.net, node.left, node.right) for node in canvas.nodes["n"] if node.left is None or node.right is None]
    assert ends == [("X_Z", None, 0), ("X_Z", 3, None), ("VGND", None, 6), ("Z", 6, None)]


# MET1 AND SPLIT STRIPS

def test_met1_on_the_contact_levels_clears_the_rails():
    canvas = GridCanvas(th22(), 9, POSITIONS)
    rules = load_rules()
    pad_bottom = canvas.met1_y(0) - rules["ct.1_a"] / 2 - rules["m1.4"]
    assert pad_bottom - ROW.rail_width / 2 == pytest.approx(rules["m1.2"])
    contact_pad_top = canvas.grid.y(0) + rules["licon.3"] / 2 + rules["li.5"]
    assert canvas.met1_y(0) + rules["ct.1_a"] / 2 <= contact_pad_top + 1e-9
    assert canvas.met1_y(5) == pytest.approx(ROW.height - canvas.met1_y(0))
    assert canvas.met1_y(2) == canvas.grid.y(2)


def test_met1_route_refuses_a_diagonal_step():
    canvas = GridCanvas(th22(), 9, POSITIONS)
    with pytest.raises(ValueError, match=re.escape("met1 step (3, 2) to (4, 3) is not straight")):
        canvas.met1_route((3, 2), (4, 3))


def layout_of(cell):
    spec = importlib.util.spec_from_file_location(f"layout_{cell}", ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_node_shared_across_two_strips_is_contacted_in_both():
    # n_hold ends the first n strip of th24comp_1 and stands between two gates of the second.
    layout = layout_of("th24comp_1")
    canvas = GridCanvas(load(ROOT / "cells" / "th24comp_1" / "topology.toml"), layout.SITES, layout.POSITIONS)
    holds = [node for node in canvas.nodes["n"] if node.net == "n_hold"]
    assert len(holds) == 2
    assert all(node.contacted for node in holds)
