import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sarail.characterise.arcs import arcs, states
from sarail.characterise.config import CharacteriseError
from sarail.topology.cdl import port_order
from sarail.topology.model import input_pins
from sarail.topology.network import _components

# GRID
# Five of the kit's seven index points of sky130_fd_sc_hd X1 cells, first, third, fifth, sixth and seventh.
SLEWS_NS = (0.01, 0.0531, 0.2823, 0.6507, 1.5)
LOADS_PF = (0.0005, 0.0034, 0.0229, 0.0598, 0.1556)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
NOTED_SLEW, NOTED_LOAD = 1, 1

# Fixed time counts, in ns and ns per pF.
LEAD_NS = 0.2
# thand0_1 releases through four series hvt pfets in 0.88 ns at ss at the smallest load, and a 1 ns phase
# left its Z 0.7 % of VDD off the rail, so each phase starts at 2 ns.
SETTLE_NS = 2.0
SETTLE_RAMPS = 2.0
# th22n_1 rises through two pfets in series and needs about 90 ns per pF on its schematic at ss, so 200 leaves
# room for the junction and wiring capacitance of the extracted netlist.
SETTLE_NS_PER_PF = 200.0
# At 0.2 % of VDD the charge left on the largest load is under about 1 fJ, small against the internal energies.
SETTLE_BOUND = 0.002
STEP_PER_EDGE = 0.1
EDGE_NS_PER_PF = 5.0
STEP_LIMIT_PS = 10.0
STEP_FLOOR_PS = 1.0

MODELS = "libs.tech/combined/sky130.lib.spice"

RESULT_NAMES = (
    "delay_rise", "transition_rise", "delay_fall", "transition_fall",
    "supply_rise", "bulk_rise", "supply_fall", "bulk_fall",
    "pin_rise", "pin_fall", "window_rise", "window_fall", "settle_rise", "settle_fall",
)
LEAKAGE_NAMES = ("supply", "bulk")
# The pin rises at t2 and falls at t4, and each edge has its phase to settle.
PIN_WINDOWS = {"rise": ("t2", "t3"), "fall": ("t4", "t5")}


def ramp_ns(slew_ns):
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def phase_ns(slew_ns, load_pf):
    return SETTLE_NS + SETTLE_RAMPS * ramp_ns(slew_ns) + SETTLE_NS_PER_PF * load_pf


def step_ps(slew_ns, load_pf):
    """Maximum time step of a grid point: a tenth of the input ramp plus a rough output edge, at most 10 ps."""
    edge_ns = ramp_ns(slew_ns) + EDGE_NS_PER_PF * load_pf
    return max(STEP_FLOOR_PS, min(STEP_LIMIT_PS, STEP_PER_EDGE * edge_ns * 1000.0))


def pdk_models():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / "sky130A" / MODELS


@dataclass(frozen=True)
class Job:
    cell: str
    corner: object
    topology: object
    netlist: Path
    folder: Path
    options: str
    slews: tuple = SLEWS_NS
    loads: tuple = LOADS_PF
    leakage: bool = True
    step_scale: float = 1.0

    @property
    def where(self):
        return f"{self.cell} at {self.corner.name}"


# DECK

def _source(pin):
    return f"v_{pin.lower()}"


def _vector(name, values):
    # ngspice makes a one-value compose a scalar, which can't be indexed, so every vector ends in an unread 0.
    return f"compose {name} values " + " ".join(f"{value:.6g}" for value in values) + " 0"


def _pwl(pin, events, vdd):
    """PWL of one input: events are (start vector name, level) pairs, each ramping over `ramp`."""
    points = ["0", "0"]
    level = 0
    lines = []
    for start, value in events:
        if value == level:
            continue
        points += [f"$&{start}", f"{vdd * level:g}", f"$&{start}_end", f"{vdd * value:g}"]
        level = value
    lines.append(f"alter @{_source(pin)}[pwl] = [ {' '.join(points)} ]")
    return lines


def _arc_events(topology, arc):
    pins = input_pins(topology)
    rise = dict(arc.rise_side)
    fall = dict(arc.fall_side)
    events = {pin: [] for pin in pins}
    for pin in pins:
        if pin == arc.pin:
            events[pin] = [("t2", 1), ("t4", 0)]
        else:
            events[pin] = ([("t0", fall[pin])] if arc.held else []) + [("t1", rise[pin]), ("t3", fall[pin])]
    return events


