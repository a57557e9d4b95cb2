import dataclasses
import itertools
import re
import subprocess
from pathlib import Path

import pytest

from sarail.benches import pairs
from sarail.topology import cdl_text, load
from sarail.topology.invariants import pair_groups, pair_observability
from sarail.views.verilog import verilog_text

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "topology"
MUTANT = CASES / "thand0_d_unused.toml"
TH22 = ROOT / "cells" / "th22_1" / "topology.toml"
NAMES = ["xor", "and"]
RAILS = ["A0", "A1", "C0", "C1"]
OUTPUTS = {"xor": ("S1", "S0"), "and": ("K1", "K0")}
FUNCTIONS = {"xor": lambda a, c: a ^ c, "and": lambda a, c: a & c}
VDD = 1.6
# The Icarus modules have no delays, so a step of 10 ns only spaces the printed lines.
ICARUS_STEP_PS = 10000


def pair_of(name):
    return pairs.load_pair(ROOT, name)


def rewired(pair, output, **changes):
    return [(name, topology, dict(mapping, **changes) if name == output else mapping) for name, topology, mapping in pair]


def mutant_and():
    mutant = load(MUTANT)
    return [(name, mutant if name == "K0" else topology, mapping) for name, topology, mapping in pair_of("and")]


# OBSERVABILITY ON THE MODEL

@pytest.mark.parametrize("name", NAMES)
def test_pair_is_observable(name):
    pair = pair_of(name)
    assert pair_observability(pair) == []
    assert pair_groups(pair) == (("A0", "A1"), ("C0", "C1"))
    assert pairs.refusals(name, pair) == []


def test_thand0_without_a_d_fails_at_the_code_it_breaks():
    mutant = f"{MUTANT}:19, set A & B | B & C"
    assert pair_observability(mutant_and()) == [
        f"at DATA code A0 C1, rail A0, which drives pin A of K0 ({mutant}), is needed by no asserted output, as none is asserted",
        f"at DATA code A0 C1, rail C1, which drives pin B of K1 ({TH22}:14, set A & B) and pin D of K0 ({mutant}), "
        "is needed by no asserted output, as none is asserted",
    ]


def test_xor_with_s0_swapped_fails_where_both_outputs_are_low():
    pair = rewired(pair_of("xor"), "S0", A="A1", C="A0")
    problems = pair_observability(pair)
    codes = sorted({re.match(r"at DATA code (\S+ \S+), ", problem)[1] for problem in problems})
    assert codes == ["A0 C0", "A1 C1"]
    assert all("as none is asserted" in problem for problem in problems) and len(problems) == 4


def test_asserted_output_that_needs_no_rail_is_named():
    # K1 wired to A1 twice sets at A1 alone, so at code A1 C1 it stays asserted without C1.
    pair = rewired(pair_of("and"), "K1", B="A1")
    problems = [problem for problem in pair_observability(pair) if "rail C1" in problem]
    assert problems == [
        f"at DATA code A1 C1, rail C1, which drives pin D of K0 ({ROOT}/cells/thand0_1/topology.toml:18, set A & B | B & C | A & D), "
        "is needed by no asserted output, as K1 stays asserted without it"
    ]


def test_unconnected_pin_is_refused():
    pair = pair_of("xor")
    name, topology, mapping = pair[1]
    broken = [pair[0], (name, topology, {pin: rail for pin, rail in mapping.items() if pin != "D"})]
    assert pair_observability(broken) == [f"{topology.path}: S0 leaves input D of sarail__th24comp_1 unconnected"]


def test_pin_the_cell_lacks_is_refused():
    pair = rewired(pair_of("xor"), "S0", E="C0")
    assert pair_observability(pair) == [f"{pair[1][1].path}: S0 connects E, which is no input of sarail__th24comp_1"]


def test_gate_with_a_reset_is_refused():
    th22n = load(ROOT / "cells" / "th22n_1" / "topology.toml")
    pair = [(name, th22n if name == "K1" else topology, mapping) for name, topology, mapping in pair_of("and")]
    assert pair_observability(pair) == [
        f"{th22n.path}: K1 takes sarail__th22n_1, whose output Z has a reset, which a pair does not drive",
        f"{th22n.path}: K1 leaves input RST of sarail__th22n_1 unconnected",
    ]


