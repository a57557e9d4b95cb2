import dataclasses
import re
from pathlib import Path

import pytest

from sarail.characterise.arcs import arcs, holds, state_condition, states
from sarail.characterise.config import CharacteriseError, Corner, load_config
from sarail.characterise.liberty import Measured, arc_energy_pj, leakage_nw, lef_area, library_text, slowest, statetable_lines
from sarail.characterise.__main__ import main
from sarail.characterise.schematic import schematic_spice
from sarail.characterise.session import LOADS_PF, SLEWS_NS, STEP_LIMIT_PS, Job, deck_text, inner_nets, read_results, state_levels, step_ps, weak_nets
from sarail.topology import cdl_text, load
from sarail.topology.model import Expression
from sarail.views.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TOPOLOGY = load(ROOT / "cells" / "th22_1" / "topology.toml")
CELLS = {name: load(ROOT / "cells" / name / "topology.toml") for name in ("th22_2", "th22n_1", "th22d_1", "th12_1", "th44_1")}
# The first landing's th22n_1 has narrow special nfets and fingers, which the schematic reader must expand.
FINGERED = load(ROOT / "tests" / "cases" / "topology" / "th22n_first" / "topology.toml")
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def job(folder=Path("unused"), topology=TOPOLOGY, **changes):
    settings = dict(slews=(0.01,), loads=(0.0005,))
    settings.update(changes)
    return Job(topology.cell, TYPICAL, topology, Path("netlist.spice"), folder, "gmin=1e-15", **settings)


def summary(topology):
    return [(arc.pin, arc.sense, condition_text(arc.rise_side), condition_text(arc.fall_side)) for arc in arcs(topology)]


def condition_text(side):
    return "&".join(pin if value else f"!{pin}" for pin, value in side)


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


def test_reset_low_arcs_are_negative_from_both_data_inputs_high_and_from_each_held_state():
    assert summary(CELLS["th22n_1"]) == [
        ("A", "positive_unate", "B&!RST", "!B&!RST"),
        ("B", "positive_unate", "A&!RST", "!A&!RST"),
        ("RST", "negative_unate", "A&B", "A&B"),
        ("RST", "negative_unate", "!A&B", "A&B"),
        ("RST", "negative_unate", "A&!B", "A&B"),
    ]


def test_reset_high_arcs_are_positive_from_both_data_inputs_low_and_from_each_held_state():
    assert summary(CELLS["th22d_1"]) == [
        ("A", "positive_unate", "B&!RST", "!B&!RST"),
        ("B", "positive_unate", "A&!RST", "!A&!RST"),
        ("RST", "positive_unate", "!A&!B", "!A&!B"),
        ("RST", "positive_unate", "!A&B", "!A&!B"),
        ("RST", "positive_unate", "A&!B", "!A&!B"),
    ]


@pytest.mark.parametrize("name, edge", [("th22n_1", "fall"), ("th22d_1", "rise")])
def test_held_reset_arc_describes_only_the_edge_of_the_reset_rising(name, edge):
    found = arcs(CELLS[name])
    assert [arc.held for arc in found] == [False, False, False, True, True]
    assert [arc.edges for arc in found[:3]] == [("rise", "fall")] * 3
    assert [arc.edges for arc in found[3:]] == [(edge,)] * 2


def test_held_state_that_no_released_state_reaches_is_refused():
    # With release !A&B, A&B can reach the held A&!B, but on its way to !A&!B the pins pass !A&B, which releases Z.
    topology = CELLS["th22n_1"]
    output = dataclasses.replace(topology.outputs["Z"], release=Expression.parse("!A & B"))
    changed = dataclasses.replace(topology, outputs={"Z": output})
    with pytest.raises(CharacteriseError, match=r"^sarail__th22n_1: no state that RST releases leaves Z at 1 on the way to !A&!B$"):
        arcs(changed)


def test_negative_arc_maps_output_edges_to_the_opposite_pin_edges():
    reset = arcs(CELLS["th22n_1"])[2]
    assert (reset.pin_edge("rise"), reset.pin_edge("fall")) == ("fall", "rise")
    data = arcs(CELLS["th22n_1"])[0]
    assert (data.pin_edge("rise"), data.pin_edge("fall")) == ("rise", "fall")
    assert data.side("rise") == (("B", 1), ("RST", 0))
    assert data.side("fall") == (("B", 0), ("RST", 0))


