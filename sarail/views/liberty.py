import bisect
import math
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path


class LibertyError(Exception):
    pass


TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
SCALAR_TEMPLATE = "scalar"

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([A-Za-z]+)\s*$")
_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


# SOURCE TEXT

class Source:
    def __init__(self, path, text):
        self.path = Path(path)
        self.text = text
        self._newlines = None

    def line(self, offset):
        if self._newlines is None:
            self._newlines = [match.start() for match in re.finditer("\n", self.text)]
        return bisect.bisect_left(self._newlines, offset) + 1

    def fail(self, offset, message):
        raise LibertyError(f"{self.path}:{self.line(offset)}: {message}")


# TOKENS

_TOKEN = re.compile(
    r"""
    (?P<space>\s+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*")
  | (?P<word>(?:[^\s(){}:;,"\\/]+|/(?!\*))+)
  | (?P<mark>[(){}:;,])
  | (?P<bad>.)
    """,
    re.VERBOSE | re.DOTALL,
)
_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


def _tokens(source):
    tokens = []
    for match in _TOKEN.finditer(source.text):
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        text = match.group()
        offset = match.start()
        if kind == "bad":
            if source.text.startswith("/*", offset):
                source.fail(offset, "comment is not closed")
            if text == '"':
                source.fail(offset, "string is not closed on its line")
            source.fail(offset, f"unexpected character {text!r}")
        if kind == "string":
            text = _CONTINUATION.sub("", text[1:-1])
        tokens.append((kind, text, offset))
    return tokens


# SYNTAX TREE

@dataclass
class Attribute:
    name: str
    value: str
    offset: int


@dataclass
class Complex:
    name: str
    args: list
    offset: int