def test_gate_of_two_outputs_is_refused():
    pair = pair_of("and")
    name, topology, mapping = pair[0]
    second = dataclasses.replace(topology.outputs["Z"], name="Y", storage="X_Y")
    doubled = dataclasses.replace(topology, ports={**topology.ports, "Y": "output"}, outputs={**topology.outputs, "Y": second})
    assert pair_observability([(name, doubled, mapping), pair[1]]) == [
        f"{topology.path}: K1 takes sarail__th22_1, which has outputs Z Y, and a pair takes gates of one output"
    ]


def test_output_named_twice_is_refused():
    pair = pair_of("xor")
    assert pair_observability([pair[0], pair[0]]) == ["output S1 is named twice"]


def test_groups_other_than_the_bit_are_refused():
    # S0 across the groups joins all four rails into one group.
    pair = rewired(pair_of("xor"), "S0", A="A0", B="A1", C="C1", D="C0")
    assert pair_groups(pair) == (("A0", "A1", "C0", "C1"),)
    assert pairs.refusals("xor", pair)[0] == "the xor pair has groups A0 A1 C0 C1, the incrementer bit's are A0 A1 and C0 C1"


# STIMULUS

@pytest.mark.parametrize("name", NAMES)
def test_stimulus_walks_every_code_in_every_order(name):
    walked = pairs.steps(pair_of(name))
    assert len(walked) == 1 + 4 * 2 * 2 * 4
    assert walked[0].rails == dict.fromkeys(RAILS, 0) and walked[0].moved is None
    for before, step in zip(walked, walked[1:]):
        assert [rail for rail in RAILS if step.rails[rail] != before.rails[rail]] == [step.moved]
    cycles = []
    for start in range(1, len(walked), 4):
        four = walked[start:start + 4]
        assert [step.rails[step.moved] for step in four] == [1, 1, 0, 0]
        assert four[-1].rails == dict.fromkeys(RAILS, 0)
        rise, fall = tuple(step.moved for step in four[:2]), tuple(step.moved for step in four[2:])
        cycles.append((tuple(sorted(rise)), rise, fall))
    wanted = [(code, rise, fall) for code in itertools.product(("A0", "A1"), ("C0", "C1")) for rise in itertools.permutations(code) for fall in itertools.permutations(code)]
    assert sorted(cycles) == sorted(wanted) and len(set(cycles)) == 16


@pytest.mark.parametrize("name", NAMES)
def test_expected_outputs_follow_the_bit(name):
    high, low = OUTPUTS[name]
    previous = None
    for step in pairs.steps(pair_of(name)):
        rails = step.rails
        if rails["A0"] + rails["A1"] == 1 and rails["C0"] + rails["C1"] == 1:
            value = FUNCTIONS[name](rails["A1"], rails["C1"])
            assert step.outputs == {high: value, low: 1 - value}, step
        elif not any(rails.values()):
            assert step.outputs == {high: 0, low: 0}, step
        else:
            assert step.outputs == previous, step
        previous = step.outputs


# GENERATOR

@pytest.mark.parametrize("name", NAMES)
def test_committed_deck_is_what_the_generator_writes(name):
    path = ROOT / "benches" / f"observability_{name}.sp"
    assert path.read_text() == pairs.deck_text(name, pair_of(name)), f"{path} is stale: run python -m sarail.benches.pairs"


def project(tmp_path):
    root = tmp_path / "project"
    for cell in ("th24comp_1", "thand0_1", "th22_1"):
        (root / "cells" / cell).mkdir(parents=True)
        (root / "cells" / cell / "topology.toml").write_text((ROOT / "cells" / cell / "topology.toml").read_text())
    return root


def test_generator_writes_both_decks(tmp_path, capsys):
    root = project(tmp_path)
    assert pairs.main([], root=root) == 0
    for name in NAMES:
        assert (root / "benches" / f"observability_{name}.sp").read_text() == (ROOT / "benches" / f"observability_{name}.sp").read_text()
    assert capsys.readouterr().out == f"wrote {root}/benches/observability_xor.sp\nwrote {root}/benches/observability_and.sp\n"


def test_generator_refuses_a_pair_that_breaks_observability(tmp_path, capsys):
    root = project(tmp_path)
    (root / "cells" / "thand0_1" / "topology.toml").write_text(MUTANT.read_text())
    assert pairs.main([], root=root) == 1
    message = capsys.readouterr().err
    assert message.startswith("error: the and pair is refused, and no deck is written\nerror: at DATA code A0 C1, rail A0, "), message
    assert not (root / "benches").exists()


