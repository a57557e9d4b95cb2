import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sarail.characterise.arcs import arcs, state_condition, states
from sarail.characterise.config import load_config
from sarail.characterise.liberty import Measured, arc_energy_pj, leakage_nw
from sarail.characterise.schematic import write_schematic_spice
from sarail.characterise.session import LOADS_PF, SETTLE_BOUND, SLEWS_NS, Job, run
from sarail.topology import cdl_text, load
from sarail.topology.cdl import port_order
from sarail.views.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sarail.toml"
CELL = "sarail__th22_1"
TOPOLOGY = load(ROOT / "cells" / "th22_1" / "topology.toml")
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
TYPICAL_LIBERTY = ROOT / "lib" / "sarail__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def netlist():
    gds = ROOT / "build" / "gds" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} is missing: run make built-views first"
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), CELL], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (ROOT / "build" / "extracted" / f"{CELL}.spice").resolve()


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    assert result.returncode == 0, output[-2000:]
    return output


def printed(output, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE | re.IGNORECASE)
    assert match, f"no {name} in the ngspice output"
    value = float(match.group(1))
    assert math.isfinite(value), f"{name} = {match.group(1)} in the ngspice output is not finite"
    return value


# STEP LIMIT (review R14)

def step_run(netlist, folder, scale):
    corners, options = load_config(CONFIG)
    job = Job(CELL, corners["ff_n40C_1v95"], TOPOLOGY, netlist, folder, options,
              slews=SLEWS_NS[:1], loads=LOADS_PF[:1], leakage=False, step_scale=scale)
    points, _ = run(job)
    return points[(0, 0, 0)]


# LEAKAGE AGAINST OPERATING POINTS (review R12)

def state_line(output, number, folder):
    """The two finite figures that a deck echoes as 'state NUMBER first second'."""
    match = re.search(rf"^state {number} (\S+) (\S+)\s*$", output, re.MULTILINE)
    assert match, f"no state {number} in {folder / 'deck.log'}"
    first, second = float(match.group(1)), float(match.group(2))
    assert math.isfinite(first) and math.isfinite(second), f"state {number} in {folder / 'deck.log'} is not finite"
    return first, second


STATES = {"!A&!B": (0, 0, 0), "!A&B&Z": (0, 1, 1), "A&B": (1, 1, 1)}


def leakage_ops(netlist, folder, gmin):
    vdd = 1.8
    steps = []
    for number, (a, b, z) in enumerate(STATES.values()):
        steps += [
            f"alterparam guess={vdd * z}",
            "reset",
            f"alter va dc={vdd * a}",
            f"alter vb dc={vdd * b}",
            "op",
            f"let level_{number} = v(z)",
            f"let leakage_{number} = -(i(vpwr) + i(vpb)) * {vdd} * 1e9",
            f"echo state {number} $&level_{number} $&leakage_{number}",
        ]
    output = ngspice(folder, f"""* {CELL} leakage operating points
.lib "{MODELS}" tt
.include "{netlist}"
.options gmin={gmin}
.temp 25
.param guess=0
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
va a 0 0
vb b 0 0
xdut a b 0 0 vpb vpwr z {CELL}
.nodeset v(z)={{guess}} v(xdut.x_z)={{{vdd}-guess}}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
""")
    values = {}
    for number, (when, (_, _, z)) in enumerate(STATES.items()):
        level, leakage = state_line(output, number, folder)
        assert level == pytest.approx(vdd * z, abs=0.1 * vdd), when
        values[when] = leakage
    return values


# ENERGY AGAINST C VDD^2 OF THE SWITCHED NODES

