import os
import subprocess
from pathlib import Path

import pytest

from sarail.characterise.arcs import arcs, states
from sarail.characterise.config import Corner
from sarail.characterise.liberty import Measured, library_text, reset_gaps
from sarail.characterise.session import LOADS_PF, SLEWS_NS
from sarail.topology import load
from sarail.views.liberty import LibertyError, parse, read, unit_scale

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
TH22 = CASES / "sarail__th22_1.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT_TT = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def line_of(path, needle, occurrence=1):
    found = [number for number, line in enumerate(path.read_text().splitlines(), start=1) if needle in line]
    return found[occurrence - 1]


def assert_refused(path, line, fragment, action=read):
    with pytest.raises(LibertyError) as caught:
        action(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert fragment in message, message


def refused_text(tmp_path, text, line, fragment, action=None):
    path = tmp_path / "case.lib"
    path.write_text(text)

    def read_and_act(path):
        library = read(path)
        if action is not None:
            action(library)

    assert_refused(path, line, fragment, read_and_act)


@pytest.fixture(scope="module")
def th22():
    return read(TH22)


# OUR OWN SHAPE

def test_library_header(th22):
    assert th22.name == "sarail__tt_025C_1v80"
    units = th22.units
    assert (units.time, units.voltage, units.current, units.leakage_power) == ("1ns", "1V", "1mA", "1nW")
    assert units.capacitive_load == (1.0, "pf")
    assert units.time_seconds == 1e-9
    assert units.capacitance_farads == 1e-12
    assert th22.number("slew_lower_threshold_pct_rise") == 20.0
    assert th22.number("slew_upper_threshold_pct_fall") == 80.0
    assert th22.number("input_threshold_pct_rise") == 50.0


def test_operating_conditions(th22):
    condition = th22.operating_condition()
    assert condition.name == "tt_025C_1v80"
    assert (condition.voltage, condition.process, condition.temperature) == (1.8, 1.0, 25.0)
    assert th22.operating_condition("tt_025C_1v80") is condition


def test_templates(th22):
    template = th22.templates["delay_5x5"]
    assert template.variables == ("input_net_transition", "total_output_net_capacitance")
    assert template.index_1 == (0.01, 0.0531, 0.2823, 0.6507, 1.5)
    assert template.index_2 == (0.0005, 0.0034, 0.0229, 0.0598, 0.1556)
    assert "energy_5x5" in th22.templates


def test_cell(th22):
    cell = th22.cell("sarail__th22_1")
    assert cell.area == 10.0096
    assert list(cell.pins) == ["IQ", "A", "B", "Z"]
    assert cell.statetable.inputs == ("A", "B")
    assert cell.statetable.internal == ("IQ",)
    assert cell.statetable.table.startswith("H H : - : H")
    assert len(cell.leakage_power) == 6
    assert cell.leakage_power[0].value == 0.0012
    assert cell.leakage_power[0].when == "!A&!B&!Z"
    assert cell.leakage_power[5].line == line_of(TH22, "leakage_power ()", 6)


def test_pins(th22):
    cell = th22.cell("sarail__th22_1")
    a = cell.pin("A")
    assert a.direction == "input"
    assert (a.capacitance, a.rise_capacitance, a.fall_capacitance) == (0.0017, 0.0018, 0.0016)
    z = cell.pin("Z")
    assert z.direction == "output"
    assert z.function == "IQ"
    assert z.max_capacitance == 0.1556
    assert z.capacitance is None
    assert cell.pin("IQ").group.value("internal_node") == "IQ"


def test_timing_groups(th22):
    z = th22.cell("sarail__th22_1").pin("Z")
    assert [(timing.related_pin, timing.when) for timing in z.timing] == [("A", "B"), ("A", "!B"), ("B", "A"), ("B", "!A")]
    rise = z.timing[0]
    assert rise.timing_sense == "positive_unate"
    assert rise.sdf_cond == "B"
    assert set(rise.tables) == {"cell_rise", "rise_transition"}
    table = rise.table("cell_rise")
    assert table.template == "delay_5x5"
    assert table.index_1 == (0.01, 0.0531, 0.2823, 0.6507, 1.5)
    assert table.index_2 == (0.0005, 0.0034, 0.0229, 0.0598, 0.1556)
    assert table.values[0] == (0.0583, 0.0739, 0.1521, 0.3044, 0.6962)
    assert table.at(1, 1) == 0.0817
    assert table.at(4, 4) == 0.9007
    assert table.line == line_of(TH22, "cell_rise")
    assert z.timing[3].table("fall_transition").at(4, 0) == 0.1128
    assert [timing.when for timing in z.timing_from("B")] == ["A", "!A"]


def test_internal_power(th22):
    z = th22.cell("sarail__th22_1").pin("Z")
    groups = z.internal_power
    assert [(group.related_pin, group.when, list(group.tables)) for group in groups] == [
        ("A", "B", ["rise_power"]),
        ("A", "!B", ["fall_power"]),
        ("B", "A", ["rise_power"]),
        ("B", "!A", ["fall_power"]),
    ]
    assert groups[1].tables["fall_power"].at(1, 0) == 0.0041


def test_missing_table_names_its_timing_group(th22):
    z = th22.cell("sarail__th22_1").pin("Z")
    with pytest.raises(LibertyError) as caught:
        z.timing[0].table("cell_fall")
    assert str(caught.value).startswith(f"{TH22}:{z.timing[0].line}: ")
    assert "related pin A when B has no cell_fall table" in str(caught.value)


def test_missing_cell_and_pin(th22):
    assert_refused(TH22, 1, "library sarail__tt_025C_1v80 has no cell sarail__th22_2", lambda path: th22.cell("sarail__th22_2"))
    cell_line = line_of(TH22, 'cell ("sarail__th22_1")')
    assert_refused(TH22, cell_line, "cell sarail__th22_1 has no pin C", lambda path: th22.cell("sarail__th22_1").pin("C"))


# OTHER FORMS OF THE SYNTAX

def test_syntax_forms():
    library = read(CASES / "syntax.lib")
    assert library.name == "syntax_case"
    assert library.value("comment") == "a string that runs on over two lines"
    assert [(item.name, item.args) for item in library.group.complex] == [
        ("technology", ["cmos"]),
        ("define", ["sim_opt", "timing", "string"]),
        ("capacitive_load_unit", ["1", "ff"]),
    ]
    assert library.units.time_seconds == 1e-12
    assert library.units.capacitance_farads == 1e-15
    assert library.operating_condition().name == "fast"
    assert library.operating_condition().temperature == -40.0
    assert library.operating_condition("slow").voltage == 1.6
    cell = library.cell("inverter")
    assert cell.area == 4.5
    assert list(cell.pins) == ["Y", "A", "B"]
    assert cell.pin("B").capacitance == 2.5e-3
    timing = cell.pin("Y").timing[0]
    assert timing.related_pin == "A"
    fall = timing.table("cell_fall")
    assert (fall.index_1, fall.index_2) == ((1.0, 2.0), (1.0, 2.0, 3.0))
    assert fall.values == ((1.5, 2.5, 3.5), (4.5, 5.5, 6.5))
    assert timing.table("cell_rise").at() == 7.25
    power = cell.pin("A").internal_power[0].tables["rise_power"]
    assert power.index_1 == (0.1, 0.2)
    assert power.at(1) == -0.25


@pytest.mark.parametrize(
    "text, result",
    [("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("1pf", 1e-12), ("1ff", 1e-15), ("1kohm", 1e3), ("1V", 1.0), ("1nW", 1e-9), ("ns", None), ("1parsec", None)],
)
def test_unit_scale(text, result):
    assert unit_scale(text) == result


# REFUSALS

def test_garbled_file():
    path = CASES / "garbled.lib"
    assert_refused(path, line_of(path, "area 4.5"), "expected ':' or '(' after area, found '4.5'")


def test_unterminated_group():
    path = CASES / "unterminated.lib"
    assert_refused(path, 1, "group library (unterminated) is not closed before the end of the file")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=f"^{path}: no such file$"):
        read(path)


SMALL = """library (small) {
    time_unit : "1ns";
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (buffer) {
        area : 2.5;
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (delay_2x2) {
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
"""


def first_table(library):
    return library.cell("buffer").pin("X").timing[0].table("cell_rise")


def test_small_library_reads(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(SMALL)
    assert first_table(read(path)).values == ((0.1, 0.2), (0.3, 0.4))


REFUSALS = {
    "string not closed": (('time_unit : "1ns";', 'time_unit : "1ns;'), 2, "string is not closed on its line", None),
    "comment not closed": (("cell (buffer) {", "/* cell (buffer) {"), 9, "comment is not closed", None),
    "stray backslash": (("area : 2.5;", "area : 2.5 \\ ;"), 10, "unexpected character '\\\\'", None),
    "missing semicolon": (("area : 2.5;", "area : 2.5"), 11, "expected ';' after the value of area, found 'pin'", None),
    "two values": (("area : 2.5;", "area : 2.5 3;"), 10, "expected ';' after the value of area, found '3'", None),
    "attribute given twice": (("area : 2.5;", "area : 2.5; area : 3;"), 10, "area is given twice in cell (buffer), first on line 10", None),
    "trailing comma": (('index_1 ("1, 2");', 'index_1 ("1, 2",);'), 6, "expected an argument of index_1, found ')'", None),
    "text after the library": (("\n}\n", "\n}\n}\n"), 22, "text after the end of the library group", None),
    "not a number": (('"0.1, 0.2", "0.3, 0.4"', '"0.1, 0.2", "0.3, O.4"'), 16, "values is not a number, got 'O.4'", first_table),
    "empty field": (('"0.1, 0.2", "0.3, 0.4"', '"0.1, 0.2", "0.3,, 0.4"'), 16, "values is not a number, got ''", first_table),
    "ragged values": (('"0.1, 0.2", "0.3, 0.4"', '"0.1, 0.2", "0.3"'), 16, "values must be 2 rows of 2 for its indexes, found 2 rows of 2, 1", first_table),
    "unknown template": (("cell_rise (delay_2x2)", "cell_rise (delay_3x3)"), 15, "uses template 'delay_3x3', which the library does not define", first_table),
    "no area": (("area : 2.5;", ""), 9, "cell (buffer) has no area", lambda library: library.cell("buffer").area),
    "no related pin": (('related_pin : "A";', ""), 13, "timing () has no related_pin", lambda library: library.cell("buffer").pin("X").timing),
    "no time unit": (('time_unit : "1ns";', ""), 1, "the library gives no time_unit", lambda library: library.units.time_seconds),
    "unknown time unit": (('"1ns"', '"1 parsec"'), 2, "the library gives an unknown '1 parsec' as time_unit", lambda library: library.units.time_seconds),
    "overflowing value": (('"0.1, 0.2", "0.3, 0.4"', '"0.1, 0.2", "0.3, 1e999"'), 16, "values is not a finite number, got '1e999'", first_table),
    "time unit of another base": (('"1ns"', '"1pf"'), 2, "the library gives an unknown '1pf' as time_unit", lambda library: library.units.time_seconds),
    "time unit in megaseconds": (('"1ns"', '"1Ms"'), 2, "the library gives an unknown '1Ms' as time_unit", lambda library: library.units.time_seconds),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusals(case, tmp_path):
    (old, new), line, fragment, action = REFUSALS[case]
    assert SMALL.count(old) == 1, old
    refused_text(tmp_path, SMALL.replace(old, new), line, fragment, action)


def test_empty_file(tmp_path):
    refused_text(tmp_path, "/* nothing */\n", 1, "no library group, the file is empty")


def test_not_a_library(tmp_path):
    refused_text(tmp_path, "cell (buffer) {\n}\n", 1, "the file must hold one library group")


# THE KIT'S LIBRARY

def test_kit_tt_library():
    assert KIT_TT.is_file(), f"the kit's tt Liberty is not at {KIT_TT}"
    library = read(KIT_TT)
    assert library.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert library.operating_condition().temperature == 25.0
    assert library.units.time_seconds == 1e-9
    assert library.units.capacitive_load == (1.0, "pf")
    assert library.number("slew_upper_threshold_pct_rise") == 80.0
    cell = library.cell("sky130_fd_sc_hd__and2_1")
    assert cell.area == 6.256
    assert cell.pin("A").capacitance == 0.001462
    assert len(cell.leakage_power) == 4
    assert {leakage.when: leakage.value for leakage in cell.leakage_power}["A&B"] == 0.0014741
    rise = cell.pin("X").timing_from("A")[0].table("cell_rise")
    assert len(rise.index_1) == len(rise.index_2) == 7
    assert rise.index_1[1] == 0.0230506
    assert rise.at(0, 0) == 0.0794242
    assert [group.related_pin for group in cell.pin("X").internal_power] == ["A", "B"]
    # Every table of every cell is read, so a form of the syntax that the reader mistakes cannot hide in an unused cell.
    tables = 0
    for name in library.cell_names:
        cell = library.cell(name)
        cell.leakage_power
        for pin in cell.pins.values():
            for group in pin.timing + pin.internal_power:
                tables += len(group.tables)
    assert len(library.cell_names) == 428
    assert tables > 10000


# LIBRARIES OF THE SIX CELLS

SIX = ("th22_1", "th22_2", "th22n_1", "th22d_1", "th12_1", "th44_1")
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def synthetic(topology, corner=TYPICAL):
    """Measured figures that follow the grid: delay and slew grow with slew and load, each arc a little slower."""
    points = {}
    for number, arc in enumerate(arcs(topology)):
        for slew_index, slew in enumerate(SLEWS_NS):
            for load_index, load_value in enumerate(LOADS_PF):
                delay = (0.05 + 0.01 * number + 0.3 * slew + 4.0 * load_value) * 1e-9
                transition = (0.03 + 0.2 * slew + 6.0 * load_value) * 1e-9
                points[(number, slew_index, load_index)] = {
                    "delay_rise": delay, "transition_rise": transition,
                    "delay_fall": 1.2 * delay, "transition_fall": 0.8 * transition,
                    "supply_rise": -(8e-15 + load_value * 1e-12 * corner.vdd), "bulk_rise": 0.0,
                    "supply_fall": -1.3e-14, "bulk_fall": 0.0,
                    "pin_rise": -2.9e-15, "pin_fall": 2.7e-15, "window_rise": 2e-9, "window_fall": 2e-9,
                }
    leakage = {}
    for number, state in enumerate(states(topology)):
        leakage[number] = {"supply": -1e-13, "bulk": -2e-12}
        leakage[number].update({f"level_{name.lower()}": corner.vdd * value for name, value in state.outputs})
    return Measured(topology, corner, points, leakage, 10.0096)


def six_cell_library(folder):
    measured = [synthetic(load(ROOT / "cells" / name / "topology.toml")) for name in SIX]
    path = folder / "sarail__tt_025C_1v80.lib"
    path.write_text(library_text(TYPICAL, measured, "test"))
    return path


@pytest.fixture(scope="module")
def six(tmp_path_factory):
    return six_cell_library(tmp_path_factory.mktemp("six"))


def test_reset_low_cell_reads_back(six):
    cell = read(six).cell("sarail__th22n_1")
    assert cell.statetable.inputs == ("A", "B", "RST")
    assert "H H L : - : H" in cell.statetable.table
    assert "H H H : - : L" in cell.statetable.table
    assert cell.pin("RST").capacitance == pytest.approx(2.8e-15 / 1.8 * 1e12, rel=1e-5)
    z = cell.pin("Z")
    assert z.function == "IQ"
    # RST falling moves Z only with A and B high, and RST rising also moves a Z held high with A and B apart.
    reset = z.timing_from("RST")
    assert [(timing.timing_sense, timing.timing_type, timing.when) for timing in reset] == [
        ("negative_unate", "combinational", "A&B"),
        ("negative_unate", "combinational", "(!A&B) | (A&!B)"),
    ]
    assert [set(timing.tables) for timing in reset] == [
        {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, {"cell_fall", "fall_transition"}]
    assert reset[0].table("cell_rise").at(0, 0) == pytest.approx(0.075)
    # Out of a held state the fall is the slower of two, the fifth arc's 1.2 * (0.05 + 0.04 + 0.3 * 0.01 + 4 * 0.0005) ns.
    assert reset[1].table("cell_fall").at(0, 0) == pytest.approx(0.114)
    assert [(timing.when, timing.timing_sense) for timing in z.timing_from("A")] == [
        ("B&!RST", "positive_unate"), ("!B&!RST", "positive_unate")]
    power = [group for group in z.internal_power if group.related_pin == "RST"]
    assert [(group.when, sorted(group.tables)) for group in power] == [
        ("A&B", ["fall_power", "rise_power"]), ("(!A&B) | (A&!B)", ["fall_power"])]
    whens = [leakage.when for leakage in cell.leakage_power]
    assert "A&B&RST" in whens and "A&!B&!RST&Z" in whens and len(whens) == 10


def test_reset_high_cell_has_a_positive_reset_arc(six):
    z = read(six).cell("sarail__th22d_1").pin("Z")
    reset = z.timing_from("RST")
    assert [(timing.timing_sense, timing.when, sorted(timing.tables)) for timing in reset] == [
        ("positive_unate", "!A&!B", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]),
        ("positive_unate", "(!A&B) | (A&!B)", ["cell_rise", "rise_transition"]),
    ]


def test_cell_without_state_has_a_plain_function(six):
    cell = read(six).cell("sarail__th12_1")
    assert cell.statetable is None
    assert list(cell.pins) == ["A", "B", "Z"]
    z = cell.pin("Z")
    assert z.function == "(A | B)"
    assert [(timing.related_pin, timing.when, timing.timing_sense) for timing in z.timing] == [
        ("A", "!B", "positive_unate"), ("B", "!A", "positive_unate")]
    assert [leakage.when for leakage in cell.leakage_power] == ["!A&!B", "!A&B", "A&!B"]


@pytest.mark.parametrize("name", SIX)
def test_every_input_of_the_six_cells_has_a_capacitance(six, name):
    topology = load(ROOT / "cells" / name / "topology.toml")
    cell = read(six).cell(topology.cell)
    for pin in topology.pins("input"):
        assert cell.pin(pin).capacitance > 0, pin
        assert cell.pin(pin).rise_capacitance > 0, pin


def tool(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    return output


STA_SCRIPT = """read_liberty {library}
read_verilog {netlist}
link_design top
report_checks -unconstrained -from [get_ports rst] -to [get_ports zn] -format full
report_checks -unconstrained -from [get_ports rst] -to [get_ports zd] -format full
report_checks -unconstrained -from [get_ports a] -to [get_ports zo] -format full
"""

STA_NETLIST = """module top (a, b, rst, zn, zd, zo);
  input a, b, rst;
  output zn, zd, zo;
  sarail__th22n_1 reset_low (.A(a), .B(b), .RST(rst), .Z(zn));
  sarail__th22d_1 reset_high (.A(a), .B(b), .RST(rst), .Z(zd));
  sarail__th12_1 either (.A(a), .B(b), .Z(zo));
endmodule
"""


def test_opensta_reads_the_six_cells_without_warning_and_times_the_reset(six, tmp_path):
    (tmp_path / "top.v").write_text(STA_NETLIST)
    (tmp_path / "read.tcl").write_text(STA_SCRIPT.format(library=six, netlist=tmp_path / "top.v"))
    output = tool(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output
    # Each report is a path, so the reset arcs take part in timing as OpenSTA runs by default.
    assert output.count("data arrival time") == 3, output
    assert "No paths found" not in output, output


def test_yosys_reads_the_six_cells_without_warning(six, tmp_path):
    (tmp_path / "top.v").write_text(STA_NETLIST)
    script = f"read_liberty -lib {six}; read_verilog top.v; hierarchy -check -top top"
    output = tool(["yosys", "-q", "-p", script], tmp_path)
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output


@pytest.mark.parametrize("name", ["th22n_1", "th22d_1"])
def test_written_reset_arcs_cover_every_reset_edge(six, name):
    topology = load(ROOT / "cells" / name / "topology.toml")
    assert reset_gaps(topology, read(six).cell(topology.cell)) == []