def deck_text(job):
    topology = job.topology
    corner = job.corner
    vdd = corner.vdd
    half = vdd / 2
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    ports = port_order(topology)
    outputs = list(topology.outputs)
    pins = input_pins(topology)
    lines = [
        f"* characterisation of {job.cell} at {corner.name}",
        f'.lib "{pdk_models()}" {corner.process}',
        f'.include "{job.netlist}"',
        f".options {job.options}",
        f".temp {corner.temp:g}",
        f"v_vpwr vpwr 0 {vdd:g}",
        f"v_vpb vpb 0 {vdd:g}",
        "v_vgnd vgnd 0 0",
        "v_vnb vnb 0 0",
    ]
    for pin in pins:
        lines.append(f"{_source(pin)} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in outputs:
        lines.append(f"c_{output.lower()} {output.lower()} 0 1f")
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {job.cell}")
    # Every inner net gets a nodeset too. With only Z and X_Z set, th22n_1's operating point at ff -40 C
    # fell into the latch's metastable point (Z at 0.77 V, 31 uA) through its weak series pull-up.
    for output in outputs:
        lines.append(f".param guess_{output.lower()}=0")
        lines.append(f".nodeset v({output.lower()})={{guess_{output.lower()}}}")
    for net in inner_nets(topology):
        lines.append(f".param guess_{net.lower()}=0")
        lines.append(f".nodeset v(xdut.{net.lower()})={{guess_{net.lower()}}}")
    lines += [".control", "set num_threads=1", "set noaskquit", "echo > results.txt"]
    lines.append(_vector("slews", [slew * 1e-9 for slew in job.slews]))
    lines.append(_vector("loads", [load * 1e-12 for load in job.loads]))
    phases = [phase_ns(slew, load) * 1e-9 for slew in job.slews for load in job.loads]
    steps = [step_ps(slew, load) * job.step_scale * 1e-12 for slew in job.slews for load in job.loads]
    lines.append(_vector("phases", phases))
    lines.append(_vector("steps", steps))

    # ARC TRANSIENTS
    for number, arc in enumerate(arcs(topology)):
        out = arc.output.lower()
        pin = arc.pin.lower()
        lines += [
            f"* arc {arc.name}",
            "let i = 0",
            f"while i < {len(job.slews)}",
            "let j = 0",
            f"while j < {len(job.loads)}",
            f"let k = i * {len(job.loads)} + j",
            f"let ramp = slews[i] / {SLEW_HIGH - SLEW_LOW:g}",
            "let phase = phases[k]",
            "let step = steps[k]",
            "let cload = loads[j]",
        ]
        # A held arc first drives the output to the value that its rise side holds, in a phase of its own.
        first = 0 if arc.held else 1
        lines.append(f"let t{first} = {LEAD_NS * 1e-9:g}")
        for index in range(first + 1, 5):
            lines.append(f"let t{index} = t{index - 1} + phase")
        lines.append("let t5 = t4 + phase")
        for index in range(first, 5):
            lines.append(f"let t{index}_end = t{index} + ramp")
        for output in outputs:
            lines.append(f"alter @c_{output.lower()}[capacitance] = $&cload")
        events = _arc_events(topology, arc)
        for name in pins:
            lines += _pwl(name, events[name], vdd)
        # Run one step past t5, since ngspice may stop a hair short of its stop time and a measure at t5 then fails.
        lines += ["let stop = t5 + step", "tran $&step $&stop 0 $&step"]
        # Delay, slew, supply, settle and window are named by the output's edge, the pin charge by the pin's own.
        for edge in ("rise", "fall"):
            start, end = PIN_WINDOWS[arc.pin_edge(edge)]
            first, last = (low, high) if edge == "rise" else (high, low)
            lines += [
                f"meas tran delay_{edge} trig v({pin}) val={half:g} td=$&{start} {arc.pin_edge(edge)}=1 "
                f"targ v({out}) val={half:g} td=$&{start} {edge}=1",
                f"meas tran transition_{edge} trig v({out}) val={first:g} td=$&{start} {edge}=1 "
                f"targ v({out}) val={last:g} td=$&{start} {edge}=1",
                f"meas tran supply_{edge} integ i(v_vpwr) from=$&{start} to=$&{end}",
                f"meas tran bulk_{edge} integ i(v_vpb) from=$&{start} to=$&{end}",
                f"meas tran settle_{edge} find v({out}) at=$&{end}",
            ]
        for edge in ("rise", "fall"):
            start, end = PIN_WINDOWS[edge]
            lines.append(f"meas tran pin_{edge} integ i({_source(arc.pin)}) from=$&{start} to=$&{end}")
        for edge in ("rise", "fall"):
            start, end = PIN_WINDOWS[arc.pin_edge(edge)]
            lines.append(f"let window_{edge} = {end} - {start}")
        lines += [
            f'echo "arc {number} $&i $&j '
            + " ".join(f"{name} $&{name}" for name in RESULT_NAMES)
            + '" >> results.txt',
            "destroy all",
            "let j = j + 1",
            "end",
            "let i = i + 1",
            "end",
        ]

    # LEAKAGE OPERATING POINTS
    # A transient's flat tail is no measure of leakage: trapezoidal ringing and the slow drift of floating
    # inner nodes read hundreds of pA where the operating point gives a few. Each state is therefore an
    # operating point whose held values come from a nodeset.
    if job.leakage:
        for number, state in enumerate(states(topology)):
            lines.append(f"* state {state.name}")
            for net, value in state_levels(topology, state).items():
                lines.append(f"alterparam guess_{net.lower()}={vdd * value:g}")
            inputs = [f"alter @{_source(name)}[pwl] = [ 0 {vdd * value:g} 1 {vdd * value:g} ]" for name, value in state.inputs]
            lines += ["reset", *inputs, "op"]
            # A nodeset at the rail on a net that stops a threshold short of it pushed thand0_1 at ss 125 C into
            # its other held state, and setting such nets midway flipped th44_1. So an operating point whose
            # output misses its held value is taken once more with those nets midway. Reset puts every source
            # back to its netlist value, so the state's inputs are set again after it.
            weak = weak_nets(topology, state)
            missed = " | ".join(f"abs(v({output.lower()}) - {vdd * value:g}) > {vdd / 2:g}" for output, value in state.outputs)
            if weak:
                lines.append(f"if {missed}")
                lines += [f"  alterparam guess_{net.lower()}={vdd / 2:g}" for net in weak]
                lines += ["  reset", *(f"  {line}" for line in inputs), "  op", "end"]
            lines += ["let supply = i(v_vpwr)", "let bulk = i(v_vpb)"]
            for output in outputs:
                lines.append(f"let level_{output.lower()} = v({output.lower()})")
            lines += [
                f'echo "state {number} '
                + " ".join(f"{name} $&{name}" for name in LEAKAGE_NAMES)
                + " "
                + " ".join(f"level_{output.lower()} $&level_{output.lower()}" for output in outputs)
                + '" >> results.txt',
                "destroy all",
            ]
    lines += ["echo done >> results.txt", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# HELD LEVELS

def inner_nets(topology):
    ports = set(topology.ports)
    nets = []
    for device in topology.devices:
        for net in (device.drain, device.gate, device.source):
            if net not in ports and net not in nets:
                nets.append(net)
    return nets


def state_levels(topology, state):
    """The switch-level value of each output and inner net in a static state, 0 where a net floats.

    The outputs are held at the state's values. Each storage node then takes the value that its networks
    drive, which under a reset at the output stage need not be the output's inverse.
    """
    power, ground = topology.port("power"), topology.port("ground")
    values = {**dict(state.inputs), **dict(state.outputs), power: 1, ground: 0}
    for output, value in state.outputs:
        values[topology.outputs[output].storage] = 1 - value
    levels = {}
    for _ in range(2):
        component = _components(topology.devices, values)
        for net in inner_nets(topology):
            high = component(net) == component(power)
            low = component(net) == component(ground)
            levels[net] = 1 if high and not low else 0
        for entry in topology.outputs.values():
            values[entry.storage] = levels[entry.storage]
    return {**dict(state.outputs), **levels}


def weak_nets(topology, state):
    """Inner nets that reach their rail only through a device of the other kind, which stops a threshold short."""
    power, ground = topology.port("power"), topology.port("ground")
    levels = state_levels(topology, state)
    values = {**dict(state.inputs), **levels, power: 1, ground: 0}
    whole = _components(topology.devices, values)
    pulls_up = _components([device for device in topology.devices if device.side == "p"], values)
    pulls_down = _components([device for device in topology.devices if device.side == "n"], values)
    weak = []
    for net in inner_nets(topology):
        if levels[net] == 1 and pulls_up(net) != pulls_up(power):
            weak.append(net)
        elif levels[net] == 0 and whole(net) == whole(ground) and pulls_down(net) != pulls_down(ground):
            weak.append(net)
    return weak


# RESULTS

_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _number(text, where):
    if not _NUMBER.match(text):
        raise CharacteriseError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {text!r} is not finite")
    return value


def _fields(tokens, names, where):
    values = {}
    index = 0
    while index < len(tokens):
        name = tokens[index]
        if name not in names:
            raise CharacteriseError(f"{where}: unexpected field {name!r}")
        if name in values:
            raise CharacteriseError(f"{where}: {name} given twice")
        if index + 1 >= len(tokens) or tokens[index + 1] in names:
            raise CharacteriseError(f"{where}: {name} is empty (a failed measure)")
        values[name] = _number(tokens[index + 1], f"{where}: {name}")
        index += 2
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{where}: no {', '.join(missing)} (a failed measure)")
    return values


def _check_settled(values, arc, vdd, where):
    """Refuse an output that is not at its rail when its window ends, since the energy would miss its tail."""
    for edge, rail in (("rise", vdd), ("fall", 0.0)):
        level = values[f"settle_{edge}"]
        if abs(level - rail) > SETTLE_BOUND * vdd:
            raise CharacteriseError(
                f"{where}: {arc.output} is {level:g} V at the end of its {edge} window, "
                f"{abs(level - rail) / vdd * 100:.2f} % of VDD from {rail:g} V, so it has not settled"
            )


def _refuse_repeat(first_lines, key, number, where):
    if key in first_lines:
        raise CharacteriseError(f"{where}: given twice, first on line {first_lines[key]}")
    first_lines[key] = number


def read_results(path, job):
    """Read results.txt of one session: every arc at every grid point and every leakage state, or an error."""
    topology = job.topology
    cell_arcs = arcs(topology)
    cell_states = states(topology)
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{job.where}: no results file {path}") from None
    points = {}
    leakage = {}
    first_lines = {}
    finished = False
    level_names = tuple(f"level_{output.lower()}" for output in topology.outputs)
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        where = f"{job.where}, {path}:{number}"
        if not tokens or tokens[0].startswith("#"):
            continue
        if tokens == ["done"]:
            finished = True
            continue
        if tokens[0] == "arc":
            if len(tokens) < 4:
                raise CharacteriseError(f"{where}: garbled line {line!r}")
            try:
                arc_index, slew_index, load_index = (int(token) for token in tokens[1:4])
            except ValueError:
                raise CharacteriseError(f"{where}: garbled line {line!r}") from None
            if not (0 <= arc_index < len(cell_arcs) and 0 <= slew_index < len(job.slews) and 0 <= load_index < len(job.loads)):
                raise CharacteriseError(f"{where}: point out of the grid in {line!r}")
            arc = cell_arcs[arc_index]
            where = (
                f"{job.where}, arc {arc.name}, slew {job.slews[slew_index]} ns, "
                f"load {job.loads[load_index]} pF ({path}:{number})"
            )
            point = (arc_index, slew_index, load_index)
            _refuse_repeat(first_lines, ("arc", point), number, where)
            values = _fields(tokens[4:], RESULT_NAMES, where)
            _check_settled(values, arc, job.corner.vdd, where)
            points[point] = values
        elif tokens[0] == "state":
            try:
                state_index = int(tokens[1])
            except (IndexError, ValueError):
                raise CharacteriseError(f"{where}: garbled line {line!r}") from None
            if not 0 <= state_index < len(cell_states):
                raise CharacteriseError(f"{where}: no state {state_index}, the cell has states 0 to {len(cell_states) - 1}")
            state = cell_states[state_index]
            where = f"{job.where}, state {state.name} ({path}:{number})"
            _refuse_repeat(first_lines, ("state", state_index), number, where)
            leakage[state_index] = _fields(tokens[2:], LEAKAGE_NAMES + level_names, where)
        else:
            raise CharacteriseError(f"{where}: garbled line {line!r}")
    if not finished:
        raise CharacteriseError(f"{job.where}: {path} ends before the session did")
    for arc_index, arc in enumerate(cell_arcs):
        for slew_index, slew in enumerate(job.slews):
            for load_index, load in enumerate(job.loads):
                if (arc_index, slew_index, load_index) not in points:
                    raise CharacteriseError(f"{job.where}, arc {arc.name}, slew {slew} ns, load {load} pF: no result")
    for state_index, state in enumerate(cell_states if job.leakage else ()):
        if state_index not in leakage:
            raise CharacteriseError(f"{job.where}, state {state.name}: no leakage result")
        for output, value in state.outputs:
            level = leakage[state_index][f"level_{output.lower()}"]
            expected = job.corner.vdd * value
            if abs(level - expected) > 0.1 * job.corner.vdd:
                raise CharacteriseError(
                    f"{job.where}, state {state.name}: {output} is {level:.3f} V, not at {expected:g} V"
                )
    return points, leakage


# RUN

def run(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    deck = job.folder / "session.sp"
    deck.write_text(deck_text(job))
    results = job.folder / "results.txt"
    if results.exists():
        results.unlink()
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=job.folder, capture_output=True, text=True,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except FileNotFoundError:
        raise CharacteriseError(f"{job.where}: ngspice is not on the path") from None
    log = job.folder / "session.log"
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise CharacteriseError(f"{job.where}: ngspice exit {completed.returncode}, see {log}")
    # Read the results first, so that a failed measure is reported by its grid point.
    measured = read_results(results, job)
    for line in (completed.stdout + completed.stderr).splitlines():
        if re.search(r"\b(error|fatal)\b", line, re.IGNORECASE):
            raise CharacteriseError(f"{job.where}: ngspice said {line.strip()!r}, see {log}")
    return measured
