import dataclasses
import difflib
import subprocess
import sys
from pathlib import Path

import pytest

from sarail.topology import (
    Expression,
    ExpressionError,
    Reset,
    TopologyError,
    cdl_text,
    check_network,
    is_data,
    is_null,
    legal_inputs,
    load,
    next_state,
    prime_implicants,
    write_cdl,
)
from sarail.library import cells
from sarail.topology.__main__ import main
from sarail.topology.model import NESTING_LIMIT

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "topology"
# The first landing's twelve-transistor TH22, kept as the loader's example because its hold network
# shares one Z-gated device a side and so exercises more of the checks.
EXAMPLE = CASES / "th22_first" / "topology.toml"
EXAMPLE_CDL = CASES / "th22_first" / "sarail__th22_1.cdl"


# HELPERS

def edit(text, old, new, device=None):
    start, end = 0, len(text)
    if device is not None:
        start = text.index(f'name = "{device}"')
        end = text.find("\n\n", start)
        end = len(text) if end < 0 else end
    block = text[start:end]
    assert block.count(old) == 1, f"{old!r} is not once in {device or 'the example'}"
    return text[:start] + block.replace(old, new) + text[end:]


def variant(tmp_path, *changes):
    text = EXAMPLE.read_text()
    for change in changes:
        text = edit(text, *change)
    path = tmp_path / "topology.toml"
    path.write_text(text)
    return path


def line_of(path, needle, occurrence=1):
    found = [number for number, line in enumerate(path.read_text().splitlines(), start=1) if needle in line]
    return found[occurrence - 1]


