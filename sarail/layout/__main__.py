import argparse
import importlib.util
import os
import sys
from pathlib import Path

from sarail.topology import TopologyError, load

ROOT = Path(__file__).resolve().parents[2]


def draw_cell(name, cells=ROOT / "cells"):
    folder = cells / name
    topology = load(folder / "topology.toml")
    spec = importlib.util.spec_from_file_location(f"sarail_cell_{name}", folder / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw(topology), topology


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sarail.layout")
    parser.add_argument("cells", nargs="+", help="cell folders under cells/, e.g. th22_1")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        try:
            component, topology = draw_cell(name)
        except (TopologyError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        target = out / f"{topology.cell}.gds"
        partial = out / f"{topology.cell}.partial.gds"
        component.write_gds(partial)
        os.replace(partial, target)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
