import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sarail.topology.loader import TopologyError, load
from sarail.topology.model import input_pins, is_legal, legal_inputs, next_state, reachable

ROOT = Path(__file__).resolve().parents[2]
CELL_PREFIX = "sarail__"

# The ramp is slow enough that half its rate moves the figure by under 1 % (tests/test_hold.py).
# It ends at about three times the greatest figure, 172 uA held high at ff -40 C.
RAMP_RATE_UA_PER_NS = 0.02
RAMP_END_UA = 500
STEP_NS = 2
EDGE_NS = 0.05
SETTLE_NS = 10
# Keep the step limit at 1 ns, since a 20 ns limit read the least margin 0.9 % low.
MAX_STEP_NS = 1
HELD_BAND = 0.1

DECK = "hold.sp"
LOG = "ngspice.log"
RESULTS = "results.txt"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
QUANTITIES = ("held", "flip")

# Failed measures are read from the results file instead, where they name their state.
_NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|could not find a valid modelname|"
    r"unable to open|too (few|many) parameters for subcircuit",
    re.I,
)
_FAILED_MEASURE = re.compile(r"^\s*error: (measure\s|&\w+: no such variable)|^\s*meas\w*\s.*failed!\s*$", re.I)
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class State:
    name: str
    output: str
    storage: str
    held: int
    route: tuple

    @property
    def inputs(self):
        return self.route[-1]


@dataclass(frozen=True)
class Run:
    cell: str
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    def where(self, states):
        names = ", ".join(state.name for state in states)
        return f"{self.cell} at {self.corner}, state{'s' if len(states) > 1 else ''} {names}"


# HYSTERESIS STATES

def topology_path(cell):
    if not cell.startswith(CELL_PREFIX):
        raise BenchError(f"{cell}: not a cell of this library, its name lacks {CELL_PREFIX}")
    return ROOT / "cells" / cell[len(CELL_PREFIX):] / "topology.toml"


def _key(inputs):
    return tuple(sorted(inputs.items()))


def _reset_active(topology, inputs):
    return any(output.reset is not None and inputs[output.reset.pin] for output in topology.outputs.values())


def reachable_keys(topology):
    return {(_key(inputs), _key(outputs)) for inputs, outputs in reachable(topology)}


def route(topology, output, inputs, held):
    """Input states from a start that the operating point settles to, one rail at a time, ending in inputs."""
    pins = input_pins(topology)
    if held:
        starts = [
            candidate for candidate in legal_inputs(topology)
            if not _reset_active(topology, candidate)
            and output.set.evaluate(candidate)
            and all(candidate[pin] >= inputs[pin] for pin in pins)
        ]
        if not starts:
            return walk_from_null(topology, output, inputs, held)
        start = min(starts, key=lambda candidate: sum(candidate.values()))
    else:
        start = {pin: 0 for pin in pins}
    steps = [start]
    for pin in pins:
        if steps[-1][pin] != inputs[pin]:
            steps.append(dict(steps[-1], **{pin: inputs[pin]}))
    outputs = next_state(topology, steps[0], {})
    for step in steps[1:]:
        outputs = next_state(topology, step, outputs)
    if outputs[output.name] != held:
        return walk_from_null(topology, output, inputs, held)
    return tuple(steps)


def walk_from_null(topology, output, inputs, held):
    """The shortest walk of legal one-rail steps from NULL that the model takes to the held value.

    A gate with two-rail groups holds some values only after a rail rose again while the input was
    partly NULL, so dropping rails from a set state cannot reach them.
    """
    pins = input_pins(topology)
    null = {pin: 0 for pin in pins}
    start = (_key(null), _key(next_state(topology, null, {})))
    before = {start: None}
    queue = [(null, next_state(topology, null, {}))]
    for state, outputs in queue:
        if state == inputs and outputs[output.name] == held:
            walk, key = [], (_key(state), _key(outputs))
            while key is not None:
                walk.append(dict(key[0]))
                key = before[key]
            return tuple(reversed(walk))
        for pin in pins:
            following = dict(state, **{pin: 1 - state[pin]})
            if not is_legal(topology, following) or _reset_active(topology, following):
                continue
            values = next_state(topology, following, outputs)
            key = (_key(following), _key(values))
            if key not in before:
                before[key] = (_key(state), _key(outputs))
                queue.append((following, values))
    return None


def state_name(topology, output, inputs, held):
    parts = [f"{pin.lower()}{inputs[pin]}" for pin in input_pins(topology)]
    if len(topology.outputs) > 1:
        parts.insert(0, output.name.lower())
    return "_".join(parts + ["high" if held else "low"])


