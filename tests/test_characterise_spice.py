import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sarail.characterise.config import load_config
from sarail.characterise.session import LOADS_PF, SLEWS_NS, Job, run
from sarail.topology import load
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
    return float(match.group(1))


# STEP LIMIT (review R14)

def step_run(netlist, folder, scale):
    corners, options = load_config(CONFIG)
    job = Job(CELL, corners["ff_n40C_1v95"], TOPOLOGY, netlist, folder, options,
              slews=SLEWS_NS[:1], loads=LOADS_PF[:1], leakage=False, step_scale=scale)
    points, _ = run(job)
    return points[(0, 0, 0)]


# LEAKAGE AGAINST OPERATING POINTS (review R12)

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
        match = re.search(rf"^state {number} (\S+) (\S+)\s*$", output, re.MULTILINE)
        assert match, f"no state {number} in {folder / 'deck.log'}"
        assert float(match.group(1)) == pytest.approx(vdd * z, abs=0.1 * vdd), when
        values[when] = float(match.group(2))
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
