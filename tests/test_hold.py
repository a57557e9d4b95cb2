import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sarail.benches import hold
from sarail.topology.loader import load
from sarail.topology.model import is_legal, next_state

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sarail.toml"
CASES = ROOT / "tests" / "cases" / "hold"
CELL = "sarail__th22_1"
TOPOLOGY = ROOT / "cells" / "th22_1" / "topology.toml"
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CORNER, PROCESS, VDD, TEMP = "ss_125C_1v60", "ss", 1.6, 125
COMPARED = ("a1_b0_high", "a1_b0_low")
LEAST = "a1_b0_low"
FORCE_STEP_V = 0.002
# Both methods find the fold of the same N-curve. The ramp reads it late by its lag, 0.25 % held high and
# 0.5 % held low when this was written, and 2 mV steps lose under 0.001 % at the flat top, so 2 % leaves
# four times the lag. A factor of 2 is 50 % off, and the two held values of a state differ by about 45 %
# at this corner, so a figure taken with the sense swapped fails too.
AGREEMENT = 0.02
QUASI_STATIC = 0.01
FORCED = re.compile(r"^(v\(z_\d+\)|i\(vforce_\d+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)


@pytest.fixture(scope="module")
def topology():
    return load(TOPOLOGY)


@pytest.fixture(scope="module")
def states(topology):
    return {state.name: state for state in hold.hysteresis_states(topology)}


def case_run(folder=CASES):
    return hold.Run(CELL, CORNER, VDD, CASES / "header.spice", CASES / "sarail__th22_1.spice", folder)


# HYSTERESIS STATES

def test_states_come_from_the_function_model(states):
    assert sorted(states) == ["a0_b1_high", "a0_b1_low", "a1_b0_high", "a1_b0_low"]
    assert states["a1_b0_high"].route == ({"A": 1, "B": 1}, {"A": 1, "B": 0})
    assert states["a1_b0_low"].route == ({"A": 0, "B": 0}, {"A": 1, "B": 0})
    assert [state.held for state in states.values()] == [1, 0, 1, 0]


def test_deck_acts_against_the_held_value(topology, states, tmp_path):
    pins = hold.subcircuit_pins(CASES / "sarail__th22_1.spice", CELL)
    text = hold.deck_text(topology, [states["a1_b0_high"], states["a1_b0_low"]], case_run(tmp_path), pins)
    assert re.search(r"(?m)^istress_1 0 meter_1 pwl", text) and re.search(r"(?m)^vmeter_1 meter_1 xdut_1\.x_z 0$", text)
    assert re.search(r"(?m)^istress_2 meter_2 0 pwl", text) and re.search(r"(?m)^vmeter_2 xdut_2\.x_z meter_2 0$", text)
    assert "set num_threads=1" in text


# LEAST AND BOUNDS

@pytest.mark.parametrize("order", [("a1_b0_low", "a1_b0_high"), ("a1_b0_high", "a1_b0_low")])
def test_least_in_either_order(order):
    values = {"a1_b0_low": 20.8, "a1_b0_high": 37.7}
    assert hold.least({name: values[name] for name in order}) == ("a1_b0_low", 20.8)


def values_with(flip_amperes=20.8e-6, held_volts=1.6):
    return {("a1_b0_high", "held"): held_volts, ("a1_b0_high", "flip"): flip_amperes}


@pytest.mark.parametrize("amperes", [1.999e-6, 2.001e-6, 499.9e-6])
def test_flip_current_read_in_microamperes(states, amperes):
    found = hold.margins(values_with(amperes), [states["a1_b0_high"]], case_run())
    assert found["a1_b0_high"] == pytest.approx(amperes * 1e6, rel=1e-12)


@pytest.mark.parametrize("amperes", [500.1e-6, -0.1e-6])
def test_flip_current_outside_the_ramp_fails(states, amperes):
    with pytest.raises(hold.BenchError, match=rf"{CELL} at {CORNER}, state a1_b0_high: .*outside the ramp"):
        hold.margins(values_with(amperes), [states["a1_b0_high"]], case_run())


def test_held_value_just_inside_the_band_is_read(states):
    assert hold.margins(values_with(held_volts=1.45), [states["a1_b0_high"]], case_run())


def test_held_value_just_outside_the_band_fails(states):
    with pytest.raises(hold.BenchError, match=rf"{CELL} at {CORNER}, state a1_b0_high: .*not reached"):
        hold.margins(values_with(held_volts=1.43), [states["a1_b0_high"]], case_run())


# RESULTS FILE

def test_results_are_read(states):
    values = hold.read_results(CASES / "results_good.txt", list(states.values()), case_run())
    assert values["a1_b0_low", "flip"] == 2.08077e-05
    assert len(values) == 8


@pytest.mark.parametrize(
    "case, message",
    [
        ("results_no_crossing.txt", rf"{CELL} at {CORNER}, state a1_b0_low: .*results_no_crossing\.txt:8: the output never crossed"),
        ("results_empty_held.txt", rf"{CELL} at {CORNER}, state a0_b1_low: .*results_empty_held\.txt:3: empty field"),
        ("results_garbled.txt", rf"{CELL} at {CORNER}, state a1_b0_high: .*results_garbled\.txt:6: cannot read"),
        ("results_nan.txt", rf"{CELL} at {CORNER}, state a0_b1_low: .*results_nan\.txt:3: cannot read 'a0_b1_low held nan'"),
        ("results_infinite.txt", rf"{CELL} at {CORNER}, state a1_b0_high: .*results_infinite\.txt:6: cannot read 'a1_b0_high flip -inf'"),
        ("results_overflow.txt", rf"{CELL} at {CORNER}, state a0_b1_high: .*results_overflow\.txt:2: flip '3\.77279E\+999' is not a finite number"),
        ("results_empty.txt", rf"{CELL} at {CORNER}, state a0_b1_high: .*results_empty\.txt has no held line"),
        ("missing.txt", rf"{CELL} at {CORNER}, states a0_b1_high, a0_b1_low, a1_b0_high, a1_b0_low: ngspice wrote no"),
    ],
)
def test_bad_results_fail(states, case, message):
    with pytest.raises(hold.BenchError, match=message):
        hold.read_results(CASES / case, list(states.values()), case_run())


# COMMAND

def command(tmp_path, netlist, path=None):
    environment = dict(os.environ)
    environment.update(
        SIGNOFF_HEADER=str(CASES / "header.spice"),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_VDD=str(VDD),
        SIGNOFF_TEMP=str(TEMP),
        SIGNOFF_CORNER=CORNER,
        SIGNOFF_PROCESS=PROCESS,
    )
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, "-m", "sarail.benches.hold", CELL], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("vdd", ["nan", "inf", "1.6V"])
def test_supply_that_is_no_finite_number_fails(tmp_path, monkeypatch, vdd):
    for name in hold.ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(hold.BenchError, match=re.escape(f"{CELL} at {CORNER}: SIGNOFF_VDD {vdd!r} is not a finite number")):
        hold.run_from_environment(CELL)


