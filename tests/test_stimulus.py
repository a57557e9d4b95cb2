import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from sarail.topology import Expression, Reset, load
from sarail.topology.__main__ import main
from sarail.topology.invariants import VectorsError, check, observability, read_vectors
from sarail.topology.stimulus import StimulusError, vectors_lines, walks

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "cells" / "th22_1" / "topology.toml"
COMMITTED = ROOT / "tests" / "cases" / "sarail__th22_1.vectors"
CASES = ROOT / "tests" / "cases" / "vectors"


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

def test_committed_set_is_current(tmp_path):
    target = tmp_path / "sarail__th22_1.vectors"
    result = subprocess.run(
        [sys.executable, "-m", "sarail.topology", str(EXAMPLE), "--vectors", str(target)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert target.read_text() == COMMITTED.read_text()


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
        "# code A=1 B=1, rise A B, fall B A",
        "# code A=1 B=1, rise B A, fall A B",
        "# code A=1 B=1, rise B A, fall B A",
    ]
    assert len(lines) == 3 + 4 * 6


def test_dual_rail_walks_cover_every_code_and_order():
    topology = load(CASES / "unused_rail.toml")
    found = list(walks(topology))
    # Two codes of the group (A, C), two arrival orders and two departure orders.
    assert len(found) == 2 * 2 * 2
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


@pytest.mark.parametrize("value, letters", [(0, ["0", "0"]), (1, ["1", "0"])])
def test_reset_pulse_opens_the_set(example, value, letters):
    lines = vectors_lines(reset_variant(example, value))
    assert lines[1] == "inputs A B RST"
    assert lines[3:7] == ["# reset pulse on RST", f"001 {letters[0]}", "# code A=1 B=1, rise A B, fall A B", f"000 {letters[1]}"]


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


# READER

def test_committed_set_reads(example):
    vectors = read_vectors(COMMITTED)
    assert vectors.inputs == ["A", "B"] and vectors.outputs == ["Z"]
    assert len(vectors.steps) == 20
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
    assert check(example, read_vectors(COMMITTED)) == []
    assert observability(example) == []


def test_output_leaving_null_early(example):
    problems = check(example, read_vectors(CASES / "early_set.vectors"))
    only_problems(problems, 6, "Z leaves NULL at A=1 B=0 while group B is not DATA (input completeness)")


def test_release_during_partial_null(example):
    problems = check(example, read_vectors(CASES / "partial_null_release.vectors"))
    only_problems(
        problems, 8,
        "Z is released by the partly NULL input A=0 B=1 (hysteresis)",
        "Z returns to NULL at A=0 B=1 while group B is not NULL (input completeness)",
    )


def test_wrong_expected_value(example):
    problems = check(example, read_vectors(CASES / "wrong_expected.vectors"))
    assert problems == [f"{CASES}/wrong_expected.vectors:9: Z is 1 (driven at 1), the model gives 0 (driven at 0) at A=0 B=0"]


def test_held_letter_must_match(example, tmp_path):
    path = tmp_path / "case.vectors"
    path.write_text(COMMITTED.read_text().replace("11 1\n01 H", "11 H\n01 H", 1))
    problems = check(example, read_vectors(path))
    assert problems == [f"{path}:7: Z is H (held at 1), the model gives 1 (driven at 1) at A=1 B=1"]


def test_two_rails_moving_together(example):
    problems = check(example, read_vectors(CASES / "two_rails_move.vectors"))
    assert f"{CASES}/two_rails_move.vectors:19: A B move together, a step moves one rail" in problems
    assert f"{CASES}/two_rails_move.vectors: no cycle walks code A=1 B=1, rise B A, fall A B" in problems
    assert len(problems) == 2


def test_missing_cycle(example):
    problems = check(example, read_vectors(CASES / "missing_cycle.vectors"))
    assert problems == [f"{CASES}/missing_cycle.vectors: no cycle walks code A=1 B=1, rise B A, fall B A"]


def test_header_must_match_topology(example, tmp_path):
    path = tmp_path / "case.vectors"
    path.write_text(COMMITTED.read_text().replace("inputs A B", "inputs B A"))
    assert check(example, read_vectors(path)) == [f"{path}: inputs B A, the topology's are A B"]


def test_both_rails_high_is_illegal(tmp_path):
    topology = load(CASES / "unused_rail.toml")
    path = tmp_path / "case.vectors"
    path.write_text("inputs A B C\noutputs Z\n000 0\n100 L\n101 L\n")
    problems = check(topology, read_vectors(path))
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


def test_several_outputs_are_not_judged_by_the_lone_gate_rule(example):
    second = dataclasses.replace(example.outputs["Z"], name="Y", storage="X_Y")
    topology = dataclasses.replace(example, ports={**example.ports, "Y": "output"}, outputs={**example.outputs, "Y": second})
    problems = observability(topology)
    assert len(problems) == 1 and "rule for cells with several outputs is not written yet" in problems[0]