def hysteresis_states(topology):
    found = reachable_keys(topology)
    states = []
    for output in topology.outputs.values():
        for inputs in legal_inputs(topology):
            if _reset_active(topology, inputs) or output.set.evaluate(inputs) or output.release.evaluate(inputs):
                continue
            for held in (1, 0):
                if not any(dict(values).get(output.name) == held for key, values in found if key == _key(inputs)):
                    continue
                name = state_name(topology, output, inputs, held)
                steps = route(topology, output, inputs, held)
                if steps is None:
                    raise BenchError(f"{topology.cell}, state {name}: the model reaches it, but no walk from NULL with every reset low does")
                states.append(State(name, output.name, output.storage, held, steps))
    if not states:
        raise BenchError(f"{topology.cell}: the function model has no hysteresis state")
    return states


# DECK

def subcircuit_pins(netlist, cell):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", re.I)
    for line in netlist.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return match.group(1).split()
    raise BenchError(f"{netlist}: no .subckt {cell}")


def check_storage(netlist, cell, states):
    """Refuse a storage net that the subcircuit lacks, which ngspice would take as a new floating node."""
    nets = set()
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and not words[0].startswith("*"):
            nets.update(words[1:])
    for state in states:
        if state.storage.lower() not in nets:
            raise BenchError(f"{netlist}: .subckt {cell} has no net {state.storage.lower()}, the storage node of {state.output}")


def ramp_times(states, rate, end_ua=RAMP_END_UA):
    steps = max(len(state.route) for state in states)
    start = steps * STEP_NS + SETTLE_NS
    return start, start + end_ua / rate