def test_missing_netlist_fails(tmp_path):
    result = command(tmp_path, tmp_path / "cells.spice")
    assert result.returncode == 1 and result.stdout == ""
    assert f"{CELL} at {CORNER}, states a0_b1_high, a0_b1_low, a1_b0_high, a1_b0_low: the netlist" in result.stderr
    assert "is missing" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    result = command(tmp_path, CASES / "sarail__th22_1.spice", path=tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert f"{CELL} at {CORNER}, states a0_b1_high" in result.stderr and "ngspice is not on PATH" in result.stderr


def test_aborted_transient_fails_despite_whole_results(tmp_path):
    result = command(tmp_path, CASES / "sarail__th22_1.spice", path=os.pathsep.join([str(CASES / "aborted"), "/usr/bin", "/bin"]))
    assert (tmp_path / "run" / "results.txt").read_text() == (CASES / "results_good.txt").read_text()
    assert result.returncode == 1 and result.stdout == ""
    assert f"{CELL} at {CORNER}, states a0_b1_high" in result.stderr and "Timestep too small" in result.stderr


@pytest.mark.parametrize(
    "case, message",
    [("no_subckt.spice", "no .subckt"), ("no_output_pin.spice", "lacks Z"), ("no_storage_node.spice", "has no net x_z")],
)
def test_netlist_without_the_cell_fails(states, tmp_path, case, message):
    run = hold.Run(CELL, CORNER, VDD, CASES / "header.spice", CASES / case, tmp_path)
    with pytest.raises(hold.BenchError, match=rf"{CELL} at {CORNER}, states a0_b1_high, .*{re.escape(message)}"):
        hold.simulate(load(TOPOLOGY), list(states.values()), run)


# SECOND SIMULATION

def spice_options():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def forced_deck(states, header, netlist, pins):
    steps = math.ceil(VDD / FORCE_STEP_V)
    lines = [f"* {CELL} storage node forced at {CORNER}", f'.include "{header}"', f'.include "{netlist}"', f"vsupply vpwr 0 {VDD:g}"]
    printed = []
    for index, state in enumerate(states, start=1):
        nodes = {"vgnd": "0", "vnb": "0", "vpb": "vpwr", "vpwr": "vpwr", "z": f"z_{index}"}
        for pin, value in state.inputs.items():
            nodes[pin.lower()] = f"{pin.lower()}_{index}"
            lines.append(f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {value * VDD:g}")
        lines.append(f"xdut_{index} {' '.join(nodes[pin.lower()] for pin in pins)} {CELL}")
        lines.append(f"vforce_{index} xdut_{index}.{state.storage.lower()} 0 {0 if state.held else VDD:g}")
        printed += [f"v(z_{index})", f"i(vforce_{index})"]
    control = ["set num_threads=1"]
    for step in range(steps + 1):
        for index, state in enumerate(states, start=1):
            level = min(step * FORCE_STEP_V, VDD)
            control.append(f"alter vforce_{index} dc={level if state.held else VDD - level:.6g}")
        control += ["op", f"print {' '.join(printed)}"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n", steps + 1


def read_forced(text, count, where):
    columns = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not re.match(r"^\s*(v\(z_|i\(vforce_)", line):
            continue
        match = FORCED.match(line.strip())
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            raise AssertionError(f"{where}:{number}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise AssertionError(f"{where}:{number}: {match.group(2)!r} is not a finite number")
        columns.setdefault(match.group(1).lower(), []).append(value)
    for name, values in columns.items():
        assert len(values) == count, f"{where}: {name} printed {len(values)} times, expected {count}"
    return columns


def peak_against(state, index, columns, where):
    """Greatest current the forcing source supplies against the held value before Z crosses VDD/2."""
    greatest = None
    for output, current in zip(columns[f"v(z_{index})"], columns[f"i(vforce_{index})"]):
        if (output < VDD / 2) if state.held else (output > VDD / 2):
            if greatest is None:
                raise AssertionError(f"{where}: state {state.name}, Z was past VDD/2 with the node at its held value")
            return greatest
        # A positive i(vforce) leaves the node through the source, so pushing into the node reads negative.
        against = -current if state.held else current
        greatest = against if greatest is None else max(greatest, against)
    raise AssertionError(f"{where}: state {state.name}, Z never crossed VDD/2 with the node forced to the other rail")


def run_forced(states, header, netlist, folder):
    folder.mkdir()
    text, count = forced_deck(states, header, netlist, hold.subcircuit_pins(netlist, CELL))
    (folder / "forced.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "forced.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"{log}: ngspice exit {done.returncode}"
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"^\s*(error|fatal)\b|aborted|too small", line, re.I)]
    assert not errors, f"{log}: {errors[0]}"
    columns = read_forced(done.stdout, count, log)
    return {state.name: peak_against(state, index, columns, log) * 1e6 for index, state in enumerate(states, start=1)}


@pytest.fixture(scope="module")
def simulated(topology, states, tmp_path_factory):
    built = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), CELL], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    folder = tmp_path_factory.mktemp("hold")
    header = folder / "header.spice"
    header.write_text(f".lib {MODELS} {PROCESS}\n.option seed=1 {spice_options()}\n.temp {TEMP}\n.param vdd={VDD}\n")
    compared = [states[name] for name in COMPARED]

    # The ramps stop at 100 uA, past every figure compared here, to keep the half-rate run short.
    def ramp(name, chosen, rate):
        return hold.simulate(topology, chosen, hold.Run(CELL, CORNER, VDD, header, netlist, folder / name), rate, 100)

    jobs = {
        "ramp": lambda: ramp("ramp", compared, hold.RAMP_RATE_UA_PER_NS),
        "half_rate": lambda: ramp("half_rate", [states[LEAST]], hold.RAMP_RATE_UA_PER_NS / 2),
        "forced": lambda: run_forced(compared, header, netlist, folder / "forced"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("name", COMPARED)
def test_forced_node_agrees_with_ramp(simulated, name):
    ramp, forced = simulated["ramp"][name], simulated["forced"][name]
    assert forced > 0, f"{name}: the forced node never needed current against the held value"
    assert abs(ramp - forced) <= AGREEMENT * forced, f"{name} at {CORNER}: ramp {ramp:.4g} uA, forced node {forced:.4g} uA"


def test_held_values_differ_beyond_the_agreement(simulated):
    high, low = (simulated["forced"][name] for name in COMPARED)
    assert abs(high - low) > 2 * AGREEMENT * max(high, low), f"high {high:.4g} uA and low {low:.4g} uA are too close to tell a swapped sense"


def test_ramp_is_quasi_static(simulated):
    full, half = simulated["ramp"][LEAST], simulated["half_rate"][LEAST]
    assert abs(full - half) <= QUASI_STATIC * half, f"{LEAST} at {CORNER}: {full:.4g} uA at full rate, {half:.4g} uA at half rate"


# CELLS OF THE REGISTER RANK

def partly_data(pins):
    """Every input state of single-rail groups with some rails high and some low."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins)) if 0 < sum(bits) < len(pins)]


@pytest.mark.parametrize("cell, rails", [("th22_2", "AB"), ("th22n_1", "AB"), ("th22d_1", "AB"), ("th44_1", "ABCD")])
def test_every_hysteresis_state_is_found_with_reset_low(cell, rails):
    topology = load(ROOT / "cells" / cell / "topology.toml")
    found = hold.hysteresis_states(topology)
    resets = [pin for pin in topology.pins("input") if pin not in rails]
    wanted = {(tuple(inputs.values()), held) for inputs in partly_data(list(rails)) for held in (0, 1)}
    assert {(tuple(state.inputs[rail] for rail in rails), state.held) for state in found} == wanted
    assert len(found) == len(wanted)
    for state in found:
        assert all(step[pin] == 0 for step in state.route for pin in resets), state.name


@pytest.mark.parametrize("cell", ["th24comp_1", "thand0_1"])
def test_held_states_of_two_rail_groups_have_routes_the_model_takes(cell):
    # At C=1 D=1 these gates hold Z high only after a rail rose again during partial NULL, so no
    # set state reaches it by dropping rails alone.
    topology = load(ROOT / "cells" / cell / "topology.toml")
    found = {state.name: state for state in hold.hysteresis_states(topology)}
    assert "a0_b0_c1_d1_high" in found
    for state in found.values():
        outputs = next_state(topology, state.route[0], {})
        assert state.route[0] == {pin: 0 for pin in state.route[0]} or outputs["Z"] == 1, state.name
        for before, after in zip(state.route, state.route[1:]):
            assert sum(before[pin] != after[pin] for pin in before) == 1, state.name
            assert is_legal(topology, after), state.name
            outputs = next_state(topology, after, outputs)
        assert outputs["Z"] == state.held, state.name


def test_hold_deck_drives_reset_low(tmp_path):
    topology = load(ROOT / "cells" / "th22n_1" / "topology.toml")
    states = hold.hysteresis_states(topology)
    netlist = ROOT / "cells" / "th22n_1" / "sarail__th22n_1.cdl"
    run = hold.Run("sarail__th22n_1", CORNER, VDD, CASES / "header.spice", netlist, tmp_path)
    text = hold.deck_text(topology, states, run, hold.subcircuit_pins(netlist, "sarail__th22n_1"))
    sources = re.findall(r"(?m)^vrst_(\d+) rst_\d+ 0 (.*)$", text)
    assert sources == [(str(index), "0") for index in range(1, len(states) + 1)]


def test_cell_that_never_holds_has_no_hold_bench():
    topology = load(ROOT / "cells" / "th12_1" / "topology.toml")
    with pytest.raises(hold.BenchError, match="sarail__th12_1: the function model has no hysteresis state"):
        hold.hysteresis_states(topology)
