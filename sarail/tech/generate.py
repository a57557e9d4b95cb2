import argparse
import os
import re
import sys
import tempfile
import xml.parsers.expat
from bisect import bisect_right
from pathlib import Path
from typing import NamedTuple

from sarail.tech import GDS_NUMBER_LIMIT, REPOSITORY_ROOT, TechError, requested_kit

KLAYOUT = "KLayout deck"
MAGIC = "Magic drc"
CIFOUTPUT = "Magic cifoutput"
BLOAT = "Magic cifoutput bloat"


class Rule(NamedTuple):
    key: str
    source: str
    name: str
    piece: str = ""
    area: bool = False


# RULE TABLE
# The name is the rule name given to output() in the KLayout deck, the tag in brackets closing a Magic drc message,
# the layer and its inputs in Magic's cifoutput, where the value is the first grow under that layer, or a cifoutput
# templayer, where the value is the first distance of every bloat-or under it. The piece is text the message must
# contain, to pick one statement where a tag has several.
RULES = (
    Rule("difftap.1", KLAYOUT, "difftap.1"),
    Rule("difftap.3", KLAYOUT, "difftap.3"),
    Rule("poly.1a", KLAYOUT, "poly.1a"),
    Rule("poly.2", KLAYOUT, "poly.2"),
    Rule("licon.2", KLAYOUT, "licon.2"),
    Rule("licon.3", KLAYOUT, "licon.3"),
    Rule("npc.1", KLAYOUT, "npc.1"),
    Rule("npc.2", KLAYOUT, "npc.2"),
    Rule("nsdm.1", KLAYOUT, "nsdm.1"),
    Rule("nsdm.2", KLAYOUT, "nsdm.2"),
    Rule("psdm.1", KLAYOUT, "psdm.1"),
    Rule("psdm.2", KLAYOUT, "psdm.2"),
    Rule("hvtp.1", KLAYOUT, "hvtp.1"),
    Rule("hvtp.2", KLAYOUT, "hvtp.2"),
    Rule("nwell.1", KLAYOUT, "nwell.1"),
    Rule("nwell.2a", KLAYOUT, "nwell.2a"),
    Rule("li.1", KLAYOUT, "li.1"),
    Rule("li.3", KLAYOUT, "li.3"),
    Rule("li.5", KLAYOUT, "li.5"),
    Rule("li.6", KLAYOUT, "li.6", area=True),
    Rule("ct.1_a", KLAYOUT, "ct.1_a"),
    Rule("ct.2", KLAYOUT, "ct.2"),
    Rule("m1.1", KLAYOUT, "m1.1"),
    Rule("m1.2", KLAYOUT, "m1.2"),
    Rule("m1.4", KLAYOUT, "791_m1.4"),
    Rule("m1.5", KLAYOUT, "m1.5"),
    Rule("m1.6", KLAYOUT, "m1.6", area=True),
    Rule("poly.4", MAGIC, "poly.4", "poly spacing to Diffusion"),
    Rule("poly.7", MAGIC, "poly.7", "N-Diffusion overhang of nFET"),
    Rule("poly.8", MAGIC, "poly.8", "poly overhang of transistor"),
    Rule("licon.5a", MAGIC, "licon.5a", "N-diffusion overlap of N-diffusion contact"),
    Rule("licon.5c", MAGIC, "licon.5c", "in one direction"),
    Rule("licon.8", MAGIC, "licon.8", "poly overlap of poly contact"),
    Rule("licon.8a", MAGIC, "licon.8a"),
    Rule("licon.11", MAGIC, "licon.11", "Diffusion contact to standard cell gate"),
    Rule("licon.14", MAGIC, "licon.14", "poly contact spacing to diffusion"),
    Rule("licon.9", MAGIC, "licon.9 + psdm.5a", "poly contact spacing to P-diffusion"),
    Rule("difftap.8", MAGIC, "diff/tap.8", "N-well overlap of P-Diffusion"),
    Rule("difftap.9", MAGIC, "diff/tap.9", "N-Diffusion spacing to N-well"),
    # Magic measures hvtp.4 from an HVTP pFET to a plain pFET rather than from the HVTP edge, so the value is gate
    # to gate.
    Rule("hvtp.4", MAGIC, "hvtp.4", "Min. spacing between pFET and HVTP"),
    Rule("npc.grow", CIFOUTPUT, "NPC pc"),
    # The kit's KLayout deck has no implant enclosure rule. Magic draws the implants round diffusion and tap by these
    # bloat-or steps, so that is where the kit gives the value.
    Rule("nsd.5a", BLOAT, "baseNSDM"),
    Rule("psd.5a", BLOAT, "basePSDM"),
)