def node_capacitances(netlist, folder):
    """Wiring capacitance from the extracted netlist plus device capacitance at the NULL operating point, in F."""
    devices = []
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("X"):
            instance = f"m.xdut.{words[0].lower()}.m{words[5]}"
            devices.append((instance, words[1].lower(), words[2].lower(), words[3].lower()))
            for name in ("cgg", "cdd", "css", "capbd", "capbs"):
                lines.append(f"print @{instance}[{name}]")
    output = ngspice(folder, f"""* {CELL} capacitances at NULL
.lib "{MODELS}" tt
.include "{netlist}"
.options gmin=1e-15
.temp 25
vpwr vpwr 0 1.8
va a 0 0
vb b 0 0
xdut a b 0 0 vpwr vpwr z {CELL}
.control
set num_threads=1
op
{chr(10).join(lines)}
.endc
.end
""")
    capacitance = {}

    def add(net, value):
        capacitance[net] = capacitance.get(net, 0.0) + value

    for instance, drain, gate, source in devices:
        def value(name):
            return printed(output, f"@{instance}[{name}]")
        add(gate, value("cgg"))
        add(drain, value("cdd") + value("capbd"))
        add(source, value("css") + value("capbs"))
    for line in netlist.read_text().splitlines():
        if line.startswith("Cw"):
            _, first, second, farads = line.split()
            add(first.lower(), float(farads))
            add(second.lower(), float(farads))
    return capacitance


def test_energy_per_arc_is_the_switched_nodes_c_vdd_squared(simulations):
    capacitance = simulations["capacitance"]
    vdd = 1.8
    cell = read(TYPICAL_LIBERTY).cell(CELL)
    powers = {(power.related_pin, power.when): power for power in cell.pin("Z").internal_power}
    # At the fastest slew and the middle load, so that a load's C VDD^2 given to the wrong edge shows.
    rise = powers[("A", "B")].tables["rise_power"].at(0, 2) * 1e-12
    fall = powers[("A", "!B")].tables["fall_power"].at(0, 2) * 1e-12
    # A rising last pulls X_Z low and the output inverter charges Z from VPWR.
    rise_hand = capacitance["z"] * vdd ** 2
    # A falling last charges X_Z and p_release through the release pfets.
    fall_hand = (capacitance["x_z"] + capacitance["p_release"]) * vdd ** 2
    # Short-circuit current comes on top, so the simulation lies above the hand figure, by well under 2.
    assert 1.0 < rise / rise_hand < 1.6, (rise, rise_hand)
    assert 1.0 < fall / fall_hand < 1.6, (fall, fall_hand)


# RUNS