def test_reset_that_can_move_its_output_one_way_only_is_refused():
    # With A and B in one dual-rail group, A&B is illegal, so releasing RST can never set Z again.
    topology = dataclasses.replace(CELLS["th22n_1"], groups=[["A", "B"]])
    with pytest.raises(CharacteriseError, match="sarail__th22n_1: reset RST can move Z one way only"):
        arcs(topology)


def test_cell_without_state_has_one_side_state_per_pin():
    topology = CELLS["th12_1"]
    assert summary(topology) == [("A", "positive_unate", "!B", "!B"), ("B", "positive_unate", "!A", "!A")]
    assert not holds(topology, "Z")
    assert holds(CELLS["th22n_1"], "Z")
    assert [state_condition(state) for state in states(topology)] == ["!A&!B", "!A&B", "A&!B"]


@pytest.mark.parametrize("name", ["th22_2", "th44_1"])
def test_plain_threshold_gates_have_one_arc_per_input(name):
    topology = CELLS[name]
    pins = [pin for pin, kind in topology.ports.items() if kind == "input"]
    found = summary(topology)
    assert [entry[0] for entry in found] == pins
    for pin, sense, rise, fall in found:
        others = [other for other in pins if other != pin]
        assert (sense, rise, fall) == ("positive_unate", "&".join(others), "&".join(f"!{other}" for other in others))


def test_leakage_states_include_reset_high():
    conditions = [state_condition(state) for state in states(CELLS["th22n_1"])]
    assert conditions == [
        "!A&!B&!RST", "!A&!B&RST", "!A&B&!RST&!Z", "!A&B&!RST&Z", "!A&B&RST",
        "A&!B&!RST&!Z", "A&!B&!RST&Z", "A&!B&RST", "A&B&!RST", "A&B&RST",
    ]
    levels = {state_condition(state): dict(state.outputs)["Z"] for state in states(CELLS["th22d_1"])}
    assert [levels[when] for when in ("!A&!B&RST", "!A&B&RST", "A&!B&RST", "A&B&RST")] == [1, 1, 1, 1]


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


def arc_block(text, name):
    block = text.split(f"* arc {name}\n", 1)[1]
    return block.split("\n* ", 1)[0]


def missing(block, wanted):
    lines = block.splitlines()
    return [line for line in wanted if line not in lines]


def test_deck_measures_a_negative_arc_pin_rise_to_output_fall(tmp_path):
    block = arc_block(deck_text(job(tmp_path, CELLS["th22n_1"])), "RST_Z_a1b1_a1b1")
    assert missing(block, (
        "meas tran delay_fall trig v(rst) val=0.9 td=$&t2 rise=1 targ v(z) val=0.9 td=$&t2 fall=1",
        "meas tran transition_fall trig v(z) val=1.44 td=$&t2 fall=1 targ v(z) val=0.36 td=$&t2 fall=1",
        "meas tran delay_rise trig v(rst) val=0.9 td=$&t4 fall=1 targ v(z) val=0.9 td=$&t4 rise=1",
        "meas tran transition_rise trig v(z) val=0.36 td=$&t4 rise=1 targ v(z) val=1.44 td=$&t4 rise=1",
        "meas tran supply_fall integ i(v_vpwr) from=$&t2 to=$&t3",
        "meas tran supply_rise integ i(v_vpwr) from=$&t4 to=$&t5",
        "meas tran bulk_rise integ i(v_vpb) from=$&t4 to=$&t5",
        "meas tran pin_rise integ i(v_rst) from=$&t2 to=$&t3",
        "meas tran pin_fall integ i(v_rst) from=$&t4 to=$&t5",
        "let window_rise = t5 - t4",
        "let window_fall = t3 - t2",
        "meas tran settle_fall find v(z) at=$&t3",
        "meas tran settle_rise find v(z) at=$&t5",
        "alter @v_a[pwl] = [ 0 0 $&t1 0 $&t1_end 1.8 ]",
        "alter @v_rst[pwl] = [ 0 0 $&t2 0 $&t2_end 1.8 $&t4 1.8 $&t4_end 0 ]",
        "let t1 = 2e-10",
    )) == []
    assert "let t0 = 2e-10" not in block