class Finding(NamedTuple):
    value: float
    area: bool
    where: str


def kit_files(pdk_root, kit):
    libs = Path(pdk_root) / kit / "libs.tech"
    return {
        "layers": libs / "klayout" / "tech" / f"{kit}.lyp",
        KLAYOUT: libs / "klayout" / "drc" / f"{kit}_mr.drc",
        MAGIC: libs / "magic" / f"{kit}.tech",
    }


def _read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TechError(f"{path}: no such kit file") from None
    except UnicodeDecodeError as error:
        raise TechError(f"{path}: not UTF-8 text ({error})") from None


# LAYER MAP

LAYER_NAME = re.compile(r"^(?P<name>[A-Za-z][A-Za-z0-9_]*(?:\.[A-Za-z0-9_]+)?) - (?P<layer>\d+)/(?P<datatype>\d+)$")
LAYER_SOURCE = re.compile(r"^(?P<layer>\d+)/(?P<datatype>\d+)@\d+$")
RENAMED_LAYERS = {"areaid.standardc": "areaid.sc"}


def _layer_entries(path, text):
    entries = []
    open_entries = []
    stack = []
    parser = xml.parsers.expat.ParserCreate()

    def start(tag, attributes):
        stack.append(tag)
        if tag == "properties":
            open_entries.append({"line": parser.CurrentLineNumber})
        elif tag in ("name", "source") and len(stack) > 1 and stack[-2] == "properties":
            open_entries[-1][tag] = ["", parser.CurrentLineNumber]

    def characters(data):
        if len(stack) > 1 and stack[-2] == "properties" and stack[-1] in ("name", "source"):
            open_entries[-1][stack[-1]][0] += data

    def end(tag):
        stack.pop()
        if tag == "properties":
            entries.append(open_entries.pop())

    parser.StartElementHandler = start
    parser.CharacterDataHandler = characters
    parser.EndElementHandler = end
    try:
        parser.Parse(text, True)
    except xml.parsers.expat.ExpatError as error:
        raise TechError(f"{path}:{error.lineno}: {xml.parsers.expat.errors.messages[error.code]}") from None
    return entries


def read_layers(path):
    text = _read_text(path)
    layers = {}
    lines = {}
    for entry in _layer_entries(path, text):
        for part in ("name", "source"):
            if part not in entry:
                raise TechError(f"{path}:{entry['line']}: layer entry without <{part}>")
        name_text, name_line = entry["name"][0].strip(), entry["name"][1]
        source_text, source_line = entry["source"][0].strip(), entry["source"][1]
        named = LAYER_NAME.match(name_text)
        if not named:
            raise TechError(f"{path}:{name_line}: layer name {name_text!r} is not 'name.purpose - layer/datatype'")
        source = LAYER_SOURCE.match(source_text)
        if not source:
            raise TechError(f"{path}:{source_line}: layer source {source_text!r} is not 'layer/datatype@1'")
        numbers = (int(source["layer"]), int(source["datatype"]))
        if (int(named["layer"]), int(named["datatype"])) != numbers:
            raise TechError(f"{path}:{name_line}: name {name_text!r} disagrees with source {source_text!r}")
        if max(numbers) > GDS_NUMBER_LIMIT:
            raise TechError(f"{path}:{source_line}: {source_text!r} does not fit a GDS layer and datatype")
        # Leave out entries without a purpose because the kit has four of them named plain boundary with different
        # numbers and no key could tell them apart.
        if "." not in named["name"]:
            continue
        name = RENAMED_LAYERS.get(named["name"], named["name"])
        if name in layers and layers[name] != numbers:
            raise TechError(f"{path}:{name_line}: {name} is {numbers} here but {layers[name]} at line {lines[name]}")
        layers.setdefault(name, numbers)
        lines.setdefault(name, name_line)
    if not layers:
        raise TechError(f"{path}: no layers found")
    return layers


# KLAYOUT DECK

