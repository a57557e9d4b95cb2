import os
import re
from collections import Counter
from pathlib import Path

import pytest

from sarail.counter import DescriptionError, NetlistError, load_description, netlist_text, read_netlist
from sarail.counter.__main__ import main
from sarail.counter.bench import CODES, producer_steps
from sarail.counter.model import ModelError, RegisterRank, code_of
from sarail.topology import load as load_topology

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTION = ROOT / "sarail" / "counter" / "register_rank.toml"
COMMITTED = ROOT / "block" / "register_rank.v"
CASES = ROOT / "tests" / "cases" / "counter"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
NULL = 0


# HELPERS

def kit_pins(cell):
    if not KIT_LEF.is_file():
        pytest.fail(f"the kit's LEF {KIT_LEF} is missing")
    text = KIT_LEF.read_text()
    found = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", text, re.M | re.S)
    if found is None:
        pytest.fail(f"{KIT_LEF} has no MACRO {cell}")
    pins = {}
    for name, body in re.findall(r"^  PIN (\w+)\n(.*?)^  END \1\n", found.group(1), re.M | re.S):
        if re.search(r"USE (POWER|GROUND)", body):
            continue
        pins[name] = re.search(r"DIRECTION (\w+)", body).group(1).lower()
    return pins


def cell_pins(cell):
    if cell.startswith("sarail__"):
        topology = load_topology(ROOT / "cells" / cell.removeprefix("sarail__") / "topology.toml")
        return {name: kind for name, kind in topology.ports.items() if kind in ("input", "output")}
    return kit_pins(cell)


def port_bits(netlist, direction):
    bits = []
    for name, port in netlist.ports.items():
        if port.direction == direction:
            bits += [name] if port.width is None else [f"{name}[{index}]" for index in range(port.width)]
    return bits


def drivers_and_readers(netlist):
    drivers, readers = {}, {}
    for bit in port_bits(netlist, "input"):
        drivers.setdefault(bit, []).append("input port")
    for bit in port_bits(netlist, "output"):
        readers.setdefault(bit, []).append("output port")
    for instance in netlist.instances:
        pins = cell_pins(instance.cell)
        for pin, net in instance.pins.items():
            role = drivers if pins[pin] == "output" else readers
            role.setdefault(net, []).append(f"{instance.name}.{pin}")
    return drivers, readers


def variant(tmp_path, *changes):
    text = DESCRIPTION.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not once in the description"
        text = text.replace(old, new)
    path = tmp_path / "register_rank.toml"
    path.write_text(text)
    return path


def line_of(path, needle):
    return next(number for number, line in enumerate(path.read_text().splitlines(), start=1) if needle in line)


