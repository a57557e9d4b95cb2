import re
from dataclasses import dataclass
from pathlib import Path

from sarail.files import REPOSITORY, read_toml
from sarail.topology.loader import TableReader, TopologyError
from sarail.topology.loader import load as load_topology

CELLS = REPOSITORY / "cells"
CELL_PREFIX = "sarail__"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
REFERENCE = re.compile(r"([A-Za-z][A-Za-z0-9_]*)(?:\[([0-9]+)\])?")
PORT_KINDS = {
    "input": ("input", False),
    "input bus": ("input", True),
    "output": ("output", False),
    "output bus": ("output", True),
}

# Signal pins of the kit cells that a description may use, in the order of the kit's LEF.
KIT_CELLS = {
    "sky130_fd_sc_hd__inv_1": {"A": "input", "Y": "output"},
}

ROOT_KEYS = {"module", "bits", "reset", "ports", "completion", "rank", "gate"}
COMPLETION_KEYS = {"bit", "rank", "inverter"}
RANK_KEYS = {"name", "data", "rails", "cells", "request", "completion"}
GATE_KEYS = {"name", "cell", "pins"}


class DescriptionError(Exception):
    pass


# LOADED OBJECTS

@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int | None
    line: int


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    reset: str | None

    @property
    def pins(self):
        return {**{pin: "input" for pin in self.inputs}, **{pin: "output" for pin in self.outputs}}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: Cell
    pins: dict
    section: str
    line: int


@dataclass(frozen=True)
class Description:
    path: Path
    module: str
    bits: int
    ports: dict
    wires: dict
    instances: list


# LOADER

def load_description(path, cells=CELLS):
    path = Path(path)
    text, data = read_toml(path, DescriptionError)
    return _Reader(path, text, data, Path(cells)).read()