def test_deck_starts_a_held_reset_arc_from_its_fall_side(tmp_path):
    block = arc_block(deck_text(job(tmp_path, CELLS["th22n_1"])), "RST_Z_a1b0_a1b1")
    assert missing(block, (
        "let t0 = 2e-10",
        "let t1 = t0 + phase",
        "let t0_end = t0 + ramp",
        "alter @v_a[pwl] = [ 0 0 $&t0 0 $&t0_end 1.8 ]",
        "alter @v_b[pwl] = [ 0 0 $&t0 0 $&t0_end 1.8 $&t1 1.8 $&t1_end 0 $&t3 0 $&t3_end 1.8 ]",
        "alter @v_rst[pwl] = [ 0 0 $&t2 0 $&t2_end 1.8 $&t4 1.8 $&t4_end 0 ]",
        "meas tran delay_fall trig v(rst) val=0.9 td=$&t2 rise=1 targ v(z) val=0.9 td=$&t2 fall=1",
    )) == []
    assert "let t1 = 2e-10" not in block


def test_deck_measures_a_positive_arc_on_the_same_edges(tmp_path):
    block = arc_block(deck_text(job(tmp_path)), "A_Z_b1_b0")
    assert missing(block, (
        "meas tran delay_rise trig v(a) val=0.9 td=$&t2 rise=1 targ v(z) val=0.9 td=$&t2 rise=1",
        "meas tran delay_fall trig v(a) val=0.9 td=$&t4 fall=1 targ v(z) val=0.9 td=$&t4 fall=1",
        "meas tran supply_rise integ i(v_vpwr) from=$&t2 to=$&t3",
        "let window_rise = t3 - t2",
        "let stop = t5 + step",
        "tran $&step $&stop 0 $&step",
        "meas tran settle_rise find v(z) at=$&t3",
        "meas tran settle_fall find v(z) at=$&t5",
    )) == []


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


@pytest.mark.parametrize("key, value, shown", [
    ("vdd", "nan", "nan"), ("vdd", "inf", "inf"), ("temp", "-inf", "-inf"), ("vdd", '"fast"', "'fast'"), ("temp", "[25]", "[25]"),
])
def test_corner_value_that_is_no_finite_number_is_refused(tmp_path, key, value, shown):
    path = tmp_path / "sarail.toml"
    text = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n[spice]\noptions = "gmin=1e-15"\n'
    path.write_text(re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text))
    line = 4 if key == "vdd" else 5
    with pytest.raises(CharacteriseError) as error:
        load_config(path)
    assert str(error.value) == f"{path}:{line}: corner tt {key} is not a finite number, got {shown}"


def test_corner_named_twice_is_refused(tmp_path):
    path = tmp_path / "sarail.toml"
    path.write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n\n'
        '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.6\ntemp = 125\n\n'
        '[[corner]]\n# The same name at another supply.\nname = "tt"\nprocess = "tt"\nvdd = 1.6\ntemp = 25\n\n'
        '[spice]\noptions = "gmin=1e-15"\n'
    )
    with pytest.raises(CharacteriseError) as error:
        load_config(path)
    assert str(error.value) == f"{path}:15: corner tt is named twice, first on line 2"


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        load_config(tmp_path / "sarail.toml")


# RESULTS FILE

def test_complete_results_are_read():
    points, leakage = read_results(CASES / "results_one_point.txt", job())
    assert set(points) == {(0, 0, 0), (1, 0, 0)}
    assert points[(0, 0, 0)]["delay_rise"] == pytest.approx(1.19788e-10)
    assert len(leakage) == 6


def test_empty_field_is_a_failed_measure_naming_the_point():
    with pytest.raises(CharacteriseError) as error:
        read_results(CASES / "results_empty_field.txt", job())
    message = str(error.value)
    assert "delay_fall is empty" in message
    assert "sarail__th22_1 at tt_025C_1v80, arc B_Z_a1_a0, slew 0.01 ns, load 0.0005 pF" in message


