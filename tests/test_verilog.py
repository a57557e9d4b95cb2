import dataclasses
import itertools
import re
import subprocess
from pathlib import Path

import pytest

from sarail.topology import Expression, Reset, legal_inputs, load, next_state
from sarail.topology.invariants import VALUES, read_vectors
from sarail.views.liberty import read
from sarail.views.verilog import VerilogError, main, read_arcs, udp_pins, udp_rows, udp_text, verilog_text, widened

ROOT = Path(__file__).resolve().parents[1]
TOPOLOGY = ROOT / "cells" / "th22_1" / "topology.toml"
CASE_LIBERTY = ROOT / "tests" / "cases" / "liberty" / "sarail__th22_1.lib"
TT_LIBERTY = ROOT / "lib" / "sarail__tt_025C_1v80.lib"
VECTORS = ROOT / "tests" / "cases" / "sarail__th22_1.vectors"

# Each step lasts 10 ns, far longer than any delay at the stated grid point.
STEP_PS = 10000
# Icarus rounds each specify delay to the 1 ps precision of the module's timescale.
PRECISION_PS = 1


# HELPERS

def write(tmp_path, topology=TOPOLOGY, liberty=CASE_LIBERTY, name="sarail__th22_1.v"):
    out = tmp_path / "verilog" / name
    assert main([str(topology), "--liberty", str(liberty), "--out", str(out)]) == 0
    return out


