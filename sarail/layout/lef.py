import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from sarail.files import write_text
from sarail.layout.access import AccessError, read_pins
from sarail.topology import TopologyError, load

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).with_name("lef.tcl")

KINDS = {
    "input": ("input", "signal", "-"),
    "output": ("output", "signal", "-"),
    "power": ("inout", "power", "abutment"),
    "ground": ("inout", "ground", "abutment"),
    "nwell": ("inout", "power", "-"),
    "pwell": ("inout", "ground", "-"),
}


HEADER_KEYWORDS = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS")


class LefError(Exception):
    pass


def port_lines(topology):
    lines = []
    for name, direction in topology.ports.items():
        kind, use, shape = KINDS[direction]
        lines.append(f"{name} {kind} {use} {shape}")
    return "\n".join(lines)


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LefError(f"{path}: the kit's magicrc is missing")
    return path


def pin_problems(pins, topology):
    missing = [name for name in topology.ports if name not in pins]
    extra = [name for name in pins if name not in topology.ports]
    problems = []
    if missing:
        problems.append(f"no pin for port {', '.join(missing)}")
    if extra:
        problems.append(f"pin {', '.join(extra)} is no port of the topology")
    return " and ".join(problems)


def strip_header(text, gds):
    """Magic's LEF without NOWIREEXTENSIONATPIN, which current LEF readers warn about and ignore.

    A header statement other than the ones Magic writes by default is refused, so that none passes unread.
    """
    lines = text.splitlines(keepends=True)
    kept = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words[:1] == ["MACRO"]:
            return "".join(kept + lines[number - 1:])
        if words[:1] == ["NOWIREEXTENSIONATPIN"]:
            continue
        if words and words[0] not in HEADER_KEYWORDS:
            raise LefError(f"{gds}: line {number} of magic's LEF header is unexpected: {line.strip()}")
        kept.append(line)
    raise LefError(f"{gds}: magic's LEF has no MACRO")


def write_lef(gds, topology, target):
    gds, target = Path(gds), Path(target)
    if not gds.is_file():
        raise LefError(f"{gds}: no GDS to abstract")
    with tempfile.TemporaryDirectory(prefix="sarail_lef_") as work:
        partial = Path(work) / target.name
        env = dict(os.environ)
        env.update(
            SARAIL_GDS=str(gds.resolve()),
            SARAIL_CELL=topology.cell,
            SARAIL_LEF=str(partial),
            SARAIL_PORTS=port_lines(topology),
        )
        # Magic reads .magicrc from the current folder, so run it in an empty one.
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)],
            cwd=work, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        )
        unlabelled = re.search(r"^sarail: (no port label for .*)$", result.stderr, re.MULTILINE)
        if result.returncode != 0 and unlabelled:
            raise LefError(f"{gds}: {unlabelled.group(1)}")
        if result.returncode != 0 or not partial.is_file():
            raise LefError(f"{gds}: magic wrote no LEF (exit {result.returncode})\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        text = partial.read_text()
        if f"MACRO {topology.cell}" not in text or "END LIBRARY" not in text:
            raise LefError(f"{gds}: magic's LEF for {topology.cell} is incomplete")
        # Magic makes a port of any labelled pin shape and merges ports that share an index,
        # so compare the written pins with the topology before anything reaches the target.
        try:
            pins = read_pins(partial)
        except AccessError as error:
            raise LefError(f"{gds}: magic's LEF does not read back: {error}") from None
        problems = pin_problems(pins, topology)
        if problems:
            raise LefError(f"{gds}: {problems}")
    header = (
        f"# {topology.cell} abstract, written by Magic's lef write through python -m sarail.layout.lef, "
        "which drops NOWIREEXTENSIONATPIN; do not edit.\n"
    )
    return write_text(target, header + strip_header(text, gds))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sarail.layout.lef")
    parser.add_argument("cells", nargs="+", help="cell folders under cells/, e.g. th22_1")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    for name in args.cells:
        try:
            topology = load(ROOT / "cells" / name / "topology.toml")
            target = write_lef(Path(args.gds) / f"{topology.cell}.gds", topology, Path(args.out) / f"{topology.cell}.lef")
        except (TopologyError, LefError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
