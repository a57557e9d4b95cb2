import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from sarail.characterise.arcs import arcs, condition, holds, state_condition, states
from sarail.characterise.config import CharacteriseError
from sarail.characterise.session import LOADS_PF, NOTED_LOAD, NOTED_SLEW, SLEW_HIGH, SLEW_LOW, SLEWS_NS
from sarail.topology.model import Expression, ExpressionError, input_pins, next_state, reachable

LIBRARY_PREFIX = "sarail"
EDGES = ("rise", "fall")
DEFAULT_MAX_TRANSITION_NS = 1.5


@dataclass(frozen=True)
class Measured:
    """One cell at one corner: the session's results and the cell's views."""
    topology: object
    corner: object
    points: dict
    leakage: dict
    area: float


# FIGURES

def leakage_nw(measured, index):
    values = measured.leakage[index]
    return -(values["supply"] + values["bulk"]) * measured.corner.vdd * 1e9


def arc_energy_pj(measured, arc, arc_index, slew_index, load_index, edge):
    """Internal energy of one output edge: supply energy less leakage over the window and, on a rise, the load's C VDD^2."""
    vdd = measured.corner.vdd
    values = measured.points[(arc_index, slew_index, load_index)]
    charge = -(values[f"supply_{edge}"] + values[f"bulk_{edge}"])
    energy = charge * vdd
    # The edge is the output's, so a negative arc ends with its pin at the other level.
    inputs = {**dict(arc.side(edge)), arc.pin: 1 if arc.pin_edge(edge) == "rise" else 0}
    outputs = {arc.output: 1 if edge == "rise" else 0}
    cell_states = states(measured.topology)
    matching = [
        index for index, state in enumerate(cell_states)
        if dict(state.inputs) == inputs and dict(state.outputs).get(arc.output) == outputs[arc.output]
    ]
    if not matching:
        raise CharacteriseError(f"{measured.topology.cell}: no leakage state after arc {arc.name} {edge}")
    energy -= leakage_nw(measured, matching[0]) * 1e-9 * values[f"window_{edge}"]
    if edge == "rise":
        energy -= LOADS_PF[load_index] * 1e-12 * vdd * vdd
    return energy * 1e12


def pin_capacitance_pf(measured, arc_index, edge):
    values = measured.points[(arc_index, NOTED_SLEW, NOTED_LOAD)]
    return abs(values[f"pin_{edge}"]) / measured.corner.vdd * 1e12


def slowest(measured, group, edge):
    """Per grid point, the arc of the group with the greatest delay for this edge."""
    chosen = {}
    for slew_index in range(len(SLEWS_NS)):
        for load_index in range(len(LOADS_PF)):
            chosen[(slew_index, load_index)] = max(
                group, key=lambda item: measured.points[(item[0], slew_index, load_index)][f"delay_{edge}"]
            )
    return chosen


# MAXIMUM CAPACITANCE

def worst_transitions_ns(measured, output):
    """Per grid load, the slowest transition of the output over the edges that its arcs describe, at the largest input slew."""
    topology = measured.topology
    where = f"{topology.cell} at {measured.corner.name}"
    slew_index = len(SLEWS_NS) - 1
    worst = []
    for load_index, load_value in enumerate(LOADS_PF):
        found = []
        for arc_index, arc in enumerate(arcs(topology)):
            if arc.output != output:
                continue
            point = f"{where}, arc {arc.name}, slew {_number(SLEWS_NS[slew_index])} ns, load {_number(load_value)} pF"
            values = measured.points.get((arc_index, slew_index, load_index))
            if values is None:
                raise CharacteriseError(f"{point}: no result")
            for edge in arc.edges:
                name = f"transition_{edge}"
                if name not in values:
                    raise CharacteriseError(f"{point}: no {name}")
                if not math.isfinite(values[name]):
                    raise CharacteriseError(f"{point}: {name} is {values[name]!r}, not finite")
                found.append(values[name] * 1e9)
        if not found:
            raise CharacteriseError(f"{where}: output {output} has no arc")
        worst.append(max(found))
    return worst


