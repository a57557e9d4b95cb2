import argparse
import sys
from pathlib import Path

from sarail.files import write_text
from sarail.topology.cdl import write_cdl
from sarail.topology.loader import TopologyError, load
from sarail.topology.network import check_network
from sarail.topology.stimulus import StimulusError, vectors_text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sarail.topology",
        description="Load and check a cell's topology.toml and write its CDL schematic and stimulus set.",
    )
    parser.add_argument("topology", type=Path)
    parser.add_argument("--cdl", type=Path, help="write the CDL schematic to this file")
    parser.add_argument("--vectors", type=Path, help="write the stimulus set to this .vectors file")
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
    # Build the stimulus set before writing anything, so that a refused set leaves no CDL behind.
    vectors = None
    if arguments.vectors is not None:
        try:
            vectors = vectors_text(topology)
        except StimulusError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if arguments.cdl is not None:
        try:
            write_cdl(topology, arguments.cdl)
        except OSError as error:
            print(f"error: {arguments.cdl}: {error.strerror}", file=sys.stderr)
            return 1
        print(f"wrote {arguments.cdl}")
    if vectors is not None:
        try:
            write_text(arguments.vectors, vectors)
        except OSError as error:
            print(f"error: {arguments.vectors}: {error.strerror}", file=sys.stderr)
            return 1
        print(f"wrote {arguments.vectors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
