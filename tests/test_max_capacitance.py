import math
from pathlib import Path

import pytest

from sarail.characterise import __main__ as characterise
from sarail.characterise import liberty
from sarail.characterise.arcs import arcs, states
from sarail.characterise.config import CharacteriseError, Corner, load_config
from sarail.characterise.liberty import DEFAULT_MAX_TRANSITION_NS, Measured, library_text
from sarail.characterise.schematic import write_schematic_spice
from sarail.characterise.session import LOADS_PF, SLEWS_NS, Job, run
from sarail.topology import load
from sarail.views.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "max_capacitance"
CONFIG = ROOT / "signoff" / "sarail.toml"
TOPOLOGY = load(ROOT / "cells" / "th22n_1" / "topology.toml")
CELL = TOPOLOGY.cell
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLOW = Corner("ss_125C_1v60", "ss", 1.6, 125.0)
LARGEST_SLEW = len(SLEWS_NS) - 1
FLAT = [0.1] * len(LOADS_PF)
# At the largest slew the worst row crosses 1.5 ns between 0.0598 pF (1.3 ns) and 0.1556 pF (2.1 ns),
# a quarter of the way: 0.0598 + 0.25 * 0.0958 = 0.08375 pF.
CROSSING = [0.2, 0.4, 0.9, 1.3, 2.1]
CROSSING_LOAD = 0.08375


def measured(rows, corner=TYPICAL, topology=TOPOLOGY):
    """Synthetic figures: 0.1 ns transitions except the rows given, (arc, edge) to ns per load at the largest slew."""
    points = {}
    for number, _ in enumerate(arcs(topology)):
        for slew_index in range(len(SLEWS_NS)):
            for load_index, load_value in enumerate(LOADS_PF):
                values = {
                    "delay_rise": 1e-10, "delay_fall": 1.2e-10,
                    "supply_rise": -(8e-15 + load_value * 1e-12 * corner.vdd), "bulk_rise": 0.0,
                    "supply_fall": -1.3e-14, "bulk_fall": 0.0,
                    "pin_rise": -2.9e-15, "pin_fall": 2.7e-15, "window_rise": 2e-9, "window_fall": 2e-9,
                }
                for edge in ("rise", "fall"):
                    row = rows.get((number, edge), FLAT) if slew_index == LARGEST_SLEW else FLAT
                    values[f"transition_{edge}"] = row[load_index] * 1e-9
                points[(number, slew_index, load_index)] = values
    leakage = {number: {"supply": -1e-13, "bulk": -2e-12} for number, _ in enumerate(states(topology))}
    return Measured(topology, corner, points, leakage, 10.0)


def limit_of(*corners):
    return liberty.max_capacitances(list(corners))["Z"]


def written(tmp_path, corner, cells, limits=None):
    path = tmp_path / f"sarail__{corner.name}.lib"
    text = library_text(corner, cells, "test") if limits is None else library_text(corner, cells, "test", limits)
    path.write_text(text)
    return read(path).cell(CELL).pin("Z").max_capacitance


# THE RULE

def test_load_is_interpolated_between_the_loads_that_straddle_max_transition():
    assert limit_of(measured({(0, "rise"): CROSSING})) == pytest.approx(CROSSING_LOAD, rel=1e-9)


def test_held_reset_arc_counts_only_the_edge_it_describes():
    # Arc 3 is th22n_1's reset out of A low, B high and Z held high, which describes only Z's fall. Its rise,
    # RST falling back with A and B high, repeats arc 2's and takes no part.
    assert arcs(TOPOLOGY)[3].held
    assert limit_of(measured({(3, "rise"): CROSSING})) == LOADS_PF[-1]
    assert limit_of(measured({(3, "fall"): CROSSING})) == pytest.approx(CROSSING_LOAD, rel=1e-9)


def test_library_writes_the_interpolated_load(tmp_path):
    assert written(tmp_path, TYPICAL, [measured({(0, "rise"): CROSSING})]) == pytest.approx(CROSSING_LOAD, rel=1e-5)


@pytest.mark.parametrize("first, second", [
    ((0, "rise"), (2, "fall")),
    ((2, "fall"), (0, "rise")),
    ((1, "fall"), (1, "rise")),
    ((1, "rise"), (1, "fall")),
])
def test_worst_row_over_arcs_and_edges_sets_the_load(first, second):
    # The second row stays under the first at every load, so only the first decides.
    lower = [value * 0.9 for value in CROSSING]
    assert limit_of(measured({first: CROSSING, second: lower})) == pytest.approx(CROSSING_LOAD, rel=1e-9)


def test_rows_of_smaller_slews_do_not_set_the_load():
    cell = measured({(0, "rise"): FLAT})
    for load_index in range(len(LOADS_PF)):
        cell.points[(0, 0, load_index)]["transition_rise"] = 3e-9
    assert limit_of(cell) == LOADS_PF[-1]