def load_at_transition(transitions, where):
    """The load at which the transitions reach max_transition, linear between the grid loads that straddle it.

    The first crossing counts. Where no grid load reaches max_transition the largest grid load stands, since
    the tables say nothing past it.
    """
    if transitions[0] > DEFAULT_MAX_TRANSITION_NS:
        raise CharacteriseError(
            f"{where}: the transition is {_number(transitions[0])} ns at the smallest load, "
            f"{_number(LOADS_PF[0])} pF, past max_transition {_number(DEFAULT_MAX_TRANSITION_NS)} ns"
        )
    if transitions[0] == DEFAULT_MAX_TRANSITION_NS:
        return LOADS_PF[0]
    for index in range(1, len(LOADS_PF)):
        upper = transitions[index]
        if upper >= DEFAULT_MAX_TRANSITION_NS:
            lower = transitions[index - 1]
            share = (DEFAULT_MAX_TRANSITION_NS - lower) / (upper - lower)
            return LOADS_PF[index - 1] + share * (LOADS_PF[index] - LOADS_PF[index - 1])
    return LOADS_PF[-1]


def _limit(measured, output):
    where = f"{measured.topology.cell} at {measured.corner.name}, output {output}"
    transitions = worst_transitions_ns(measured, output)
    return load_at_transition(transitions, where), transitions[-1]


def slowest_corner(measured_corners, output):
    """The corner whose slowest transition reaches max_transition at the least load.

    Where several corners share that load, as when none reaches max_transition on the grid, the one with the
    slowest transition at the largest load is named. The first in the list wins a tie.
    """
    limits = [_limit(measured, output) for measured in measured_corners]
    chosen = min(range(len(limits)), key=lambda index: (limits[index][0], -limits[index][1]))
    return measured_corners[chosen]


def max_capacitances(measured_corners):
    """Each output's max_capacitance, one value for every corner's library, from the slowest corner."""
    if not measured_corners:
        raise CharacteriseError("max_capacitance needs the cell at one corner at least")
    cells = {measured.topology.cell for measured in measured_corners}
    if len(cells) != 1:
        raise CharacteriseError(f"max_capacitance takes the corners of one cell, got {', '.join(sorted(cells))}")
    outputs = measured_corners[0].topology.outputs
    return {output: _limit(slowest_corner(measured_corners, output), output)[0] for output in outputs}


# TEXT

def _number(value):
    return f"{value:.6g}"


