import re
from pathlib import Path

from sarail.characterise.config import CharacteriseError
from sarail.files import write_text
from sarail.topology.cdl import KIT_PREFIX
from sarail.topology.loader import MODELS

_COUNT = re.compile(r"^[1-9][0-9]*$")


def schematic_spice(path):
    """The CDL schematic as a netlist that ngspice runs on the kit's combined models.

    The CDL names models without the kit prefix and gives fingers as m, while the combined models are
    subcircuits under their full names. Each finger therefore becomes an instance of its own. Diffusion
    areas are not in the schematic, so junction capacitance is left out.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file") from None
    lines = []
    cell = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if cell is not None or len(words) < 3:
                raise CharacteriseError(f"{where}: expected one .SUBCKT with its ports")
            cell = words[1]
            lines.append(f".subckt {' '.join(words[1:])}")
        elif keyword == ".ENDS":
            if cell is None or ended:
                raise CharacteriseError(f"{where}: .ENDS without its .SUBCKT")
            ended = True
            lines.append(".ends")
        elif keyword.startswith("M") and cell is not None and not ended:
            lines += _instances(words, where)
        else:
            raise CharacteriseError(f"{where}: {words[0]!r} is not a transistor line")
    if cell is None:
        raise CharacteriseError(f"{path}: no .SUBCKT")
    if not ended:
        raise CharacteriseError(f"{path}: .SUBCKT {cell} has no .ENDS")
    return "\n".join(lines) + "\n"


def _instances(words, where):
    name = words[0]
    if len(words) < 6:
        raise CharacteriseError(f"{where}: {name} needs drain, gate, source, bulk and model")
    drain, gate, source, bulk, model = words[1:6]
    model = KIT_PREFIX + model
    if model not in MODELS:
        raise CharacteriseError(f"{where}: unknown model {words[5]}")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() not in ("w", "l", "m"):
            raise CharacteriseError(f"{where}: unexpected {word!r} on {name}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise CharacteriseError(f"{where}: {name} has no {key}")
    count = values.get("m", "1")
    if not _COUNT.match(count):
        raise CharacteriseError(f"{where}: m of {name} is not a count, got {count!r}")
    fingers = int(count)
    base = "X" + name[1:]
    names = [base] if fingers == 1 else [f"{base}_{finger}" for finger in range(1, fingers + 1)]
    return [f"{instance} {drain} {gate} {source} {bulk} {model} w={values['w']} l={values['l']}" for instance in names]


def write_schematic_spice(cdl, target):
    return write_text(target, schematic_spice(cdl))