OUTPUT_CALL = re.compile(r"""\.output\(\s*(["'])(?P<name>.*?)\1\s*,\s*(["'])(?P<message>.*?)\3\s*\)""")
OUTPUT_MARK = re.compile(r"\.output\b")
CODE_NUMBER = re.compile(r"(?<![\w.])(\d+\.\d+)(?![\w.])")
MESSAGE_VALUE = re.compile(r":\s*(?P<value>\d*\.?\d+)\s*(?P<unit>um²|um\^2|um)\s*$")


def read_klayout_outputs(path):
    outputs = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        if line.lstrip().startswith("#"):
            continue
        calls = list(OUTPUT_CALL.finditer(line))
        # Refuse a line unless every output call on it reads whole, because a garbled call would otherwise drop its
        # rule in silence or leave a second line of the same rule to stand in for it.
        if [call.start() for call in calls] != [mark.start() for mark in OUTPUT_MARK.finditer(line)]:
            raise TechError(f'{path}:{number}: output call is not .output("rule", "message"): {line.strip()!r}')
        for call in calls:
            outputs.setdefault(call["name"], []).append((number, call["message"], line[: call.start()]))
    return outputs


def klayout_findings(path, outputs, rule):
    findings = []
    for number, message, code in outputs.get(rule.name, []):
        if rule.piece not in message:
            continue
        value = MESSAGE_VALUE.search(message)
        if not value:
            raise TechError(f"{path}:{number}: no value in um at the end of the message of {rule.name}: {message!r}")
        # Where the check on the same line holds numbers, the message must repeat one of them. Some checks take
        # their value from a line above, and those are read from the message alone.
        numbers = [float(number_text) for number_text in CODE_NUMBER.findall(code)]
        if numbers and not any(abs(number_value - float(value["value"])) < 1e-9 for number_value in numbers):
            raise TechError(f"{path}:{number}: the check of {rule.name} uses {numbers} but its message says {value['value']}")
        findings.append(Finding(float(value["value"]), value["unit"] != "um", f"{path}:{number}"))
    return findings


# MAGIC TECH FILE


class Statement(NamedTuple):
    text: str
    starts: tuple
    lines: tuple

    def line_at(self, offset):
        return self.lines[bisect_right(self.starts, offset) - 1]

    @property
    def line(self):
        return self.lines[0]


def magic_section(path, text, section):
    statements = []
    inside = False
    pending = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not inside:
            inside = line.rstrip() == section
            continue
        if line.rstrip() == "end":
            return statements
        if pending is None and (not line.strip() or line.lstrip().startswith("#")):
            continue
        body = line.rstrip()
        continued = body.endswith("\\")
        if continued:
            body = body[:-1]
        if pending is None:
            pending = ([], [], [])
        parts, starts, lines = pending
        starts.append(sum(len(part) + 1 for part in parts))
        lines.append(number)
        parts.append(body)
        if not continued:
            if any(part.strip() for part in parts):
                statements.append(Statement(" ".join(parts), tuple(starts), tuple(lines)))
            pending = None
    raise TechError(f"{path}: no complete {section} section")


def _scalefactor(path, statements):
    for statement in statements:
        words = statement.text.split()
        if words[0] == "scalefactor":
            if len(words) < 2 or not words[1].isdigit() or int(words[1]) == 0:
                raise TechError(f"{path}:{statement.line}: scalefactor does not parse: {statement.text.strip()!r}")
            return int(words[1]), words[1:]
    raise TechError(f"{path}: no scalefactor")


def gdsii_style(path, statements):
    style = []
    inside = False
    for statement in statements:
        words = statement.text.split()
        if words[0] == "style":
            inside = words[1:2] == ["gdsii"]
        elif inside:
            style.append(statement)
    if not style:
        raise TechError(f"{path}: no cifoutput style gdsii")
    return style


def magic_units(path, gdsii, drc):
    # Magic gives cifoutput distances in CIF units and drc distances in lambda divided by the drc scalefactor.
    scale, words = _scalefactor(path, gdsii)
    if "nanometers" in words:
        cif_unit = 1.0
    elif "angstroms" in words:
        cif_unit = 0.1
    else:
        cif_unit = 10.0
    drc_factor, _ = _scalefactor(path, drc)
    return cif_unit / 1000, scale * cif_unit / drc_factor / 1000


