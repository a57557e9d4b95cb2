import argparse
import sys
from pathlib import Path

from sarail.topology.cdl import write_cdl
from sarail.topology.loader import TopologyError, load
from sarail.topology.network import check_network


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sarail.topology",
        description="Load and check a cell's topology.toml and write its CDL schematic.",
    )
    parser.add_argument("topology", type=Path)
    parser.add_argument("--cdl", type=Path, help="write the CDL schematic to this file")
    parser.add_argument(
        "--check-network",
        action="store_true",
        help="also compare the transistors with the declared function at switch level",
    )
    arguments = parser.parse_args(argv)
    try:
        topology = load(arguments.topology)
    except TopologyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.check_network:
        problems = check_network(topology)
        for problem in problems:
            print(f"error: {arguments.topology}: {problem}", file=sys.stderr)
        if problems:
            return 1
    if arguments.cdl is not None:
        try:
            write_cdl(topology, arguments.cdl)
        except OSError as error:
            print(f"error: {arguments.cdl}: {error.strerror}", file=sys.stderr)
            return 1
        print(f"wrote {arguments.cdl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