def test_reset_arc_is_read_from_its_own_line():
    points, leakage = read_results(CASES / "results_th22n_one_point.txt", job(topology=CELLS["th22n_1"]))
    assert set(points) == {(number, 0, 0) for number in range(5)}
    assert len(leakage) == 10


def test_empty_field_of_a_reset_arc_is_a_failed_measure(tmp_path):
    text = (CASES / "results_th22n_one_point.txt").read_text()
    line = next(line for line in text.splitlines() if line.startswith("arc 2 "))
    garbled = re.sub(r"delay_rise \S+ ", "delay_rise ", line)
    assert garbled != line
    path = tmp_path / "results.txt"
    path.write_text(text.replace(line, garbled))
    with pytest.raises(CharacteriseError) as error:
        read_results(path, job(topology=CELLS["th22n_1"]))
    assert "sarail__th22n_1 at tt_025C_1v80, arc RST_Z_a1b1_a1b1, slew 0.01 ns, load 0.0005 pF" in str(error.value)
    assert "delay_rise is empty" in str(error.value)


def test_missing_reset_arc_line_is_refused(tmp_path):
    text = (CASES / "results_th22n_one_point.txt").read_text().splitlines()
    path = tmp_path / "results.txt"
    path.write_text("\n".join(line for line in text if not line.startswith("arc 2 ")) + "\n")
    with pytest.raises(CharacteriseError, match="arc RST_Z_a1b1_a1b1, slew 0.01 ns, load 0.0005 pF: no result"):
        read_results(path, job(topology=CELLS["th22n_1"]))


def test_reset_high_state_must_sit_at_the_reset_value(tmp_path):
    text = (CASES / "results_th22n_one_point.txt").read_text()
    # State 9 is A&B&RST, where Z is held low by the reset.
    line = next(line for line in text.splitlines() if line.startswith("state 9 "))
    path = tmp_path / "results.txt"
    path.write_text(text.replace(line, re.sub(r"level_z \S+", "level_z 1.8", line)))
    with pytest.raises(CharacteriseError, match=r"state in111_out0: Z is 1.800 V, not at 0 V"):
        read_results(path, job(topology=CELLS["th22n_1"]))


def test_missing_results_file_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="sarail__th22_1 at tt_025C_1v80: no results file"):
        read_results(tmp_path / "results.txt", job())


def test_garbled_line_is_refused(tmp_path):
    path = variant(tmp_path, ("arc 1 0 0", "arc one 0 0"))
    with pytest.raises(CharacteriseError, match=r"results.txt:4: garbled line"):
        read_results(path, job())


def test_value_that_is_no_number_is_refused(tmp_path):
    path = variant(tmp_path, ("delay_rise 1.19788E-10", "delay_rise nan"))
    with pytest.raises(CharacteriseError, match="delay_rise: 'nan' is not a number"):
        read_results(path, job())


@pytest.mark.parametrize("word, message", [
    ("inf", "'inf' is not a number"),
    ("-Infinity", "'-Infinity' is not a number"),
    ("1.19788E+999", "'1.19788E+999' is not finite"),
])
def test_value_that_is_not_finite_is_refused(tmp_path, word, message):
    path = variant(tmp_path, ("delay_rise 1.19788E-10", f"delay_rise {word}"))
    with pytest.raises(CharacteriseError, match=re.escape(f"({path}:3): delay_rise: {message}")):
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


@pytest.mark.parametrize("index", ["-1", "2"])
def test_arc_index_just_outside_the_arcs_is_refused(tmp_path, index):
    path = variant(tmp_path, ("arc 1 0 0", f"arc {index} 0 0"))
    with pytest.raises(CharacteriseError, match=re.escape(f"{path}:4: point out of the grid")):
        read_results(path, job())


@pytest.mark.parametrize("index", ["-1", "6"])
def test_state_index_just_outside_the_states_is_refused(tmp_path, index):
    # Python's indexing would read state -1 as the last state, so the line would pass for state 5.
    path = variant(tmp_path, ("state 5 ", f"state {index} "))
    with pytest.raises(CharacteriseError) as error:
        read_results(path, job())
    assert str(error.value) == f"sarail__th22_1 at tt_025C_1v80, {path}:10: no state {index}, the cell has states 0 to 5"


