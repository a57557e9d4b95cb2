import functools
import math
import os
import re
import tomllib
from pathlib import Path

from sarail.files import toml_error_line

SUPPORTED_KIT = "sky130A"
REPOSITORY_ROOT = Path(__file__).resolve().parents[2]
LAYERS_PATH = REPOSITORY_ROOT / "tech" / "layers.toml"
RULES_PATH = REPOSITORY_ROOT / "tech" / "rules.toml"

# GDSII stores layer and datatype in two bytes each.
GDS_NUMBER_LIMIT = 65535


class TechError(Exception):
    pass


def check_kit(kit):
    if kit != SUPPORTED_KIT:
        raise TechError(f"kit {kit} is not supported, the technology tables exist only for {SUPPORTED_KIT}")


def requested_kit(kit=None):
    kit = kit or os.environ.get("PDK") or SUPPORTED_KIT
    check_kit(kit)
    return kit


# TABLE READING


def _where(path, text, key):
    pattern = re.compile(r'^\s*\[?\s*(?:"' + re.escape(key) + r'"|' + re.escape(key) + r")\s*[=.\]]")
    for number, line in enumerate(text.splitlines(), start=1):
        if pattern.match(line):
            return f"{path}:{number}"
    return str(path)


def _read_table(path, table, kit):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TechError(f"{path}: no such file, run python -m sarail.tech to write it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TechError(f"{path}: cannot read ({error})") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"{path}:{toml_error_line(error, text)}: TOML syntax error, {error}") from None
    if document.get("kit") != kit:
        raise TechError(f"{_where(path, text, 'kit')}: the table is for kit {document.get('kit')}, not {kit}")
    # A dotted name written without quotes becomes a table of its own, so report where it stands.
    for key in document:
        if key not in ("kit", table):
            raise TechError(f"{_where(path, text, key)}: unexpected entry {key}, dotted names need quotes")
    entries = document.get(table)
    if entries is None:
        raise TechError(f"{path}: no [{table}] table")
    if not isinstance(entries, dict):
        raise TechError(f"{_where(path, text, table)}: {table} must be a table")
    return text, entries


def load_layers(path=None, kit=None):
    kit = requested_kit(kit)
    path = Path(path) if path else LAYERS_PATH
    text, entries = _read_table(path, "layers", kit)
    layers = {}
    for name, value in entries.items():
        if not (
            isinstance(value, list)
            and len(value) == 2
            and all(type(number) is int and 0 <= number <= GDS_NUMBER_LIMIT for number in value)
        ):
            raise TechError(f"{_where(path, text, name)}: layer {name} must be [layer, datatype], found {value!r}")
        layers[name] = (value[0], value[1])
    return layers


def load_rules(path=None, kit=None):
    kit = requested_kit(kit)
    path = Path(path) if path else RULES_PATH
    text, entries = _read_table(path, "rules", kit)
    rules = {}
    for name, value in entries.items():
        if type(value) not in (int, float) or not math.isfinite(value) or value <= 0:
            raise TechError(f"{_where(path, text, name)}: rule {name} must be a positive number, found {value!r}")
        rules[name] = float(value)
    return rules


# SINGLE LOOK-UPS


@functools.cache
def _default_layers(kit):
    return load_layers(kit=kit)


@functools.cache
def _default_rules(kit):
    return load_rules(kit=kit)


def layer(name):
    layers = _default_layers(requested_kit())
    if name not in layers:
        raise TechError(f"{LAYERS_PATH}: no layer named {name}")
    return layers[name]


def rule(name):
    rules = _default_rules(requested_kit())
    if name not in rules:
        raise TechError(f"{RULES_PATH}: no rule named {name}")
    return rules[name]