def _row(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(name, template, rows, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{']
    lines.append(f'{pad}    index_1 ({_row(SLEWS_NS)});')
    lines.append(f'{pad}    index_2 ({_row(LOADS_PF)});')
    body = (", \\\n" + pad + "        ").join(_row(row) for row in rows)
    lines.append(f"{pad}    values ({body});")
    lines.append(f"{pad}}}")
    return lines


def _grid(function):
    return [[function(slew_index, load_index) for load_index in range(len(LOADS_PF))] for slew_index in range(len(SLEWS_NS))]


def _unique(sides):
    found = []
    for side in sides:
        if side not in found:
            found.append(side)
    return found


def _when(sides):
    terms = [condition(side) for side in sides]
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" for term in terms)


def statetable_lines(topology, indent):
    """The statetable of the outputs that hold, and the internal node of each."""
    pins = input_pins(topology)
    outputs = [name for name in topology.outputs if holds(topology, name)]
    if not outputs:
        return [], {}
    nodes = [f"IQ_{name}" if len(outputs) > 1 else "IQ" for name in outputs]
    pad = " " * indent
    rows = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, bits))
        values = next_state(topology, inputs, {})
        following = ["N" if values[name] is None else "LH"[values[name]] for name in outputs]
        levels = " ".join("H" if bit else "L" for bit in bits)
        current = " ".join("-" for _ in outputs)
        rows.append(f"{levels} : {current} : {' '.join(following)}")
    lines = [f'{pad}statetable ("{" ".join(pins)}", "{" ".join(nodes)}") {{']
    lines.append(f'{pad}    table : "' + (", \\\n" + pad + "        ").join(rows) + '";')
    lines.append(f"{pad}}}")
    return lines, dict(zip(outputs, nodes))


def output_function(topology, output, nodes):
    """The output's internal node if it holds, else its set expression."""
    if output in nodes:
        return nodes[output]
    expression = topology.outputs[output]
    # Without a hold the set expression is the whole function, unless a reset overrides it.
    if expression.reset is not None:
        raise CharacteriseError(f"{topology.cell}: output {output} holds no state but has reset {expression.reset.pin}")
    return f"({expression.set.text})"


def _arc_groups(measured, pin, group):
    """The timing and internal_power groups of arcs from one pin to one output, each an (index, arc) pair."""
    lines = []
    by_edge = {edge: [(index, arc) for index, arc in group if edge in arc.edges] for edge in EDGES}
    present = [edge for edge in EDGES if by_edge[edge]]
    whens = {edge: _when(_unique(arc.side(edge) for _, arc in by_edge[edge])) for edge in present}
    # One timing group carries both edges where they share their side states.
    edge_sets = [tuple(present)] if len(set(whens.values())) == 1 else [(edge,) for edge in present]
    for edges in edge_sets:
        when = whens[edges[0]]
        # A reset arc is combinational too. OpenSTA leaves clear and preset arcs out of timing unless
        # sta_preset_clear_arcs_enabled is set and keeps only their asserting edge, and RST falling moves Z as well.
        lines += [
            "            timing () {",
            f'                related_pin : "{pin}";',
            f'                timing_sense : "{group[0][1].sense}";',
            '                timing_type : "combinational";',
            f'                when : "{when}";',
            f'                sdf_cond : "{when}";',
        ]
        for edge in edges:
            chosen = slowest(measured, by_edge[edge], edge)
            delay = _grid(lambda i, j: measured.points[(chosen[(i, j)][0], i, j)][f"delay_{edge}"] * 1e9)
            transition = _grid(lambda i, j: measured.points[(chosen[(i, j)][0], i, j)][f"transition_{edge}"] * 1e9)
            lines += _table(f"cell_{edge}", "delay_5x5", delay, 16)
            lines += _table(f"{edge}_transition", "delay_5x5", transition, 16)
        lines.append("            }")
        lines += [
            "            internal_power () {",
            f'                related_pin : "{pin}";',
            f'                when : "{when}";',
        ]
        for edge in edges:
            chosen = slowest(measured, by_edge[edge], edge)
            energy = _grid(lambda i, j: arc_energy_pj(measured, chosen[(i, j)][1], chosen[(i, j)][0], i, j, edge))
            lines += _table(f"{edge}_power", "energy_5x5", energy, 16)
        lines.append("            }")
    return lines


def cell_lines(measured, limits):
    topology = measured.topology
    cell = topology.cell
    vdd = measured.corner.vdd
    cell_arcs = arcs(topology)
    cell_states = states(topology)
    lines = [f'    cell ("{cell}") {{', f"        area : {_number(measured.area)};"]

    # POWER PINS
    for name, kind in topology.ports.items():
        if kind in ("power", "ground", "nwell", "pwell"):
            pg_type = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}[kind]
            lines += [
                f'        pg_pin ("{name}") {{',
                f'            pg_type : "{pg_type}";',
                f'            voltage_name : "{name}";',
                "        }",
            ]
    power = topology.port("power")
    ground = topology.port("ground")

    # LEAKAGE
    figures = []
    for index, state in enumerate(cell_states):
        value = leakage_nw(measured, index)
        figures.append(value)
        lines += [
            "        leakage_power () {",
            f'            value : {_number(value)};',
            f'            when : "{state_condition(state)}";',
            "        }",
        ]
    lines.append(f"        cell_leakage_power : {_number(sum(figures) / len(figures))};")

    table, nodes = statetable_lines(topology, 8)
    lines += table
    for node in nodes.values():
        lines += [f'        pin ("{node}") {{', '            direction : "internal";', f'            internal_node : "{node}";', "        }"]

    # INPUT PINS
    for pin in input_pins(topology):
        own = [index for index, arc in enumerate(cell_arcs) if arc.pin == pin]
        if not own:
            raise CharacteriseError(f"{cell}: input {pin} has no arc, so its capacitance is unmeasured")
        rise = max(pin_capacitance_pf(measured, index, "rise") for index in own)
        fall = max(pin_capacitance_pf(measured, index, "fall") for index in own)
        lines += [
            f'        pin ("{pin}") {{',
            '            direction : "input";',
            f"            capacitance : {_number((rise + fall) / 2)};",
            f"            rise_capacitance : {_number(rise)};",
            f"            fall_capacitance : {_number(fall)};",
            f'            related_power_pin : "{power}";',
            f'            related_ground_pin : "{ground}";',
            "        }",
        ]

    # OUTPUT PINS
    for output in topology.outputs:
        lines += [
            f'        pin ("{output}") {{',
            '            direction : "output";',
            f'            function : "{output_function(topology, output, nodes)}";',
            f"            max_capacitance : {_number(limits[output])};",
            f'            related_power_pin : "{power}";',
            f'            related_ground_pin : "{ground}";',
        ]
        for pin in input_pins(topology):
            group = [(index, arc) for index, arc in enumerate(cell_arcs) if arc.output == output and arc.pin == pin]
            if not group:
                continue
            # Arcs out of held states take groups of their own, so that each table comes from one kind of transient.
            kinds = [[item for item in group if item[1].held == held] for held in (False, True)]
            for kind in (kind for kind in kinds if kind):
                lines += _arc_groups(measured, pin, kind)
        lines.append("        }")
    lines.append("    }")
    return lines