def test_arc_given_twice_for_one_point_is_refused():
    path = CASES / "results_arc_twice.txt"
    with pytest.raises(CharacteriseError) as error:
        read_results(path, job())
    assert str(error.value) == (
        f"sarail__th22_1 at tt_025C_1v80, arc A_Z_b1_b0, slew 0.01 ns, load 0.0005 pF ({path}:5): "
        "given twice, first on line 3"
    )


def test_state_given_twice_is_refused(tmp_path):
    line = "state 3 supply -9.71168E-14 bulk -2.85669E-12 level_z 2.74649E-09"
    path = variant(tmp_path, ("done", f"{line}\ndone"))
    with pytest.raises(CharacteriseError) as error:
        read_results(path, job())
    assert str(error.value) == f"sarail__th22_1 at tt_025C_1v80, state in10_out0 ({path}:11): given twice, first on line 8"


@pytest.mark.parametrize("old, new, name, number", [
    ("settle_fall 6.42483E-08", "settle_fall 6.42483E-08 delay_rise 2.39576E-10", "delay_rise", 3),
    ("level_z 1.8\nstate 3", "level_z 1.8 level_z 0\nstate 3", "level_z", 7),
])
def test_field_given_twice_in_one_line_is_refused(tmp_path, old, new, name, number):
    path = variant(tmp_path, (old, new))
    with pytest.raises(CharacteriseError, match=re.escape(f"{path}:{number}): {name} given twice")):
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


# SETTLE CHECK

def with_field(tmp_path, source, arc_number, name, value):
    """The fixture with one field of one arc line set to value, or dropped when value is None, and its line number."""
    lines = (CASES / source).read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.startswith(f"arc {arc_number} "))
    line = lines[number - 1]
    field = re.compile(rf" {name} \S+")
    assert field.search(line), f"{source}: no {name} on arc {arc_number}"
    lines[number - 1] = field.sub("" if value is None else f" {name} {value}", line, count=1)
    path = tmp_path / "results.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, number


SETTLE_CASES = {
    # The output rises with its pin, falls with it, and rises on the fall of a reset to 0.
    "rise": ("results_one_point.txt", TOPOLOGY, 0, "settle_rise", "1.7955", "1.7973"),
    "fall": ("results_one_point.txt", TOPOLOGY, 1, "settle_fall", "0.0045", "0.0027"),
    "reset_rise": ("results_th22n_one_point.txt", CELLS["th22n_1"], 2, "settle_rise", "1.7955", "1.7973"),
    "reset_fall": ("results_th22n_one_point.txt", CELLS["th22n_1"], 2, "settle_fall", "0.0045", "0.0027"),
}


@pytest.mark.parametrize("case", list(SETTLE_CASES))
def test_output_a_quarter_percent_short_of_its_rail_is_refused(tmp_path, case):
    source, topology, arc_number, name, short, _ = SETTLE_CASES[case]
    path, number = with_field(tmp_path, source, arc_number, name, short)
    arc = arcs(topology)[arc_number]
    edge = name.split("_")[1]
    rail = "1.8" if edge == "rise" else "0"
    with pytest.raises(CharacteriseError) as error:
        read_results(path, job(topology=topology))
    assert str(error.value) == (
        f"{topology.cell} at tt_025C_1v80, arc {arc.name}, slew 0.01 ns, load 0.0005 pF ({path}:{number}): "
        f"Z is {short} V at the end of its {edge} window, 0.25 % of VDD from {rail} V, so it has not settled"
    )


@pytest.mark.parametrize("case", list(SETTLE_CASES))
def test_output_within_the_settle_bound_is_read(tmp_path, case):
    source, topology, arc_number, name, _, close = SETTLE_CASES[case]
    path, _ = with_field(tmp_path, source, arc_number, name, close)
    points, _ = read_results(path, job(topology=topology))
    assert points[(arc_number, 0, 0)][name] == pytest.approx(float(close))


