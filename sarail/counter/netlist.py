import re
from dataclasses import dataclass
from pathlib import Path

from sarail.files import source_name

GENERATOR = "python -m sarail.counter"


class NetlistError(Exception):
    pass


# WRITER

def _range(width):
    return "" if width is None else f"[{width - 1}:0] "


def netlist_text(description):
    lines = [
        f"// Written by {GENERATOR} from {source_name(description.path)}.",
        f"module {description.module} ({', '.join(description.ports)});",
    ]
    lines += [f"    {port.direction} {_range(port.width)}{port.name};" for port in description.ports.values()]
    lines.append("")
    lines += [f"    wire {_range(width)}{name};" for name, width in description.wires.items()]
    section = None
    for instance in description.instances:
        if instance.section != section:
            section = instance.section
            lines += ["", f"    // {section}"]
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"    {instance.cell.name} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# READER

@dataclass(frozen=True)
class NetlistPort:
    direction: str
    width: int | None


@dataclass(frozen=True)
class NetlistInstance:
    name: str
    cell: str
    pins: dict
    line: int


@dataclass(frozen=True)
class Netlist:
    path: Path
    module: str
    ports: dict
    wires: dict
    instances: list
    assigns: list


_IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_NET = rf"(?:{_IDENTIFIER}(?:\s*\[\s*[0-9]+\s*\])?|[0-9]+'[bB][01xXzZ]+)"
_MODULE = re.compile(rf"module\s+({_IDENTIFIER})\s*\((.*)\)", re.S)
_DECLARATION = re.compile(rf"(input|output|inout|wire)\s+(?:\[\s*([0-9]+)\s*:\s*([0-9]+)\s*\]\s*)?({_IDENTIFIER}(?:\s*,\s*{_IDENTIFIER})*)", re.S)
_ASSIGN = re.compile(rf"assign\s+({_NET})\s*=\s*({_NET})", re.S)
_INSTANCE = re.compile(rf"({_IDENTIFIER})\s+({_IDENTIFIER})\s*\((.*)\)", re.S)
_CONNECTION = re.compile(rf"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*({_NET})?\s*\)")


def plain(name):
    """A net or instance name as written without its escape, and a bit select without spaces."""
    name = name.strip()
    if name.startswith("\\"):
        return name[1:]
    return re.sub(r"\s+", "", name)


def _statements(text):
    """Split the text into statements, each with the line it starts on, leaving out comments and directives."""
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group(0)), text, flags=re.S)
    text = re.sub(r"//[^\n]*|^\s*`[^\n]*", "", text, flags=re.M)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    start = 0
    for match in re.finditer(r";", text):
        chunk = text[start:match.start()]
        stripped = chunk.strip()
        if stripped:
            offset = start + len(chunk) - len(chunk.lstrip())
            yield text.count("\n", 0, offset) + 1, stripped
        start = match.end()
    if text[start:].strip():
        offset = start + len(text[start:]) - len(text[start:].lstrip())
        yield text.count("\n", 0, offset) + 1, text[start:].strip()


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    module, ports, wires, instances, assigns = None, {}, {}, [], []
    ended = False
    for line, statement in _statements(text):
        def fail(message):
            raise NetlistError(f"{path}:{line}: {message}")

        if ended:
            fail("statement after endmodule; one module is read")
        if statement == "endmodule":
            ended = True
            continue
        if module is None:
            match = _MODULE.fullmatch(statement)
            if match is None:
                fail(f"expected a module header, found {statement.split()[0]!r}")
            module = plain(match.group(1))
            continue
        match = _DECLARATION.fullmatch(statement)
        if match:
            kind, high, low = match.group(1), match.group(2), match.group(3)
            width = None if high is None else abs(int(high) - int(low)) + 1
            if width is not None and min(int(high), int(low)) != 0:
                fail("a bus must count from bit 0")
            for name in (plain(name) for name in match.group(4).split(",")):
                if kind == "wire":
                    wires[name] = width
                elif kind == "inout":
                    fail(f"inout port {name} is not read")
                else:
                    ports[name] = NetlistPort(kind, width)
            continue
        match = _ASSIGN.fullmatch(statement)
        if match:
            assigns.append((plain(match.group(1)), plain(match.group(2))))
            continue
        match = _INSTANCE.fullmatch(statement)
        if match is None:
            fail(f"cannot read statement {statement.split()[0]!r}")
        connections = match.group(3)
        found = _CONNECTION.findall(connections)
        if _CONNECTION.sub("", connections).replace(",", "").strip():
            fail(f"instance {plain(match.group(2))} has connections that are not .PIN(NET)")
        pins = {}
        for pin, net in found:
            if pin in pins:
                fail(f"instance {plain(match.group(2))} connects pin {pin} twice")
            pins[pin] = plain(net) if net else None
        instances.append(NetlistInstance(plain(match.group(2)), plain(match.group(1)), pins, line))
    if module is None:
        raise NetlistError(f"{path}: no module")
    if not ended:
        raise NetlistError(f"{path}: module {module} has no endmodule")
    return Netlist(path, module, ports, wires, instances, assigns)