MAGIC_MESSAGE = re.compile(r'"(?P<message>[^"]*)"\s*$')
MAGIC_TAG = re.compile(r"\((?P<tag>[^()]*)\)\s*$")
MAGIC_VALUE_POSITION = {"width": 2, "area": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3}


def magic_findings(path, statements, unit, rule):
    findings = []
    for statement in statements:
        message = MAGIC_MESSAGE.search(statement.text)
        if not message:
            continue
        tag = MAGIC_TAG.search(message["message"])
        if not tag or tag["tag"] != rule.name or rule.piece not in message["message"]:
            continue
        words = list(re.finditer(r"\S+", statement.text[: message.start()]))
        keyword = words[0].group() if words else "bare message"
        position = MAGIC_VALUE_POSITION.get(keyword)
        if position is None:
            raise TechError(f"{path}:{statement.line}: cannot read a value from a {keyword} statement for {rule.key}")
        if len(words) <= position or not words[position].group().isdigit():
            where = statement.line_at(words[position].start()) if len(words) > position else statement.line
            raise TechError(f"{path}:{where}: value of {keyword} for ({rule.name}) does not parse")
        area = keyword == "area"
        value = int(words[position].group()) * (unit * unit if area else unit)
        findings.append(Finding(value, area, f"{path}:{statement.line_at(words[position].start())}"))
    return findings


def cifoutput_findings(path, statements, unit, rule):
    findings = []
    layer_statement = None
    found_grow = False
    for statement in statements:
        words = statement.text.split()
        if words[0] in ("layer", "templayer"):
            if layer_statement and not found_grow:
                raise TechError(f"{path}:{layer_statement.line}: layer {rule.name} has no grow")
            layer_statement = statement if words[0] == "layer" and " ".join(words[1:]) == rule.name else None
            found_grow = False
        elif layer_statement and words[0] == "grow" and not found_grow:
            if len(words) != 2 or not words[1].isdigit():
                raise TechError(f"{path}:{statement.line}: grow of layer {rule.name} does not parse")
            findings.append(Finding(int(words[1]) * unit, False, f"{path}:{statement.line}"))
            found_grow = True
    if layer_statement and not found_grow:
        raise TechError(f"{path}:{layer_statement.line}: layer {rule.name} has no grow")
    return findings


def bloat_findings(path, statements, unit, rule):
    findings = []
    inside = False
    for statement in statements:
        words = statement.text.split()
        if words[0] in ("layer", "templayer"):
            inside = words[0] == "templayer" and words[1:2] == [rule.name]
        elif inside and words[0] == "bloat-or":
            if len(words) < 4 or words[2] != "*" or not words[3].isdigit():
                raise TechError(f"{path}:{statement.line}: bloat-or of templayer {rule.name} does not parse")
            findings.append(Finding(int(words[3]) * unit, False, f"{path}:{statement.line}"))
    return findings


# RULE RESOLUTION


def resolve(rule, findings, path):
    if not findings:
        piece = f" with message text {rule.piece!r}" if rule.piece else ""
        raise TechError(f"{path}: {rule.source} rule {rule.name}{piece} not found")
    digits = 6 if rule.area else 3
    for finding in findings:
        if finding.area != rule.area:
            wanted = "an area" if rule.area else "a length"
            raise TechError(f"{finding.where}: {rule.source} rule {rule.name} should be {wanted}")
    values = {round(finding.value, digits) for finding in findings}
    if len(values) > 1:
        places = ", ".join(f"{round(finding.value, digits)} at {finding.where}" for finding in findings)
        raise TechError(f"{rule.source} rule {rule.name} has different values: {places}")
    value = values.pop()
    off_grid = [finding for finding in findings if abs(finding.value * 10**digits - round(finding.value * 10**digits)) > 1e-6]
    if off_grid:
        raise TechError(f"{off_grid[0].where}: {rule.source} rule {rule.name} is {off_grid[0].value}, off the 1 nm grid")
    if value <= 0:
        raise TechError(f"{findings[0].where}: {rule.source} rule {rule.name} is not positive when rounded to the nm")
    return value