def test_missing_settle_field_is_a_failed_measure(tmp_path):
    path, number = with_field(tmp_path, "results_th22n_one_point.txt", 2, "settle_fall", None)
    with pytest.raises(CharacteriseError) as error:
        read_results(path, job(topology=CELLS["th22n_1"]))
    assert str(error.value) == (
        f"sarail__th22n_1 at tt_025C_1v80, arc RST_Z_a1b1_a1b1, slew 0.01 ns, load 0.0005 pF ({path}:{number}): "
        "no settle_fall (a failed measure)"
    )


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


def test_energy_of_a_negative_arc_subtracts_the_load_on_the_output_rise():
    topology = CELLS["th22n_1"]
    points, leakage = read_results(CASES / "results_th22n_one_point.txt", job(topology=topology))
    full = {(arc, slew, load): points[(arc, 0, 0)] for arc in range(3) for slew in range(5) for load in range(5)}
    measured = Measured(topology, TYPICAL, full, leakage, 10.0)
    reset = arcs(topology)[2]
    values = points[(2, 0, 0)]
    vdd = 1.8
    conditions = [state_condition(state) for state in states(topology)]
    # RST falling lets A&B set Z again: the output rises, the load charges from VPWR, and the cell ends in A&B&!RST.
    rise = (-(values["supply_rise"] + values["bulk_rise"]) * vdd
            - leakage_nw(measured, conditions.index("A&B&!RST")) * 1e-9 * values["window_rise"]
            - LOADS_PF[2] * 1e-12 * vdd ** 2) * 1e12
    # RST rising pulls Z low and ends in A&B&RST, with no load charge to take off.
    fall = (-(values["supply_fall"] + values["bulk_fall"]) * vdd
            - leakage_nw(measured, conditions.index("A&B&RST")) * 1e-9 * values["window_fall"]) * 1e12
    assert arc_energy_pj(measured, reset, 2, 0, 2, "rise") == pytest.approx(rise)
    assert arc_energy_pj(measured, reset, 2, 0, 2, "fall") == pytest.approx(fall)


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
    assert rise.table("cell_rise").at(0, 0) == pytest.approx(0.119788)
    assert cell.pin("A").rise_capacitance == pytest.approx(5.28722e-15 / 1.8 * 1e12, rel=1e-5)


# SCHEMATIC NETLISTS

def test_schematic_takes_the_kit_prefix_and_one_instance_per_finger(tmp_path):
    path = tmp_path / "sarail__th22n_1.cdl"
    path.write_text(cdl_text(FINGERED))
    lines = schematic_spice(path).splitlines()
    assert ".subckt sarail__th22n_1 A B RST VGND VNB VPB VPWR Z" in lines
    assert "XMN_RESET Z RST VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in lines
    assert "XMN_OUT_1 Z X_Z VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in lines
    assert "XMN_OUT_2 Z X_Z VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in lines
    assert "XMP_OUT_3 Z X_Z p_out VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15" not in lines
    assert sum(line.startswith("X") for line in lines) == 16
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("old, new, message", [
    ("MMN_RESET Z RST VGND VNB special_nfet_01v8", "RMN_RESET Z RST", "sarail__th22n_1.cdl:{line}: 'RMN_RESET' is not a transistor line"),
    ("special_nfet_01v8 w=0.36 l=0.15 m=1", "nfet_g5v0d10v5 w=0.36 l=0.15 m=1", "sarail__th22n_1.cdl:{line}: unknown model nfet_g5v0d10v5"),
    ("l=0.15 m=1", "m=1", "sarail__th22n_1.cdl:{line}: MMN_SET_A has no l"),
    ("m=1", "m=one", "sarail__th22n_1.cdl:{line}: m of MMN_SET_A is not a count, got 'one'"),
    ("m=1", "m=0", "sarail__th22n_1.cdl:{line}: m of MMN_SET_A is not a count, got '0'"),
    (".ENDS", "", "sarail__th22n_1.cdl: .SUBCKT sarail__th22n_1 has no .ENDS"),
])
def test_garbled_schematic_is_refused(tmp_path, old, new, message):
    text = cdl_text(FINGERED)
    assert old in text, old
    line = next(number for number, entry in enumerate(text.splitlines(), 1) if old in entry)
    path = tmp_path / "sarail__th22n_1.cdl"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CharacteriseError, match=re.escape(message.format(line=line))):
        schematic_spice(path)


