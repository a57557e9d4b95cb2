import math
import re
from dataclasses import dataclass
from pathlib import Path

from sarail.files import read_toml
from sarail.topology.model import Expression, ExpressionError, is_data, is_null, legal_inputs


class TopologyError(Exception):
    pass


DIRECTIONS = ("input", "output", "power", "ground", "nwell", "pwell")
SUPPLY_DIRECTIONS = ("power", "ground", "nwell", "pwell")
CELL_PREFIX = "sarail__"
TOLERANCE = 1e-9
# One pattern for cell, device and net names, which SPICE and LVS must read as single words.
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# Each model gives its side, then in um the least finger W, the W bound it must stay under, the least L and the greatest L.
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", 0.42, None, 0.15, None),
    "sky130_fd_pr__special_nfet_01v8": ("n", 0.36, 0.42, 0.15, 0.18),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", 0.42, None, 0.15, None),
    "sky130_fd_pr__pfet_01v8": ("p", 0.42, None, 0.15, None),
}
LEAST_NFET_WIDTH = min(limits[1] for limits in MODELS.values() if limits[0] == "n")
WELL_OF_SIDE = {"n": "pwell", "p": "nwell"}

ROOT_KEYS = {"cell", "groups", "ports", "outputs", "device", "strip"}
OUTPUT_KEYS = {"set", "release", "storage", "reset"}
DEVICE_KEYS = {"name", "model", "drain", "gate", "source", "bulk", "w", "l", "fingers"}
STRIP_KEYS = {"side", "devices"}


# LOADED OBJECTS

@dataclass(frozen=True)
class Reset:
    pin: str
    value: int


@dataclass(frozen=True)
class Output:
    name: str
    set: Expression
    release: Expression
    storage: str
    reset: Reset | None = None


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int = 1

    @property
    def side(self):
        return MODELS[self.model][0]


@dataclass(frozen=True)
class Strip:
    side: str
    devices: list
    gates: list
    nodes: list


@dataclass(frozen=True)
class Topology:
    path: Path
    cell: str
    ports: dict
    groups: list
    outputs: dict
    devices: list
    strips: list

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.cell} has no device {name}")

    def pins(self, direction):
        return [name for name, kind in self.ports.items() if kind == direction]

    def port(self, direction):
        return self.pins(direction)[0]


# LINES OF THE SOURCE TEXT

_HEADER = re.compile(r"^\s*(\[\[?)([^\[\]]+)\]\]?\s*(#.*)?$")
_KEY = re.compile(r"""^\s*("[^"]*"|'[^']*'|[A-Za-z0-9_-]+)\s*[=.]""")


def _depth_change(text):
    depth = 0
    quote = None
    for character in text:
        if quote:
            if character == quote:
                quote = None
        elif character in "\"'":
            quote = character
        elif character == "#":
            break
        elif character in "[{":
            depth += 1
        elif character in "]}":
            depth -= 1
    return depth


class SourceLines:
    """Line numbers of tables and keys, since tomllib gives none."""

    def __init__(self, text):
        self.lines = text.splitlines()
        self.entries = {("", None): {"start": 1, "end": len(self.lines), "keys": {}}}
        counts = {}
        entry = self.entries[("", None)]
        depth = 0
        quote = None
        for number, line in enumerate(self.lines, start=1):
            if quote is not None:
                if line.count(quote) % 2:
                    quote = None
                continue
            if depth > 0:
                depth += _depth_change(line)
                continue
            for mark in ('"""', "'''"):
                if line.count(mark) % 2:
                    quote = mark
                    break
            header = _HEADER.match(line)
            if header:
                name = re.sub(r"[\"'\s]", "", header.group(2))
                index = None
                if header.group(1) == "[[":
                    index = counts.get(name, 0)
                    counts[name] = index + 1
                entry["end"] = number - 1
                entry = {"start": number, "end": len(self.lines), "keys": {}}
                self.entries[(name, index)] = entry
                continue
            key = _KEY.match(line)
            if key:
                entry["keys"].setdefault(key.group(1).strip("\"'"), number)
                depth = _depth_change(line.split("=", 1)[1]) if "=" in line else 0

    def line(self, table="", index=None, key=None, needle=None):
        entry = self.entries.get((table, index))
        if entry is None:
            if "." in table:
                parent, child = table.rsplit(".", 1)
                return self.line(parent, None, child)
            return 1
        if needle is not None:
            for number in range(entry["start"], entry["end"] + 1):
                if needle in self.lines[number - 1]:
                    return number
        if key is not None and key in entry["keys"]:
            return entry["keys"][key]
        return entry["start"]


