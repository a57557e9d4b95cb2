import math
from dataclasses import dataclass, field
from pathlib import Path

from sarail.layout.template import ROW
from sarail.tech import load_rules


class AccessError(Exception):
    pass


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    path: Path
    size: tuple = None
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


def _numbers(where, line, words):
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        raise AccessError(f"{where}: {line.split()[0]} does not parse: {line.strip()}") from None


def read_macros(path):
    """Every macro of a LEF file, with the rectangles of its pins and obstructions by layer.

    Every RECT must parse, in a PIN or in OBS. Other geometry is refused rather than left out.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AccessError(f"{path}: {error.strerror}") from None
    macros, macro, pin, obstruction, layer = {}, None, None, False, None
    for number, line in enumerate(lines, start=1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0]
        where = f"{path}:{number}"
        if keyword in ("LAYER", "USE") and len(words) < 3:
            raise AccessError(f"{where}: {keyword} does not parse: {line.strip()}")
        if keyword == "MACRO":
            if len(words) != 2:
                raise AccessError(f"{where}: MACRO does not parse: {line.strip()}")
            if macro is not None:
                raise AccessError(f"{where}: MACRO {macro.name} has no END before MACRO {words[1]}")
            if words[1] in macros:
                raise AccessError(f"{where}: MACRO {words[1]} is given twice")
            macro = Macro(words[1], path)
            macros[macro.name] = macro
        elif macro is None:
            if keyword in ("PIN", "OBS", "RECT", "POLYGON", "VIA"):
                raise AccessError(f"{where}: {keyword} outside a MACRO")
        elif keyword == "SIZE" and pin is None and not obstruction:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise AccessError(f"{where}: SIZE does not parse: {line.strip()}")
            macro.size = _numbers(where, line, words[1:4:2])
            if min(macro.size) <= 0:
                raise AccessError(f"{where}: SIZE does not parse: {line.strip()}")
        elif keyword == "ORIGIN" and pin is None and not obstruction:
            if len(words) != 4 or words[3] != ";":
                raise AccessError(f"{where}: ORIGIN does not parse: {line.strip()}")
            macro.origin = _numbers(where, line, words[1:3])
        elif keyword == "PIN" and len(words) == 2:
            if pin is not None:
                raise AccessError(f"{where}: PIN {pin.name} has no END before PIN {words[1]}")
            if obstruction:
                raise AccessError(f"{where}: OBS has no END before PIN {words[1]}")
            pin = Pin(words[1])
            macro.pins[pin.name] = pin
            layer = None
        elif keyword == "OBS":
            if pin is not None:
                raise AccessError(f"{where}: PIN {pin.name} has no END before OBS")
            obstruction, layer = True, None
        elif keyword == "END":
            layer = None
            if len(words) == 1:
                obstruction = False
            elif pin is not None and words[1:] == [pin.name]:
                pin = None
            elif words[1:] == [macro.name]:
                if pin is not None:
                    raise AccessError(f"{where}: PIN {pin.name} has no END before END {macro.name}")
                if obstruction:
                    raise AccessError(f"{where}: OBS has no END before END {macro.name}")
                macro = None
            else:
                raise AccessError(f"{where}: {line.strip()} closes nothing open in MACRO {macro.name}")
        elif keyword == "USE" and pin is not None:
            pin.use = words[1]
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword in ("POLYGON", "VIA"):
            raise AccessError(f"{where}: {keyword} is not read, only RECT: {line.strip()}")
        elif keyword == "RECT":
            try:
                x0, y0, x1, y1 = (float(word) for word in words[1:5])
            except ValueError:
                raise AccessError(f"{where}: RECT does not parse: {line.strip()}") from None
            if words[5:] != [";"] or layer is None or x1 <= x0 or y1 <= y0:
                raise AccessError(f"{where}: RECT does not parse: {line.strip()}")
            rect = (layer, x0, y0, x1, y1, number)
            if pin is not None:
                pin.rects.append(rect)
            elif obstruction:
                macro.obstructions.append(rect)
            else:
                raise AccessError(f"{where}: RECT outside PIN and OBS: {line.strip()}")
    if pin is not None:
        raise AccessError(f"{path}: PIN {pin.name} has no END")
    if macro is not None:
        raise AccessError(f"{path}: MACRO {macro.name} has no END")
    return macros


def read_macro(path, name=None):
    """The macro of that name in a LEF file, or the file's one macro when no name is given."""
    macros = read_macros(path)
    if name is None:
        if len(macros) != 1:
            choose = ", so name the one to read" if macros else ""
            raise AccessError(f"{path}: expected one MACRO, found {len(macros)}{choose}")
        return next(iter(macros.values()))
    if name not in macros:
        raise AccessError(f"{path}: no MACRO {name}")
    return macros[name]


def read_pins(path):
    """Signal and supply pins of the one macro in a LEF file, with their rectangles by layer."""
    return read_macro(path).pins


def _grid(low, high, offset, pitch):
    first = math.ceil(round((low - offset) / pitch, 6))
    last = math.floor(round((high - offset) / pitch, 6))
    return [offset + step * pitch for step in range(first, last + 1)]


def access_points(pin, rules=None, row=ROW):
    """Points of the met1 routing grid where the router can land on the pin.

    On li1 an mcon must fit inside one rectangle; on met1 a minimum-width wire centred on the point
    must lie inside one rectangle.
    """
    rules = rules or load_rules()
    offset, pitch = row.met1_track_offset, row.met1_track_pitch
    points = []
    for layer, x0, y0, x1, y1, _ in pin.rects:
        if layer == "li1":
            margin = rules["ct.1_a"] / 2
        elif layer == "met1":
            margin = rules["m1.1"] / 2
        else:
            continue
        for x in _grid(x0 + margin, x1 - margin, offset, pitch):
            for y in _grid(y0 + margin, y1 - margin, offset, pitch):
                points.append((layer, round(x, 3), round(y, 3)))
    return points


def check_access(path, rules=None):
    problems = []
    for pin in read_pins(path).values():
        if pin.use != "SIGNAL":
            continue
        if not access_points(pin, rules):
            lines = ", ".join(str(rect[-1]) for rect in pin.rects) or "none"
            problems.append(f"{path}: pin {pin.name} has no point on the met1 routing grid (its rectangles at lines {lines})")
    return problems
