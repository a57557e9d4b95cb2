from dataclasses import dataclass
from pathlib import Path

from sarail.files import read_toml


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_config(path):
    path = Path(path)
    text, data = read_toml(path, CharacteriseError)
    corners = {}
    for index, entry in enumerate(data.get("corner", []), 1):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise CharacteriseError(f"{path}: corner {index} has no {error.args[0]}") from None
        corners[corner.name] = corner
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]] entries")
    try:
        options = data["spice"]["options"]
    except KeyError:
        raise CharacteriseError(f"{path}: no options in [spice]; the characteriser reads gmin from there") from None
    if "gmin=" not in options.replace(" ", ""):
        raise CharacteriseError(f"{path}: [spice] options set no gmin")
    return corners, options
