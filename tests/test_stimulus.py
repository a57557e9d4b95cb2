import dataclasses
import itertools
import math
import subprocess
import sys
from pathlib import Path

import pytest

from sarail.library import cells
from sarail.topology import Expression, Reset, load
from sarail.topology.__main__ import main
from sarail.topology.invariants import VectorsError, check, observability, read_vectors
from sarail.topology.model import input_pins
from sarail.topology.stimulus import StimulusError, expected, route, vectors_lines, walks

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "cells" / "th22_1" / "topology.toml"
COMMITTED = ROOT / "tests" / "cases" / "sarail__th22_1.vectors"
CASES = ROOT / "tests" / "cases" / "vectors"
# The cells of this landing, with those the Makefile builds.
MODEL_CELLS = sorted(set(cells()) | {"th22_1", "th22_2", "th22n_1", "th22d_1", "th12_1", "th44_1"})
RESET_CELLS = ["th22n_1", "th22d_1"]


def topology_of(cell):
    return load(ROOT / "cells" / cell / "topology.toml")


def committed(cell):
    return ROOT / "tests" / "cases" / f"sarail__{cell}.vectors"


@pytest.fixture(scope="module")
def example():
    return load(EXAMPLE)


def only_problems(problems, line, *fragments):
    """Every problem is on the given line, and each fragment is in one of them."""
    prefix = f"{CASES}/"
    assert problems, "no problem found"
    for problem in problems:
        assert problem.startswith(prefix) and f".vectors:{line}: " in problem, problem
    for fragment in fragments:
        assert any(fragment in problem for problem in problems), (fragment, problems)


# GENERATOR