def library_text(corner, measured_cells, generator, limits=None):
    """One corner's library, with each cell's max_capacitance from limits, or from this corner alone without it."""
    name = f"{LIBRARY_PREFIX}__{corner.name}"
    index_lines = [f"        index_1 ({_row(SLEWS_NS)});", f"        index_2 ({_row(LOADS_PF)});"]
    lines = [
        f"/* written by {generator} */",
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0, "pf");',
        f"    nom_process : 1.0;",
        f"    nom_voltage : {_number(corner.vdd)};",
        f"    nom_temperature : {_number(corner.temp)};",
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        f"        process : 1.0;",
        f"        voltage : {_number(corner.vdd)};",
        f"        temperature : {_number(corner.temp)};",
        '        tree_type : "balanced_tree";',
        "    }",
        f'    voltage_map ("VPWR", {_number(corner.vdd)});',
        f'    voltage_map ("VPB", {_number(corner.vdd)});',
        '    voltage_map ("VGND", 0.0);',
        '    voltage_map ("VNB", 0.0);',
        "    input_threshold_pct_rise : 50.0;",
        "    input_threshold_pct_fall : 50.0;",
        "    output_threshold_pct_rise : 50.0;",
        "    output_threshold_pct_fall : 50.0;",
        f"    slew_lower_threshold_pct_rise : {_number(SLEW_LOW * 100)};",
        f"    slew_lower_threshold_pct_fall : {_number(SLEW_LOW * 100)};",
        f"    slew_upper_threshold_pct_rise : {_number(SLEW_HIGH * 100)};",
        f"    slew_upper_threshold_pct_fall : {_number(SLEW_HIGH * 100)};",
        "    slew_derate_from_library : 1.0;",
        f"    default_max_transition : {_number(DEFAULT_MAX_TRANSITION_NS)};",
        "    default_input_pin_cap : 0.0;",
        "    default_output_pin_cap : 0.0;",
        "    default_inout_pin_cap : 0.0;",
        "    default_fanout_load : 1.0;",
        "    default_cell_leakage_power : 0.0;",
        "    default_leakage_power_density : 0.0;",
        '    lu_table_template ("delay_5x5") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        *index_lines,
        "    }",
        '    power_lut_template ("energy_5x5") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        *index_lines,
        "    }",
    ]
    for measured in measured_cells:
        cell = measured.topology.cell
        if limits is None:
            cell_limits = max_capacitances([measured])
        elif cell in limits:
            cell_limits = limits[cell]
        else:
            raise CharacteriseError(f"{corner.name}: no max_capacitance for {cell}")
        lines += cell_lines(measured, cell_limits)
    lines += ["}", ""]
    return "\n".join(lines)