def assert_refused(tmp_path, capsys, path, line, fragment):
    with pytest.raises(DescriptionError) as caught:
        load_description(path)
    message = str(caught.value)
    prefix = f"{path}:{line}: " if line is not None else f"{path}: "
    assert message.startswith(prefix), message
    assert fragment in message, message
    out = tmp_path / "out" / "register_rank.v"
    assert main(["--description", str(path), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"error: {message}\n"
    assert not out.parent.exists()


@pytest.fixture(scope="module")
def committed():
    if not COMMITTED.is_file():
        pytest.fail(f"{COMMITTED} is missing; write it with python -m sarail.counter")
    return read_netlist(COMMITTED)


# GENERATED NETLIST

def test_committed_netlist_equals_fresh(tmp_path):
    out = tmp_path / "register_rank.v"
    assert main(["--out", str(out)]) == 0
    assert COMMITTED.read_text() == out.read_text()


def test_first_line_names_generator():
    first = COMMITTED.read_text().splitlines()[0]
    assert first == "// Written by python -m sarail.counter from sarail/counter/register_rank.toml."


def test_text_of_loaded_description_equals_committed():
    assert netlist_text(load_description(DESCRIPTION)) == COMMITTED.read_text()


def test_instance_pins_are_cell_pins(committed):
    assert committed.instances
    for instance in committed.instances:
        assert set(instance.pins) == set(cell_pins(instance.cell)), instance.name


def test_each_net_has_one_driver(committed):
    drivers, readers = drivers_and_readers(committed)
    for net in set(drivers) | set(readers):
        assert len(drivers.get(net, [])) == 1, f"net {net} has drivers {drivers.get(net, [])}"
        assert readers.get(net), f"net {net} is read by nothing"


def test_names_are_whole_words(committed):
    for instance in committed.instances:
        assert re.fullmatch(r"[a-z]+[0-9]*(_[a-z]+[0-9]*)*", instance.name), instance.name
    nets = {net.split("[")[0] for instance in committed.instances for net in instance.pins.values()}
    for net in nets - set(committed.ports):
        assert re.fullmatch(r"[a-z]+[0-9]*(_[a-z]+[0-9]*)*", net), net


def test_cells_of_the_block(committed):
    assert Counter(instance.cell for instance in committed.instances) == {
        "sarail__th22d_1": 4,
        "sarail__th22n_1": 12,
        "sarail__th12_1": 8,
        "sarail__th44_1": 2,
        "sky130_fd_sc_hd__inv_1": 2,
        "sarail__th22_2": 1,
        "sarail__th22_1": 1,
    }
    assert list(committed.ports) == ["RST", "D0", "D1", "KO", "KI", "KN", "Q0", "Q1", "K1"]


def test_wiring_follows_the_block(committed):
    driver = {}
    for instance in committed.instances:
        for pin, net in instance.pins.items():
            if cell_pins(instance.cell)[pin] == "output":
                driver[net] = instance

    def completion_inputs(net):
        inverter = driver[net]
        assert inverter.cell == "sky130_fd_sc_hd__inv_1"
        detect = driver[inverter.pins["A"]]
        assert detect.cell == "sarail__th44_1"
        rails = []
        for pin in "ABCD":
            bit = driver[detect.pins[pin]]
            assert bit.cell == "sarail__th12_1"
            rails.append((bit.pins["A"], bit.pins["B"]))
        return rails

    rank1 = [(driver[f"rank1_rail0[{index}]"], driver[f"rank1_rail1[{index}]"]) for index in range(4)]
    rank2 = [(driver[f"Q0[{index}]"], driver[f"Q1[{index}]"]) for index in range(4)]
    request1 = rank1[0][0].pins["B"]
    request2 = rank2[0][0].pins["B"]
    for index, (rail0, rail1) in enumerate(rank1):
        assert (rail0.cell, rail1.cell) == ("sarail__th22d_1", "sarail__th22n_1")
        assert (rail0.pins["A"], rail1.pins["A"]) == (f"D0[{index}]", f"D1[{index}]")
    for index, (rail0, rail1) in enumerate(rank2):
        assert (rail0.cell, rail1.cell) == ("sarail__th22n_1", "sarail__th22n_1")
        assert (rail0.pins["A"], rail1.pins["A"]) == (f"rank1_rail0[{index}]", f"rank1_rail1[{index}]")
    for rail0, rail1 in rank1:
        assert rail0.pins["B"] == rail1.pins["B"] == request1
    for rail0, rail1 in rank2:
        assert rail0.pins["B"] == rail1.pins["B"] == request2
    for instance in committed.instances:
        assert instance.pins.get("RST", "RST") == "RST"
    assert completion_inputs("KO") == [(f"rank1_rail0[{index}]", f"rank1_rail1[{index}]") for index in range(4)]
    assert completion_inputs(request1) == [(f"Q0[{index}]", f"Q1[{index}]") for index in range(4)]
    join = driver[request2]
    assert join.cell == "sarail__th22_2"
    assert (join.pins["A"], join.pins["B"]) == ("KI", "KN")
    assert sum(net == request2 for instance in committed.instances for net in instance.pins.values()) == 9
    carry = driver["K1"]
    assert carry.cell == "sarail__th22_1"
    assert carry.pins["A"] == "Q1[0]"
    bit0 = driver[carry.pins["B"]]
    assert (bit0.cell, bit0.pins["A"], bit0.pins["B"]) == ("sarail__th12_1", "Q0[0]", "Q1[0]")


def test_reader_refuses_unknown_statement(tmp_path):
    path = tmp_path / "bad.v"
    path.write_text("module m (A);\n    input A;\n    always @(A) x = A;\nendmodule\n")
    with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}:3: "):
        read_netlist(path)


# REFUSED DESCRIPTIONS

def test_missing_description(tmp_path, capsys):
    assert_refused(tmp_path, capsys, tmp_path / "none.toml", None, "no such file")


def test_garbled_description(tmp_path, capsys):
    path = CASES / "garbled.toml"
    assert_refused(tmp_path, capsys, path, line_of(path, "cells = ["), "TOML syntax error")


def test_unknown_key(tmp_path, capsys):
    path = variant(tmp_path, ('request = "rank1_request"', 'request = "rank1_request"\ncolour = "red"'))
    assert_refused(tmp_path, capsys, path, line_of(path, "colour"), "unknown key 'colour'")


def test_missing_key(tmp_path, capsys):
    path = variant(tmp_path, ('request = "rank2_request"\n', ""))
    assert_refused(tmp_path, capsys, path, line_of(path, 'name = "rank2"'), "missing key 'request'")


def test_cell_without_topology(tmp_path, capsys):
    path = variant(tmp_path, ('cell = "sarail__th22_2"', 'cell = "sarail__th22x_2"'))
    assert_refused(tmp_path, capsys, path, line_of(path, "th22x_2"), "sarail__th22x_2 has no topology")


def test_unknown_kit_cell(tmp_path, capsys):
    path = variant(tmp_path, ('inverter = "sky130_fd_sc_hd__inv_1"', 'inverter = "nokit__inv_1"'))
    assert_refused(tmp_path, capsys, path, line_of(path, "nokit__inv_1"), "nokit__inv_1 is not a known kit cell")


def test_gate_pins_not_cell_pins(tmp_path, capsys):
    path = variant(tmp_path, ('pins = { A = "KI", B = "KN", Z = "rank2_request" }', 'pins = { A = "KI", Z = "rank2_request" }'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'A = "KI"'), "sarail__th22_2 has pins A B Z, got A Z")


def test_net_with_two_drivers(tmp_path, capsys):
    path = variant(tmp_path, ('Z = "K1" }', 'Z = "KO" }'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'Z = "KO"'), "net KO has two drivers, rank1_invert.Y and carry1_bit0.Z")


def test_undriven_net(tmp_path, capsys):
    path = variant(tmp_path, ('B = "KN"', 'B = "nowhere"'))
    assert_refused(tmp_path, capsys, path, line_of(path, "nowhere"), "net nowhere is driven by nothing")


def test_undriven_output_port(tmp_path, capsys):
    path = variant(tmp_path, ('Z = "K1" }', 'Z = "carry" }'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'K1 = "output"'), "output port K1 is driven by nothing")


def test_bus_named_as_one_net(tmp_path, capsys):
    path = variant(tmp_path, ('A = "Q1[0]"', 'A = "Q1"'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'A = "Q1"'), "Q1 is a bus of 4 bits")


def test_bit_out_of_range(tmp_path, capsys):
    path = variant(tmp_path, ('A = "Q1[0]"', 'A = "Q1[4]"'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'A = "Q1[4]"'), "Q1[4] is out of range")


def test_rank_wider_than_completion(tmp_path, capsys):
    path = variant(tmp_path, ("bits = 4", "bits = 3"))
    assert_refused(tmp_path, capsys, path, line_of(path, "sarail__th44_1"), "sarail__th44_1 has 4 inputs, but the ranks have 3 bits")


def test_reset_names_no_input(tmp_path, capsys):
    path = variant(tmp_path, ('reset = "RST"', 'reset = "KO"'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'reset = "KO"'), "reset KO is not an input port")


def test_instance_named_as_net(tmp_path, capsys):
    path = variant(tmp_path, ('name = "carry1_bit0"', 'name = "rank1_request"'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'name = "rank1_request"'), "rank1_request names both an instance and a net")


def test_instance_made_twice(tmp_path, capsys):
    path = variant(tmp_path, ('name = "carry1_bit0"', 'name = "rank1_invert"'))
    assert_refused(tmp_path, capsys, path, line_of(path, 'name = "rank1_invert"'), "instance rank1_invert is made twice")


def test_rank_cell_with_other_inputs(tmp_path, capsys):
    path = variant(tmp_path, ('cells = ["sarail__th22n_1", "sarail__th22n_1"]', 'cells = ["sarail__th22n_1", "sarail__th44_1"]'))
    assert_refused(tmp_path, capsys, path, line_of(path, '"sarail__th44_1"]'), "rank cell sarail__th44_1 has 4 inputs, but 2 are needed")


# MODEL

def settle(model, rst=0, data=None, ki=1, kn=1):
    d0, d1 = (NULL, NULL) if data is None else (~data & 0xF, data)
    return model.apply(rst, d0, d1, ki, kn)


def test_model_starts_unknown():
    outputs = RegisterRank().outputs
    assert outputs.q0 == outputs.q1 == (None,) * 4
    assert outputs.ko is None and outputs.k1 is None


def test_model_reset():
    model = RegisterRank()
    outputs = settle(model, rst=1)
    assert outputs.q0 == outputs.q1 == (0,) * 4
    assert (outputs.ko, outputs.k1) == (0, 0)
    assert None not in model.state.values()


def test_model_join_keeps_its_start_value_while_its_inputs_differ():
    model = RegisterRank()
    outputs = settle(model, rst=1, kn=0)
    assert model.state["rank2_request"] is None
    assert outputs.q0 == outputs.q1 == (0,) * 4
    settle(model, rst=1)
    assert model.state["rank2_request"] == 1


def test_model_release_gives_count_0():
    model = RegisterRank()
    settle(model, rst=1)
    outputs = settle(model)
    assert code_of(outputs.q0, outputs.q1) == 0
    assert (outputs.ko, outputs.k1) == (1, 0)


def test_model_handshakes():
    model = RegisterRank()
    settle(model, rst=1)
    outputs = settle(model)
    captured = [code_of(outputs.q0, outputs.q1)]
    carries = [outputs.k1]
    for code in (5, 10, 1):
        outputs = settle(model, data=code)
        assert code_of(outputs.q0, outputs.q1) == captured[-1]
        assert outputs.ko == 1
        outputs = settle(model, data=code, ki=0, kn=0)
        assert outputs.q0 == outputs.q1 == (0,) * 4
        assert outputs.ko == 0
        settle(model, ki=0, kn=0)
        outputs = settle(model)
        captured.append(code_of(outputs.q0, outputs.q1))
        carries.append(outputs.k1)
        assert outputs.ko == 1
    assert captured == [0, 5, 10, 1]
    assert carries == [0, 1, 0, 1]


def test_model_holds_without_request():
    model = RegisterRank()
    settle(model, rst=1)
    settle(model)
    outputs = settle(model, data=3, ki=0, kn=1)
    assert code_of(outputs.q0, outputs.q1) == 0


def test_model_refuses_an_input_that_is_not_a_bit():
    with pytest.raises(ModelError, match="KI must be 0, 1 or None, got 2"):
        RegisterRank().apply(1, 0, 0, 2, 1)


# BENCH STIMULUS

def rails_of(d0, d1):
    return {(rail, bit) for rail, word in enumerate((d0, d1)) for bit in range(4) if word >> bit & 1}


def sends_of(steps):
    """Each code the producer sends, with the bits whose rails rise at each step and then those whose rails fall."""
    sends = []
    before = set()
    code, entering, leaving = None, [], []
    for d0, d1 in steps:
        after = rails_of(d0, d1)
        bits = frozenset(bit for _, bit in before ^ after)
        (entering if len(after) > len(before) else leaving).append(bits)
        if len(after) == 4:
            code = d1
        if not after:
            sends.append((code, entering, leaving))
            code, entering, leaving = None, [], []
        before = after
    assert not before, "the producer ends before the NULL of its last code"
    return sends


def test_producer_changes_one_rail_a_step():
    steps = producer_steps()
    assert steps
    before = (NULL, NULL)
    for number, (d0, d1) in enumerate(steps):
        assert not d0 & d1, f"producer step {number} raises both rails of a bit"
        changed = rails_of(*before) ^ rails_of(d0, d1)
        assert len(changed) == 1, f"producer step {number} changes the rails {sorted(changed)}"
        before = (d0, d1)


def test_producer_enters_and_leaves_each_code_in_both_orders():
    lowest_first = [frozenset({bit}) for bit in range(4)]
    highest_first = lowest_first[::-1]
    entered, left = {}, {}
    for code, entering, leaving in sends_of(producer_steps()):
        entered.setdefault(code, []).append(entering)
        left.setdefault(code, []).append(leaving)
    assert sorted(entered) == sorted(CODES)
    for code in CODES:
        assert lowest_first in entered[code] and highest_first in entered[code], f"code {code} enters as {entered[code]}"
        assert lowest_first in left[code] and highest_first in left[code], f"code {code} leaves as {left[code]}"