@pytest.mark.parametrize("cell", MODEL_CELLS)
def test_committed_set_is_current(tmp_path, cell):
    target = tmp_path / f"sarail__{cell}.vectors"
    result = subprocess.run(
        [sys.executable, "-m", "sarail.topology", str(ROOT / "cells" / cell / "topology.toml"), "--check-network", "--vectors", str(target)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert target.read_text() == committed(cell).read_text()


def test_th22_set(example):
    lines = vectors_lines(example)
    assert lines[:9] == [
        "# written by python -m sarail.topology --vectors from cells/th22_1/topology.toml",
        "inputs A B",
        "outputs Z",
        "# code A=1 B=1, rise A B, fall A B",
        "00 0",
        "10 L",
        "11 1",
        "01 H",
        "00 0",
    ]
    comments = [line for line in lines[3:] if line.startswith("#")]
    assert comments == [
        "# code A=1 B=1, rise A B, fall A B",
        "# code A=1 B=1, rise B A, fall B A",
    ]
    assert len(lines) == 3 + 2 * 6


def test_dual_rail_walks_cover_every_code_and_order():
    topology = load(CASES / "unused_rail.toml")
    found = list(walks(topology))
    # Two codes of the group (A, C), each with two orders that rise and fall alike.
    assert len(found) == 2 * 2
    assert {walk.code for walk in found} == {("A", "B"), ("C", "B")}
    for walk in found:
        assert walk.states[0] == walk.states[-1] == {"A": 0, "B": 0, "C": 0}
        moves = [sum(before[pin] != after[pin] for pin in before) for before, after in zip(walk.states, walk.states[1:])]
        assert moves == [1, 1, 1, 1]
        assert not any(state["A"] and state["C"] for state in walk.states)


def reset_variant(example, value):
    output = dataclasses.replace(
        example.outputs["Z"],
        set=Expression.parse("A & B & !RST"),
        release=Expression.parse("!A & !B & !RST"),
        reset=Reset("RST", value),
    )
    return dataclasses.replace(example, ports={**example.ports, "RST": "input"}, outputs={"Z": output})


@pytest.mark.parametrize("value, letter", [(0, "0"), (1, "1")])
def test_walks_keep_reset_low_and_the_section_follows(example, value, letter):
    lines = vectors_lines(reset_variant(example, value))
    assert lines[1] == "inputs A B RST"
    assert lines[3:5] == ["# code A=1 B=1, rise A B, fall A B", "000 0"]
    section = lines.index("# reset against every state")
    assert all(line.startswith("#") or line[2] == "0" for line in lines[3:section])
    assert lines[section + 1:section + 4] == ["# reset on RST from A=0 B=0 with Z=0", f"001 {letter}", "000 0"]


def test_stray_input_is_refused(example):
    topology = dataclasses.replace(example, ports={**example.ports, "EN": "input"})
    with pytest.raises(StimulusError, match="input EN is in no group and resets no output"):
        vectors_lines(topology)


def test_undefined_start_is_refused(example):
    output = dataclasses.replace(example.outputs["Z"], release=Expression.parse("!A & !B & A"))
    with pytest.raises(StimulusError, match="Z has no defined value at A=0 B=0"):
        vectors_lines(dataclasses.replace(example, outputs={"Z": output}))


def test_command_refuses_and_writes_nothing(tmp_path, capsys):
    topology = tmp_path / "topology.toml"
    topology.write_text(EXAMPLE.read_text().replace('B = "input"\n', 'B = "input"\nEN = "input"\n').replace(
        'gate = "B"\nsource = "VGND"', 'gate = "EN"\nsource = "VGND"').replace(
        'gate = "B"\nsource = "VPWR"', 'gate = "EN"\nsource = "VPWR"'))
    cdl, vectors = tmp_path / "out.cdl", tmp_path / "out.vectors"
    assert main([str(topology), "--cdl", str(cdl), "--vectors", str(vectors)]) == 1
    # The loader now refuses the stray input before the stimulus generator sees it.
    assert "input EN is in no group" in capsys.readouterr().err
    assert not cdl.exists() and not vectors.exists()


# PAIRED ORDERS

def every_pairing(topology):
    """The cycles of the earlier generator, every rise order with every fall order, as (rise, fall)."""
    for code in itertools.product(*topology.groups):
        for rise in itertools.permutations(code):
            for fall in itertools.permutations(code):
                yield rise, fall


def visited(topology, cycles):
    """The (inputs, output letters) of every step of the cycles, run through the model from NULL."""
    pins = input_pins(topology)
    state = {}
    found = set()
    for rise, fall in cycles:
        inputs = {pin: 0 for pin in pins}
        sequence = [dict(inputs)]
        for rail, value in [(rail, 1) for rail in rise] + [(rail, 0) for rail in fall]:
            inputs[rail] = value
            sequence.append(dict(inputs))
        for inputs in sequence:
            state, letters = expected(topology, inputs, state)
            found.add((tuple(inputs.values()), tuple(letters.values())))
    return found


@pytest.mark.parametrize("cell, old, new", [("th22_1", 4, 2), ("th44_1", 576, 24)])
def test_paired_orders_visit_every_state_of_every_pairing(cell, old, new):
    topology = topology_of(cell)
    pairs = list(every_pairing(topology))
    paired = [(walk.rise, walk.fall) for walk in walks(topology)]
    assert (len(pairs), len(paired)) == (old, new)
    assert visited(topology, paired) == visited(topology, pairs)
    # Each partly DATA state is met held low on the way up and held high on the way down.
    held = {letters for _, letters in visited(topology, paired)}
    assert held == {("0",), ("L",), ("1",), ("H",)}


@pytest.mark.parametrize("cell", ["th22_1", "th44_1", "th12_1"])
def test_each_order_rises_and_falls_once_per_code(cell):
    topology = topology_of(cell)
    found = list(walks(topology))
    codes = list(itertools.product(*topology.groups))
    assert len(found) == sum(math.factorial(len(code)) for code in codes)
    for code in codes:
        orders = [walk.rise for walk in found if walk.code == code]
        assert sorted(orders) == sorted(itertools.permutations(code))
    assert all(walk.rise == walk.fall for walk in found)


def test_dropping_a_rise_order_loses_a_state():
    # Without the cycle that rises B first, the state B high alone and Z held low is never met.
    topology = topology_of("th22_1")
    paired = [(walk.rise, walk.fall) for walk in walks(topology)]
    assert ((0, 1), ("L",)) in visited(topology, paired) - visited(topology, paired[:1])


# RESET AGAINST EVERY STATE

def pulse_states(topology, lines):
    """The (inputs, outputs) from which a reset pin rises, taken from the model along the set."""
    pins = input_pins(topology)
    resets = [output.reset.pin for output in topology.outputs.values() if output.reset is not None]
    steps = [line.split()[0] for line in lines[3:] if not line.startswith("#")]
    state = {}
    found = []
    for index, bits in enumerate(steps):
        inputs = dict(zip(pins, map(int, bits)))
        state, _ = expected(topology, inputs, state)
        following = steps[index + 1] if index + 1 < len(steps) else None
        if following is not None and any(inputs[pin] == 0 and following[pins.index(pin)] == "1" for pin in resets):
            found.append(("".join(bits[pins.index(pin)] for pin in pins if pin not in resets), state["Z"]))
    return found


@pytest.mark.parametrize("cell", RESET_CELLS)
def test_reset_rises_from_every_reachable_state(cell):
    topology = topology_of(cell)
    found = pulse_states(topology, vectors_lines(topology))
    assert found == [("00", 0), ("01", 0), ("01", 1), ("10", 0), ("10", 1), ("11", 1)]


@pytest.mark.parametrize("cell", RESET_CELLS)
def test_reset_is_low_outside_the_reset_section_and_pulses_one_step(cell):
    topology = topology_of(cell)
    lines = vectors_lines(topology)
    section = lines.index("# reset against every state")
    walks_part = [line for line in lines[3:section] if not line.startswith("#")]
    assert walks_part and all(line[2] == "0" for line in walks_part)
    # The first pulse rises from the last step of the walks.
    steps = walks_part[-1:] + [line for line in lines[section:] if not line.startswith("#")]
    high = [index for index, line in enumerate(steps) if line[2] == "1"]
    assert len(high) == 6 and high[0] == 1
    for index in high:
        assert steps[index - 1][:2] == steps[index][:2] == steps[index + 1][:2] and steps[index + 1][2] == "0"


@pytest.mark.parametrize(
    "cell, pulse",
    [
        ("th22n_1", ["110 1", "100 H", "101 0", "100 L"]),
        ("th22d_1", ["000 0", "100 L", "101 1", "100 H"]),
    ],
)
def test_reset_letters_come_from_the_model(cell, pulse):
    lines = vectors_lines(topology_of(cell))
    start = lines.index("# reset on RST from A=1 B=0 with Z=1" if cell == "th22n_1" else "# reset on RST from A=1 B=0 with Z=0")
    assert lines[start + 1:start + 5] == pulse


# COMMITTED SETS OF EVERY CELL

@pytest.mark.parametrize("cell", MODEL_CELLS)
def test_committed_set_passes_the_model(cell):
    topology = topology_of(cell)
    result = check(topology, read_vectors(committed(cell)))
    assert result.problems == []
    assert "input completeness" in result.invariants
    assert observability(topology) == []


@pytest.mark.parametrize(
    "cell, invariants, reasons",
    [
        ("th22_1", ("input completeness", "hysteresis"), {"reset against every state": "no output has a reset"}),
        ("th44_1", ("input completeness", "hysteresis"), {"reset against every state": "no output has a reset"}),
        ("th22n_1", ("input completeness", "hysteresis", "reset against every state"), {}),
        ("th22d_1", ("input completeness", "hysteresis", "reset against every state"), {}),
        (
            "th12_1",
            ("input completeness",),
            {"hysteresis": "a single group has no partly NULL input state", "reset against every state": "no output has a reset"},
        ),
    ],
)
def test_result_names_the_invariants_it_checked(cell, invariants, reasons):
    result = check(topology_of(cell), read_vectors(committed(cell)))
    assert (result.invariants, result.not_applicable) == (invariants, reasons)


def th22n_set(tmp_path, old, new):
    text = committed("th22n_1").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "case.vectors"
    path.write_text(text.replace(old, new))
    return path


def test_reset_that_drops_a_held_one_is_no_hysteresis_fault():
    topology = topology_of("th22n_1")
    lines = committed("th22n_1").read_text().splitlines()
    start = lines.index("# reset on RST from A=1 B=0 with Z=1")
    assert lines[start + 2:start + 4] == ["100 H", "101 0"]
    assert check(topology, read_vectors(committed("th22n_1"))).problems == []


def test_release_at_partly_null_without_reset_is_a_fault(tmp_path):
    topology = topology_of("th22n_1")
    path = th22n_set(tmp_path, "100 H\n101 0\n100 L\n", "100 H\n100 0\n100 L\n")
    line = path.read_text().splitlines().index("100 0") + 1
    problems = check(topology, read_vectors(path)).problems
    assert f"{path}:{line}: Z is released by the partly NULL input A=1 B=0 RST=0 (hysteresis)" in problems
    assert f"{path}:{line}: Z is 0 (driven at 0), the model gives H (held at 1) at A=1 B=0 RST=0" in problems
    assert f"{path}: no reset pulse on RST from A=1 B=0 with Z=1" in problems


def test_reset_letter_must_match(tmp_path):
    topology = topology_of("th22n_1")
    path = th22n_set(tmp_path, "100 H\n101 0\n", "100 H\n101 H\n")
    line = path.read_text().splitlines().index("101 H") + 1
    problems = check(topology, read_vectors(path)).problems
    # The step after is judged from the letter the file gives, so the claimed drop from H is named too.
    assert problems == [
        f"{path}:{line}: Z is H (held at 1), the model gives 0 (driven at 0) at A=1 B=0 RST=1",
        f"{path}:{line + 1}: Z returns to NULL at A=1 B=0 RST=0 while group A is not NULL (input completeness)",
        f"{path}:{line + 1}: Z is released by the partly NULL input A=1 B=0 RST=0 (hysteresis)",
    ]


@pytest.mark.parametrize(
    "old, new, missing",
    [
        ("# reset on RST from A=1 B=1 with Z=1\n110 1\n111 0\n110 1\n", "", "on RST from A=1 B=1 with Z=1"),
        ("# reset on RST from A=0 B=0 with Z=0\n001 0\n000 0\n", "", "on RST from A=0 B=0 with Z=0"),
        # RST falls two steps late, so the pulse no longer returns to the state it left.
        ("110 1\n111 0\n110 1\n", "110 1\n111 0\n111 0\n110 1\n", "on RST from A=1 B=1 with Z=1"),
    ],
    ids=["last pulse", "first pulse", "pulse held two steps"],
)
def test_missing_reset_pulse_is_named(tmp_path, old, new, missing):
    topology = topology_of("th22n_1")
    path = th22n_set(tmp_path, old, new)
    assert check(topology, read_vectors(path)).problems == [f"{path}: no reset pulse {missing}"]


def test_reset_set_needs_every_pulse_in_a_set_without_a_section(tmp_path):
    topology = topology_of("th22n_1")
    text = committed("th22n_1").read_text()
    path = tmp_path / "case.vectors"
    path.write_text(text[:text.index("# reset against every state")])
    problems = check(topology, read_vectors(path)).problems
    assert len(problems) == 6 and all(": no reset pulse on RST from " in problem for problem in problems)


# READER

def test_committed_set_reads(example):
    vectors = read_vectors(COMMITTED)
    assert vectors.inputs == ["A", "B"] and vectors.outputs == ["Z"]
    assert len(vectors.steps) == 10
    assert vectors.steps[0].line == 5 and vectors.steps[0].inputs == {"A": 0, "B": 0}
    assert vectors.steps[2].outputs == {"Z": "1"}


@pytest.mark.parametrize(
    "case, line, fragment",
    [
        ("garbled_line", 6, "not a step"),
        ("wrong_bit_count", 7, "3 input bits, expected 2 (A B)"),
        ("wrong_letter_count", 7, "2 output letters, expected 1 (Z)"),
    ],
)
def test_garbled_file_is_refused(case, line, fragment):
    path = CASES / f"{case}.vectors"
    with pytest.raises(VectorsError) as caught:
        read_vectors(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ") and fragment in message, message


def test_missing_file_is_refused(tmp_path):
    path = CASES / "absent.vectors"
    with pytest.raises(VectorsError, match=f"^{path}: no such file$"):
        read_vectors(path)


@pytest.mark.parametrize(
    "text, line, fragment",
    [
        ("inputs A B\n00 0\n", 2, "a step before the outputs line"),
        ("inputs A B\noutputs Z\ninputs A B\n", 3, "a second inputs line"),
        ("inputs A B\noutputs Z\n00 0\noutputs Z\n", 4, "a second outputs line"),
        ("inputs A A\noutputs Z\n00 0\n", 1, "pin A is listed twice"),
        ("inputs A B\noutputs A\n00 0\n", 2, "pin A is listed twice"),
        ("inputs\noutputs Z\n", 1, "names no pin"),
        ("inputs A B\noutputs Z\n# no step\n", 3, "no step"),
        ("inputs A B\noutputs Z\n00  0\n", 3, "not a step"),
        ("inputs A B\noutputs Z\n00 0 \n", 3, "not a step"),
        ("inputs A B\noutputs Z\n00 X\n", 3, "not a step"),
        ("inputs A-1 B\noutputs Z\n", 1, "'A-1' is not a pin name"),
    ],
)
def test_malformed_text_is_refused(tmp_path, text, line, fragment):
    path = tmp_path / "case.vectors"
    path.write_text(text)
    with pytest.raises(VectorsError) as caught:
        read_vectors(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ") and fragment in message, message


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "case.vectors"
    path.write_bytes(b"inputs A B\n\xff\xfe\n")
    with pytest.raises(VectorsError, match="not UTF-8"):
        read_vectors(path)


# INVARIANTS

def test_th22_set_passes(example):
    assert check(example, read_vectors(COMMITTED)).problems == []
    assert observability(example) == []


def test_output_leaving_null_early(example):
    problems = check(example, read_vectors(CASES / "early_set.vectors")).problems
    only_problems(problems, 6, "Z leaves NULL at A=1 B=0 while group B is not DATA (input completeness)")


def test_release_during_partial_null(example):
    problems = check(example, read_vectors(CASES / "partial_null_release.vectors")).problems
    only_problems(
        problems, 8,
        "Z is released by the partly NULL input A=0 B=1 (hysteresis)",
        "Z returns to NULL at A=0 B=1 while group B is not NULL (input completeness)",
    )


def test_wrong_expected_value(example):
    problems = check(example, read_vectors(CASES / "wrong_expected.vectors")).problems
    assert problems == [f"{CASES}/wrong_expected.vectors:9: Z is 1 (driven at 1), the model gives 0 (driven at 0) at A=0 B=0"]


def test_held_letter_must_match(example, tmp_path):
    path = tmp_path / "case.vectors"
    path.write_text(COMMITTED.read_text().replace("11 1\n01 H", "11 H\n01 H", 1))
    problems = check(example, read_vectors(path)).problems
    assert problems == [f"{path}:7: Z is H (held at 1), the model gives 1 (driven at 1) at A=1 B=1"]


def test_two_rails_moving_together(example):
    # The broken third cycle of this earlier set is one the paired generator no longer needs.
    problems = check(example, read_vectors(CASES / "two_rails_move.vectors")).problems
    assert problems == [f"{CASES}/two_rails_move.vectors:19: A B move together, a step moves one rail"]


def test_two_rails_moving_together_in_a_needed_cycle(example):
    problems = check(example, read_vectors(CASES / "two_rails_move_paired.vectors")).problems
    assert problems == [
        f"{CASES}/two_rails_move_paired.vectors:13: A B move together, a step moves one rail",
        f"{CASES}/two_rails_move_paired.vectors: no cycle walks code A=1 B=1, rise B A, fall B A",
    ]


def test_missing_cycle(example):
    problems = check(example, read_vectors(CASES / "missing_cycle.vectors")).problems
    assert problems == [f"{CASES}/missing_cycle.vectors: no cycle walks code A=1 B=1, rise B A, fall B A"]


def test_header_must_match_topology(example, tmp_path):
    path = tmp_path / "case.vectors"
    path.write_text(COMMITTED.read_text().replace("inputs A B", "inputs B A"))
    assert check(example, read_vectors(path)).problems == [f"{path}: inputs B A, the topology's are A B"]


def test_both_rails_high_is_illegal(tmp_path):
    topology = load(CASES / "unused_rail.toml")
    path = tmp_path / "case.vectors"
    path.write_text("inputs A B C\noutputs Z\n000 0\n100 L\n101 L\n")
    problems = check(topology, read_vectors(path)).problems
    assert f"{path}:5: A=1 B=0 C=1 has a group with both rails high" in problems


def test_unused_rail_is_not_observable():
    topology = load(CASES / "unused_rail.toml")
    assert observability(topology) == [
        f"{CASES}/unused_rail.toml:16: input C appears in no prime implicant of the set function of Z (A & B), "
        "so no DATA code needs it"
    ]


def test_every_rail_used_is_observable():
    topology = load(CASES / "unused_rail.toml")
    output = dataclasses.replace(topology.outputs["Z"], set=Expression.parse("(A | C) & B"))
    assert observability(dataclasses.replace(topology, outputs={"Z": output})) == []


def test_thand0_is_observable():
    assert observability(topology_of("thand0_1")) == []


def test_thand0_with_d_unused_is_not_observable():
    path = ROOT / "tests" / "cases" / "topology" / "thand0_d_unused.toml"
    topology = load(path)
    assert observability(topology) == [
        f"{path}:19: input D appears in no prime implicant of the set function of Z (A & B | B & C), "
        "so no DATA code needs it"
    ]


def test_several_outputs_are_not_judged_by_the_lone_gate_rule(example):
    second = dataclasses.replace(example.outputs["Z"], name="Y", storage="X_Y")
    topology = dataclasses.replace(example, ports={**example.ports, "Y": "output"}, outputs={**example.outputs, "Y": second})
    problems = observability(topology)
    assert len(problems) == 1 and "rule for cells with several outputs is not written yet" in problems[0]


def test_route_to_a_state_the_model_never_reaches_is_refused():
    topology = topology_of("th22n_1")
    null = ({"A": 0, "B": 0, "RST": 0}, {"Z": 0})
    assert route(topology, null, ({"A": 1, "B": 0, "RST": 0}, {"Z": 1})) == [
        ({"A": 1, "B": 0, "RST": 0}, {"Z": 0}),
        ({"A": 1, "B": 1, "RST": 0}, {"Z": 1}),
        ({"A": 1, "B": 0, "RST": 0}, {"Z": 1}),
    ]
    # A and B both high always set Z, so no route keeps it low there.
    with pytest.raises(StimulusError, match="no legal steps lead from A=0 B=0 RST=0 to A=1 B=1 RST=0"):
        route(topology, null, ({"A": 1, "B": 1, "RST": 0}, {"Z": 0}))