def test_generator_refuses_a_missing_topology(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "cells" / "thand0_1" / "topology.toml"
    path.unlink()
    assert pairs.main([], root=root) == 1
    assert capsys.readouterr().err == f"error: {path}: no such file\n"
    assert not (root / "benches").exists()


def test_generator_refuses_a_garbled_topology(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "cells" / "th24comp_1" / "topology.toml"
    path.write_text('cell = "sarail__th24comp_1"\ngroups = [["A", "C"],\n')
    assert pairs.main([], root=root) == 1
    assert capsys.readouterr().err.startswith(f"error: {path}:2: TOML syntax error")
    assert not (root / "benches").exists()


def test_generator_refuses_a_cell_of_another_name(tmp_path, capsys):
    root = project(tmp_path)
    path = root / "cells" / "th22_1" / "topology.toml"
    path.write_text(path.read_text().replace("sarail__th22_1", "sarail__nokit_1"))
    assert pairs.main([], root=root) == 1
    assert capsys.readouterr().err == f"error: {path}: describes sarail__nokit_1, the and pair takes sarail__th22_1 there\n"


# DECK

def pwl_points(line):
    words = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(int(time.removesuffix("p")), value) for time, value in zip(words[::2], words[1::2])]


def joined(text):
    return text.replace("\n+ ", " ").splitlines()


@pytest.mark.parametrize("name", NAMES)
def test_deck_title_cells_and_loads(name):
    pair = pair_of(name)
    text = pairs.deck_text(name, pair)
    lines = joined(text)
    assert lines[0].startswith("* ") and lines[0].endswith(", written by python -m sarail.benches.pairs")
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    for output, topology, mapping in pair:
        ports = re.search(rf"(?m)^\.SUBCKT {topology.cell} (.*)$", cdl_text(topology))[1].split()
        wired = [nodes.get(port) or (output if port == "Z" else mapping[port]).lower() for port in ports]
        assert f"x{output.lower()} {' '.join(wired)} {topology.cell}" in lines
        assert f"c{output.lower()} {output.lower()} 0 2f" in lines
    assert "vpwr vpwr 0 {vdd}" in lines
    assert not re.search(r"(?im)^\s*\.(tran|meas|param|include|lib)\b", text)
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[:3] == ["set num_threads=1", "tran 10p 780000p 0 20p", f"linearize v(vpwr) {' '.join(f'v({output.lower()})' for output in OUTPUTS[name])}"]
    printed = [line.strip() for line in control if line.strip().startswith("echo") and "=" in line]
    assert printed == ["echo errors = $&errors"]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("name", NAMES)
def test_inputs_ramp_in_100_ps_at_step_starts(name):
    walked = pairs.steps(pair_of(name))
    lines = joined(pairs.deck_text(name, pair_of(name)))
    for rail in RAILS:
        points = pwl_points(next(line for line in lines if line.startswith(f"v{rail.lower()} {rail.lower()} 0 ")))
        moves = [index for index in range(1, len(walked)) if walked[index].moved == rail]
        wanted = [(0, "0")]
        for index in moves:
            before, after = ("0", "{vdd}") if walked[index].rails[rail] else ("{vdd}", "0")
            wanted += [(index * 12000, before), (index * 12000 + 100, after)]
        assert points == wanted


# COUNTING IN NGSPICE
# The cells are replaced by sources that follow the model, with spikes laid over them, so that
# the count of the deck's control section is judged against known waveforms.

def model_level(walked, output, time):
    index = min(time // 12000, len(walked) - 1)
    now = walked[index].outputs[output] * VDD
    if index == 0 or time - index * 12000 >= 100:
        return now
    before = walked[index - 1].outputs[output] * VDD
    return before + (now - before) * (time - index * 12000) / 100


def standin_wave(walked, output, spikes):
    """The model's waveform, with each spike (output, time in ps, volts) a 100 ps wide triangle reaching its value."""
    mine = [(time, volts) for name, time, volts in spikes if name == output]
    times = {0, len(walked) * 12000}
    for index in range(1, len(walked)):
        times |= {index * 12000, index * 12000 + 100}
    for time, _ in mine:
        times |= {time - 50, time, time + 50}

    def level(time):
        value = model_level(walked, output, time)
        for centre, volts in mine:
            weight = max(0.0, 1 - abs(time - centre) / 50)
            value += weight * (volts - model_level(walked, output, centre))
        return value

    return "pwl(" + " ".join(f"{time}p {level(time):.6f}" for time in sorted(times)) + ")"


def run_standin(tmp_path, name, spikes=(), change=lambda lines: lines):
    pair = pair_of(name)
    walked = pairs.steps(pair)
    lines = pairs.deck_text(name, pair).splitlines()
    kept = [line for line in lines if not line.startswith("x")]
    sources = [f"vstandin_{output.lower()} {output.lower()} 0 {standin_wave(walked, output, spikes)}" for output in OUTPUTS[name]]
    deck = tmp_path / f"standin_{name}.sp"
    deck.write_text("\n".join(change([kept[0], f".param vdd={VDD}", *sources, *kept[1:]])) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail("ngspice is not on the path")
    return done.stdout


def errors_printed(text):
    found = re.findall(r"(?m)^errors = (\S+)$", text)
    assert len(found) == 1, text
    return int(found[0])


def step_lines(text):
    return [line for line in text.splitlines() if line.startswith("step ")]


def first_step(walked, output, value):
    """The first step, after the first, in which the output keeps the value it had."""
    for index in range(1, len(walked)):
        if walked[index - 1].outputs[output] == walked[index].outputs[output] == value:
            return index
    raise AssertionError(f"no step keeps {output} at {value}")


def test_model_waveforms_count_no_error(tmp_path):
    text = run_standin(tmp_path, "xor")
    assert errors_printed(text) == 0 and step_lines(text) == []


@pytest.mark.parametrize(
    "value, offset, failing",
    [(1, -0.001, True), (1, 0.001, False), (0, 0.001, True), (0, -0.001, False)],
)
def test_end_value_band(tmp_path, value, offset, failing):
    walked = pairs.steps(pair_of("xor"))
    index = first_step(walked, "S0", value)
    edge = 0.9 * VDD if value else 0.1 * VDD
    text = run_standin(tmp_path, "xor", [("S0", (index + 1) * 12000, edge + offset)])
    assert errors_printed(text) == int(failing)
    if failing:
        assert step_lines(text) == [f"step {index + 1} S0 ends at {edge + offset:g} V where the model gives {value * VDD:g} V"]


@pytest.mark.parametrize("value, offset, failing", [(1, -0.001, True), (1, 0.001, False), (0, 0.001, True), (0, -0.001, False)])
@pytest.mark.parametrize("quarter", [1, 2])
def test_kept_value_crossing_half_vdd(tmp_path, value, offset, failing, quarter):
    walked = pairs.steps(pair_of("and"))
    index = first_step(walked, "K0", value)
    text = run_standin(tmp_path, "and", [("K0", index * 12000 + quarter * 3000, VDD / 2 + offset)])
    assert errors_printed(text) == int(failing)
    if failing:
        assert step_lines(text) == [f"step {index + 1} K0 crosses vdd/2 while it keeps {value} and reaches {VDD / 2 + offset:g} V"]


@pytest.mark.parametrize("order", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_of_a_step_is_found_in_either_order(tmp_path, order):
    walked = pairs.steps(pair_of("xor"))
    index = first_step(walked, "S1", 1)
    spikes = [("S1", index * 12000 + 3000, order[0] * VDD), ("S1", index * 12000 + 9000, order[1] * VDD)]
    text = run_standin(tmp_path, "xor", spikes)
    assert errors_printed(text) == 1
    assert step_lines(text) == [f"step {index + 1} S1 crosses vdd/2 while it keeps 1 and reaches {0.3 * VDD:g} V"]


def test_changing_output_may_cross(tmp_path):
    walked = pairs.steps(pair_of("xor"))
    index = next(index for index in range(1, len(walked)) if walked[index].outputs["S1"] != walked[index - 1].outputs["S1"])
    text = run_standin(tmp_path, "xor", [("S1", index * 12000 + 6000, VDD / 2)])
    assert errors_printed(text) == 0


def test_a_step_counts_once(tmp_path):
    walked = pairs.steps(pair_of("and"))
    first = first_step(walked, "K0", 0)
    second = first_step(walked[first + 1:], "K0", 0) + first + 1
    spikes = [("K0", first * 12000 + 6000, VDD), ("K1", first * 12000 + 6000, VDD), ("K0", second * 12000 + 6000, VDD)]
    assert walked[first].outputs["K1"] == walked[first - 1].outputs["K1"] == 0
    text = run_standin(tmp_path, "and", spikes)
    assert errors_printed(text) == 2
    assert len(step_lines(text)) == 3


def test_short_transient_prints_an_error_and_no_count(tmp_path):
    text = run_standin(tmp_path, "xor", change=lambda lines: [line.replace("tran 10p 780000p", "tran 10p 700000p") for line in lines])
    assert re.search(r"(?m)^error: the transient gave 70001 samples where the 65 steps need 78001$", text), text
    assert "errors =" not in text


def test_missing_output_makes_ngspice_fail(tmp_path):
    text = run_standin(tmp_path, "xor", change=lambda lines: [line for line in lines if not re.match(r"(vstandin_s0|cs0) ", line)])
    assert re.search(r"(?m)^Error: no such vector v\(s0\)", text), text


# ICARUS

def icarus_bench(pair, walked):
    rails, outputs = RAILS, [name for name, _, _ in pair]
    lines = ["`timescale 1ps / 1ps", "module bench;", *(f"    reg {rail};" for rail in rails), *(f"    wire {name};" for name in outputs), ""]
    for name, topology, mapping in pair:
        connections = [f".{pin}({rail})" for pin, rail in mapping.items()] + [f".Z({name})"]
        lines.append(f"    {topology.cell} gate_{name} ({', '.join(connections)});")
    lines += ["", *(f'    always @({name}) $display("change %0t {name} %b", $time, {name});' for name in outputs), ""]
    lines += ["    initial begin", f'        #{ICARUS_STEP_PS} $display("settled 0 %b", {{{", ".join(outputs)}}});']
    for number, step in enumerate(walked, start=1):
        assignments = " ".join(f"{rail} = {step.rails[rail]};" for rail in rails)
        lines.append(f'        {assignments} #{ICARUS_STEP_PS} $display("settled {number} %b", {{{", ".join(outputs)}}});')
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def icarus_problems(tmp_path, pair, walked):
    """Each step where an output of the wired pair settles or moves otherwise than the model's pair in walked."""
    sources = []
    for topology in {topology.cell: topology for _, topology, _ in pair}.values():
        sources.append(tmp_path / f"{topology.cell}.v")
        sources[-1].write_text(verilog_text(topology, None))
    bench = tmp_path / "bench.v"
    bench.write_text(icarus_bench(pair, walked))
    binary = tmp_path / "bench.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(bench)], capture_output=True, text=True)
        assert built.returncode == 0, built.stderr + built.stdout
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    except FileNotFoundError as error:
        pytest.fail(f"{error.filename} is not on the path")
    assert done.returncode == 0, done.stderr + done.stdout
    outputs = [name for name, _, _ in pair]
    settled, changes = {}, []
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["settled"]:
            settled[int(fields[1])] = fields[2]
        elif fields[:1] == ["change"]:
            changes.append((int(fields[1]), fields[2], fields[3]))
        elif "$finish called" not in line:
            pytest.fail(f"unexpected line from vvp: {line!r}")
    problems = []
    if settled.get(0) != "x" * len(outputs):
        problems.append(f"before the first step the outputs are {settled.get(0)}, not x")
    previous = "x" * len(outputs)
    for number, step in enumerate(walked, start=1):
        wanted = "".join(str(step.outputs[name]) for name in outputs)
        if settled.get(number) != wanted:
            problems.append(f"step {number}: {' '.join(outputs)} settled at {settled.get(number)}, the model gives {wanted}")
        start = number * ICARUS_STEP_PS
        for position, name in enumerate(outputs):
            seen = [(time, value) for time, output, value in changes if output == name and start <= time < start + ICARUS_STEP_PS]
            moves = [] if wanted[position] == previous[position] else [(start, wanted[position])]
            if seen != moves:
                problems.append(f"step {number}: {name} moved at {seen}, the model moves it at {moves}")
        previous = wanted
    return problems


@pytest.mark.parametrize("name", NAMES)
def test_icarus_walks_the_pair_from_x(tmp_path, name):
    pair = pair_of(name)
    assert icarus_problems(tmp_path, pair, pairs.steps(pair)) == []


def test_icarus_finds_s0_wired_with_a_and_c_swapped(tmp_path):
    pair = pair_of("xor")
    wrong = rewired(pair, "S0", A="A1", C="A0")
    problems = icarus_problems(tmp_path, wrong, pairs.steps(pair))
    assert problems
    for problem in problems:
        settled = re.fullmatch(r"step \d+: S1 S0 settled at (\d)(\d), the model gives (\d)(\d)", problem)
        if settled:
            assert settled[1] == settled[3] and settled[2] != settled[4], problem
        else:
            assert re.match(r"step \d+: S0 moved at ", problem), problem