# LOADER

def load(path):
    path = Path(path)
    text, data = read_toml(path, TopologyError)
    return _Reader(path, text, data).read()


class TableReader:
    """Typed keys of a TOML document, each refusal naming the file and line. Subclasses set `error`."""

    error = TopologyError

    def __init__(self, path, text, data):
        self.path = path
        self.data = data
        self.source = SourceLines(text)

    def fail(self, line, message):
        raise self.error(f"{self.path}:{line}: {message}")

    def take(self, table, key, kind, where, required=True, default=None):
        if key not in table:
            if required:
                self.fail(self.source.line(*where, key="name"), f"missing key {key!r}")
            return default
        value = table[key]
        line = self.source.line(*where, key=key)
        if kind == "size":
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                self.fail(line, f"{key} must be a number, got {value!r}")
            if not math.isfinite(value) or value <= 0:
                self.fail(line, f"{table.get('name')}: {key} must be a finite positive number, got {value!r}")
            return float(value)
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            self.fail(line, f"{key} must be a whole number, got {value!r}")
        if kind is str and not isinstance(value, str):
            self.fail(line, f"{key} must be a string, got {value!r}")
        if kind is list and not isinstance(value, list):
            self.fail(line, f"{key} must be an array, got {value!r}")
        if kind is dict and not isinstance(value, dict):
            self.fail(line, f"{key} must be a table, got {value!r}")
        return value

    def refuse_unknown_keys(self, table, allowed, where):
        for key in table:
            if key not in allowed:
                self.fail(self.source.line(*where, key=key), f"unknown key {key!r}")