class _Reader(TableReader):
    error = DescriptionError

    def __init__(self, path, text, data, cells):
        super().__init__(path, text, data)
        self.cells_folder = cells
        self.cells = {}
        self.nets = {}
        self.instances = []
        self.name_lines = {}

    def take_name(self, table, key, where):
        value = self.take(table, key, str, where)
        if not NAME.fullmatch(value):
            self.fail(self.source.line(*where, key=key), f"{key} {value!r} is not a name, {NAME.pattern}")
        return value

    def take_pair(self, table, key, where):
        value = self.take(table, key, list, where)
        if len(value) != 2 or not all(isinstance(item, str) for item in value):
            self.fail(self.source.line(*where, key=key), f"{key} must name rail 0 and rail 1, got {value!r}")
        return value

    def read(self):
        root = ("", None)
        self.refuse_unknown_keys(self.data, ROOT_KEYS, root)
        module = self.take_name(self.data, "module", root)
        self.bits = self.take(self.data, "bits", int, root)
        if self.bits < 1:
            self.fail(self.source.line(key="bits"), f"bits must be at least 1, got {self.bits}")
        ports = self.read_ports()
        self.reset = self.take(self.data, "reset", str, root)
        if ports.get(self.reset) is None or ports[self.reset].direction != "input" or ports[self.reset].width is not None:
            self.fail(self.source.line(key="reset"), f"reset {self.reset} is not an input port of one bit")
        completion = self.read_completion()
        for index, rank in enumerate(self.take(self.data, "rank", list, root)):
            self.read_rank(rank, index, completion)
        gates = self.take(self.data, "gate", list, root) if "gate" in self.data else []
        for index, gate in enumerate(gates):
            self.read_gate(gate, index)
        self.check_names()
        self.check_drivers(ports)
        wires = {name: width for name, (width, _) in self.nets.items() if name not in ports}
        return Description(self.path, module, self.bits, ports, wires, self.instances)

    # PORTS

    def read_ports(self):
        table = self.take(self.data, "ports", dict, ("", None))
        ports = {}
        for name, kind in table.items():
            line = self.source.line("ports", key=name)
            if not NAME.fullmatch(name):
                self.fail(line, f"port {name!r} is not a name, {NAME.pattern}")
            if kind not in PORT_KINDS:
                self.fail(line, f"port {name} is {kind!r}, not one of {', '.join(repr(known) for known in PORT_KINDS)}")
            direction, bus = PORT_KINDS[kind]
            width = self.bits if bus else None
            ports[name] = Port(name, direction, width, line)
            self.nets[name] = (width, line)
        if not ports:
            self.fail(self.source.line("ports"), "no port")
        return ports

    # CELLS

    def cell(self, name, line):
        if name in self.cells:
            return self.cells[name]
        if name.startswith(CELL_PREFIX):
            path = self.cells_folder / name.removeprefix(CELL_PREFIX) / "topology.toml"
            if not path.is_file():
                self.fail(line, f"cell {name} has no topology, {path} is missing")
            try:
                topology = load_topology(path)
            except TopologyError as error:
                self.fail(line, f"cell {name}: {error}")
            if topology.cell != name:
                self.fail(line, f"{path} describes {topology.cell}, not {name}")
            resets = {output.reset.pin for output in topology.outputs.values() if output.reset is not None}
            cell = Cell(name, tuple(topology.pins("input")), tuple(topology.pins("output")), next(iter(resets), None))
        elif name in KIT_CELLS:
            pins = KIT_CELLS[name]
            cell = Cell(name, tuple(pin for pin in pins if pins[pin] == "input"), tuple(pin for pin in pins if pins[pin] == "output"), None)
        else:
            self.fail(line, f"{name} is not a known kit cell, known are {', '.join(KIT_CELLS)}")
        self.cells[name] = cell
        return cell

    def cell_with(self, name, line, inputs, role):
        """Load a cell that must have this many inputs besides its reset, and one output."""
        cell = self.cell(name, line)
        signals = [pin for pin in cell.inputs if pin != cell.reset]
        if len(signals) != inputs:
            self.fail(line, f"{role} cell {name} has {len(signals)} inputs, but {inputs} are needed")
        if len(cell.outputs) != 1:
            self.fail(line, f"{role} cell {name} has {len(cell.outputs)} outputs, but one is needed")
        return cell

    def read_completion(self):
        where = ("completion", None)
        table = self.take(self.data, "completion", dict, ("", None))
        self.refuse_unknown_keys(table, COMPLETION_KEYS, where)
        names = {key: self.take(table, key, str, where) for key in ("bit", "rank", "inverter")}
        lines = {key: self.source.line(*where, key=key) for key in names}
        rank = self.cell(names["rank"], lines["rank"])
        if len(rank.inputs) != self.bits:
            self.fail(lines["rank"], f"{rank.name} has {len(rank.inputs)} inputs, but the ranks have {self.bits} bits")
        return {
            "bit": self.cell_with(names["bit"], lines["bit"], 2, "bit completion"),
            "rank": self.cell_with(names["rank"], lines["rank"], self.bits, "rank completion"),
            "inverter": self.cell_with(names["inverter"], lines["inverter"], 1, "inverter"),
        }

    # NETS

    def net(self, name, width, line):
        """Declare a net on first use, or check that its width agrees with the first use."""
        known = self.nets.setdefault(name, (width, line))[0]
        if known != width:
            first = f"a bus of {known} bits" if known is not None else "one bit"
            self.fail(line, f"{name} is {first}, but is used here as {'a bus' if width is not None else 'one bit'}")

    def bus(self, reference, line):
        if not NAME.fullmatch(reference):
            self.fail(line, f"{reference!r} is not the name of a bus")
        self.net(reference, self.bits, line)
        return [f"{reference}[{index}]" for index in range(self.bits)]

    def bit(self, reference, line):
        match = REFERENCE.fullmatch(reference)
        if match is None:
            self.fail(line, f"{reference!r} is not a net, NAME or NAME[BIT]")
        name, index = match.group(1), match.group(2)
        width = self.nets.get(name, (None, line))[0]
        if index is None:
            if width is not None:
                self.fail(line, f"{name} is a bus of {width} bits, name one bit of it")
            self.net(name, None, line)
            return name
        if name not in self.nets or width is None:
            self.fail(line, f"{name} is not a bus, so {reference} names nothing")
        if int(index) >= width:
            self.fail(line, f"{reference} is out of range, {name} has bits 0 to {width - 1}")
        return f"{name}[{int(index)}]"

    # RANKS

    def read_rank(self, rank, index, completion):
        where = ("rank", index)
        if not isinstance(rank, dict):
            self.fail(self.source.line(key="rank"), "rank entries must be tables")
        self.refuse_unknown_keys(rank, RANK_KEYS, where)
        name = self.take_name(rank, "name", where)
        data = self.take_pair(rank, "data", where)
        rails = self.take_pair(rank, "rails", where)
        cells = self.take_pair(rank, "cells", where)
        request = self.take(rank, "request", str, where)
        inverted = self.take(rank, "completion", str, where)
        line = {key: self.source.line(*where, key=key) for key in RANK_KEYS}
        data_bits = [self.bus(reference, line["data"]) for reference in data]
        rail_bits = [self.bus(reference, line["rails"]) for reference in rails]
        request = self.bit(request, line["request"])
        inverted = self.bit(inverted, line["completion"])
        section = name.upper()

        # A rank gate takes its data on its first input and its request on its second.
        for rail, cell_name in enumerate(cells):
            cell = self.cell_with(cell_name, line["cells"], 2, "rank")
            data_pin, request_pin = (pin for pin in cell.inputs if pin != cell.reset)
            for bit in range(self.bits):
                pins = {data_pin: data_bits[rail][bit], request_pin: request}
                if cell.reset is not None:
                    pins[cell.reset] = self.reset
                pins[cell.outputs[0]] = rail_bits[rail][bit]
                self.add(f"{name}_rail{rail}_bit{bit}", cell, pins, f"{section} RAILS", line["cells"])

        complete_bits = self.bus(f"{name}_bit_complete", line["name"])
        bit_cell, rank_cell, inverter = completion["bit"], completion["rank"], completion["inverter"]
        for bit in range(self.bits):
            pins = dict(zip(bit_cell.inputs, (rail_bits[0][bit], rail_bits[1][bit])))
            pins[bit_cell.outputs[0]] = complete_bits[bit]
            self.add(f"{name}_detect_bit{bit}", bit_cell, pins, f"{section} COMPLETION", line["name"])
        complete = self.bit(f"{name}_complete", line["name"])
        pins = dict(zip(rank_cell.inputs, complete_bits))
        pins[rank_cell.outputs[0]] = complete
        self.add(f"{name}_detect", rank_cell, pins, f"{section} COMPLETION", line["name"])
        pins = {inverter.inputs[0]: complete, inverter.outputs[0]: inverted}
        self.add(f"{name}_invert", inverter, pins, f"{section} COMPLETION", line["completion"])

    # GATES

    def read_gate(self, gate, index):
        where = ("gate", index)
        if not isinstance(gate, dict):
            self.fail(self.source.line(key="gate"), "gate entries must be tables")
        self.refuse_unknown_keys(gate, GATE_KEYS, where)
        name = self.take_name(gate, "name", where)
        cell = self.cell(self.take(gate, "cell", str, where), self.source.line(*where, key="cell"))
        given = self.take(gate, "pins", dict, where)
        line = self.source.line(*where, key="pins")
        if set(given) != set(cell.pins):
            self.fail(line, f"gate {name}: {cell.name} has pins {' '.join(cell.pins)}, got {' '.join(given)}")
        pins = {}
        for pin in cell.pins:
            if not isinstance(given[pin], str):
                self.fail(line, f"gate {name}: pin {pin} must name a net, got {given[pin]!r}")
            pins[pin] = self.bit(given[pin], line)
        self.add(name, cell, pins, name.upper().replace("_", " "), line, self.source.line(*where, key="name"))

    def add(self, name, cell, pins, section, line, name_line=None):
        if name in self.name_lines:
            self.fail(name_line or line, f"instance {name} is made twice")
        self.name_lines[name] = name_line or line
        self.instances.append(Instance(name, cell, pins, section, line))

    # CHECKS

    def check_names(self):
        for instance in self.instances:
            if instance.name in self.nets:
                self.fail(self.name_lines[instance.name], f"{instance.name} names both an instance and a net")

    def check_drivers(self, ports):
        drivers, readers = {}, {}
        for port in ports.values():
            bits = [port.name] if port.width is None else [f"{port.name}[{index}]" for index in range(port.width)]
            role = drivers if port.direction == "input" else readers
            for bit in bits:
                role.setdefault(bit, []).append((f"{port.direction} port {port.name}", port.line))
        for instance in self.instances:
            for pin, net in instance.pins.items():
                role = drivers if instance.cell.pins[pin] == "output" else readers
                role.setdefault(net, []).append((f"{instance.name}.{pin}", instance.line))
        for net, found in drivers.items():
            if len(found) > 1:
                self.fail(found[1][1], f"net {net} has two drivers, {found[0][0]} and {found[1][0]}")
        for net, found in readers.items():
            if net not in drivers:
                if found[0][0].startswith("output port"):
                    self.fail(found[0][1], f"output port {net} is driven by nothing")
                self.fail(found[0][1], f"net {net} is driven by nothing")
        for net, found in drivers.items():
            if net not in readers:
                self.fail(found[0][1], f"net {net} drives nothing")
        for name, (width, line) in self.nets.items():
            bits = [name] if width is None else [f"{name}[{index}]" for index in range(width)]
            for bit in bits:
                if bit not in drivers and bit not in readers:
                    self.fail(line, f"net {bit} is driven by nothing")
