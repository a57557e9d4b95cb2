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


def read_pins(path):
    """Signal and supply pins of the one macro in a LEF file, with their rectangles by layer.

    Every RECT must parse, in a PIN or in OBS, though only those of pins are kept.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AccessError(f"{path}: {error.strerror}") from None
    pins, pin, layer, macros = {}, None, None, 0
    for number, line in enumerate(lines, start=1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword in ("LAYER", "USE") and len(words) < 3:
            raise AccessError(f"{path}:{number}: {keyword} does not parse: {line.strip()}")
        if keyword == "MACRO":
            macros += 1
        elif keyword == "PIN" and len(words) == 2:
            if pin is not None:
                raise AccessError(f"{path}:{number}: PIN {pin.name} has no END before PIN {words[1]}")
            pin = Pin(words[1])
            pins[pin.name] = pin
            layer = None
        elif keyword == "OBS":
            if pin is not None:
                raise AccessError(f"{path}:{number}: PIN {pin.name} has no END before OBS")
            layer = None
        elif keyword == "END" and pin is not None and words[1:] == [pin.name]:
            pin = None
        elif keyword == "USE" and pin is not None:
            pin.use = words[1]
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            try:
                x0, y0, x1, y1 = (float(word) for word in words[1:5])
            except ValueError:
                raise AccessError(f"{path}:{number}: RECT does not parse: {line.strip()}") from None
            if words[5:] != [";"] or layer is None or x1 <= x0 or y1 <= y0:
                raise AccessError(f"{path}:{number}: RECT does not parse: {line.strip()}")
            if pin is not None:
                pin.rects.append((layer, x0, y0, x1, y1, number))
    if macros != 1:
        raise AccessError(f"{path}: expected one MACRO, found {macros}")
    if pin is not None:
        raise AccessError(f"{path}: PIN {pin.name} has no END")
    return pins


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
