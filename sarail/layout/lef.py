import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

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


def write_lef(gds, topology, target, ports_order=None):
    gds, target = Path(gds), Path(target)
    if not gds.is_file():
        raise LefError(f"{gds}: no GDS to abstract")
    target.parent.mkdir(parents=True, exist_ok=True)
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
            cwd=work, env=env, capture_output=True, text=True,
        )
        if result.returncode != 0 or not partial.is_file():
            raise LefError(f"{gds}: magic wrote no LEF (exit {result.returncode})\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        text = partial.read_text()
        if f"MACRO {topology.cell}" not in text or "END LIBRARY" not in text:
            raise LefError(f"{gds}: magic's LEF for {topology.cell} is incomplete")
        staged = target.with_name(target.name + ".partial")
        header = f"# {topology.cell} abstract, written by Magic's lef write through python -m sarail.layout.lef; do not edit.\n"
        staged.write_text(header + text)
        os.replace(staged, target)
    return target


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
