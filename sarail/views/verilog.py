import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from sarail.files import source_name, write_text
from sarail.topology.loader import TopologyError, load
from sarail.topology.model import input_pins, legal_inputs, next_state
from sarail.views.liberty import LibertyError, read

GENERATOR = "python -m sarail.views.verilog"

# The delays come from the second input slew and the second load of each table, counted from zero here.
GRID_POINT = (1, 1)
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))
NANOSECOND = 1e-9
PICOFARAD = 1e-12


class VerilogError(Exception):
    pass


def _number(value):
    return f"{value:.12g}"


# FUNCTION TABLES

def udp_pins(topology, name):
    output = topology.outputs[name]
    used = set(output.set.pins) | set(output.release.pins)
    if output.reset is not None:
        used.add(output.reset.pin)
    return [pin for pin in input_pins(topology) if pin in used]


def udp_rows(topology, name):
    """Return each input state of the output's pins with its next value, None where the output holds.

    A sequential UDP lists the legal states. An output that holds in none is a plain function and lists
    every combination, illegal ones too, so that the UDP gives what the transistors give there.
    """
    pins = udp_pins(topology, name)
    rows = {}
    for inputs in legal_inputs(topology):
        key = tuple(inputs[pin] for pin in pins)
        value = next_state(topology, inputs, {})[name]
        if rows.setdefault(key, value) != value:
            raise VerilogError(f"{topology.path}: output {name} is not a function of {' '.join(pins)} alone")
    if holds_state(rows.items()):
        return list(rows.items())
    return _function_rows(topology, name, pins)


def _function_rows(topology, name, pins):
    output = topology.outputs[name]
    rows = []
    for key in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, key))
        described = " ".join(f"{pin}={value}" for pin, value in inputs.items())
        if output.reset is not None and inputs[output.reset.pin]:
            rows.append((key, output.reset.value))
            continue
        set_true, release_true = output.set.evaluate(inputs), output.release.evaluate(inputs)
        if set_true and release_true:
            raise VerilogError(f"{topology.path}: set and release of {name} are both true at {described}, so it has no plain function there")
        if not set_true and not release_true:
            raise VerilogError(f"{topology.path}: {name} holds at {described}, which no legal input reaches, so it has no plain function there")
        rows.append((key, int(set_true)))
    return rows


def widened(rows):
    """Each row with every input it does not depend on written as ?, so that x there gives no x out.

    An input is widened only where every row the wider entry covers is listed with the same value, so
    an input state the table leaves out (an illegal one) keeps its x.
    """
    table = dict(rows)
    found = []
    for key, value in rows:
        entry = list(key)
        for index in range(len(entry)):
            trial = entry[:index] + ["?"] + entry[index + 1:]
            covered = itertools.product(*[(0, 1) if item == "?" else (item,) for item in trial])
            if all(cover in table and table[cover] == value for cover in covered):
                entry = trial
        if (tuple(entry), value) not in found:
            found.append((tuple(entry), value))
    return found


def holds_state(rows):
    return any(value is None for _, value in rows)


def udp_name(topology, name):
    return f"{topology.cell}__{name}"


def udp_text(topology, name):
    pins = udp_pins(topology, name)
    rows = udp_rows(topology, name)
    sequential = holds_state(rows)
    widths = [max(len(pin), 1) for pin in pins]
    state_width = max(len(name), 1)
    next_width = len(name) + 1

    def columns(values):
        return " ".join(str(value).ljust(width) for value, width in zip(values, widths))

    lines = [
        f"primitive {udp_name(topology, name)} ({name}, {', '.join(pins)});",
        f"    output {name};",
        *(f"    input {pin};" for pin in pins),
    ]
    if sequential:
        lines.append(f"    reg {name};")
        heading = f"    //  {columns(pins)} : {name.ljust(state_width)} : {name}+"
    else:
        heading = f"    //  {columns(pins)} : {name}"
    lines += ["", "    table", heading]
    for key, value in widened(rows):
        mark = "-" if value is None else str(value)
        if sequential:
            lines.append(f"        {columns(key)} : {'?'.ljust(state_width)} : {mark.ljust(next_width)};")
        else:
            lines.append(f"        {columns(key)} : {mark.ljust(len(name))};")
    lines += ["    endtable", "endprimitive"]
    return "\n".join(lines)


# DELAYS FROM LIBERTY

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    rise: float
    fall: float


@dataclass(frozen=True)
class GridPoint:
    slew: float
    load: float
    path: Path
    line: int