@pytest.mark.parametrize("last, expected", [
    (1.499, LOADS_PF[-1]),
    (1.501, 0.0598 + (1.5 - 1.3) / (1.501 - 1.3) * (0.1556 - 0.0598)),
])
def test_transition_just_under_and_just_over_max_transition_at_the_largest_load(last, expected):
    row = CROSSING[:-1] + [last]
    found = limit_of(measured({(0, "rise"): row}))
    assert found == pytest.approx(expected, rel=1e-9)
    assert (found < LOADS_PF[-1]) == (last > DEFAULT_MAX_TRANSITION_NS)


def test_transition_at_max_transition_on_a_grid_load_gives_that_load():
    assert limit_of(measured({(0, "fall"): [0.2, 0.4, 1.5, 1.8, 2.4]})) == pytest.approx(LOADS_PF[2], rel=1e-12)


# The rows go to load_at_transition directly, since a row through the seconds of Measured comes back off by a rounding.
@pytest.mark.parametrize("row", [[1.5, 1.5, 2.0, 2.4, 3.0], [1.5, 1.8, 2.0, 2.4, 3.0]])
def test_transition_at_max_transition_on_the_smallest_load_gives_that_load(row):
    assert liberty.load_at_transition(row, "case") == LOADS_PF[0]


def test_transition_past_max_transition_at_the_smallest_load_is_refused():
    with pytest.raises(CharacteriseError) as error:
        limit_of(measured({(0, "rise"): [1.6, 1.8, 2.0, 2.4, 3.0]}))
    message = str(error.value)
    assert message.startswith(f"{CELL} at tt_025C_1v80, output Z:"), message
    assert "0.0005 pF" in message and "1.5 ns" in message, message


# SLOWEST CORNER

@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_slowest_corner_sets_the_load_in_either_order(order):
    rows = {TYPICAL: {(0, "rise"): [0.1, 0.2, 0.4, 0.6, 1.0]}, SLOW: {(0, "rise"): CROSSING}}
    cells = [measured(rows[corner], corner) for corner in order]
    assert liberty.slowest_corner(cells, "Z").corner == SLOW
    assert limit_of(*cells) == pytest.approx(CROSSING_LOAD, rel=1e-9)


@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_slowest_corner_is_chosen_by_its_figures_not_its_name(order):
    rows = {TYPICAL: {(0, "rise"): CROSSING}, SLOW: {(0, "rise"): [0.1, 0.2, 0.4, 0.6, 1.0]}}
    cells = [measured(rows[corner], corner) for corner in order]
    assert liberty.slowest_corner(cells, "Z").corner == TYPICAL
    assert limit_of(*cells) == pytest.approx(CROSSING_LOAD, rel=1e-9)


@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_corner_that_reaches_max_transition_first_is_the_slowest(order):
    # The typical row ends higher, 2.2 ns against 2.0 ns, but the slow row reaches 1.5 ns at a smaller load,
    # 0.0598 + 0.05 / 0.55 * 0.0958 = 0.068509 pF against 0.0598 + 0.5 / 1.2 * 0.0958 = 0.099717 pF.
    rows = {TYPICAL: {(0, "rise"): [0.2, 0.4, 0.9, 1.0, 2.2]}, SLOW: {(0, "rise"): [0.2, 0.4, 0.9, 1.45, 2.0]}}
    cells = [measured(rows[corner], corner) for corner in order]
    assert liberty.slowest_corner(cells, "Z").corner == SLOW
    assert limit_of(*cells) == pytest.approx(0.0598 + 0.05 / 0.55 * 0.0958, rel=1e-9)


