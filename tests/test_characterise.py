import re
from pathlib import Path

import pytest

from sarail.characterise.arcs import arcs, state_condition, states
from sarail.characterise.config import CharacteriseError, Corner, load_config
from sarail.characterise.liberty import Measured, arc_energy_pj, leakage_nw, lef_area, library_text, slowest, statetable_lines
from sarail.characterise.session import LOADS_PF, SLEWS_NS, STEP_LIMIT_PS, Job, deck_text, read_results, step_ps
from sarail.topology import load
from sarail.views.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TOPOLOGY = load(ROOT / "cells" / "th22_1" / "topology.toml")
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def job(folder=Path("unused"), **changes):
    settings = dict(slews=(0.01,), loads=(0.0005,))
    settings.update(changes)
    return Job("sarail__th22_1", TYPICAL, TOPOLOGY, Path("netlist.spice"), folder, "gmin=1e-15", **settings)


def variant(tmp_path, *changes, source="results_one_point.txt"):
    text = (CASES / source).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "results.txt"
    path.write_text(text)
    return path


# ARCS AND STATES

def test_th22_arcs_have_the_other_input_as_side_state():
    found = [(arc.output, arc.pin, dict(arc.rise_side), dict(arc.fall_side)) for arc in arcs(TOPOLOGY)]
    assert found == [("Z", "A", {"B": 1}, {"B": 0}), ("Z", "B", {"A": 1}, {"A": 0})]


def test_th22_states_include_both_held_values():
    conditions = [state_condition(state) for state in states(TOPOLOGY)]
    assert conditions == ["!A&!B", "!A&B&!Z", "!A&B&Z", "A&!B&!Z", "A&!B&Z", "A&B"]


def test_statetable_follows_the_function():
    lines, nodes = statetable_lines(TOPOLOGY, 0)
    text = "\n".join(lines)
    assert nodes == {"Z": "IQ"}
    for row in ("L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"):
        assert row in text


# GRID

def test_step_limit_is_at_most_ten_picoseconds_everywhere():
    steps = [step_ps(slew, load) for slew in SLEWS_NS for load in LOADS_PF]
    assert max(steps) == STEP_LIMIT_PS
    assert step_ps(SLEWS_NS[0], LOADS_PF[0]) < 2.0


def test_deck_reads_gmin_and_runs_on_one_thread(tmp_path):
    text = deck_text(job(tmp_path))
    assert ".options gmin=1e-15" in text
    assert "set num_threads=1" in text
    assert "compose slews values 1e-11 0" in text


def test_configuration_gives_gmin_and_corners():
    corners, options = load_config(ROOT / "signoff" / "sarail.toml")
    assert "gmin=1e-15" in options
    assert corners["ss_125C_1v60"] == Corner("ss_125C_1v60", "ss", 1.6, 125.0)


def test_configuration_without_gmin_is_refused(tmp_path):
    path = tmp_path / "sarail.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(CharacteriseError, match="set no gmin"):
        load_config(path)


@pytest.mark.parametrize("text, line", [
    ('[[corner]]\nname = "tt"\nvdd = = 1.8\n', 3),
    ('[[corner]]\nname = "tt"\n[spice]\noptions = "gmin=1e-15', 4),
])
def test_garbled_configuration_names_the_line(tmp_path, text, line):
    path = tmp_path / "sarail.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(f"{path}:{line}: TOML syntax error, ")):
        load_config(path)


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        load_config(tmp_path / "sarail.toml")


# RESULTS FILE

def test_complete_results_are_read():
    points, leakage = read_results(CASES / "results_one_point.txt", job())
    assert set(points) == {(0, 0, 0), (1, 0, 0)}
    assert points[(0, 0, 0)]["delay_rise"] == pytest.approx(1.19782e-10)
    assert len(leakage) == 6


def test_empty_field_is_a_failed_measure_naming_the_point():
    with pytest.raises(CharacteriseError) as error:
        read_results(CASES / "results_empty_field.txt", job())
    message = str(error.value)
    assert "delay_fall is empty" in message
    assert "sarail__th22_1 at tt_025C_1v80, arc B_Z_a1_a0, slew 0.01 ns, load 0.0005 pF" in message


def test_missing_results_file_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="sarail__th22_1 at tt_025C_1v80: no results file"):
        read_results(tmp_path / "results.txt", job())


def test_garbled_line_is_refused(tmp_path):
    path = variant(tmp_path, ("arc 1 0 0", "arc one 0 0"))
    with pytest.raises(CharacteriseError, match=r"results.txt:3: garbled line"):
        read_results(path, job())


def test_value_that_is_no_number_is_refused(tmp_path):
    path = variant(tmp_path, ("delay_rise 1.19782E-10", "delay_rise nan"))
    with pytest.raises(CharacteriseError, match="delay_rise: 'nan' is not a number"):
        read_results(path, job())


def test_missing_arc_line_is_refused(tmp_path):
    text = (CASES / "results_one_point.txt").read_text().splitlines()
    path = tmp_path / "results.txt"
    path.write_text("\n".join(line for line in text if not line.startswith("arc 1 ")) + "\n")
    with pytest.raises(CharacteriseError, match="arc B_Z_a1_a0, slew 0.01 ns, load 0.0005 pF: no result"):
        read_results(path, job())


def test_session_that_did_not_finish_is_refused(tmp_path):
    path = variant(tmp_path, ("done", ""))
    with pytest.raises(CharacteriseError, match="ends before the session did"):
        read_results(path, job())