@dataclass
class Group:
    kind: str
    args: list
    offset: int
    source: Source
    attributes: dict
    complex: list
    groups: list

    @property
    def line(self):
        return self.source.line(self.offset)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def fail(self, message, offset=None):
        self.source.fail(self.offset if offset is None else offset, message)

    def describe(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def value(self, name, required=False):
        attribute = self.attributes.get(name)
        if attribute is None:
            if required:
                self.fail(f"{self.describe()} has no {name}")
            return None
        return attribute.value

    def number(self, name, required=False):
        attribute = self.attributes.get(name)
        if attribute is None:
            if required:
                self.fail(f"{self.describe()} has no {name}")
            return None
        return _number(self.source, attribute.value, attribute.offset, name)

    def complex_attribute(self, name):
        for item in self.complex:
            if item.name == name:
                return item
        return None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


class _Parser:
    def __init__(self, source):
        self.source = source
        self.tokens = _tokens(source)
        self.index = 0

    def describe(self, token):
        kind, text, _ = token
        if kind == "string":
            return f'"{text}"'
        return repr(text)

    def next(self, what):
        if self.index == len(self.tokens):
            end = len(self.source.text)
            self.source.fail(end, f"file ends where {what} was expected")
        token = self.tokens[self.index]
        self.index += 1
        return token

    def expect(self, mark, what):
        token = self.next(what)
        if token[0] != "mark" or token[1] != mark:
            self.source.fail(token[2], f"expected {what}, found {self.describe(token)}")
        return token

    def parse(self):
        if not self.tokens:
            self.source.fail(0, "no library group, the file is empty")
        root = self.statement(None)
        if not isinstance(root, Group) or root.kind != "library":
            self.source.fail(self.tokens[0][2], "the file must hold one library group")
        if self.index < len(self.tokens):
            token = self.tokens[self.index]
            self.source.fail(token[2], f"text after the end of the library group, found {self.describe(token)}")
        return root

    def statement(self, parent):
        kind, name, offset = self.next("an attribute or group name")
        if kind != "word":
            self.source.fail(offset, f"expected an attribute or group name, found {self.describe((kind, name, offset))}")
        mark = self.next(f"':' or '(' after {name}")
        if mark[0] == "mark" and mark[1] == ":":
            if parent is None:
                self.source.fail(offset, f"{name} : ... stands outside any group")
            value = self.next(f"a value for {name}")
            if value[0] not in ("string", "word"):
                self.source.fail(value[2], f"expected a value for {name}, found {self.describe(value)}")
            self.expect(";", f"';' after the value of {name}")
            if name in parent.attributes:
                first = self.source.line(parent.attributes[name].offset)
                self.source.fail(offset, f"{name} is given twice in {parent.describe()}, first on line {first}")
            parent.attributes[name] = Attribute(name, value[1], value[2])
            return None
        if mark[0] != "mark" or mark[1] != "(":
            self.source.fail(mark[2], f"expected ':' or '(' after {name}, found {self.describe(mark)}")
        args = self.arguments(name)
        end = self.next(f"';' or '{{' after {name} (...)")
        if end[0] == "mark" and end[1] == ";":
            if parent is None:
                self.source.fail(offset, f"{name} (...) stands outside any group")
            parent.complex.append(Complex(name, args, offset))
            return None
        if end[0] != "mark" or end[1] != "{":
            self.source.fail(end[2], f"expected ';' or '{{' after {name} (...), found {self.describe(end)}")
        group = Group(name, args, offset, self.source, {}, [], [])
        while True:
            if self.index == len(self.tokens):
                self.source.fail(offset, f"group {group.describe()} is not closed before the end of the file")
            token = self.tokens[self.index]
            if token[0] == "mark" and token[1] == "}":
                self.index += 1
                break
            child = self.statement(group)
            if child is not None:
                group.groups.append(child)
        return group

    def arguments(self, name):
        args = []
        token = self.next(f"the arguments of {name}")
        if token[0] == "mark" and token[1] == ")":
            return args
        while True:
            if token[0] not in ("string", "word"):
                self.source.fail(token[2], f"expected an argument of {name}, found {self.describe(token)}")
            args.append(token[1])
            token = self.next(f"',' or ')' in the arguments of {name}")
            if token[0] == "mark" and token[1] == ")":
                return args
            if token[0] != "mark" or token[1] != ",":
                self.source.fail(token[2], f"expected ',' or ')' in the arguments of {name}, found {self.describe(token)}")
            token = self.next(f"an argument of {name}")


# NUMBERS

def _number(source, text, offset, what):
    text = text.strip()
    if not _NUMBER.fullmatch(text):
        source.fail(offset, f"{what} is not a number, got {text!r}")
    value = float(text)
    if not math.isfinite(value):
        source.fail(offset, f"{what} is not a finite number, got {text!r}")
    return value


def _numbers(source, text, offset, what):
    fields = text.split(",")
    return tuple(_number(source, field, offset, what) for field in fields)


def unit_scale(text, bases=("s", "f", "v", "a", "w", "ohm")):
    """Return the size of a unit such as '1ns', '1pf' or '10ps' in seconds, farads or the base unit,
    or None for a unit of none of the bases given."""
    match = _UNIT.match(text)
    if match is None:
        return None
    count, unit = match.groups()
    # Liberty writes units in either case, so only M, which would read as milli, is refused.
    if unit.startswith("M"):
        return None
    unit = unit.lower()
    for base in bases:
        if unit.endswith(base) and unit[: -len(base)] in _PREFIXES:
            return float(count) * _PREFIXES[unit[: -len(base)]]
    return None


# TABLES

@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple
    index_1: tuple | None
    index_2: tuple | None
    line: int


@dataclass(frozen=True)
class Table:
    kind: str
    template: str
    index_1: tuple
    index_2: tuple
    values: tuple
    path: Path
    line: int

    def at(self, first=0, second=0):
        if not self.index_2:
            return self.values[0][first]
        return self.values[first][second]


def _template(group):
    variables = tuple(group.value(f"variable_{number}") for number in (1, 2, 3) if group.value(f"variable_{number}"))
    indexes = []
    for name in ("index_1", "index_2"):
        item = group.complex_attribute(name)
        indexes.append(None if item is None else _index(group, item))
    return Template(group.name, variables, indexes[0], indexes[1], group.line)


def _index(group, item):
    if len(item.args) != 1:
        group.fail(f"{item.name} of {group.describe()} must be one quoted list", item.offset)
    return _numbers(group.source, item.args[0], item.offset, item.name)


def _table(group, templates):
    name = group.name
    template = templates.get(name)
    if template is None and name != SCALAR_TEMPLATE:
        group.fail(f"{group.kind} uses template {name!r}, which the library does not define")
    indexes = []
    for key in ("index_1", "index_2"):
        item = group.complex_attribute(key)
        if item is not None:
            indexes.append(_index(group, item))
        elif template is not None and getattr(template, key) is not None:
            indexes.append(getattr(template, key))
        else:
            indexes.append(())
    index_1, index_2 = indexes
    if index_2 and not index_1:
        group.fail(f"{group.kind} has index_2 but no index_1")
    item = group.complex_attribute("values")
    if item is None:
        group.fail(f"{group.kind} ({name}) has no values")
    rows = tuple(_numbers(group.source, text, item.offset, "values") for text in item.args)
    if not index_1:
        shape = (1, 1)
    elif not index_2:
        shape = (1, len(index_1))
    else:
        shape = (len(index_1), len(index_2))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        found = f"{len(rows)} rows of {', '.join(str(len(row)) for row in rows)}"
        group.fail(f"{group.kind} values must be {shape[0]} rows of {shape[1]} for its indexes, found {found}", item.offset)
    return Table(group.kind, name, index_1, index_2, rows, group.source.path, group.line)


def _tables(group, templates):
    return {child.kind: _table(child, templates) for child in group.groups if child.complex_attribute("values") is not None}


# LIBRARY OBJECTS

@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    process: float
    temperature: float
    line: int


@dataclass(frozen=True)
class Units:
    time: str | None
    voltage: str | None
    current: str | None
    leakage_power: str | None
    pulling_resistance: str | None
    capacitive_load: tuple | None
    path: Path
    line: int
    lines: dict

    def _scale(self, text, what, base, count=1.0):
        scale = None if text is None else unit_scale(text, (base,))
        if scale is None or scale <= 0 or count <= 0:
            given = "no" if text is None else f"an unknown {text!r} as"
            if text is not None and count != 1.0:
                given = f"an unknown {f'{count:g} {text[1:]}'!r} as"
            raise LibertyError(f"{self.path}:{self.lines.get(what, self.line)}: the library gives {given} {what}")
        return count * scale

    @property
    def time_seconds(self):
        return self._scale(self.time, "time_unit", "s")

    @property
    def voltage_volts(self):
        return self._scale(self.voltage, "voltage_unit", "v")

    @property
    def leakage_watts(self):
        return self._scale(self.leakage_power, "leakage_power_unit", "w")

    @property
    def capacitance_farads(self):
        if self.capacitive_load is None:
            return self._scale(None, "capacitive_load_unit", "f")
        count, unit = self.capacitive_load
        return self._scale(f"1{unit}", "capacitive_load_unit", "f", count)


@dataclass(frozen=True)
class Leakage:
    value: float
    when: str | None
    line: int


class Timing:
    def __init__(self, group, templates):
        self.group = group
        self.related_pin = group.value("related_pin", required=True)
        self.related_pins = tuple(self.related_pin.split())
        self.when = group.value("when")
        self.sdf_cond = group.value("sdf_cond")
        self.timing_sense = group.value("timing_sense")
        self.timing_type = group.value("timing_type")
        self.line = group.line
        self._templates = templates

    @cached_property
    def tables(self):
        return _tables(self.group, self._templates)

    def table(self, kind):
        if kind not in self.tables:
            condition = f" when {self.when}" if self.when else ""
            self.group.fail(f"timing group of related pin {self.related_pin}{condition} has no {kind} table")
        return self.tables[kind]


class InternalPower:
    def __init__(self, group, templates):
        self.group = group
        self.related_pin = group.value("related_pin")
        self.when = group.value("when")
        self.line = group.line
        self._templates = templates

    @cached_property
    def tables(self):
        return _tables(self.group, self._templates)


class Pin:
    def __init__(self, name, group, templates):
        self.name = name
        self.group = group
        self.line = group.line
        self._templates = templates

    @property
    def direction(self):
        return self.group.value("direction")

    @property
    def function(self):
        return self.group.value("function")

    @property
    def capacitance(self):
        return self.group.number("capacitance")

    @property
    def rise_capacitance(self):
        return self.group.number("rise_capacitance")

    @property
    def fall_capacitance(self):
        return self.group.number("fall_capacitance")

    @property
    def max_capacitance(self):
        return self.group.number("max_capacitance")

    @property
    def max_transition(self):
        return self.group.number("max_transition")

    @cached_property
    def timing(self):
        return [Timing(group, self._templates) for group in self.group.children("timing")]

    @cached_property
    def internal_power(self):
        return [InternalPower(group, self._templates) for group in self.group.children("internal_power")]

    def timing_from(self, related):
        return [timing for timing in self.timing if related in timing.related_pins]


@dataclass(frozen=True)
class Statetable:
    inputs: tuple
    internal: tuple
    table: str
    line: int


class Cell:
    def __init__(self, group, templates):
        self.group = group
        self.name = group.name
        self.line = group.line
        self._templates = templates

    @property
    def area(self):
        return self.group.number("area", required=True)

    @cached_property
    def pins(self):
        pins = {}
        for group in self.group.children("pin"):
            if not group.args:
                group.fail("pin group without a name")
            for name in group.args:
                if name in pins:
                    group.fail(f"pin {name} of cell {self.name} is defined twice, first on line {pins[name].line}")
                pins[name] = Pin(name, group, self._templates)
        return pins

    def pin(self, name):
        if name not in self.pins:
            self.group.fail(f"cell {self.name} has no pin {name}")
        return self.pins[name]

    @cached_property
    def leakage_power(self):
        return [
            Leakage(group.number("value", required=True), group.value("when"), group.line)
            for group in self.group.children("leakage_power")
        ]

    @cached_property
    def statetable(self):
        groups = self.group.children("statetable")
        if not groups:
            return None
        group = groups[0]
        if len(group.args) != 2:
            group.fail("statetable needs two arguments, the input names and the internal node names")
        inputs, internal = (tuple(names.split()) for names in group.args)
        return Statetable(inputs, internal, group.value("table", required=True), group.line)


class Library:
    def __init__(self, group):
        self.group = group
        self.path = group.source.path
        self.name = group.name
        self.line = group.line
        self.templates = {}
        for kind in TEMPLATE_GROUPS:
            for child in group.children(kind):
                if child.name in self.templates:
                    child.fail(f"template {child.name} is defined twice")
                self.templates[child.name] = _template(child)
        self._cells = {}
        for child in group.children("cell"):
            if child.name in self._cells:
                child.fail(f"cell {child.name} is defined twice, first on line {self._cells[child.name].line}")
            self._cells[child.name] = Cell(child, self.templates)

    @property
    def cell_names(self):
        return list(self._cells)

    def cell(self, name):
        if name not in self._cells:
            self.group.fail(f"library {self.name} has no cell {name}")
        return self._cells[name]

    def value(self, name, required=False):
        return self.group.value(name, required)

    def number(self, name, required=False):
        return self.group.number(name, required)

    @cached_property
    def operating_conditions(self):
        conditions = {}
        for child in self.group.children("operating_conditions"):
            conditions[child.name] = OperatingConditions(
                child.name,
                child.number("voltage", required=True),
                child.number("process", required=True),
                child.number("temperature", required=True),
                child.line,
            )
        return conditions

    def operating_condition(self, name=None):
        name = name or self.value("default_operating_conditions")
        if name is None:
            if len(self.operating_conditions) != 1:
                self.group.fail(f"library {self.name} names no default operating conditions among {len(self.operating_conditions)}")
            return next(iter(self.operating_conditions.values()))
        if name not in self.operating_conditions:
            self.group.fail(f"library {self.name} has no operating_conditions {name}")
        return self.operating_conditions[name]

    @cached_property
    def units(self):
        load = self.group.complex_attribute("capacitive_load_unit")
        capacitive_load = None
        if load is not None:
            if len(load.args) != 2:
                self.group.fail("capacitive_load_unit needs a number and a unit", load.offset)
            capacitive_load = (_number(self.group.source, load.args[0], load.offset, "capacitive_load_unit"), load.args[1])
        names = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
        lines = {name: self.group.source.line(self.group.attributes[name].offset) for name in names if name in self.group.attributes}
        if load is not None:
            lines["capacitive_load_unit"] = self.group.source.line(load.offset)
        return Units(*(self.value(name) for name in names), capacitive_load, self.path, self.line, lines)


# READER

def parse(text, path="<text>"):
    return Library(_Parser(Source(path, text)).parse())


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not UTF-8 text ({error.reason})") from None
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    return parse(text, path)