class _Reader(TableReader):
    def read(self):
        root = ("", None)
        self.refuse_unknown_keys(self.data, ROOT_KEYS, root)
        cell = self.take(self.data, "cell", str, root)
        if not NAME.fullmatch(cell):
            self.fail(self.source.line(key="cell"), f"cell name {cell!r} is not a name, {NAME.pattern}")
        if not cell.startswith(CELL_PREFIX):
            self.fail(self.source.line(key="cell"), f"cell name {cell!r} lacks the library prefix {CELL_PREFIX}")
        ports = self.read_ports()
        groups = self.read_groups(ports)
        devices = self.read_devices(ports)
        outputs = self.read_outputs(ports)
        topology = Topology(self.path, cell, ports, groups, outputs, devices, [])
        self.check_nets(topology)
        self.check_completeness(topology)
        topology.strips.extend(self.read_strips(topology))
        return topology

    # PORTS AND GROUPS

    def read_ports(self):
        table = self.take(self.data, "ports", dict, ("", None))
        ports = {}
        for name, direction in table.items():
            line = self.source.line("ports", key=name)
            if not NAME.fullmatch(name):
                self.fail(line, f"port {name!r} is not a name, {NAME.pattern}")
            if direction not in DIRECTIONS:
                self.fail(line, f"port {name} has direction {direction!r}, not one of {', '.join(DIRECTIONS)}")
            ports[name] = direction
        for direction in ("input", "output", *SUPPLY_DIRECTIONS):
            found = [name for name, kind in ports.items() if kind == direction]
            if not found:
                self.fail(self.source.line("ports"), f"no {direction} port")
            if direction in SUPPLY_DIRECTIONS and len(found) > 1:
                self.fail(self.source.line("ports", key=found[1]), f"more than one {direction} port ({' '.join(found)})")
        return ports

    def read_groups(self, ports):
        value = self.take(self.data, "groups", list, ("", None))
        line = self.source.line(key="groups")
        groups = []
        seen = set()
        for group in value:
            if not isinstance(group, list) or len(group) not in (1, 2) or not all(isinstance(rail, str) for rail in group):
                self.fail(line, f"group {group!r} must be a list of one or two pin names")
            for rail in group:
                if ports.get(rail) != "input":
                    self.fail(line, f"group pin {rail} is not an input port")
                if rail in seen:
                    self.fail(line, f"pin {rail} is in two groups")
                seen.add(rail)
            groups.append(tuple(group))
        if not groups:
            self.fail(line, "no input group")
        return groups

    # DEVICES

    def read_devices(self, ports):
        entries = self.take(self.data, "device", list, ("", None))
        devices = []
        names = {}
        for index, table in enumerate(entries):
            where = ("device", index)
            if not isinstance(table, dict):
                self.fail(self.source.line(key="device"), "device entries must be tables")
            self.refuse_unknown_keys(table, DEVICE_KEYS, where)
            values = {key: self.take(table, key, str, where) for key in ("name", "model", "drain", "gate", "source", "bulk")}
            values["w"] = self.take(table, "w", "size", where)
            values["l"] = self.take(table, "l", "size", where)
            values["fingers"] = self.take(table, "fingers", int, where, required=False, default=1)
            device = Device(**values)
            line = self.source.line(*where, key="name")
            if not NAME.fullmatch(device.name):
                self.fail(line, f"device name {device.name!r} is not a name, {NAME.pattern}")
            if device.name in names.values():
                self.fail(line, f"device name {device.name} used twice")
            if device.name.casefold() in names:
                self.fail(line, f"device name {device.name} is {names[device.name.casefold()]} to SPICE, which ignores case")
            names[device.name.casefold()] = device.name
            for role in ("drain", "gate", "source", "bulk"):
                net = getattr(device, role)
                if not NAME.fullmatch(net):
                    self.fail(line, f"{device.name}: {role} net {net!r} is not a name, {NAME.pattern}")
            if device.drain == device.source:
                self.fail(line, f"{device.name}: drain and source are both {device.drain}")
            self.check_model(device, line)
            if device.fingers < 1:
                self.fail(line, f"{device.name}: fingers must be at least 1, got {device.fingers}")
            well = WELL_OF_SIDE[device.side]
            if ports.get(device.bulk) != well:
                self.fail(line, f"{device.name}: bulk {device.bulk} is not the {well} port")
            devices.append(device)
        if not devices:
            self.fail(self.source.line(key="device"), "no device")
        return devices

    def check_model(self, device, line):
        if device.model not in MODELS:
            self.fail(line, f"{device.name}: unknown model {device.model!r}, known models are {', '.join(MODELS)}")
        side, least_w, bound_w, least_l, greatest_l = MODELS[device.model]
        w, l = device.w, device.l
        if side == "n" and w < LEAST_NFET_WIDTH - TOLERANCE:
            self.fail(line, f"{device.name}: no nfet model has fingers under {LEAST_NFET_WIDTH:g} um wide, got W = {w:g} um")
        if w < least_w - TOLERANCE:
            hint = f" (use sky130_fd_pr__special_nfet_01v8 below {least_w:g} um)" if side == "n" else ""
            self.fail(line, f"{device.name}: {device.model} needs W >= {least_w:g} um per finger, got {w:g} um{hint}")
        if bound_w is not None and w > bound_w - TOLERANCE:
            self.fail(line, f"{device.name}: {device.model} needs W < {bound_w:g} um per finger, got {w:g} um (use sky130_fd_pr__nfet_01v8)")
        if l < least_l - TOLERANCE:
            self.fail(line, f"{device.name}: {device.model} needs L >= {least_l:g} um, got {l:g} um")
        if greatest_l is not None and l > greatest_l + TOLERANCE:
            self.fail(line, f"{device.name}: {device.model} needs L <= {greatest_l:g} um, got {l:g} um")

    # OUTPUTS

    def read_outputs(self, ports):
        table = self.take(self.data, "outputs", dict, ("", None))
        inputs = [name for name, kind in ports.items() if kind == "input"]
        outputs = {}
        storages = set()
        for name in ports:
            if ports[name] == "output" and name not in table:
                self.fail(self.source.line("ports", key=name), f"output {name} has no [outputs.{name}] entry")
        for name, entry in table.items():
            where = (f"outputs.{name}", None)
            if ports.get(name) != "output":
                self.fail(self.source.line(*where), f"[outputs.{name}] names no output port")
            if not isinstance(entry, dict):
                self.fail(self.source.line(*where), f"outputs.{name} must be a table")
            self.refuse_unknown_keys(entry, OUTPUT_KEYS, where)
            expressions = {key: self.read_expression(entry, key, where, inputs) for key in ("set", "release")}
            storage = self.take(entry, "storage", str, where)
            line = self.source.line(*where, key="storage")
            if not NAME.fullmatch(storage):
                self.fail(line, f"storage node {storage!r} is not a name, {NAME.pattern}")
            if storage in ports:
                self.fail(line, f"storage node {storage} is a port")
            if storage in storages:
                self.fail(line, f"storage node {storage} is used by two outputs")
            storages.add(storage)
            reset = None
            if "reset" in entry:
                reset = self.read_reset(entry, where, inputs)
            outputs[name] = Output(name, expressions["set"], expressions["release"], storage, reset)
        return outputs

    def read_expression(self, entry, key, where, inputs):
        text = self.take(entry, key, str, where)
        line = self.source.line(*where, key=key)
        try:
            expression = Expression.parse(text)
        except ExpressionError as error:
            self.fail(line, f"{key} expression {text!r} does not parse, {error}")
        unknown = [pin for pin in expression.pins if pin not in inputs]
        if unknown:
            self.fail(line, f"{key} expression {text!r} names {', '.join(unknown)}, which is not an input pin")
        return expression

    def read_reset(self, entry, where, inputs):
        value = self.take(entry, "reset", dict, where)
        line = self.source.line(*where, key="reset")
        if set(value) != {"pin", "value"}:
            self.fail(line, "reset must be { pin = \"NAME\", value = 0 or 1 }")
        if value["pin"] not in inputs:
            self.fail(line, f"reset pin {value['pin']!r} is not an input pin")
        if type(value["value"]) is not int or value["value"] not in (0, 1):
            self.fail(line, f"reset value must be 0 or 1, got {value['value']!r}")
        return Reset(value["pin"], value["value"])

    # NETS

    def check_nets(self, topology):
        spellings = {name.casefold(): name for name in topology.ports}
        terminals = {}
        for index, device in enumerate(topology.devices):
            for role in ("drain", "gate", "source", "bulk"):
                net = getattr(device, role)
                known = spellings.setdefault(net.casefold(), net)
                if known != net:
                    line = self.source.line("device", index, key="name")
                    self.fail(line, f"{device.name}: net {net} is {known} to SPICE, which ignores case")
                terminals.setdefault(net, []).append((index, device.name, role))
        for output in topology.outputs.values():
            known = spellings.get(output.storage.casefold(), output.storage)
            if known != output.storage:
                line = self.source.line(f"outputs.{output.name}", key="storage")
                self.fail(line, f"storage node {output.storage} is {known} to SPICE, which ignores case")
        for name in topology.ports:
            if name not in terminals:
                self.fail(self.source.line("ports", key=name), f"port {name} is touched by no device")
        for name in topology.pins("output"):
            if not any(role in ("drain", "source") for _, _, role in terminals[name]):
                self.fail(self.source.line("ports", key=name), f"output {name} is driven by no drain or source")
        for output in topology.outputs.values():
            driven = [role for _, _, role in terminals.get(output.storage, []) if role in ("drain", "source")]
            if not driven:
                line = self.source.line(f"outputs.{output.name}", key="storage")
                self.fail(line, f"storage node {output.storage} is driven by no drain or source")
        for net, touches in terminals.items():
            if net in topology.ports:
                continue
            index, device, role = touches[0]
            line = self.source.line("device", index, key="name")
            if len(touches) < 2:
                self.fail(line, f"net {net} floats, it touches only the {role} of {device}")
            if all(role == "gate" for _, _, role in touches):
                gates = ", ".join(name for _, name, _ in touches)
                self.fail(line, f"net {net} floats, it reaches only gates ({gates}) and no drain or source drives it")
        reached = self.reached_through_channels(topology)
        for net, touches in terminals.items():
            if net not in reached:
                line = self.source.line("device", touches[0][0], key="name")
                self.fail(line, f"net {net} reaches no port through a channel")

    @staticmethod
    def reached_through_channels(topology):
        neighbours = {}
        for device in topology.devices:
            neighbours.setdefault(device.drain, set()).add(device.source)
            neighbours.setdefault(device.source, set()).add(device.drain)
        reached = set(topology.ports)
        waiting = list(topology.ports)
        while waiting:
            for net in neighbours.get(waiting.pop(), ()):
                if net not in reached:
                    reached.add(net)
                    waiting.append(net)
        return reached

    # INPUT COMPLETENESS

    def check_completeness(self, topology):
        self.check_group_cover(topology)
        for output in topology.outputs.values():
            table = f"outputs.{output.name}"
            for key in ("set", "release"):
                if not any(getattr(output, key).evaluate(inputs) for inputs in legal_inputs(topology)):
                    self.fail(self.source.line(table, key=key), f"{key} of {output.name} is never true on legal inputs")
            for inputs in legal_inputs(topology):
                state = " ".join(f"{pin}={value}" for pin, value in inputs.items())
                set_true = output.set.evaluate(inputs)
                release_true = output.release.evaluate(inputs)
                if set_true and release_true:
                    self.fail(self.source.line(table, key="release"), f"set and release of {output.name} are both true at {state}")
                if set_true:
                    waiting = [" ".join(group) for group in topology.groups if not is_data(group, inputs)]
                    if waiting:
                        self.fail(
                            self.source.line(table, key="set"),
                            f"set of {output.name} is not input-complete, it is true at {state} with group {', '.join(waiting)} not DATA",
                        )
                if release_true:
                    waiting = [" ".join(group) for group in topology.groups if not is_null(group, inputs)]
                    if waiting:
                        self.fail(
                            self.source.line(table, key="release"),
                            f"release of {output.name} is not input-complete, it is true at {state} with group {', '.join(waiting)} not NULL",
                        )

    def check_group_cover(self, topology):
        line = self.source.line(key="groups")
        resets = {output.reset.pin for output in topology.outputs.values() if output.reset is not None}
        grouped = {rail: group for group in topology.groups for rail in group}
        for pin in topology.pins("input"):
            if pin in resets and pin in grouped:
                self.fail(
                    self.source.line(f"outputs.{self.output_reset_by(topology, pin)}", key="reset"),
                    f"reset pin {pin} is in group {' '.join(grouped[pin])}, but a reset pin belongs to no group",
                )
            if pin not in resets and pin not in grouped:
                self.fail(line, f"input {pin} is in no group")

    @staticmethod
    def output_reset_by(topology, pin):
        return next(name for name, output in topology.outputs.items() if output.reset is not None and output.reset.pin == pin)

    # STRIPS

    def read_strips(self, topology):
        entries = self.take(self.data, "strip", list, ("", None))
        devices = {device.name: device for device in topology.devices}
        placed = {}
        strips = []
        for index, table in enumerate(entries):
            where = ("strip", index)
            if not isinstance(table, dict):
                self.fail(self.source.line(key="strip"), "strip entries must be tables")
            self.refuse_unknown_keys(table, STRIP_KEYS, where)
            side = self.take(table, "side", str, where)
            names = self.take(table, "devices", list, where)
            if side not in WELL_OF_SIDE:
                self.fail(self.source.line(*where, key="side"), f"strip side must be \"n\" or \"p\", got {side!r}")
            if not names or not all(isinstance(name, str) for name in names):
                self.fail(self.source.line(*where, key="devices"), "strip devices must be a list of device names")
            for name in names:
                line = self.source.line(*where, key="devices", needle=f'"{name}"')
                if name not in devices:
                    self.fail(line, f"strip device {name!r} is not a device")
                if devices[name].side != side:
                    self.fail(line, f"{name} is a {devices[name].side}fet in the {side} strip")
                if name in placed:
                    self.fail(line, f"{name} is placed twice, also in strip {placed[name] + 1}")
                placed[name] = index
            gates, nodes = self.chain([devices[name] for name in names], where)
            strips.append(Strip(side, list(names), gates, nodes))
        for index, device in enumerate(topology.devices):
            if device.name not in placed:
                self.fail(self.source.line("device", index, key="name"), f"{device.name} is in no strip")
        self.check_columns(strips)
        return strips

    def chain(self, devices, where):
        first = devices[0]
        attempts = [self.chain_from(devices, left) for left in dict.fromkeys((first.source, first.drain))]
        for gates, nodes, failed in attempts:
            if failed is None:
                return gates, nodes
        failed = max(failed for _, _, failed in attempts)
        line = self.source.line(*where, key="devices", needle=f'"{devices[failed].name}"')
        self.fail(line, f"strip neighbours {devices[failed - 1].name} and {devices[failed].name} share no diffusion net")

    @staticmethod
    def chain_from(devices, first_left):
        gates = []
        nodes = [first_left]
        for position, device in enumerate(devices):
            left = nodes[-1]
            if left not in (device.source, device.drain):
                return gates, nodes, position
            right = device.drain if left == device.source else device.source
            for finger in range(device.fingers):
                gates.append((device.name, device.gate))
                nodes.append(right if finger % 2 == 0 else left)
        return gates, nodes, None

    @staticmethod
    def shifted_overlap(n_gates, p_gates):
        """True when one strip, moved by whole columns, carries the other's gates wherever both reach.

        The canvas aligns the strips by their longest common sequence of gates, so a shift is read
        only when that sequence is the whole overlap. The columns outside it then carry one device
        each, at the strip ends.
        """
        n_names = [gate for _, gate in n_gates]
        p_names = [gate for _, gate in p_gates]
        common = _longest_common(n_names, p_names)
        for shift in range(1, len(n_names)):
            overlap = len(n_names) - shift
            if overlap != common:
                continue
            if n_names[shift:] == p_names[:-shift] or p_names[shift:] == n_names[:-shift]:
                return True
        return False

    def check_columns(self, strips):
        n_strips = [(index, strip) for index, strip in enumerate(strips) if strip.side == "n"]
        p_strips = [(index, strip) for index, strip in enumerate(strips) if strip.side == "p"]
        for (n_index, n_strip), (_, p_strip) in zip(n_strips, p_strips):
            if len(n_strip.gates) != len(p_strip.gates):
                continue
            if self.shifted_overlap(n_strip.gates, p_strip.gates):
                continue
            for column, (n_gate, p_gate) in enumerate(zip(n_strip.gates, p_strip.gates), start=1):
                if n_gate[1] != p_gate[1]:
                    line = self.source.line("strip", n_index, key="devices", needle=f'"{n_gate[0]}"')
                    self.fail(
                        line,
                        f"gate column {column} carries {n_gate[1]} on {n_gate[0]} but {p_gate[1]} on {p_gate[0]}, "
                        "and the n and p strips share their poly columns",
                    )


def _longest_common(first, second):
    table = [[0] * (len(second) + 1) for _ in range(len(first) + 1)]
    for i in range(len(first) - 1, -1, -1):
        for j in range(len(second) - 1, -1, -1):
            if first[i] == second[j]:
                table[i][j] = table[i + 1][j + 1] + 1
            else:
                table[i][j] = max(table[i + 1][j], table[i][j + 1])
    return table[0][0]