def test_missing_schematic_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    pattern = str(tmp_path / "{cell}.cdl")
    assert main(["th22n_1", "--schematic", pattern, "--corners", "tt_025C_1v80", "--work", str(tmp_path / "work")]) == 1
    assert f"{tmp_path / 'sarail__th22n_1.cdl'}: no such file" in capsys.readouterr().err


def test_schematic_path_with_an_unknown_field_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["th22n_1", "--schematic", "cells/{folder}/{cell}.cdl", "--work", str(tmp_path)]) == 1
    assert "--schematic cells/{folder}/{cell}.cdl: only {name} and {cell} may stand in the path" in capsys.readouterr().err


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


# HELD LEVELS OF THE LEAKAGE STATES

def state_named(topology, name):
    return next(state for state in states(topology) if state.name == name)


def test_held_one_of_th22n_sets_every_inner_net():
    topology = CELLS["th22n_1"]
    levels = state_levels(topology, state_named(topology, "in010_out1"))
    # p_hold_b floats, with Z and B both high, and is set low like every floating net.
    assert levels == {
        "Z": 1, "X_Z": 0, "n_set": 0, "n_hold_a": 0, "n_hold_b": 0,
        "p_release": 1, "p_hold_a": 1, "p_hold_b": 0, "p_out": 1,
    }


@pytest.mark.parametrize("cell, name, weak", [("thand0_1", "in0001_out0", ["n_bd"]), ("th44_1", "in0110_out1", ["p_release3"])])
def test_nets_reached_through_a_device_of_the_other_kind_are_weak(cell, name, weak):
    # With D alone high and Z held low, n_bd of thand0_1 reaches the high X_Z only through the nfet of D. In th44_1
    # with B and C high and Z held high, p_release3 reaches the low X_Z only through the pfet of D.
    topology = load(ROOT / "cells" / cell / "topology.toml")
    state = state_named(topology, name)
    assert weak_nets(topology, state) == weak
    assert state_levels(topology, state)[weak[0]] == (1 if cell == "thand0_1" else 0)


def test_operating_point_is_taken_again_with_weak_nets_midway():
    topology = load(ROOT / "cells" / "thand0_1" / "topology.toml")
    text = deck_text(job(topology=topology))
    block = text[text.index("* state in0001_out0"):text.index("* state in0001_out1")]
    # Reset puts every source back to its netlist value, so the retry sets the state's inputs again.
    assert (
        "op\nif abs(v(z) - 0) > 0.9\n  alterparam guess_n_bd=0.9\n  reset\n"
        "  alter @v_a[pwl] = [ 0 0 1 0 ]\n  alter @v_b[pwl] = [ 0 0 1 0 ]\n"
        "  alter @v_c[pwl] = [ 0 0 1 0 ]\n  alter @v_d[pwl] = [ 0 1.8 1 1.8 ]\n  op\nend\n"
    ) in block


def test_state_without_weak_nets_is_taken_once():
    topology = load(ROOT / "cells" / "thand0_1" / "topology.toml")
    state = state_named(topology, "in0000_out0")
    assert weak_nets(topology, state) == []
    text = deck_text(job(topology=topology))
    block = text[text.index("* state in0000_out0"):text.index("* state in0001_out0")]
    assert "reset\n  op" not in block


@pytest.mark.parametrize("cell, name, storage", [("th22n_1", "in111_out0", 0), ("th22n_1", "in001_out0", 1), ("th22d_1", "in001_out1", 0)])
def test_storage_under_reset_takes_the_value_its_networks_drive(cell, name, storage):
    # th22n_1 resets at its output stage, so with A = B = 1 its X_Z stays low while Z is forced low.
    topology = CELLS[cell]
    assert state_levels(topology, state_named(topology, name))["X_Z"] == storage


def test_leakage_deck_sets_every_inner_net():
    topology = CELLS["th22n_1"]
    text = deck_text(job(topology=topology))
    for net in inner_nets(topology):
        assert f".nodeset v(xdut.{net.lower()})={{guess_{net.lower()}}}" in text
    block = text.split("* state in010_out1\n", 1)[1].split("op\n", 1)[0]
    assert "alterparam guess_p_out=1.8" in block and "alterparam guess_x_z=0" in block