def _source(name, node, levels, vdd):
    if len(set(levels)) == 1:
        return f"{name} {node} 0 {levels[0] * vdd:g}"
    points = [f"0 {levels[0] * vdd:g}"]
    for index in range(1, len(levels)):
        time = index * STEP_NS
        points += [f"{time:g}n {levels[index - 1] * vdd:g}", f"{time + EDGE_NS:g}n {levels[index] * vdd:g}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def deck_text(topology, states, run, pins, rate=RAMP_RATE_UA_PER_NS, end_ua=RAMP_END_UA):
    start, end = ramp_times(states, rate, end_ua)
    supply = {"power": "vpwr", "nwell": "vpwr", "ground": "0", "pwell": "0"}
    lines = [
        f"* {topology.cell} hold margin at {run.corner}",
        f'.include "{run.header}"',
        f'.include "{run.netlist}"',
        f"vsupply vpwr 0 {run.vdd:g}",
    ]
    missing = [port for port in topology.ports if port.lower() not in {pin.lower() for pin in pins}]
    if missing:
        raise BenchError(f"{run.netlist}: .subckt {topology.cell} lacks {', '.join(missing)} of {topology.path}")
    control = ["set num_threads=1", f"tran {MAX_STEP_NS:g}n {end:g}n 0 {MAX_STEP_NS:g}n"]
    for index, state in enumerate(states, start=1):
        nodes = {}
        lines.append(f"* {state.name.upper()}")
        for pin in pins:
            port = next((name for name in topology.ports if name.lower() == pin.lower()), None)
            if port is None:
                raise BenchError(f"{run.netlist}: pin {pin} of {topology.cell} is not in {topology.path}")
            direction = topology.ports[port]
            if direction in supply:
                nodes[pin] = supply[direction]
            elif direction == "input":
                nodes[pin] = f"{port.lower()}_{index}"
                lines.append(_source(f"v{port.lower()}_{index}", nodes[pin], [step[port] for step in state.route], run.vdd))
            else:
                nodes[pin] = f"{port.lower()}_{index}"
        output = nodes[next(pin for pin in pins if pin.lower() == state.output.lower())]
        instance = f"xdut_{index}"
        storage = f"{instance}.{state.storage.lower()}"
        lines.append(f"{instance} {' '.join(nodes[pin] for pin in pins)} {topology.cell}")
        ramp = f"pwl(0 0 {start:g}n 0 {end:g}n {end_ua:g}u)"
        # The meter reads positive only while the current acts against the held value.
        if state.held:
            lines += [f"istress_{index} 0 meter_{index} {ramp}", f"vmeter_{index} meter_{index} {storage} 0"]
        else:
            lines += [f"istress_{index} meter_{index} 0 {ramp}", f"vmeter_{index} {storage} meter_{index} 0"]
        edge = "fall" if state.held else "rise"
        control += [
            f"meas tran held_{index} find v({output}) at={start:g}n",
            f"meas tran flip_{index} find i(vmeter_{index}) when v({output})={run.vdd / 2:g} {edge}=1 td={start:g}n",
        ]
    for index, state in enumerate(states, start=1):
        for quantity in QUANTITIES:
            redirect = ">" if index == 1 and quantity == QUANTITIES[0] else ">>"
            control.append(f'echo "{state.name} {quantity} $&{quantity}_{index}" {redirect} {RESULTS}')
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


# RESULTS

def read_results(path, states, run, end_ua=RAMP_END_UA):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{run.where(states)}: ngspice wrote no {path}") from None
    values = {}
    names = {state.name for state in states}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        where = f"{path}:{number}"
        if not fields:
            continue
        if fields[0] not in names:
            raise BenchError(f"{run.cell} at {run.corner}: {where}: cannot read {line.strip()!r}, it names no state")
        state = fields[0]
        if len(fields) < 2 or fields[1] not in QUANTITIES:
            raise BenchError(f"{run.cell} at {run.corner}, state {state}: {where}: cannot read {line.strip()!r}")
        quantity = fields[1]
        if len(fields) == 2:
            if quantity == "flip":
                raise BenchError(
                    f"{run.cell} at {run.corner}, state {state}: {where}: the output never crossed VDD/2 "
                    f"on the ramp to {end_ua:g} uA (empty field)"
                )
            raise BenchError(f"{run.cell} at {run.corner}, state {state}: {where}: empty field for {quantity}")
        if len(fields) > 3 or not _NUMBER.fullmatch(fields[2]):
            raise BenchError(f"{run.cell} at {run.corner}, state {state}: {where}: cannot read {line.strip()!r}")
        if (state, quantity) in values:
            raise BenchError(f"{run.cell} at {run.corner}, state {state}: {where}: {quantity} given twice")
        value = float(fields[2])
        if not math.isfinite(value):
            raise BenchError(f"{run.cell} at {run.corner}, state {state}: {where}: {quantity} {fields[2]!r} is not a finite number")
        values[state, quantity] = value
    for state in states:
        for quantity in QUANTITIES:
            if (state.name, quantity) not in values:
                raise BenchError(f"{run.cell} at {run.corner}, state {state.name}: {path} has no {quantity} line")
    return values


def margins(values, states, run, end_ua=RAMP_END_UA):
    found = {}
    for state in states:
        where = f"{run.cell} at {run.corner}, state {state.name}"
        held = values[state.name, "held"]
        rail = run.vdd if state.held else 0.0
        if abs(held - rail) > HELD_BAND * run.vdd:
            raise BenchError(f"{where}: the output was {held:g} V when the ramp began, so the state was not reached")
        flip = values[state.name, "flip"] * 1e6
        if not 0 < flip < end_ua:
            raise BenchError(f"{where}: the output crossed VDD/2 at {flip:g} uA, outside the ramp from 0 to {end_ua:g} uA")
        found[state.name] = flip
    return found


def least(found):
    if not found:
        raise BenchError("no margin to take the least of")
    return min(found.items(), key=lambda item: item[1])


# RUN

def simulate(topology, states, run, rate=RAMP_RATE_UA_PER_NS, end_ua=RAMP_END_UA):
    for path, what in ((run.header, "header"), (run.netlist, "netlist")):
        if not path.is_file():
            raise BenchError(f"{run.where(states)}: the {what} {path} is missing")
    try:
        text = deck_text(topology, states, run, subcircuit_pins(run.netlist, topology.cell), rate, end_ua)
        check_storage(run.netlist, topology.cell, states)
    except BenchError as error:
        raise BenchError(f"{run.where(states)}: {error}") from None
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / DECK).write_text(text)
    (run.folder / RESULTS).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=run.folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{run.where(states)}: ngspice is not on PATH") from None
    log = run.folder / LOG
    log.write_text(done.stdout + done.stderr)
    for number, line in enumerate((done.stdout + done.stderr).splitlines(), start=1):
        if _NGSPICE_ERROR.search(line) and not _FAILED_MEASURE.match(line):
            raise BenchError(f"{run.where(states)}: {log}:{number}: {line.strip()}")
    if done.returncode != 0:
        raise BenchError(f"{run.where(states)}: ngspice exit {done.returncode}, see {log}")
    return margins(read_results(run.folder / RESULTS, states, run, end_ua), states, run, end_ua)


def run_from_environment(cell):
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{cell}: {', '.join(missing)} not set, signoff sets them")
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd):
        raise BenchError(f"{cell} at {corner}: SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a finite number")
    header, netlist, folder = (Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    return Run(cell, corner, vdd, header, netlist, folder)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m sarail.benches.hold CELL", file=sys.stderr)
        return 2
    cell = arguments[0]
    try:
        path = topology_path(cell)
        try:
            topology = load(path)
        except TopologyError as error:
            raise BenchError(f"{cell}: {error}") from None
        run = run_from_environment(cell)
        states = hysteresis_states(topology)
        found = simulate(topology, states, run)
    except BenchError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    print(f"margin_ua = {least(found)[1]:.6g}")
    for state in states:
        print(f"margin_{state.name}_ua = {found[state.name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