def read_rules(files, rules=RULES):
    klayout_path = files[KLAYOUT]
    magic_path = files[MAGIC]
    outputs = read_klayout_outputs(klayout_path)
    magic_text = _read_text(magic_path)
    drc = magic_section(magic_path, magic_text, "drc")
    gdsii = gdsii_style(magic_path, magic_section(magic_path, magic_text, "cifoutput"))
    cif_unit, drc_unit = magic_units(magic_path, gdsii, drc)
    values = {}
    for rule in rules:
        if rule.source == KLAYOUT:
            findings, path = klayout_findings(klayout_path, outputs, rule), klayout_path
        elif rule.source == MAGIC:
            findings, path = magic_findings(magic_path, drc, drc_unit, rule), magic_path
        elif rule.source == BLOAT:
            findings, path = bloat_findings(magic_path, gdsii, cif_unit, rule), magic_path
        else:
            findings, path = cifoutput_findings(magic_path, gdsii, cif_unit, rule), magic_path
        values[rule.key] = resolve(rule, findings, path)
    return values


# TABLE WRITING

HEADER = "# Generated by python -m sarail.tech from the {kit} kit files; do not edit."


def _number(value, digits):
    text = f"{value:.{digits}f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def layers_text(kit, layers):
    lines = [HEADER.format(kit=kit), f'kit = "{kit}"', "", "[layers]"]
    lines += [f'"{name}" = [{number}, {datatype}]' for name, (number, datatype) in layers.items()]
    return "\n".join(lines) + "\n"


def _origin(rule):
    if rule.source == CIFOUTPUT:
        return f"{rule.source} layer {rule.name}, first grow"
    if rule.source == BLOAT:
        return f"Magic cifoutput templayer {rule.name}, bloat-or"
    if rule.source == MAGIC:
        return f"{rule.source} ({rule.name}) {rule.piece}".rstrip()
    return f"{rule.source} {rule.name}"


def rules_text(kit, values, rules=RULES):
    lines = [HEADER.format(kit=kit), "# Lengths in um, areas in um2.", f'kit = "{kit}"', "", "[rules]"]
    entries = [(f'"{rule.key}" = {_number(values[rule.key], 6 if rule.area else 3)}', rule) for rule in rules]
    width = max(len(entry) for entry, _ in entries) + 2
    for entry, rule in entries:
        area = ", um2" if rule.area else ""
        lines.append(f"{entry.ljust(width)}# {_origin(rule)}{area}")
    return "\n".join(lines) + "\n"


def _write_all(contents):
    temporary = []
    try:
        for path, text in contents.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            handle = tempfile.NamedTemporaryFile(
                "w", encoding="utf-8", dir=path.parent, prefix=f".{path.name}.", delete=False
            )
            temporary.append(Path(handle.name))
            with handle:
                handle.write(text)
            # NamedTemporaryFile creates the file readable by its owner only.
            os.chmod(handle.name, 0o644)
        for source, path in zip(temporary, contents):
            os.replace(source, path)
    finally:
        for source in temporary:
            source.unlink(missing_ok=True)


def generate(pdk_root, kit=None, output=None):
    kit = requested_kit(kit)
    output = Path(output) if output else REPOSITORY_ROOT / "tech"
    files = kit_files(pdk_root, kit)
    for path in files.values():
        if not path.is_file():
            raise TechError(f"{path}: no such kit file")
    layers = read_layers(files["layers"])
    values = read_rules(files)
    written = {output / "layers.toml": layers_text(kit, layers), output / "rules.toml": rules_text(kit, values)}
    _write_all(written)
    return list(written), len(layers), len(values)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sarail.tech", description="Write tech/layers.toml and tech/rules.toml from the kit files."
    )
    parser.add_argument("--kit", help="kit name, default from env PDK or sky130A")
    parser.add_argument(
        "--pdk-root", default=os.environ.get("PDK_ROOT") or "/opt/pdk", help="default from env PDK_ROOT or /opt/pdk"
    )
    parser.add_argument("--output", help="folder for the tables, default tech/ in the repository")
    arguments = parser.parse_args(argv)
    try:
        paths, layer_count, rule_count = generate(arguments.pdk_root, arguments.kit, arguments.output)
    except TechError as error:
        print(f"python -m sarail.tech: {error}", file=sys.stderr)
        return 1
    print(f"wrote {paths[0]} ({layer_count} layers) and {paths[1]} ({rule_count} rules)")
    return 0