def assert_refused(path, line, fragment, tmp_path):
    with pytest.raises(TopologyError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert fragment in message, message
    cdl = tmp_path / "out" / "refused.cdl"
    assert main([str(path), "--cdl", str(cdl)]) == 1
    assert not cdl.parent.exists()


@pytest.fixture(scope="module")
def example():
    return load(EXAMPLE)


# LOADER

def test_example_loads(example):
    assert example.cell == "sarail__th22_1"
    assert list(example.ports) == ["A", "B", "Z", "VGND", "VNB", "VPB", "VPWR"]
    assert example.groups == [("A",), ("B",)]
    assert example.outputs["Z"].storage == "X_Z"
    assert example.outputs["Z"].reset is None
    assert len(example.devices) == 12
    assert example.device("MN_OUT").fingers == 2
    assert example.device("MN_SET_A").w == 0.36


def test_example_strips(example):
    n_strip, p_strip = example.strips
    assert n_strip.side == "n" and p_strip.side == "p"
    assert [net for _, net in n_strip.gates] == ["Z", "B", "A", "A", "B", "X_Z", "X_Z"]
    assert n_strip.gates[-2:] == [("MN_OUT", "X_Z"), ("MN_OUT", "X_Z")]
    assert n_strip.nodes == ["n_hold", "X_Z", "n_set", "VGND", "n_hold", "VGND", "Z", "VGND"]
    assert p_strip.nodes == ["p_hold", "X_Z", "p_release", "VPWR", "p_hold", "VPWR", "Z", "VPWR"]


def test_first_device_turned_to_match_second(tmp_path):
    path = variant(
        tmp_path,
        ('"MN_HOLD1_Z", "MN_SET_B", "MN_SET_A", "MN_HOLD1_A", "MN_HOLD1_B"',
         '"MN_HOLD1_A", "MN_SET_A", "MN_SET_B", "MN_HOLD1_Z", "MN_HOLD1_B"'),
        ('"MP_HOLD0_Z", "MP_RELEASE_B", "MP_RELEASE_A", "MP_HOLD0_A", "MP_HOLD0_B"',
         '"MP_HOLD0_A", "MP_RELEASE_A", "MP_RELEASE_B", "MP_HOLD0_Z", "MP_HOLD0_B"'),
    )
    n_strip = load(path).strips[0]
    # MN_HOLD1_A has its drain n_hold on the left, opposite to its source-first default.
    assert n_strip.nodes == ["n_hold", "VGND", "n_set", "X_Z", "n_hold", "VGND", "Z", "VGND"]


def test_reversed_strips_give_reversed_nodes(tmp_path, example):
    text = EXAMPLE.read_text()
    for strip in example.strips:
        listed = ", ".join(f'"{name}"' for name in strip.devices)
        reversed_list = ", ".join(f'"{name}"' for name in reversed(strip.devices))
        text = text.replace(listed, reversed_list)
    path = tmp_path / "topology.toml"
    path.write_text(text)
    for original, turned in zip(example.strips, load(path).strips):
        assert turned.gates == original.gates[::-1]
        assert turned.nodes == original.nodes[::-1]


LIMIT_CASES = [
    ("special_nfet_width_0.41", None),
    ("special_nfet_width_0.42", "special_nfet_01v8 needs W < 0.42 um"),
    ("nfet_width_0.36", "nfet_01v8 needs W >= 0.42 um"),
    ("nfet_width_0.41", "nfet_01v8 needs W >= 0.42 um"),
    ("nfet_width_0.42", None),
    ("special_nfet_length_0.18", None),
    ("special_nfet_length_0.19", "needs L <= 0.18 um"),
    ("special_nfet_length_1", "needs L <= 0.18 um"),
    ("pfet_width_0.41", "pfet_01v8_hvt needs W >= 0.42 um"),
    ("pfet_width_0.42", None),
    ("nokit_model", "unknown model 'nokit_fd_pr__special_nfet_01v8'"),
]


def changed_device_line(path):
    example_lines = EXAMPLE.read_text().splitlines()
    case_lines = path.read_text().splitlines()
    matcher = difflib.SequenceMatcher(a=example_lines, b=case_lines, autojunk=False)
    changed = [
        number
        for tag, _, _, first, last in matcher.get_opcodes()
        if tag != "equal"
        for number in range(first, last)
    ]
    assert len(example_lines) == len(case_lines) and 1 <= len(changed) <= 2, path.name
    names = [number for number in range(changed[0] + 1) if case_lines[number].startswith("name = ")]
    name_line = names[-1]
    assert all(name_line < number < name_line + 9 for number in changed), f"{path.name} changes more than one device"
    return name_line + 1


@pytest.mark.parametrize("case, refusal", LIMIT_CASES, ids=[case for case, _ in LIMIT_CASES])
def test_model_and_finger_limits(case, refusal, tmp_path):
    path = CASES / f"{case}.toml"
    line = changed_device_line(path)
    if refusal is None:
        load(path)
    else:
        assert_refused(path, line, refusal, tmp_path)


def test_nfet_under_least_width_refused(tmp_path):
    path = variant(tmp_path, ("w = 0.36", "w = 0.35", "MN_SET_A"))
    assert_refused(path, line_of(path, 'name = "MN_SET_A"'), "no nfet model has fingers under 0.36 um", tmp_path)


def test_length_under_least_refused(tmp_path):
    path = variant(tmp_path, ("l = 0.15", "l = 0.14", "MP_OUT"))
    assert_refused(path, line_of(path, 'name = "MP_OUT"'), "needs L >= 0.15 um", tmp_path)


def extra_device(name, drain, gate, source):
    return (
        f'[[device]]\nname = "{name}"\nmodel = "sky130_fd_pr__special_nfet_01v8"\ndrain = "{drain}"\n'
        f'gate = "{gate}"\nsource = "{source}"\nbulk = "VNB"\nw = 0.36\nl = 0.15\n\n'
    )


ISLAND_DEVICES = """[[device]]
name = "MN_ISLAND_1"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "n_a"
gate = "A"
source = "n_b"
bulk = "VNB"
w = 0.36
l = 0.15

[[device]]
name = "MN_ISLAND_2"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "n_a"
gate = "B"
source = "n_b"
bulk = "VNB"
w = 0.36
l = 0.15

"""
ISLAND_STRIP = '\n[[strip]]\nside = "n"\ndevices = ["MN_ISLAND_1", "MN_ISLAND_2"]\n'


REFUSALS = {
    "drain net on one terminal": (
        [('drain = "n_hold"', 'drain = "n_spare"', "MN_HOLD1_B")],
        'name = "MN_HOLD1_B"', "net n_spare floats, it touches only the drain of MN_HOLD1_B",
    ),
    "gate net without driver": (
        [('gate = "B"', 'gate = "n_float"', "MN_HOLD1_B"), ('gate = "B"', 'gate = "n_float"', "MP_HOLD0_B")],
        'name = "MN_HOLD1_B"', "net n_float floats, it reaches only gates (MN_HOLD1_B, MP_HOLD0_B)",
    ),
    "port touched by no device": (
        [('B = "input"\n', 'B = "input"\nC = "input"\n')],
        'C = "input"', "port C is touched by no device",
    ),
    "nfet bulk on the nwell": (
        [('bulk = "VNB"', 'bulk = "VPB"', "MN_SET_B")],
        'name = "MN_SET_B"', "MN_SET_B: bulk VPB is not the pwell port",
    ),
    "set not input-complete": (
        [('set = "A & B"', 'set = "A"')],
        'set = "A"', "set of Z is not input-complete, it is true at A=1 B=0 with group B not DATA",
    ),
    "release not input-complete": (
        [('release = "!A & !B"', 'release = "!A"')],
        'release = "!A"', "release of Z is not input-complete, it is true at A=0 B=1 with group B not NULL",
    ),
    "set and release both true": (
        [('release = "!A & !B"', 'release = "!A & !B | A & B"')],
        "release = ", "set and release of Z are both true at A=1 B=1",
    ),
    "unknown pin in set": (
        [('set = "A & B"', 'set = "A & C"')],
        "set = ", "names C, which is not an input pin",
    ),
    "set does not parse": (
        [('set = "A & B"', 'set = "A & (B"')],
        "set = ", "does not parse, column 7: expected ')', found the end",
    ),
    "strip neighbours share no net": (
        [('"MN_HOLD1_Z", "MN_SET_B", "MN_SET_A"', '"MN_HOLD1_Z", "MN_SET_A", "MN_SET_B"')],
        '"MN_HOLD1_Z", "MN_SET_A"', "strip neighbours MN_HOLD1_Z and MN_SET_A share no diffusion net",
    ),
    "strip chain ends further with the source on the left": (
        [('"MN_HOLD1_Z", "MN_SET_B", "MN_SET_A", "MN_HOLD1_A"', '"MN_SET_A", "MN_SET_B", "MN_HOLD1_A", "MN_HOLD1_Z"')],
        'devices = ["MN_SET_A"', "strip neighbours MN_SET_B and MN_HOLD1_A share no diffusion net",
    ),
    "strip chain ends further with the drain on the left": (
        [('"MN_HOLD1_Z", "MN_SET_B", "MN_SET_A"', '"MN_SET_B", "MN_SET_A", "MN_HOLD1_Z"')],
        'devices = ["MN_SET_B"', "strip neighbours MN_SET_A and MN_HOLD1_Z share no diffusion net",
    ),
    "device in no strip": (
        [('"MN_HOLD1_B", "MN_OUT"]', '"MN_HOLD1_B"]')],
        'name = "MN_OUT"', "MN_OUT is in no strip",
    ),
    "device in two strips": (
        [('"MP_OUT"]\n', '"MP_OUT"]\n\n[[strip]]\nside = "n"\ndevices = ["MN_OUT"]\n')],
        'devices = ["MN_OUT"]', "MN_OUT is placed twice, also in strip 1",
    ),
    "pfet in an n strip": (
        [('side = "p"', 'side = "n"')],
        'devices = ["MP_HOLD0_Z"', "MP_HOLD0_Z is a pfet in the n strip",
    ),
    "gate columns differ": (
        [('gate = "A"', 'gate = "B"', "MN_HOLD1_A"), ('gate = "B"', 'gate = "A"', "MN_HOLD1_B")],
        'devices = ["MN_HOLD1_Z"', "gate column 4 carries B on MN_HOLD1_A but A on MP_HOLD0_A",
    ),
    "missing key": (
        [('gate = "A"\n', "", "MN_SET_A")],
        'name = "MN_SET_A"', "missing key 'gate'",
    ),
    "width as text": (
        [("w = 0.36", 'w = "0.36"', "MN_SET_A")],
        'w = "0.36"', "w must be a number, got '0.36'",
    ),
    "misspelt key": (
        [("fingers = 2", "finger = 2", "MN_OUT")],
        "finger = 2", "unknown key 'finger'",
    ),
    "device name twice": (
        [('name = "MN_HOLD1_B"', 'name = "MN_HOLD1_A"')],
        ('name = "MN_HOLD1_A"', 2), "device name MN_HOLD1_A used twice",
    ),
    "group pin not an input": (
        [('groups = [["A"], ["B"]]', 'groups = [["A"], ["Z"]]')],
        "groups = ", "group pin Z is not an input port",
    ),
    "pin in two groups": (
        [('groups = [["A"], ["B"]]', 'groups = [["A", "B"], ["B"]]')],
        "groups = ", "pin B is in two groups",
    ),
    "reset on an unknown pin": (
        [('storage = "X_Z"', 'storage = "X_Z"\nreset = { pin = "RST", value = 0 }')],
        "reset = ", "reset pin 'RST' is not an input pin",
    ),
    "reset value out of range": (
        [('storage = "X_Z"', 'storage = "X_Z"\nreset = { pin = "A", value = 2 }')],
        "reset = ", "reset value must be 0 or 1, got 2",
    ),
    "storage node driven by nothing": (
        [('storage = "X_Z"', 'storage = "X_Q"')],
        'storage = "X_Q"', "storage node X_Q is driven by no drain or source",
    ),
    "cell without the library prefix": (
        [('cell = "sarail__th22_1"', 'cell = "th22_1"')],
        'cell = "th22_1"', "lacks the library prefix sarail__",
    ),
    "port direction unknown": (
        [('VNB = "pwell"', 'VNB = "substrate"')],
        'VNB = "substrate"', "port VNB has direction 'substrate'",
    ),
    "second ground port": (
        [('VNB = "pwell"', 'VNB = "ground"')],
        'VNB = "ground"', "more than one ground port (VGND VNB)",
    ),
    "storage node on a port": (
        [('storage = "X_Z"', 'storage = "Z"')],
        'storage = "Z"', "storage node Z is a port",
    ),
    "width not a number": (
        [("w = 0.63", "w = nan", "MP_OUT")],
        "w = nan", "MP_OUT: w must be a finite positive number, got nan",
    ),
    "length not a number": (
        [("l = 0.15", "l = nan", "MN_SET_A")],
        "l = nan", "MN_SET_A: l must be a finite positive number, got nan",
    ),
    "width infinite": (
        [("w = 0.36", "w = inf", "MN_SET_A")],
        "w = inf", "MN_SET_A: w must be a finite positive number, got inf",
    ),
    "output inverter drains renamed": (
        [('drain = "Z"', 'drain = "Z_int"', "MN_OUT"), ('drain = "Z"', 'drain = "Z_int"', "MP_OUT")],
        'Z = "output"', "output Z is driven by no drain or source",
    ),
    "drain and source on ground": (
        [("# DIFFUSION STRIPS", extra_device("MN_DUMMY", "VGND", "A", "VGND") + "# DIFFUSION STRIPS"),
         ('"MN_HOLD1_B", "MN_OUT"]', '"MN_HOLD1_B", "MN_OUT", "MN_DUMMY"]')],
        'name = "MN_DUMMY"', "MN_DUMMY: drain and source are both VGND",
    ),
    "drain and source on a signal net": (
        [("# DIFFUSION STRIPS", extra_device("MN_EXTRA", "n_hold", "A", "n_hold") + "# DIFFUSION STRIPS"),
         ('devices = ["MN_HOLD1_Z"', 'devices = ["MN_EXTRA", "MN_HOLD1_Z"')],
        'name = "MN_EXTRA"', "MN_EXTRA: drain and source are both n_hold",
    ),
    "island that reaches no port": (
        [("# DIFFUSION STRIPS", ISLAND_DEVICES + "# DIFFUSION STRIPS"), ('"MP_OUT"]\n', '"MP_OUT"]\n' + ISLAND_STRIP)],
        'name = "MN_ISLAND_1"', "net n_a reaches no port through a channel",
    ),
    "input in no group": (
        [('groups = [["A"], ["B"]]', 'groups = [["A"]]'), ('release = "!A & !B"', 'release = "!A"')],
        "groups = ", "input B is in no group",
    ),
    "set never true on legal inputs": (
        [('groups = [["A"], ["B"]]', 'groups = [["A", "B"]]')],
        "set = ", "set of Z is never true on legal inputs",
    ),
    "release never true on legal inputs": (
        [('release = "!A & !B"', 'release = "!A & !B & (A | B)"')],
        "release = ", "release of Z is never true on legal inputs",
    ),
    "reset pin in a group": (
        [('storage = "X_Z"', 'storage = "X_Z"\nreset = { pin = "A", value = 0 }')],
        "reset = ", "reset pin A is in group A, but a reset pin belongs to no group",
    ),
    "net name with a space": (
        [('"n_set"', '"n set"', "MN_SET_A"), ('"n_set"', '"n set"', "MN_SET_B")],
        'name = "MN_SET_A"', "MN_SET_A: drain net 'n set' is not a name",
    ),
    "empty net name": (
        [('"n_set"', '""', "MN_SET_A"), ('"n_set"', '""', "MN_SET_B")],
        'name = "MN_SET_A"', "MN_SET_A: drain net '' is not a name",
    ),
    "cell name with a space": (
        [('cell = "sarail__th22_1"', 'cell = "sarail__th22 1"')],
        "cell = ", "cell name 'sarail__th22 1' is not a name",
    ),
    "device names equal but for case": (
        [('name = "MN_HOLD1_B"', 'name = "mn_hold1_a"'), ('"MN_HOLD1_B", "MN_OUT"]', '"mn_hold1_a", "MN_OUT"]')],
        'name = "mn_hold1_a"', "device name mn_hold1_a is MN_HOLD1_A to SPICE, which ignores case",
    ),
    "net names equal but for case": (
        [('drain = "X_Z"', 'drain = "x_z"', "MP_RELEASE_B"), ('drain = "X_Z"', 'drain = "x_z"', "MP_HOLD0_Z")],
        'name = "MP_RELEASE_B"', "MP_RELEASE_B: net x_z is X_Z to SPICE, which ignores case",
    ),
    "set nested too deep": (
        [('set = "A & B"', 'set = "' + "(" * 3000 + "A & B" + ")" * 3000 + '"')],
        "set = ", "nested more than",
    ),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refusal(case, tmp_path):
    changes, needle, fragment = REFUSALS[case]
    path = variant(tmp_path, *changes)
    needle, occurrence = needle if isinstance(needle, tuple) else (needle, 1)
    assert_refused(path, line_of(path, needle, occurrence), fragment, tmp_path)


def test_reset_entry_is_read(tmp_path):
    reset_device = '[[device]]\nname = "MN_RESET"\nmodel = "sky130_fd_pr__special_nfet_01v8"\ndrain = "X_Z"\ngate = "RST"\nsource = "VGND"\nbulk = "VNB"\nw = 0.36\nl = 0.15\n\n'
    path = variant(
        tmp_path,
        ('B = "input"\n', 'B = "input"\nRST = "input"\n'),
        ('storage = "X_Z"', 'storage = "X_Z"\nreset = { pin = "RST", value = 1 }'),
        ("# DIFFUSION STRIPS", reset_device + "# DIFFUSION STRIPS"),
        ('"MP_OUT"]\n', '"MP_OUT"]\n\n[[strip]]\nside = "n"\ndevices = ["MN_RESET"]\n'),
    )
    assert load(path).outputs["Z"].reset == Reset("RST", 1)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(TopologyError, match=f"^{path}: no such file"):
        load(path)
    assert main([str(path), "--cdl", str(tmp_path / "absent.cdl")]) == 1
    assert not (tmp_path / "absent.cdl").exists()


def test_garbled_toml(tmp_path):
    path = variant(tmp_path, ("w = 0.36", "w = 0.36 um", "MN_SET_B"))
    assert_refused(path, line_of(path, "w = 0.36 um"), "TOML syntax error", tmp_path)


# FUNCTION MODEL

def test_th22_sequence(example):
    state = {"Z": 0}
    sequence = [
        ((0, 0), 0),
        ((1, 0), 0),
        ((1, 1), 1),
        ((0, 1), 1),
        ((0, 0), 0),
        ((0, 1), 0),
        ((1, 1), 1),
        ((1, 0), 1),
        ((0, 0), 0),
    ]
    for (a, b), expected in sequence:
        state = next_state(example, {"A": a, "B": b}, state)
        assert state == {"Z": expected}, (a, b)


@pytest.mark.parametrize("partial", [{"A": 0, "B": 1}, {"A": 1, "B": 0}])
def test_th22_hysteresis(example, partial):
    asserted = next_state(example, {"A": 1, "B": 1}, {"Z": 0})
    assert next_state(example, partial, asserted) == {"Z": 1}
    released = next_state(example, {"A": 0, "B": 0}, {"Z": 1})
    assert next_state(example, partial, released) == {"Z": 0}


def test_next_state_needs_every_input(example):
    with pytest.raises(ValueError, match="no value for input B"):
        next_state(example, {"A": 1}, {"Z": 0})


def test_reset_wins(example):
    output = dataclasses.replace(example.outputs["Z"], reset=Reset("RST", 0))
    topology = dataclasses.replace(example, ports={**example.ports, "RST": "input"}, outputs={"Z": output})
    assert next_state(topology, {"A": 1, "B": 1, "RST": 1}, {"Z": 1}) == {"Z": 0}
    assert next_state(topology, {"A": 1, "B": 1, "RST": 0}, {"Z": 0}) == {"Z": 1}
    problems = check_network(topology)
    assert problems and all("RST=1" in problem for problem in problems)


def test_legal_inputs_and_groups(example):
    assert len(list(legal_inputs(example))) == 4
    dual = dataclasses.replace(example, groups=[("A", "B")])
    states = list(legal_inputs(dual))
    assert {"A": 1, "B": 1} not in states and len(states) == 3
    assert is_data(("A", "B"), {"A": 0, "B": 1}) and not is_data(("A", "B"), {"A": 0, "B": 0})
    assert is_null(("A", "B"), {"A": 0, "B": 0}) and not is_null(("A", "B"), {"A": 1, "B": 0})
    assert is_data(("A",), {"A": 1}) and is_null(("A",), {"A": 0})


def test_expressions():
    expression = Expression.parse("A | B & !(C | D)")
    assert expression.pins == ("A", "B", "C", "D")
    assert expression.evaluate({"A": 0, "B": 1, "C": 0, "D": 0})
    assert not expression.evaluate({"A": 0, "B": 1, "C": 0, "D": 1})
    for text, column in [("A &", 4), ("A $ B", 3), ("(A", 3), ("A B", 3), ("", 1)]:
        with pytest.raises(ExpressionError) as caught:
            Expression.parse(text)
        assert caught.value.column == column, text


@pytest.mark.parametrize("opening", ["(", "!", "!("])
def test_nesting_limit(opening):
    closing = ")" * opening.count("(")
    depth = NESTING_LIMIT // len(opening)
    assert Expression.parse(opening * depth + "A" + closing * depth).pins == ("A",)
    deeper = depth + 1
    with pytest.raises(ExpressionError, match=f"nested more than {NESTING_LIMIT} deep"):
        Expression.parse(opening * deeper + "A" + closing * deeper)


def test_prime_implicants(example):
    assert prime_implicants(example.outputs["Z"].set, ["A", "B"]) == [{"A": 1, "B": 1}]
    assert prime_implicants(example.outputs["Z"].release, ["A", "B"]) == [{"A": 0, "B": 0}]
    thand0 = Expression.parse("A & B | B & C | A & D")
    assert prime_implicants(thand0, "ABCD") == [{"A": 1, "B": 1}, {"A": 1, "D": 1}, {"B": 1, "C": 1}]
    assert prime_implicants(Expression.parse("A & B | A & !B"), "AB") == [{"A": 1}]
    with pytest.raises(ValueError, match="names C"):
        prime_implicants(Expression.parse("A & C"), "AB")


# SWITCH-LEVEL NETWORK

def test_example_network_matches_function(example):
    assert check_network(example) == []


def without_devices(text, *names):
    for name in names:
        start = text.index(f'[[device]]\nname = "{name}"')
        text = text[:start] + text[text.index("[[device]]", start + 1):]
    return text


def test_hold_device_removed_floats_storage(tmp_path):
    text = without_devices(EXAMPLE.read_text(), "MN_HOLD1_Z")
    text = edit(text, '"MN_HOLD1_Z", ', "")
    path = tmp_path / "topology.toml"
    path.write_text(text)
    problems = check_network(load(path))
    assert "Z: at A=1 B=0 with Z=1 held, storage X_Z floats, expected pulled low only" in problems
    assert all("Z=1 held" in problem and "floats" in problem for problem in problems)


def test_split_hold_branch_removed_floats_storage(tmp_path):
    # sarail__th22_1 holds Z high through Z.A + Z.B, one Z-gated nfet a branch. Without the Z.B
    # branch X_Z floats in the held state that B alone keeps.
    text = without_devices((ROOT / "cells" / "th22_1" / "topology.toml").read_text(), "MN_HOLD1_ZB", "MN_HOLD1_B")
    text = edit(text, '"MN_HOLD1_ZA", "MN_HOLD1_ZB", "MN_HOLD1_B", "MN_OUT"]', '"MN_HOLD1_ZA"]\n\n[[strip]]\nside = "n"\ndevices = ["MN_OUT"]')
    path = tmp_path / "topology.toml"
    path.write_text(text)
    problems = check_network(load(path))
    assert "Z: at A=0 B=1 with Z=1 held, storage X_Z floats, expected pulled low only" in problems
    assert all("Z=1 held" in problem and "floats" in problem for problem in problems)


def test_swap_that_changes_function_is_caught(tmp_path):
    # Swap A and B between the series set device and a parallel hold device on both sides, so that
    # the gate columns still line up and the loader accepts the fault.
    path = variant(
        tmp_path,
        ('gate = "A"', 'gate = "B"', "MN_SET_A"),
        ('gate = "B"', 'gate = "A"', "MN_HOLD1_B"),
        ('gate = "A"', 'gate = "B"', "MP_RELEASE_A"),
        ('gate = "B"', 'gate = "A"', "MP_HOLD0_B"),
    )
    problems = check_network(load(path))
    assert "Z: at A=0 B=1 with Z=0 held, storage X_Z is pulled low and high, expected pulled high only" in problems


def test_swap_inside_series_stack_keeps_function(tmp_path):
    path = variant(
        tmp_path,
        ('gate = "A"', 'gate = "B"', "MN_SET_A"),
        ('gate = "B"', 'gate = "A"', "MN_SET_B"),
        ('gate = "A"', 'gate = "B"', "MP_RELEASE_A"),
        ('gate = "B"', 'gate = "A"', "MP_RELEASE_B"),
    )
    assert check_network(load(path)) == []


def test_network_covers_the_output_pin(example):
    renamed = [
        dataclasses.replace(device, drain="Z_int") if device.name in ("MN_OUT", "MP_OUT") else device
        for device in example.devices
    ]
    problems = check_network(dataclasses.replace(example, devices=renamed))
    assert "Z: at A=0 B=0 with Z=0 held, output pin Z floats, expected pulled low only" in problems
    assert all("output pin Z floats" in problem for problem in problems)


def test_network_finds_an_output_stage_that_fights(example):
    turned = [
        dataclasses.replace(device, gate="A") if device.name == "MP_OUT" else device
        for device in example.devices
    ]
    problems = check_network(dataclasses.replace(example, devices=turned))
    assert "Z: at A=0 B=1 with Z=0 held, output pin Z is pulled low and high, expected pulled low only" in problems


def test_internal_gate_net_is_reported(tmp_path):
    path = variant(
        tmp_path,
        ('gate = "B"', 'gate = "n_set"', "MN_HOLD1_B"),
        ('gate = "B"', 'gate = "n_set"', "MP_HOLD0_B"),
    )
    problems = check_network(load(path))
    assert len(problems) == 2 and all("gate net n_set is not an input" in problem for problem in problems)


def test_command_checks_network(tmp_path):
    path = variant(tmp_path, ('gate = "A"', 'gate = "B"', "MN_SET_A"), ('gate = "A"', 'gate = "B"', "MP_RELEASE_A"))
    cdl = tmp_path / "fault.cdl"
    assert main([str(path), "--cdl", str(cdl)]) == 0
    cdl.unlink()
    assert main([str(path), "--cdl", str(cdl), "--check-network"]) == 1
    assert not cdl.exists()


# CDL

def test_cdl_of_example(example):
    lines = cdl_text(example).splitlines()
    assert lines[0] == "* sarail__th22_1 schematic, written by python -m sarail.topology from tests/cases/topology/th22_first/topology.toml"
    assert lines[1] == ".SUBCKT sarail__th22_1 A B VGND VNB VPB VPWR Z"
    assert lines[2] == "*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Z:O"
    devices = [line for line in lines if line.startswith("M")]
    assert len(devices) == 12
    assert "MMN_SET_A n_set A VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=1" in devices
    assert "MMN_OUT Z X_Z VGND VNB special_nfet_01v8 w=0.36 l=0.15 m=2" in devices
    assert "MMP_OUT Z X_Z VPWR VPB pfet_01v8_hvt w=0.63 l=0.15 m=2" in devices
    assert lines[-1] == ".ENDS"


def test_committed_cdl_is_current(tmp_path):
    target = tmp_path / "sarail__th22_1.cdl"
    result = subprocess.run(
        [sys.executable, "-m", "sarail.topology", str(EXAMPLE), "--cdl", str(target), "--check-network"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert target.read_text() == EXAMPLE_CDL.read_text()


def test_failed_write_leaves_no_file(example, tmp_path):
    target = tmp_path / "taken.cdl"
    target.mkdir()
    with pytest.raises(OSError):
        write_cdl(example, target)
    assert [path.name for path in tmp_path.iterdir()] == ["taken.cdl"]
    assert target.is_dir() and not any(target.iterdir())


def test_error_line_after_a_multi_line_string(tmp_path):
    text = EXAMPLE.read_text()
    text = text.replace('set = "A & B"', 'set = """\nA &\n[[device]]\nB"""')
    text = text.replace('name = "MN_HOLD1_B"\nmodel = "sky130_fd_pr__special_nfet_01v8"', 'name = "MN_HOLD1_B"\nmodel = "sky130_fd_pr__nfet_01v8"')
    path = tmp_path / "topology.toml"
    path.write_text(text)
    line = text.splitlines().index('name = "MN_HOLD1_B"') + 1
    with pytest.raises(TopologyError, match=rf"topology.toml:{line}: MN_HOLD1_B"):
        load(path)


# SHIFTED STRIPS

# The first landing's TH22D, whose strips are shifted by two columns.
SHIFTED = CASES / "th22d_first" / "topology.toml"


def test_strips_shifted_by_two_columns_are_read():
    topology = load(SHIFTED)
    n_gates = [gate for _, gate in topology.strips[0].gates]
    p_gates = [gate for _, gate in topology.strips[1].gates]
    assert len(n_gates) == len(p_gates)
    assert n_gates != p_gates
    assert n_gates[:-2] == p_gates[2:]


def test_shifted_strips_with_one_column_differing_are_refused(tmp_path):
    text = SHIFTED.read_text()
    # The shared columns carry A A B RST X_Z X_Z; move MN_RESET's gate to B so one of them differs.
    text = edit(text, 'gate = "RST"', 'gate = "B"', "MN_RESET")
    path = tmp_path / "topology.toml"
    path.write_text(text)
    with pytest.raises(TopologyError, match="gate column 1 carries A on MN_HOLD1_A but Z on MP_HOLD0_Z"):
        load(path)


# RESET IN THE NETWORK

RESET_CELLS = ROOT / "cells"
# The first landing's reset cells, with one Z-gated device a side in their hold networks.
FIRST = {"th22n_1": CASES / "th22n_first" / "topology.toml", "th22d_1": CASES / "th22d_first" / "topology.toml"}


def without(topology, name, **rewired):
    """The topology less one device, with other devices' terminals moved as given (device: {role: net})."""
    devices = []
    for device in topology.devices:
        if device.name == name:
            continue
        devices.append(dataclasses.replace(device, **rewired.get(device.name, {})))
    assert len(devices) == len(topology.devices) - 1, f"{topology.cell} has no device {name}"
    return dataclasses.replace(topology, devices=devices)


@pytest.mark.parametrize("cell", ["th22n_1", "th22d_1"])
def test_reset_cells_pass_the_network_check(cell):
    assert check_network(load(RESET_CELLS / cell / "topology.toml")) == []
    assert check_network(load(FIRST[cell])) == []


def test_output_stage_reset_without_its_pull_up_cut_is_fought():
    topology = load(FIRST["th22n_1"])
    problems = check_network(without(topology, "MP_RESET", MP_OUT={"source": "VPWR"}))
    assert problems and all("RST=1" in problem for problem in problems)
    assert "Z: at A=0 B=0 RST=1, output pin Z is pulled low and high with X_Z=0, so the reset does not act at the output stage" in problems


def test_output_stage_reset_without_its_pull_down_leaves_z_unforced():
    topology = load(FIRST["th22n_1"])
    problems = check_network(without(topology, "MN_RESET"))
    assert problems and all("RST=1" in problem for problem in problems)
    # At A=0 B=0 the release network happens to set X_Z high as a storage reset would, so Z is right there.
    assert not any(problem.startswith("Z: at A=0 B=0 RST=1") for problem in problems)
    assert "Z: at A=1 B=1 RST=1, output pin Z floats with X_Z=0, so the reset does not act at the output stage" in problems


def test_output_stage_reset_needs_a_storage_node_driven_one_way():
    # Without MP_HOLD0_Z, X_Z floats at A=1 B=0 once reset has forced Z low.
    topology = load(FIRST["th22n_1"])
    problems = check_network(without(topology, "MP_HOLD0_Z"))
    assert "Z: at A=1 B=0 RST=1, with Z at its reset value 0, storage X_Z floats, expected driven one way" in problems
    assert not any("RST=1" in problem and "output pin" in problem for problem in problems)


def test_storage_reset_without_its_pull_up_cut_is_fought():
    topology = load(FIRST["th22d_1"])
    rewired = {name: {"source": "VPWR"} for name in ("MP_RELEASE_A", "MP_HOLD0_A", "MP_HOLD0_B")}
    problems = check_network(without(topology, "MP_RESET", **rewired))
    assert "Z: at A=0 B=0 RST=1 with Z=0 held, storage X_Z is pulled low and high, expected pulled low only" in problems
    assert all("RST=1" in problem for problem in problems)


def test_storage_reset_at_the_pull_up_output_is_fought_without_its_pfet():
    # sarail__th22d_1 cuts its pull-up networks from X_Z with MP_RESET between p_pull and X_Z.
    topology = load(RESET_CELLS / "th22d_1" / "topology.toml")
    rewired = {name: {"drain": "X_Z"} for name in ("MP_RELEASE_B", "MP_HOLD0_ZA", "MP_HOLD0_ZB")}
    problems = check_network(without(topology, "MP_RESET", **rewired))
    assert "Z: at A=0 B=0 RST=1 with Z=0 held, storage X_Z is pulled low and high, expected pulled low only" in problems
    assert all("RST=1" in problem for problem in problems)


@pytest.mark.parametrize("cell", sorted(set(cells()) | {"th22_1", "th22_2", "th22n_1", "th22d_1", "th12_1", "th44_1"}))
def test_committed_cells_pass_the_network_check_and_their_cdl_is_current(cell, tmp_path):
    topology = RESET_CELLS / cell / "topology.toml"
    target = tmp_path / f"sarail__{cell}.cdl"
    result = subprocess.run(
        [sys.executable, "-m", "sarail.topology", str(topology), "--cdl", str(target), "--check-network"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (RESET_CELLS / cell / f"sarail__{cell}.cdl").read_text()