def _check_table(library, table, point):
    template = library.templates.get(table.template)
    variables = template.variables if template is not None else ()
    if variables[:2] != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise VerilogError(
            f"{table.path}:{table.line}: {table.kind} uses template {table.template} with variables "
            f"{', '.join(variables) or 'none'}, but the writer needs {SLEW_VARIABLE} then {LOAD_VARIABLE}"
        )
    first, second = GRID_POINT
    if len(table.index_1) <= first or len(table.index_2) <= second:
        raise VerilogError(
            f"{table.path}:{table.line}: {table.kind} has {len(table.index_1)} by {len(table.index_2)} points, "
            f"too few for grid point {first + 1}, {second + 1}"
        )
    found = GridPoint(table.index_1[first], table.index_2[second], table.path, table.line)
    if point is not None and (found.slew, found.load) != (point.slew, point.load):
        raise VerilogError(
            f"{table.path}:{table.line}: {table.kind} has its grid point at slew {found.slew:g} and load {found.load:g}, "
            f"but the table on line {point.line} has it at slew {point.slew:g} and load {point.load:g}"
        )
    return point or found


def read_arcs(topology, library):
    cell = library.cell(topology.cell)
    time_scale = library.units.time_seconds / NANOSECOND
    arcs = []
    point = None
    for name in topology.outputs:
        pin = cell.pin(name)
        pins = udp_pins(topology, name)
        for timing in pin.timing:
            for related in timing.related_pins:
                if related not in pins:
                    raise VerilogError(
                        f"{library.path}:{timing.line}: timing group of pin {name} is related to {related}, "
                        f"but {name} of {topology.cell} depends only on {' '.join(pins)}"
                    )
        for related in pins:
            timings = pin.timing_from(related)
            if not timings:
                raise VerilogError(f"{library.path}:{pin.line}: pin {name} of cell {topology.cell} has no timing group related to {related}")
            delays = {}
            for edge, kind in EDGES:
                tables = [timing.tables[kind] for timing in timings if kind in timing.tables]
                if not tables:
                    raise VerilogError(
                        f"{library.path}:{timings[0].line}: no timing group of pin {name} related to {related} has a {kind} table"
                    )
                for table in tables:
                    point = _check_table(library, table, point)
                delays[edge] = max(table.at(*GRID_POINT) for table in tables) * time_scale
            arcs.append(Arc(related, name, delays["rise"], delays["fall"]))
    capacitance_scale = library.units.capacitance_farads / PICOFARAD
    grid = GridPoint(point.slew * time_scale, point.load * capacitance_scale, point.path, point.line)
    return arcs, grid


# MODULE TEXT

def verilog_text(topology, library):
    """The UDPs and the module, with specify delays from the Liberty, or with none where library is None."""
    signals = [name for name, direction in topology.ports.items() if direction in ("input", "output")]
    if library is None:
        arcs = []
        lines = [f"// written by {GENERATOR} from {source_name(topology.path)}, without delays"]
    else:
        arcs, grid = read_arcs(topology, library)
        first, second = GRID_POINT
        lines = [
            f"// written by {GENERATOR} from {source_name(topology.path)}, with delays from the typical Liberty {Path(library.path).name} "
            f"at input slew point {first + 1} ({_number(grid.slew)} ns) and load point {second + 1} ({_number(grid.load)} pF) "
            "of cell_rise and cell_fall, the greatest over each pin's timing groups",
        ]
    lines += ["`timescale 1ns / 1ps", ""]
    for name in topology.outputs:
        lines += [udp_text(topology, name), ""]
    lines += ["`celldefine", f"module {topology.cell} ({', '.join(signals)});"]
    lines += [f"    {topology.ports[signal]} {signal};" for signal in signals]
    lines.append("")
    for name in topology.outputs:
        pins = udp_pins(topology, name)
        lines.append(f"    {udp_name(topology, name)} udp_{name} ({name}, {', '.join(pins)});")
    if arcs:
        # Delays are written to the 1 ps of the timescale, so that a rebuilt Liberty a few femtoseconds off gives the same text.
        lines += ["", "    specify"]
        for arc in arcs:
            lines.append(f"        ({arc.pin} => {arc.output}) = ({arc.rise:.3f}, {arc.fall:.3f});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_verilog(topology, library, path):
    return write_text(path, verilog_text(topology, library))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR,
        description="Write a cell's Verilog model, its UDPs from the function model and its specify delays from a Liberty file.",
    )
    parser.add_argument("topology", type=Path)
    parser.add_argument("--liberty", type=Path, required=True, help="the tt Liberty that gives the delays")
    parser.add_argument("--out", type=Path, required=True, help="the Verilog file to write")
    arguments = parser.parse_args(argv)
    try:
        topology = load(arguments.topology)
        library = read(arguments.liberty)
        write_verilog(topology, library, arguments.out)
    except (TopologyError, LibertyError, VerilogError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {arguments.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