def test_point_outside_the_grid_is_refused(tmp_path):
    path = variant(tmp_path, ("arc 1 0 0", "arc 1 0 1"))
    with pytest.raises(CharacteriseError, match="point out of the grid"):
        read_results(path, job())


@pytest.mark.parametrize("level, accepted", [("1.621", True), ("1.619", False)])
def test_held_state_must_sit_within_a_tenth_of_its_rail(tmp_path, level, accepted):
    path = variant(tmp_path, ("state 2 supply -9.70387E-14 bulk -2.85664E-12 level_z 1.8",
                              f"state 2 supply -9.70387E-14 bulk -2.85664E-12 level_z {level}"))
    if accepted:
        read_results(path, job())
    else:
        with pytest.raises(CharacteriseError, match=r"state in01_out1: Z is 1.619 V, not at 1.8 V"):
            read_results(path, job())


# FIGURES

def measured_from(points, leakage):
    return Measured(TOPOLOGY, TYPICAL, points, leakage, 10.0096)


def fake_points(first_delay, second_delay):
    base = {
        "delay_rise": 1e-10, "transition_rise": 4e-11, "delay_fall": 2e-10, "transition_fall": 5e-11,
        "supply_rise": -1e-14, "bulk_rise": 0.0, "supply_fall": -2e-14, "bulk_fall": 0.0,
        "pin_rise": -5e-15, "pin_fall": 5e-15, "window_rise": 1e-9, "window_fall": 1e-9,
    }
    points = {}
    for slew_index in range(len(SLEWS_NS)):
        for load_index in range(len(LOADS_PF)):
            points[(0, slew_index, load_index)] = dict(base, delay_rise=first_delay)
            points[(1, slew_index, load_index)] = dict(base, delay_rise=second_delay)
    return points


@pytest.mark.parametrize("first, second, chosen", [(1e-10, 2e-10, 1), (2e-10, 1e-10, 0)])
def test_slowest_side_state_is_chosen_in_either_order(first, second, chosen):
    measured = measured_from(fake_points(first, second), {})
    group = list(enumerate(arcs(TOPOLOGY)))
    picked = slowest(measured, group, "rise")
    assert {index for index, _ in picked.values()} == {chosen}


def test_energy_subtracts_the_load_on_the_rise_only():
    points, leakage = read_results(CASES / "results_one_point.txt", job())
    full = {(0, slew, load): points[(0, 0, 0)] for slew in range(5) for load in range(5)}
    measured = measured_from(full, leakage)
    arc = arcs(TOPOLOGY)[0]
    values = points[(0, 0, 0)]
    vdd = 1.8
    # Rise with B high ends in state A&B (index 5), fall with B low in !A&!B (index 0).
    rise = (-(values["supply_rise"] + values["bulk_rise"]) * vdd
            - leakage_nw(measured, 5) * 1e-9 * values["window_rise"]
            - LOADS_PF[2] * 1e-12 * vdd ** 2) * 1e12
    fall = (-(values["supply_fall"] + values["bulk_fall"]) * vdd
            - leakage_nw(measured, 0) * 1e-9 * values["window_fall"]) * 1e12
    assert arc_energy_pj(measured, arc, 0, 0, 2, "rise") == pytest.approx(rise)
    assert arc_energy_pj(measured, arc, 0, 0, 2, "fall") == pytest.approx(fall)
    assert rise < fall


def test_leakage_is_read_in_nanowatts():
    _, leakage = read_results(CASES / "results_one_point.txt", job())
    measured = measured_from({}, leakage)
    assert leakage_nw(measured, 1) == pytest.approx((9.06306e-14 + 2.85669e-12) * 1.8 * 1e9)


def test_library_text_reads_back(tmp_path):
    points, leakage = read_results(CASES / "results_one_point.txt", job())
    full = {(arc, slew, load): points[(arc, 0, 0)] for arc in (0, 1) for slew in range(5) for load in range(5)}
    path = tmp_path / "sarail__tt_025C_1v80.lib"
    path.write_text(library_text(TYPICAL, [measured_from(full, leakage)], "test"))
    library = read(path)
    cell = library.cell("sarail__th22_1")
    pin = cell.pin("Z")
    whens = sorted(timing.when for timing in pin.timing)
    assert whens == ["!A", "!B", "A", "B"]
    rise = [timing for timing in pin.timing if timing.when == "B"][0]
    assert rise.table("cell_rise").at(0, 0) == pytest.approx(0.119782)
    assert cell.pin("A").rise_capacitance == pytest.approx(5.24238e-15 / 1.8 * 1e12, rel=1e-5)


# AREA

def test_area_from_lef():
    assert lef_area(ROOT / "tests" / "cases" / "lef" / "pin_exact_fit.lef", "sarail__case_1") == pytest.approx(1.38 * 2.72)


def test_lef_without_the_macro_is_refused():
    with pytest.raises(CharacteriseError, match="MACRO sarail__th22_1 has no SIZE"):
        lef_area(ROOT / "tests" / "cases" / "lef" / "pin_exact_fit.lef", "sarail__th22_1")


def test_garbled_size_is_refused(tmp_path):
    path = tmp_path / "cell.lef"
    text = (ROOT / "tests" / "cases" / "lef" / "pin_exact_fit.lef").read_text().replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 2.720 ;")
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=r"cell.lef:4: garbled SIZE line"):
        lef_area(path, "sarail__case_1")


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        lef_area(tmp_path / "cell.lef", "sarail__case_1")
