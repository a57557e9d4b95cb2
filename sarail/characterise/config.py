import math
from dataclasses import dataclass
from pathlib import Path

from sarail.files import read_toml
from sarail.topology.loader import SourceLines


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def _as_number(value):
    """The value as a float, or NaN when it is a flag or no number."""
    if isinstance(value, bool):
        return math.nan
    try:
        return float(value)
    except (TypeError, ValueError):
        return math.nan


def load_config(path):
    path = Path(path)
    text, data = read_toml(path, CharacteriseError)
    source = SourceLines(text)
    corners, lines = {}, {}
    for index, entry in enumerate(data.get("corner", []), 1):
        try:
            name, process, vdd, temp = (entry[key] for key in ("name", "process", "vdd", "temp"))
        except KeyError as error:
            raise CharacteriseError(f"{path}: corner {index} has no {error.args[0]}") from None
        for key in ("vdd", "temp"):
            if not math.isfinite(_as_number(entry[key])):
                line = source.line("corner", index - 1, key=key)
                raise CharacteriseError(f"{path}:{line}: corner {name} {key} is not a finite number, got {entry[key]!r}")
        line = source.line("corner", index - 1, key="name")
        if name in corners:
            raise CharacteriseError(f"{path}:{line}: corner {name} is named twice, first on line {lines[name]}")
        corners[name] = Corner(name, process, _as_number(vdd), _as_number(temp))
        lines[name] = line
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]] entries")
    try:
        options = data["spice"]["options"]
    except KeyError:
        raise CharacteriseError(f"{path}: no options in [spice]; the characteriser reads gmin from there") from None
    if "gmin=" not in options.replace(" ", ""):
        raise CharacteriseError(f"{path}: [spice] options set no gmin")
    return corners, options