@pytest.fixture(scope="module")
def simulations(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    work = {
        "step": lambda: step_run(netlist, folder / "step", 1.0),
        "half_step": lambda: step_run(netlist, folder / "half_step", 0.5),
        "gmin_1e-15": lambda: leakage_ops(netlist, folder / "gmin_1e-15", "1e-15"),
        "gmin_1e-12": lambda: leakage_ops(netlist, folder / "gmin_1e-12", "1e-12"),
        "capacitance": lambda: node_capacitances(netlist, folder / "capacitance"),
    }
    workers = max(1, min(len(work), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(function) for name, function in work.items()}
        return {name: future.result() for name, future in futures.items()}


def test_fastest_point_agrees_at_half_the_step(simulations):
    coarse, fine = simulations["step"], simulations["half_step"]
    for name in ("delay_rise", "transition_rise", "delay_fall", "transition_fall"):
        assert coarse[name] == pytest.approx(fine[name], rel=0.01), name


@pytest.mark.parametrize("when", list(STATES))
def test_liberty_leakage_is_the_operating_point_at_the_configured_gmin(simulations, when):
    cell = read(TYPICAL_LIBERTY).cell(CELL)
    stated = [leakage.value for leakage in cell.leakage_power if leakage.when == when]
    assert len(stated) == 1, f"{TYPICAL_LIBERTY} has {len(stated)} leakage groups when {when}"
    low = simulations["gmin_1e-15"][when]
    default = simulations["gmin_1e-12"][when]
    assert stated[0] == pytest.approx(low, rel=0.02)
    # ngspice's default gmin reads at least half as much again, so a Liberty made at it would fail above.
    assert default > 1.5 * low


# A NEGATIVE ARC ON THE SCHEMATIC

RESET_CELL = "sarail__th22n_1"
RESET_TOPOLOGY = load(ROOT / "cells" / "th22n_1" / "topology.toml")
RESET_ARC = next(index for index, arc in enumerate(arcs(RESET_TOPOLOGY)) if arc.pin == "RST")
# Input levels and held values at the start and the end of the output rise that RST falling gives.
RISE_ENDS = {"start": {"a": 1, "b": 1, "rst": 1, "z": 0, "x_z": 0}, "end": {"a": 1, "b": 1, "rst": 0, "z": 1, "x_z": 0}}
HELD_ARC = next(index for index, arc in enumerate(arcs(RESET_TOPOLOGY)) if arc.held and dict(arc.rise_side) == {"A": 1, "B": 0})
# The same at the ends of the output fall that RST rising gives with A high, B low and Z held high.
HELD_ENDS = {"start": {"a": 1, "b": 0, "rst": 0, "z": 1, "x_z": 0}, "end": {"a": 1, "b": 0, "rst": 1, "z": 0, "x_z": 1}}


def schematic_capacitances(netlist, folder, options, levels):
    """Device capacitance on each net of the schematic at one operating point, in F."""
    instances = []
    lines = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("X"):
            instance = f"m.xdut.{words[0].lower()}.m{words[5]}"
            instances.append((instance, words[1].lower(), words[2].lower(), words[3].lower()))
            lines += [f"print @{instance}[{name}]" for name in ("cgg", "cdd", "css", "capbd", "capbs")]
    vdd = 1.8
    output = ngspice(folder, f"""* {RESET_CELL} capacitances
.lib "{MODELS}" tt
.include "{netlist}"
.options {options}
.temp 25
vpwr vpwr 0 {vdd}
va a 0 {vdd * levels["a"]}
vb b 0 {vdd * levels["b"]}
vrst rst 0 {vdd * levels["rst"]}
xdut a b rst 0 0 vpwr vpwr z {RESET_CELL}
.nodeset v(z)={vdd * levels["z"]} v(xdut.x_z)={vdd * levels["x_z"]}
.control
set num_threads=1
op
print v(z)
{chr(10).join(lines)}
.endc
.end
""")
    assert printed(output, "v(z)") == pytest.approx(vdd * levels["z"], abs=0.1 * vdd)
    capacitance = {}
    for instance, drain, gate, source in instances:
        def value(name):
            return printed(output, f"@{instance}[{name}]")
        for net, share in ((gate, value("cgg")), (drain, value("cdd") + value("capbd")), (source, value("css") + value("capbs"))):
            capacitance[net] = capacitance.get(net, 0.0) + share
    return capacitance


@pytest.fixture(scope="module")
def reset_run(tmp_path_factory):
    """th22n_1 at tt on its schematic at the fastest slew and 22.9 fF, and its capacitances at both ends of the output rise."""
    folder = tmp_path_factory.mktemp("reset")
    cdl = folder / f"{RESET_CELL}.cdl"
    cdl.write_text(cdl_text(RESET_TOPOLOGY))
    netlist = write_schematic_spice(cdl, folder / f"{RESET_CELL}.spice").resolve()
    corners, options = load_config(CONFIG)
    job = Job(RESET_CELL, corners["tt_025C_1v80"], RESET_TOPOLOGY, netlist, folder / "session", options,
              slews=SLEWS_NS[:1], loads=LOADS_PF[2:3])
    points, leakage = run(job)
    # The session ran one grid point, so its figures are filed under the writer's index of 22.9 fF.
    filed = {(arc, 0, 2): points[(arc, 0, 0)] for arc in (RESET_ARC, HELD_ARC)}
    measured = Measured(RESET_TOPOLOGY, corners["tt_025C_1v80"], filed, leakage, 1.0)
    capacitance = {end: schematic_capacitances(netlist, folder / end, options, levels) for end, levels in RISE_ENDS.items()}
    capacitance |= {f"held_{end}": schematic_capacitances(netlist, folder / f"held_{end}", options, levels)
                    for end, levels in HELD_ENDS.items()}
    return measured, capacitance


def test_negative_arc_is_measured_on_its_own_edges(reset_run):
    measured, _ = reset_run
    values = measured.points[(RESET_ARC, 0, 2)]
    # A measure on the wrong edge would wait for the next phase, 2.4 ns later.
    for name in ("delay_rise", "delay_fall", "transition_rise", "transition_fall"):
        assert 0 < values[name] < 1e-9, (name, values[name])
    # RST rising pulls Z low through one nfet, and RST falling lets two pfets in series pull it high.
    assert values["delay_fall"] < values["delay_rise"]


def test_energy_of_a_negative_arc_is_the_output_nodes_c_vdd_squared(reset_run):
    measured, capacitance = reset_run
    vdd = 1.8
    arc = arcs(RESET_TOPOLOGY)[RESET_ARC]
    rise = arc_energy_pj(measured, arc, RESET_ARC, 0, 2, "rise") * 1e-12
    fall = arc_energy_pj(measured, arc, RESET_ARC, 0, 2, "fall") * 1e-12
    # RST falling turns MP_RESET on, which charges p_out and, through MP_OUT, Z from VPWR. Both pfets go from
    # off to strong inversion on this edge, so the capacitance at one end alone is far off: the hand figure
    # takes the mean of both ends, a trapezoid over the swing.
    switched = [capacitance[end]["z"] + capacitance[end]["p_out"] for end in RISE_ENDS]
    rise_hand = sum(switched) / len(switched) * vdd ** 2
    assert 1.0 < rise / rise_hand < 1.6, (rise, rise_hand, switched)
    # RST rising charges no node from VPWR, so only short-circuit charge is left. The load's 74 fJ taken
    # off this edge instead of the rise would leave it far below zero.
    assert abs(fall) < 0.5 * rise_hand, (fall, rise_hand)


def held_hand_figure(capacitance, nets):
    switched = [sum(capacitance[f"held_{end}"][net] for net in nets) for end in HELD_ENDS]
    return sum(switched) / len(switched) * 1.8 ** 2


def held_fall(reset_run):
    measured, _ = reset_run
    return arc_energy_pj(measured, arcs(RESET_TOPOLOGY)[HELD_ARC], HELD_ARC, 0, 2, "fall") * 1e-12


# The first hand figure took p_hold_a and p_release as whole swings and read 11.02 fJ against the simulation's 10.76 fJ.
@pytest.mark.xfail(strict=True, reason="signoff/pending tests:held_reset_energy_with_p_hold_a")
def test_energy_of_a_reset_out_of_a_held_state_with_p_hold_a(reset_run):
    _, capacitance = reset_run
    ratio = held_fall(reset_run) / held_hand_figure(capacitance, ("x_z", "p_hold_a", "p_release"))
    assert 1.0 < ratio < 1.6, ratio


def test_energy_of_a_reset_out_of_a_held_state_is_the_storage_nodes_c_vdd_squared(reset_run):
    _, capacitance = reset_run
    # Z falls through MN_RESET and takes no charge from VPWR. Z low turns on the Z-gated hold-0 pfets, and with B
    # low X_Z rises the whole swing from VPWR through MP_HOLD0_B. p_hold_a and p_release follow it from part way
    # up, 1.36 V and 0.74 V in a probe of the session's transient at the fastest slew and 0.5 fF, so they and
    # short-circuit current add on top of X_Z's figure.
    ratio = held_fall(reset_run) / held_hand_figure(capacitance, ("x_z",))
    assert 1.0 < ratio < 1.6, ratio


# SETTLING AT THE SLOWEST POINT

@pytest.fixture(scope="module")
def slowest_reset_point(tmp_path_factory):
    """th22n_1 at ss on its schematic at the slowest slew and the largest load, where its output rise is the weakest."""
    folder = tmp_path_factory.mktemp("settle")
    cdl = folder / f"{RESET_CELL}.cdl"
    cdl.write_text(cdl_text(RESET_TOPOLOGY))
    netlist = write_schematic_spice(cdl, folder / f"{RESET_CELL}.spice").resolve()
    corners, options = load_config(CONFIG)
    job = Job(RESET_CELL, corners["ss_125C_1v60"], RESET_TOPOLOGY, netlist, folder / "session", options,
              slews=SLEWS_NS[-1:], loads=LOADS_PF[-1:], leakage=False)
    points, _ = run(job)
    return points


@pytest.mark.parametrize("arc", [arc.name for arc in arcs(RESET_TOPOLOGY)])
def test_weakest_output_settles_well_inside_its_window(slowest_reset_point, arc):
    index = [entry.name for entry in arcs(RESET_TOPOLOGY)].index(arc)
    values = slowest_reset_point[(index, 0, 0)]
    vdd = 1.6
    # The reader refuses more than the bound. A tenth of it leaves room for the extracted netlist's capacitance.
    assert abs(vdd - values["settle_rise"]) < SETTLE_BOUND / 10 * vdd, values["settle_rise"]
    assert abs(values["settle_fall"]) < SETTLE_BOUND / 10 * vdd, values["settle_fall"]


# LEAKAGE OF A RETRIED OPERATING POINT

GATES = ("th24comp_1", "thand0_1")
SLOW = "ss_125C_1v60"


def held_output_ops(topology, netlist, corner, options, folder):
    """Each static state's leakage in pW, from an operating point with its output held at its rail by a source."""
    vdd = corner.vdd
    pins = topology.pins("input")
    outputs = topology.pins("output")
    sources = [f"v_{name.lower()} {name.lower()} 0 0" for name in pins + outputs]
    steps = []
    cell_states = states(topology)
    for number, state in enumerate(cell_states):
        levels = dict(state.inputs) | dict(state.outputs)
        steps += [f"alter v_{name.lower()} dc={vdd * levels[name]:g}" for name in pins + outputs]
        # An output held high takes the leakage of its nfet from the source, not through its pfet from VPWR,
        # so the power that source delivers counts too.
        delivered = "".join(f" - i(v_{name.lower()}) * {vdd * levels[name]:g}" for name in outputs)
        steps += [
            "op",
            f"let leakage = (-(i(v_vpwr) + i(v_vpb)) * {vdd:g}{delivered}) * 1e12",
            "let held = " + " + ".join(f"abs(i(v_{name.lower()}))" for name in outputs),
            f'echo "state {number} $&leakage $&held"',
        ]
    output = ngspice(folder, f"""* {topology.cell} leakage with its output held by a source
.lib "{MODELS}" {corner.process}
.include "{netlist}"
.options {options}
.temp {corner.temp:g}
v_vpwr vpwr 0 {vdd:g}
v_vpb vpb 0 {vdd:g}
v_vgnd vgnd 0 0
v_vnb vnb 0 0
{chr(10).join(sources)}
xdut {' '.join(port.lower() for port in port_order(topology))} {topology.cell}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
""")
    values = {}
    for number, state in enumerate(cell_states):
        leakage, held = state_line(output, number, folder)
        # A source that holds an output against its own drive carries tens of uA, not pA.
        assert held < 1e-9, (state_condition(state), held)
        values[state_condition(state)] = leakage
    return values


@pytest.fixture(scope="module")
def gate_leakage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("retried")
    corners, options = load_config(CONFIG)
    corner = corners[SLOW]
    found = {}
    for name in GATES:
        topology = load(ROOT / "cells" / name / "topology.toml")
        gds = ROOT / "build" / "gds" / f"{topology.cell}.gds"
        assert gds.is_file(), f"{gds} is missing: run make built-views first"
        result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), topology.cell], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        netlist = (ROOT / "build" / "extracted" / f"{topology.cell}.spice").resolve()
        job = Job(topology.cell, corner, topology, netlist, folder / name / "session", options, slews=(), loads=())
        _, leakage = run(job)
        measured = Measured(topology, corner, {}, leakage, 1.0)
        session = {state_condition(state): leakage_nw(measured, index) * 1e3 for index, state in enumerate(states(topology))}
        found[name] = (session, held_output_ops(topology, netlist, corner, options, folder / name / "held"))
    return found


# The session's first operating point of th24comp_1 !A&B&!C&!D&!Z and of thand0_1 !A&!B&!C&D&!Z and !A&!B&C&D&!Z
# falls into the other held state at ss 125 C, so these states take the retry.
GATE_STATES = [
    (name, when) for name in GATES
    for when in (state_condition(state) for state in states(load(ROOT / "cells" / name / "topology.toml")))
]


@pytest.mark.parametrize("name, when", GATE_STATES)
def test_session_leakage_at_ss_is_the_state_held_by_a_source(gate_leakage, name, when):
    session, held = gate_leakage[name]
    assert session[when] == pytest.approx(held[when], rel=0.02)


@pytest.mark.parametrize("name, when", GATE_STATES)
def test_committed_leakage_at_ss_is_the_state_held_by_a_source(gate_leakage, name, when):
    _, held = gate_leakage[name]
    topology = load(ROOT / "cells" / name / "topology.toml")
    cell = read(ROOT / "lib" / f"sarail__{SLOW}.lib").cell(topology.cell)
    stated = [leakage.value for leakage in cell.leakage_power if leakage.when == when]
    assert len(stated) == 1, when
    assert stated[0] * 1e3 == pytest.approx(held[when], rel=0.02)
