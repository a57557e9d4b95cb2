import re
from pathlib import Path

import pytest

from sarail.counter import read_netlist
from sarail.counter.bench import JOIN_CELL, BenchError, check_trace, producer_steps, run_bench

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "6_final.v"
GENERATED = ROOT / "block" / "register_rank.v"
CASES = ROOT / "tests" / "cases" / "counter"
STEP = re.compile(r"step (\d+) (\w+) RST=([01]) D0=([01]{4}) D1=([01]{4}) KI=([01]) KN=([01]) .*")


# HELPERS

def routed():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} is missing; make block writes it")
    return ROUTED


def problems_of(netlist, work):
    try:
        trace, parsed = run_bench(netlist, work)
    except BenchError as error:
        pytest.fail(str(error))
    return check_trace(trace, parsed)


def driven_inputs(trace):
    """Number, label and input bits of each step that the bench printed."""
    rows = []
    for line in trace.splitlines():
        if line.startswith("step "):
            match = STEP.fullmatch(line)
            assert match, f"the bench printed a step line with unknown or missing inputs: {line}"
            number, label, rst, d0, d1, ki, kn = match.groups()
            bits = {"RST": rst, "KI": ki, "KN": kn}
            for name, word in (("D0", d0), ("D1", d1)):
                bits |= {f"{name}[{bit}]": word[-1 - bit] for bit in range(4)}
            rows.append((int(number), label, bits))
    return rows


def tie_request_high(source, destination):
    """Copy a netlist with the join that drives R2's request replaced by a constant 1."""
    text = source.read_text()
    joins = list(re.finditer(rf"^\s*{JOIN_CELL}\s+[^;]*;", text, re.M))
    assert len(joins) == 1, f"{source} has {len(joins)} instances of {JOIN_CELL}"
    statement = joins[0].group(0)
    net = re.search(r"\.Z\s*\(\s*([^()]*?)\s*\)", statement).group(1)
    destination.write_text(text.replace(statement, f"\n    assign {net} = 1'b1;"))
    return destination


# ROUTED NETLIST

def test_routed_netlist_follows_the_model(tmp_path):
    problems = problems_of(routed(), tmp_path)
    assert not problems, "\n".join(problems)


def test_routed_bench_changes_one_input_a_step(tmp_path):
    try:
        trace, _ = run_bench(routed(), tmp_path)
    except BenchError as error:
        pytest.fail(str(error))
    rows = driven_inputs(trace)
    assert len(rows) > 3, trace
    for (_, _, before), (number, label, after) in zip(rows, rows[1:]):
        changed = sorted(name for name in after if after[name] != before[name])
        assert len(changed) == 1, f"step {number} {label} changes {changed}"
    words = [
        (sum(int(bits[f"D0[{bit}]"]) << bit for bit in range(4)), sum(int(bits[f"D1[{bit}]"]) << bit for bit in range(4)))
        for _, _, bits in rows
    ]
    played = [word for previous, word in zip([None, *words], words) if word != previous]
    assert played == [(0, 0), *producer_steps()]


def test_trace_that_changes_two_inputs_or_none_fails():
    problems = check_trace((CASES / "two_inputs_in_one_step.txt").read_text(), read_netlist(GENERATED))
    changes = [problem for problem in problems if problem.endswith("the bench changes one a step")]
    assert changes == [
        "step 2 reset: changes no input, the bench changes one a step",
        "step 3 release: changes D0[0] RST, the bench changes one a step",
    ], problems


def test_trace_with_a_garbled_step_line_fails():
    lines = (CASES / "two_inputs_in_one_step.txt").read_text().splitlines()
    lines[1] = lines[1].split(" D1=")[0]
    problems = check_trace("\n".join(lines), read_netlist(GENERATED))
    assert f"trace line 2: cannot read {lines[1]!r}" in problems, problems


def test_routed_netlist_keeps_the_generated_instances():
    placed = {instance.name: instance for instance in read_netlist(routed()).instances}
    for instance in read_netlist(GENERATED).instances:
        assert instance.name in placed, f"{instance.name} is not in {ROUTED}"
        assert (placed[instance.name].cell, placed[instance.name].pins) == (instance.cell, instance.pins)
    assert len(placed) == len(read_netlist(GENERATED).instances), "the flow added instances"


def test_bench_fails_with_rank2_request_tied_high(tmp_path):
    intact = problems_of(routed(), tmp_path / "intact")
    assert not intact, "the bench fails the intact netlist, so the tied copy shows nothing:\n" + "\n".join(intact[:4])
    broken = tie_request_high(routed(), tmp_path / "tied_high.v")
    assert not any(instance.cell == JOIN_CELL for instance in read_netlist(broken).instances)
    problems = problems_of(broken, tmp_path / "tied")
    # R2 keeps its DATA when the consumer asks for NULL, and then neither side can act.
    assert any(re.fullmatch(r"step \d+ (ki|kn)_low: Q0 is [01]{4}, the model gives 0000", problem) for problem in problems), problems
    assert any("the bench ended with stall" in problem for problem in problems), problems


# GENERATED NETLIST

def test_generated_netlist_follows_the_model(tmp_path):
    problems = problems_of(GENERATED, tmp_path)
    assert not problems, "\n".join(problems)


# MISSING INPUTS

def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="none.v: no such file"):
        run_bench(tmp_path / "none.v", tmp_path)


def test_missing_model_is_an_error(tmp_path):
    (tmp_path / "models").mkdir()
    with pytest.raises(BenchError, match=r"sarail__th12_1\.v: no such file, the model of sarail__th12_1"):
        run_bench(GENERATED, tmp_path, models=tmp_path / "models")


def test_missing_kit_model_is_an_error(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for instance in read_netlist(GENERATED).instances:
        if instance.cell.startswith("sarail__"):
            (models / f"{instance.cell}.v").write_text("")
    with pytest.raises(BenchError, match="nokit/primitives.v: no such file"):
        run_bench(GENERATED, tmp_path, models=models, kit=tmp_path / "nokit")