# RESET COVERAGE

@dataclass(frozen=True)
class ResetEdge:
    """A reset pin's edge that moves an output, in a reachable state given by the other inputs and the output before it."""
    pin: str
    pin_edge: str
    output: str
    output_edge: str
    values: tuple

    def __str__(self):
        return f"{self.pin} {self.pin_edge} moves {self.output} {self.output_edge} when {condition(self.values)}"


def reset_edges(topology):
    found = []
    for inputs, outputs in reachable(topology):
        for output, expression in topology.outputs.items():
            if expression.reset is None or outputs[output] is None:
                continue
            pin = expression.reset.pin
            flipped = dict(inputs, **{pin: 1 - inputs[pin]})
            after = next_state(topology, flipped, outputs)[output]
            if after == outputs[output]:
                continue
            values = tuple((name, value) for name, value in inputs.items() if name != pin) + ((output, outputs[output]),)
            edge = ResetEdge(pin, "rise" if flipped[pin] else "fall", output, "rise" if after else "fall", values)
            if edge not in found:
                found.append(edge)
    return found


def _holds_there(group, values):
    """Whether a timing or internal_power group's when allows these values; a group without when always does."""
    if group.when is None:
        return True
    attribute = group.group.attributes["when"]
    try:
        return Expression.parse(group.when).evaluate(values)
    except ExpressionError as error:
        group.group.fail(f"when {group.when!r} is garbled at {error}", attribute.offset)
    except KeyError:
        unknown = [name for name in Expression.parse(group.when).pins if name not in values]
        group.group.fail(f"when {group.when!r} names {', '.join(unknown)}, which is no other input or the output", attribute.offset)


def reset_gaps(topology, cell):
    """Each reset edge that no timing group or no internal_power group of the Liberty cell describes, as text."""
    gaps = []
    for edge in reset_edges(topology):
        pin = cell.pin(edge.output)
        values = dict(edge.values)
        # Read every group's when before its tables, so that a garbled when is refused in any group.
        timings = [
            timing for timing in pin.timing_from(edge.pin)
            if _holds_there(timing, values) and f"cell_{edge.output_edge}" in timing.tables
        ]
        powers = [
            power for power in pin.internal_power
            if power.related_pin == edge.pin and _holds_there(power, values) and f"{edge.output_edge}_power" in power.tables
        ]
        if not timings:
            gaps.append(f"{edge}, but no timing group has cell_{edge.output_edge} there")
        if not powers:
            gaps.append(f"{edge}, but no internal_power group has {edge.output_edge}_power there")
    return gaps


# AREA FROM LEF

_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$")


def lef_area(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file, so the area of {cell} is unknown") from None
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            match = _SIZE.match(line)
            if not match:
                raise CharacteriseError(f"{path}:{number}: garbled SIZE line")
            return float(match.group(1)) * float(match.group(2))
        elif inside and words[:2] == ["END", cell]:
            break
    raise CharacteriseError(f"{path}: MACRO {cell} has no SIZE")