def refused(tmp_path, capsys, liberty, line, fragment):
    out = tmp_path / "verilog" / "refused.v"
    assert main([str(TOPOLOGY), "--liberty", str(liberty), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    assert message.startswith(f"error: {liberty}:{line}: "), message
    assert fragment in message, message
    assert not out.parent.exists()


def liberty_variant(tmp_path, *changes):
    text = CASE_LIBERTY.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not once in the case"
        text = text.replace(old, new)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def line_of(path, needle, occurrence=1):
    found = [number for number, line in enumerate(path.read_text().splitlines(), start=1) if needle in line]
    return found[occurrence - 1]


def timing_group(related, when, kind, value):
    rows = ", \\\n".join(
        '"' + ", ".join(f"{value:.4f}" if (row, column) == (1, 1) else "0.0500" for column in range(5)) + '"'
        for row in range(5)
    )
    return f"""            timing () {{
                related_pin : "{related}";
                when : "{when}";
                {kind} ("delay_5x5") {{
                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");
                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");
                    values ({rows});
                }}
            }}
"""


def table_rows(text, primitive):
    body = text.split(f"primitive {primitive} ", 1)[1].split("endprimitive", 1)[0]
    table = body.split("    table\n", 1)[1].split("    endtable", 1)[0]
    rows = {}
    for line in table.splitlines():
        if line.strip().startswith("//"):
            continue
        fields = line.replace(";", "").split(":")
        entry = [(0, 1) if bit == "?" else (int(bit),) for bit in fields[0].split()]
        for key in itertools.product(*entry):
            mark = fields[-1].strip()
            assert rows.setdefault(key, mark) == mark, f"{primitive}: rows disagree at {key}"
    return rows


def specify_delays(text):
    found = re.findall(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", text)
    return {(pin, output): (float(rise), float(fall)) for pin, output, rise, fall in found}


def compile_verilog(tmp_path, *sources):
    binary = tmp_path / "bench.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-o", str(binary), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("iverilog is not on the path")
    assert result.returncode == 0, result.stderr + result.stdout
    return binary


@pytest.fixture(scope="module")
def topology():
    return load(TOPOLOGY)


# UDP TABLES

def test_udp_rows_equal_model(tmp_path, topology):
    text = write(tmp_path).read_text()
    for name in topology.outputs:
        rows = table_rows(text, f"{topology.cell}__{name}")
        pins = udp_pins(topology, name)
        assert pins == ["A", "B"]
        for inputs in legal_inputs(topology):
            model = next_state(topology, inputs, {})[name]
            assert rows.pop(tuple(inputs[pin] for pin in pins)) == ("-" if model is None else str(model)), inputs
        assert not rows, f"rows for no legal input state: {rows}"


def test_udp_starts_at_x(tmp_path, topology):
    text = write(tmp_path).read_text()
    assert "initial" not in text
    assert "    reg Z;" in text
    assert "        0 0 : ? : 0 ;" in text
    assert "        1 1 : ? : 1 ;" in text


def test_reset_wins_in_udp_rows(tmp_path, topology):
    ports = {"A": "input", "B": "input", "RST": "input", **{name: kind for name, kind in topology.ports.items() if kind != "input"}}
    output = dataclasses.replace(topology.outputs["Z"], reset=Reset("RST", 0))
    variant = dataclasses.replace(topology, ports=ports, outputs={"Z": output})
    assert udp_pins(variant, "Z") == ["A", "B", "RST"]
    rows = dict(udp_rows(variant, "Z"))
    assert rows == {(0, 0, 0): 0, (0, 1, 0): None, (1, 0, 0): None, (1, 1, 0): 1, (0, 0, 1): 0, (0, 1, 1): 0, (1, 0, 1): 0, (1, 1, 1): 0}
    text = udp_text(variant, "Z")
    assert table_rows(text, "sarail__th22_1__Z")[(1, 1, 1)] == "0"
    source = tmp_path / "udp.v"
    source.write_text(text + "\n\nmodule top;\n    reg A, B, RST;\n    wire Z;\n    sarail__th22_1__Z gate (Z, A, B, RST);\nendmodule\n")
    compile_verilog(tmp_path, source)


def test_stateless_output_gets_combinational_udp(tmp_path, topology):
    output = dataclasses.replace(topology.outputs["Z"], release=Expression.parse("!A | !B"))
    variant = dataclasses.replace(topology, outputs={"Z": output})
    text = verilog_text(variant, read(CASE_LIBERTY))
    assert "reg Z" not in text
    assert table_rows(text, "sarail__th22_1__Z") == {(0, 0): "0", (0, 1): "0", (1, 0): "0", (1, 1): "1"}
    source = tmp_path / "and.v"
    source.write_text(text)
    compile_verilog(tmp_path, source)


# MODULE AND DELAYS

def test_module_wrapper(tmp_path):
    lines = write(tmp_path).read_text().splitlines()
    assert lines[0].startswith("// written by python -m sarail.views.verilog from cells/th22_1/topology.toml, ")
    assert "with delays from the typical Liberty sarail__th22_1.lib at input slew point 2 (0.0531 ns) and load point 2 (0.0034 pF)" in lines[0]
    assert lines[1] == "`timescale 1ns / 1ps"
    assert "module sarail__th22_1 (A, B, Z);" in lines
    assert not any(supply in line for line in lines for supply in ("VPWR", "VGND", "VPB", "VNB"))


def arc_delays(liberty=CASE_LIBERTY):
    arcs, _ = read_arcs(load(TOPOLOGY), read(liberty))
    return {(arc.pin, arc.output): (arc.rise, arc.fall) for arc in arcs}


def test_delays_equal_table_values():
    # The second row and column of each cell_rise and cell_fall table in the case.
    assert arc_delays() == {("A", "Z"): (0.0817, 0.0694), ("B", "Z"): (0.0852, 0.0711)}


def test_specify_delays_are_written_to_the_picosecond(tmp_path):
    text = write(tmp_path).read_text()
    assert specify_delays(text) == {("A", "Z"): (0.082, 0.069), ("B", "Z"): (0.085, 0.071)}
    assert "(A => Z) = (0.082, 0.069);" in text


@pytest.mark.parametrize("kind, edge, original", [("cell_rise", 0, 0.0817), ("cell_fall", 1, 0.0694)])
@pytest.mark.parametrize("added", [0.0999, 0.0601], ids=["greater", "smaller"])
@pytest.mark.parametrize("place", ["before", "after"])
def test_greatest_over_timing_groups(tmp_path, kind, edge, original, added, place):
    extra = timing_group("A", "B&!B", kind, added)
    anchor = "            /* ARCS FROM B */\n" if place == "after" else "            /* ARCS FROM A */\n"
    path = liberty_variant(tmp_path, (anchor, extra + anchor if place == "after" else anchor + extra))
    delays = arc_delays(path)
    assert delays[("A", "Z")][edge] == max(original, added)
    assert delays[("B", "Z")] == (0.0852, 0.0711)


def test_delays_in_picoseconds_are_written_in_nanoseconds(tmp_path):
    path = liberty_variant(tmp_path, ('time_unit : "1ns";', 'time_unit : "1ps";'))
    assert arc_delays(path)[("A", "Z")] == pytest.approx((0.0000817, 0.0000694))


def test_liberty_without_the_cell(tmp_path, capsys):
    path = liberty_variant(tmp_path, ('cell ("sarail__th22_1")', 'cell ("sarail__th22_2")'))
    refused(tmp_path, capsys, path, 1, "library sarail__tt_025C_1v80 has no cell sarail__th22_1")


def test_liberty_without_the_output_pin(tmp_path, capsys):
    path = liberty_variant(tmp_path, ('pin ("Z")', 'pin ("Y")'))
    refused(tmp_path, capsys, path, line_of(path, 'cell ("sarail__th22_1")'), "cell sarail__th22_1 has no pin Z")


def test_liberty_without_the_arc(tmp_path, capsys):
    path = liberty_variant(
        tmp_path,
        ('related_pin : "B";\n                timing_sense : "positive_unate";\n                when : "A";',
         'related_pin : "A";\n                timing_sense : "positive_unate";\n                when : "A";'),
        ('related_pin : "B";\n                timing_sense : "positive_unate";\n                when : "!A";',
         'related_pin : "A";\n                timing_sense : "positive_unate";\n                when : "!A";'),
    )
    refused(tmp_path, capsys, path, line_of(path, 'pin ("Z")'), "pin Z of cell sarail__th22_1 has no timing group related to B")


def test_liberty_without_the_table(tmp_path, capsys):
    anchor = 'sdf_cond : "!B";\n                cell_fall ('
    path = liberty_variant(tmp_path, (anchor, anchor.replace("cell_fall", "cell_fall_unused")))
    refused(tmp_path, capsys, path, line_of(path, 'related_pin : "A"') - 1, "no timing group of pin Z related to A has a cell_fall table")


def test_liberty_with_an_arc_the_model_lacks(tmp_path, capsys):
    path = liberty_variant(tmp_path, ("            /* ARCS FROM B */\n", timing_group("C", "A", "cell_rise", 0.09) + "            /* ARCS FROM B */\n"))
    line = line_of(path, 'related_pin : "C"') - 1
    refused(tmp_path, capsys, path, line, "timing group of pin Z is related to C, but Z of sarail__th22_1 depends only on A B")


def test_liberty_with_another_grid_point(tmp_path, capsys):
    old = 'values ("0.0536'
    path = liberty_variant(tmp_path, (
        'index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");\n                    ' + old,
        'index_2 ("0.0005, 0.0035, 0.0229, 0.0598, 0.1556");\n                    ' + old,
    ))
    line = line_of(path, "0.0035") - 2
    refused(tmp_path, capsys, path, line, "cell_fall has its grid point at slew 0.0531 and load 0.0035")


def two_point_table(points):
    slews = ", ".join(["0.01", "0.0531"][:points])
    rows = ", ".join(['"0.0600, 0.0700"', '"0.0800, 0.0901"'][:points])
    return (
        'cell_rise ("delay_5x5") {\n'
        '                    index_1 ("0.01, 0.0531, 0.2823, 0.6507, 1.5");\n'
        '                    index_2 ("0.0005, 0.0034, 0.0229, 0.0598, 0.1556");\n'
        '                    values ("0.0583, 0.0739, 0.1521, 0.3044, 0.6962", \\\n'
        '                            "0.0651, 0.0817, 0.1604, 0.3121, 0.7040", \\\n'
        '                            "0.0934, 0.1132, 0.1958, 0.3470, 0.7385", \\\n'
        '                            "0.1268, 0.1517, 0.2423, 0.3981, 0.7893", \\\n'
        '                            "0.1902, 0.2231, 0.3326, 0.5012, 0.9007");',
        'cell_rise ("delay_5x5") {\n'
        f'                    index_1 ("{slews}");\n'
        '                    index_2 ("0.0005, 0.0034");\n'
        f'                    values ({rows});',
    )


def test_table_with_two_points_gives_its_second(tmp_path):
    path = liberty_variant(tmp_path, two_point_table(2))
    assert arc_delays(path)[("A", "Z")] == (0.0901, 0.0694)


def test_table_with_one_slew_point_refused(tmp_path, capsys):
    path = liberty_variant(tmp_path, two_point_table(1))
    line = line_of(path, 'index_1 ("0.01");') - 1
    refused(tmp_path, capsys, path, line, "cell_rise has 1 by 2 points, too few for grid point 2, 2")


def test_liberty_with_swapped_template_variables(tmp_path, capsys):
    path = liberty_variant(tmp_path, (
        'lu_table_template ("delay_5x5") {\n        variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
        'lu_table_template ("delay_5x5") {\n        variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";',
    ))
    refused(tmp_path, capsys, path, line_of(path, "cell_rise"), "but the writer needs input_net_transition then total_output_net_capacitance")


def test_missing_liberty(tmp_path, capsys):
    absent = tmp_path / "absent.lib"
    out = tmp_path / "verilog" / "absent.v"
    assert main([str(TOPOLOGY), "--liberty", str(absent), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"error: {absent}: no such file\n"
    assert not out.parent.exists()


def test_read_arcs_order(topology):
    arcs, grid = read_arcs(topology, read(CASE_LIBERTY))
    assert [(arc.pin, arc.output) for arc in arcs] == [("A", "Z"), ("B", "Z")]
    assert (grid.slew, grid.load) == (0.0531, 0.0034)


# ICARUS VERILOG

def bench_text(topology, vectors):
    inputs, outputs = vectors.inputs, vectors.outputs
    lines = [
        "`timescale 1ps / 1ps",
        "module bench;",
        *(f"    reg {pin};" for pin in inputs),
        *(f"    wire {pin};" for pin in outputs),
        "",
        f"    {topology.cell} dut ({', '.join(f'.{pin}({pin})' for pin in inputs + outputs)});",
        "",
        *(f'    always @({pin}) $display("change %0t {pin} %b", $time, {pin});' for pin in outputs),
        "",
        "    initial begin",
        f'        #{STEP_PS} $display("settled 0 %b", {{{", ".join(outputs)}}});',
    ]
    for number, step in enumerate(vectors.steps, start=1):
        assignments = " ".join(f"{pin} = {step.inputs[pin]};" for pin in inputs)
        lines.append(f'        {assignments} #{STEP_PS} $display("settled {number} %b", {{{", ".join(outputs)}}});')
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def table_delays(topology, library):
    """Greatest delay of each arc at the second slew and load, in ns, read without the writer's code."""
    cell = library.cell(topology.cell)
    scale = library.units.time_seconds / 1e-9
    delays = {}
    for output in topology.outputs:
        for pin in udp_pins(topology, output):
            timings = [timing for timing in cell.pin(output).timing if timing.related_pin == pin]
            delays[(pin, output)] = tuple(
                max(timing.tables[kind].values[1][1] for timing in timings if kind in timing.tables) * scale
                for kind in ("cell_rise", "cell_fall")
            )
    return delays


def simulate(tmp_path, topology, liberty, vectors):
    model = write(tmp_path, liberty=liberty)
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text(topology, vectors))
    binary = compile_verilog(tmp_path, model, bench)
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    except FileNotFoundError:
        pytest.fail("vvp is not on the path")
    assert result.returncode == 0, result.stderr + result.stdout
    settled = {}
    changes = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["settled"]:
            settled[int(fields[1])] = fields[2]
        elif fields[:1] == ["change"]:
            changes.append((int(fields[1]), fields[2], fields[3]))
        elif not line.endswith("$finish called at " + str(STEP_PS * (len(vectors.steps) + 1)) + " (1ps)"):
            pytest.fail(f"unexpected line from vvp: {line!r}")
    return settled, changes


@pytest.mark.parametrize("liberty", [CASE_LIBERTY, TT_LIBERTY], ids=["case", "tt"])
def test_icarus_walks_every_step(tmp_path, topology, liberty):
    assert liberty.is_file(), f"{liberty} is missing, so its delays cannot be simulated"
    vectors = read_vectors(VECTORS)
    assert vectors.inputs == [pin for pin, kind in topology.ports.items() if kind == "input"]
    assert vectors.outputs == list(topology.outputs)
    delays = table_delays(topology, read(liberty))
    assert max(max(pair) for pair in delays.values()) * 1000 < STEP_PS / 2
    settled, changes = simulate(tmp_path, topology, liberty, vectors)

    assert settled.get(0) == "x" * len(vectors.outputs), "the outputs must be x before the first NULL"
    previous_inputs = None
    previous = None
    for number, step in enumerate(vectors.steps, start=1):
        where = f"{VECTORS}:{step.line}"
        expected = "".join(str(VALUES[step.outputs[pin]]) for pin in vectors.outputs)
        assert settled.get(number) == expected, f"{where}: settled outputs {settled.get(number)}, expected {expected}"
        start = number * STEP_PS
        if previous_inputs is None:
            previous_inputs, previous = step.inputs, expected
            continue
        moved = [pin for pin in vectors.inputs if step.inputs[pin] != previous_inputs[pin]]
        assert len(moved) <= 1, f"{where}: inputs {' '.join(moved)} move together"
        for index, pin in enumerate(vectors.outputs):
            seen = [(time, value) for time, name, value in changes if name == pin and start <= time < start + STEP_PS]
            if expected[index] == previous[index]:
                assert not seen, f"{where}: {pin} moved at {seen} though it should stay {expected[index]}"
                continue
            rise, fall = delays[(moved[0], pin)]
            delay = rise if expected[index] == "1" else fall
            wanted = start + int(delay * 1000 / PRECISION_PS + 0.5) * PRECISION_PS
            assert seen == [(wanted, expected[index])], f"{where}: {pin} moved at {seen}, expected once at {wanted} ps"
        previous_inputs, previous = step.inputs, expected


# CELLS OF THE REGISTER RANK

NEW_CELLS = ["th22_2", "th22n_1", "th22d_1", "th12_1", "th44_1"]


def cell_topology(cell):
    return load(ROOT / "cells" / cell / "topology.toml")


def test_plain_function_lists_every_input_combination():
    topology = cell_topology("th12_1")
    text = udp_text(topology, "Z")
    assert "reg Z" not in text
    # A = B = 1 is no legal input of the group, but the transistors give 1 there and so must the UDP.
    assert table_rows(text, "sarail__th12_1__Z") == {(0, 0): "0", (0, 1): "1", (1, 0): "1", (1, 1): "1"}


@pytest.mark.parametrize(
    "release, fragment",
    [
        ("!A & !B", "Z holds at A=1 B=1, which no legal input reaches, so it has no plain function there"),
        ("!A & !B | A & B", "set and release of Z are both true at A=1 B=1, so it has no plain function there"),
    ],
    ids=["holds", "both"],
)
def test_plain_function_undefined_at_an_illegal_combination_is_refused(release, fragment):
    topology = cell_topology("th12_1")
    set_only_one = "A & !B | B & !A" if release == "!A & !B" else "A | B"
    output = dataclasses.replace(topology.outputs["Z"], set=Expression.parse(set_only_one), release=Expression.parse(release))
    with pytest.raises(VerilogError, match=re.escape(f"{topology.path}: {fragment}")):
        udp_rows(dataclasses.replace(topology, outputs={"Z": output}), "Z")


@pytest.mark.parametrize("cell, value", [("th22n_1", "0"), ("th22d_1", "1")])
def test_reset_rows_are_listed(cell, value):
    topology = cell_topology(cell)
    assert udp_pins(topology, "Z") == ["A", "B", "RST"]
    rows = table_rows(udp_text(topology, "Z"), f"sarail__{cell}__Z")
    assert {key: mark for key, mark in rows.items() if key[2] == 1} == {(a, b, 1): value for a in (0, 1) for b in (0, 1)}
    assert {key: mark for key, mark in rows.items() if key[2] == 0} == {(0, 0, 0): "0", (0, 1, 0): "-", (1, 0, 0): "-", (1, 1, 0): "1"}


def test_module_without_a_liberty_has_no_specify():
    text = verilog_text(cell_topology("th12_1"), None)
    assert "specify" not in text
    assert text.splitlines()[0] == "// written by python -m sarail.views.verilog from cells/th12_1/topology.toml, without delays"
    assert "module sarail__th12_1 (A, B, Z);" in text


def simulate_without_delays(tmp_path, topology, vectors, extra=""):
    model = tmp_path / f"{topology.cell}.v"
    model.write_text(verilog_text(topology, None))
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text(topology, vectors))
    binary = compile_verilog(tmp_path, model, bench)
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    except FileNotFoundError:
        pytest.fail("vvp is not on the path")
    assert result.returncode == 0, result.stderr + result.stdout
    settled, changes = {}, []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["settled"]:
            settled[int(fields[1])] = fields[2]
        elif fields[:1] == ["change"]:
            changes.append((int(fields[1]), fields[2], fields[3]))
        elif "$finish called" not in line:
            pytest.fail(f"unexpected line from vvp: {line!r}")
    return settled, changes


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_icarus_walks_the_stimulus_set_from_x(tmp_path, cell):
    topology = cell_topology(cell)
    path = ROOT / "tests" / "cases" / f"sarail__{cell}.vectors"
    vectors = read_vectors(path)
    settled, changes = simulate_without_delays(tmp_path, topology, vectors)
    assert settled.get(0) == "x" * len(vectors.outputs), "the outputs must be x before the first step"
    assert len(settled) == len(vectors.steps) + 1
    previous = "x" * len(vectors.outputs)
    for number, step in enumerate(vectors.steps, start=1):
        where = f"{path}:{step.line}"
        wanted = "".join(str(VALUES[step.outputs[pin]]) for pin in vectors.outputs)
        assert settled[number] == wanted, f"{where}: settled {settled[number]}, expected {wanted}"
        start = number * STEP_PS
        for index, pin in enumerate(vectors.outputs):
            seen = [(time, value) for time, name, value in changes if name == pin and start <= time < start + STEP_PS]
            moves = [] if wanted[index] == previous[index] else [(start, wanted[index])]
            assert seen == moves, f"{where}: {pin} moved at {seen}, expected {moves}"
        previous = wanted


def test_icarus_gives_one_at_both_rails_high(tmp_path):
    topology = cell_topology("th12_1")
    model = tmp_path / "sarail__th12_1.v"
    model.write_text(verilog_text(topology, None))
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ps / 1ps\nmodule bench;\n    reg A, B;\n    wire Z;\n    sarail__th12_1 dut (.A(A), .B(B), .Z(Z));\n"
        '    initial begin\n        A = 1; B = 1; #10 $display("both %b", Z);\n        A = 0; B = 0; #10 $display("none %b", Z);\n'
        "        $finish;\n    end\nendmodule\n"
    )
    binary = compile_verilog(tmp_path, model, bench)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line for line in result.stdout.splitlines() if "$finish" not in line] == ["both 1", "none 0"]


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_delays_need_a_liberty_with_the_cell(tmp_path, capsys, cell):
    # The case Liberty holds th22_1 alone, so the delayed model of a new cell is refused, naming the file.
    out = tmp_path / "verilog" / f"sarail__{cell}.v"
    assert main([str(ROOT / "cells" / cell / "topology.toml"), "--liberty", str(CASE_LIBERTY), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"error: {CASE_LIBERTY}:1: library sarail__tt_025C_1v80 has no cell sarail__{cell}\n"
    assert not out.parent.exists()


# INPUTS AT X

def test_widened_rows_cover_only_listed_states_of_one_value():
    rows = [((0, 0), 0), ((0, 1), None), ((1, 0), None), ((1, 1), 1)]
    assert widened(rows) == rows
    assert widened([((0, 0), 0), ((0, 1), 1), ((1, 0), 1), ((1, 1), 1)]) == [((0, 0), 0), (("?", 1), 1), ((1, "?"), 1)]
    # (1, 1) is left out, as an illegal state is, so neither 1 may widen over it.
    assert widened([((0, 0), 0), ((0, 1), 1), ((1, 0), 1)]) == [((0, 0), 0), ((0, 1), 1), ((1, 0), 1)]


@pytest.mark.parametrize("cell, value", [("th22n_1", "0"), ("th22d_1", "1")])
def test_reset_row_is_one_entry_over_every_other_input(cell, value):
    text = udp_text(cell_topology(cell), "Z")
    assert re.search(rf"^\s+\?\s+\?\s+1\s+:\s+\?\s+:\s+{value}\s*;$", text, re.M), text


@pytest.mark.parametrize(
    "cell, drive, expected",
    [
        ("th22n_1", "A = 1'bx; B = 1'bx; RST = 1;", "0"),
        ("th22d_1", "A = 1'bx; B = 1'bx; RST = 1;", "1"),
        ("th12_1", "A = 1; B = 1'bx;", "1"),
        ("th12_1", "A = 0; B = 1'bx;", "x"),
        ("th22_1", "A = 1; B = 1'bx;", "x"),
    ],
)
def test_x_inputs_that_cannot_matter_give_no_x(tmp_path, cell, drive, expected):
    topology = cell_topology(cell)
    pins = [pin for pin in topology.pins("input")]
    model = tmp_path / f"sarail__{cell}.v"
    model.write_text(verilog_text(topology, None))
    bench = tmp_path / "bench.v"
    connections = ", ".join(f".{pin}({pin})" for pin in pins + ["Z"])
    bench.write_text(
        "`timescale 1ps / 1ps\nmodule bench;\n"
        f"    reg {', '.join(pins)};\n    wire Z;\n    sarail__{cell} dut ({connections});\n"
        f'    initial begin\n        {drive} #10 $display("out %b", Z);\n        $finish;\n    end\nendmodule\n'
    )
    binary = compile_verilog(tmp_path, model, bench)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line for line in result.stdout.splitlines() if "$finish" not in line] == [f"out {expected}"]