@pytest.mark.parametrize("order", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_where_no_corner_reaches_max_transition_the_slower_at_the_largest_load_is_named(order):
    rows = {TYPICAL: {(0, "rise"): [0.1, 0.2, 0.4, 0.6, 1.0]}, SLOW: {(0, "rise"): [0.1, 0.2, 0.4, 0.6, 1.2]}}
    cells = [measured(rows[corner], corner) for corner in order]
    assert liberty.slowest_corner(cells, "Z").corner == SLOW
    assert limit_of(*cells) == LOADS_PF[-1]


def test_corners_of_different_cells_are_refused():
    other = load(ROOT / "cells" / "th22_1" / "topology.toml")
    with pytest.raises(CharacteriseError, match="one cell"):
        liberty.max_capacitances([measured({}), measured({}, SLOW, other)])


def test_every_corner_library_takes_the_slowest_corner_value(tmp_path):
    cells = [measured({(0, "rise"): [0.1, 0.2, 0.4, 0.6, 1.0]}, TYPICAL), measured({(0, "rise"): CROSSING}, SLOW)]
    limits = {CELL: liberty.max_capacitances(cells)}
    assert written(tmp_path, TYPICAL, cells[:1], limits) == pytest.approx(CROSSING_LOAD, rel=1e-5)
    assert written(tmp_path, SLOW, cells[1:], limits) == pytest.approx(CROSSING_LOAD, rel=1e-5)


# REFUSALS

@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_transition_is_refused(value):
    cell = measured({(0, "rise"): CROSSING})
    cell.points[(1, LARGEST_SLEW, 3)]["transition_fall"] = value * 1e-9
    with pytest.raises(CharacteriseError) as error:
        limit_of(cell)
    message = str(error.value)
    assert message.startswith(f"{CELL} at tt_025C_1v80, arc B_Z_"), message
    assert "transition_fall" in message and "0.0598 pF" in message and "not finite" in message, message


def test_missing_transition_is_refused():
    cell = measured({(0, "rise"): CROSSING})
    del cell.points[(2, LARGEST_SLEW, 4)]["transition_rise"]
    with pytest.raises(CharacteriseError) as error:
        limit_of(cell)
    message = str(error.value)
    assert message.startswith(f"{CELL} at tt_025C_1v80, arc RST_Z_"), message
    assert "no transition_rise" in message and "0.1556 pF" in message, message


def test_missing_grid_point_is_refused():
    cell = measured({(0, "rise"): CROSSING})
    del cell.points[(0, LARGEST_SLEW, 0)]
    with pytest.raises(CharacteriseError, match=r"arc A_Z_.* 1\.5 ns, load 0\.0005 pF: no result"):
        limit_of(cell)


def test_library_of_a_cell_without_its_limit_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match=f"no max_capacitance for {CELL}"):
        library_text(TYPICAL, [measured({})], "test", {})


# THE CHARACTERISER

def fake_session(rows_by_corner):
    def fake(job):
        cell = measured(rows_by_corner[job.corner.name], job.corner, job.topology)
        return cell.points, cell.leakage
    return fake


def test_characteriser_writes_the_slowest_corner_value_in_every_library(tmp_path, monkeypatch):
    rows = {"tt_025C_1v80": {(0, "rise"): [0.1, 0.2, 0.4, 0.6, 1.0]}, "ss_125C_1v60": {(0, "rise"): CROSSING}}
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(characterise, "extract", lambda config, cell: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(characterise, "run", fake_session(rows))
    out = tmp_path / "lib"
    arguments = ["th22n_1", "--config", str(CASES / "two_corners.toml"), "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "1"]
    assert characterise.main(arguments) == 0
    for name in rows:
        pin = read(out / f"sarail__{name}.lib").cell(CELL).pin("Z")
        assert pin.max_capacitance == pytest.approx(CROSSING_LOAD, rel=1e-5), name


def test_characteriser_refuses_liberty_from_some_corners_only(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(characterise, "extract", lambda config, cell: pytest.fail("extracted before the refusal"))
    arguments = ["th22n_1", "--config", str(CASES / "two_corners.toml"), "--corners", "tt_025C_1v80",
                 "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")]
    assert characterise.main(arguments) == 1
    error = capsys.readouterr().err
    assert "max_capacitance" in error and "ss_125C_1v60" in error, error
    assert not (tmp_path / "lib").exists()


# SIMULATION AT THE LIMIT

def test_schematic_at_ss_reaches_max_transition_at_its_max_capacitance(tmp_path):
    """th22n_1's schematic at ss: the grid's largest slew gives a max_capacitance, and loading Z by it gives 1.5 ns."""
    corners, options = load_config(CONFIG)
    corner = corners["ss_125C_1v60"]
    netlist = write_schematic_spice(ROOT / "cells" / "th22n_1" / f"{CELL}.cdl", tmp_path / f"{CELL}.spice")

    def session(folder, loads):
        job = Job(CELL, corner, TOPOLOGY, netlist, tmp_path / folder, options, slews=SLEWS_NS[-1:], loads=loads, leakage=False)
        points, _ = run(job)
        # The session's one slew is the grid's largest, so its points move to that row of the grid.
        return {(arc, LARGEST_SLEW, load_index): values for (arc, _, load_index), values in points.items()}

    grid = Measured(TOPOLOGY, corner, session("grid", LOADS_PF), {}, 0.0)
    limit = liberty.max_capacitances([grid])["Z"]
    assert LOADS_PF[0] < limit < LOADS_PF[-1], limit
    at_limit = session("limit", (limit,))
    worst = max(values[f"transition_{edge}"] for values in at_limit.values() for edge in ("rise", "fall")) * 1e9
    (tmp_path / "figures.txt").write_text(f"max_capacitance {limit:.6g} pF\nslowest transition {worst:.6g} ns\n")
    # The rise transition grows with load at 24, 27 and 29 ns per pF over the three upper grid intervals, so the
    # straight line between two grid loads misses the curve by about 1 %, and the 10 ps step limit adds under 1 %
    # on a 1.5 ns edge. 5 % holds both with room and still catches a wrong row, edge or interval.
    assert worst == pytest.approx(DEFAULT_MAX_TRANSITION_NS, rel=0.05), (limit, worst)
