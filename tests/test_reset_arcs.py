import subprocess
from pathlib import Path

import pytest

from sarail.characterise.liberty import reset_edges, reset_gaps
from sarail.topology import load
from sarail.views.liberty import LibertyError, read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty" / "reset"
CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")
RESET_LOW = load(ROOT / "cells" / "th22n_1" / "topology.toml")
RESET_HIGH = load(ROOT / "cells" / "th22d_1" / "topology.toml")


def line_of(path, needle):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if needle in line)


# EDGES THAT A RESET MOVES

def test_reset_to_0_moves_a_held_high_output():
    assert [str(edge) for edge in reset_edges(RESET_LOW)] == [
        "RST rise moves Z fall when A&B&Z",
        "RST rise moves Z fall when !A&B&Z",
        "RST rise moves Z fall when A&!B&Z",
        "RST fall moves Z rise when A&B&!Z",
    ]


def test_reset_to_1_moves_a_held_low_output():
    assert [str(edge) for edge in reset_edges(RESET_HIGH)] == [
        "RST rise moves Z rise when !A&!B&!Z",
        "RST rise moves Z rise when A&!B&!Z",
        "RST rise moves Z rise when !A&B&!Z",
        "RST fall moves Z fall when !A&!B&Z",
    ]


def test_cell_without_reset_has_no_reset_edge():
    assert reset_edges(load(ROOT / "cells" / "th22_1" / "topology.toml")) == []


# THE CHECK ON WRITTEN CASES

def gaps(name):
    return reset_gaps(RESET_LOW, read(CASES / name).cell(RESET_LOW.cell))


@pytest.mark.parametrize("name", ["covered.lib", "without_when.lib", "held_value_named.lib"])
def test_cases_that_cover_every_reset_edge(name):
    assert gaps(name) == []


def test_timing_one_held_state_short():
    assert gaps("timing_one_state_short.lib") == ["RST rise moves Z fall when !A&B&Z, but no timing group has cell_fall there"]


def test_power_one_held_state_short():
    assert gaps("power_one_state_short.lib") == ["RST rise moves Z fall when A&!B&Z, but no internal_power group has fall_power there"]


def test_when_on_the_other_held_value():
    assert gaps("held_value_wrong.lib") == [
        f"RST rise moves Z fall when {state}, but no timing group has cell_fall there" for state in ("A&B&Z", "!A&B&Z", "A&!B&Z")
    ]


def test_cell_without_reset_groups():
    found = gaps("no_reset_group.lib")
    assert len(found) == 8
    assert found[-1] == "RST fall moves Z rise when A&B&!Z, but no internal_power group has rise_power there"


# Each case gives the text that finds the refused line and the message.
REFUSED = {
    "garbled_when.lib": ("&&", "when '(A&B) | (A&&!B)' is garbled at column 12: expected a pin name, found '&'"),
    "garbled_when_power.lib": ("&&", "when '(A&B) | (A&!B) | (!A&&B)' is garbled at column 22: expected a pin name, found '&'"),
    "garbled_when_transition_only.lib": ("&&", "when '(A&B) | (A&&!B)' is garbled at column 12: expected a pin name, found '&'"),
    "unknown_pin.lib": ("!C", "when '(A&B) | (A&!C)' names C, which is no other input or the output"),
    "reset_pin_named.lib": ("!RST", "when '(A | B) & !RST' names RST, which is no other input or the output"),
}


@pytest.mark.parametrize("name", REFUSED)
def test_refused_when(name):
    path = CASES / name
    needle, message = REFUSED[name]
    with pytest.raises(LibertyError) as caught:
        gaps(name)
    assert str(caught.value) == f"{path}:{line_of(path, needle)}: {message}"


def test_missing_library():
    with pytest.raises(LibertyError, match="absent.lib: no such file"):
        gaps("absent.lib")


# THE COMMITTED LIBERTY

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("topology", [RESET_LOW, RESET_HIGH], ids=lambda topology: topology.cell)
def test_committed_reset_arcs_cover_every_state(topology, corner):
    assert reset_gaps(topology, read(ROOT / "lib" / f"sarail__{corner}.lib").cell(topology.cell)) == []


STA_SCRIPT = """read_liberty {library}
read_verilog {netlist}
link_design top
set_case_analysis 1 [get_ports a]
set_case_analysis 0 [get_ports b]
report_checks -unconstrained -from [get_ports rst] -to [get_ports zn] -format full
report_checks -unconstrained -from [get_ports rst] -to [get_ports zd] -format full
"""

STA_NETLIST = """module top (a, b, rst, zn, zd);
  input a, b, rst;
  output zn, zd;
  sarail__th22n_1 reset_low (.A(a), .B(b), .RST(rst), .Z(zn));
  sarail__th22d_1 reset_high (.A(a), .B(b), .RST(rst), .Z(zd));
endmodule
"""


def test_opensta_times_the_reset_with_the_inputs_apart(tmp_path):
    (tmp_path / "top.v").write_text(STA_NETLIST)
    library = ROOT / "lib" / "sarail__tt_025C_1v80.lib"
    (tmp_path / "read.tcl").write_text(STA_SCRIPT.format(library=library, netlist=tmp_path / "top.v"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    assert "No paths found" not in output, output
    assert output.count("data arrival time") == 2, output
