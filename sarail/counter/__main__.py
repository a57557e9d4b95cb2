import argparse
import sys
from pathlib import Path

from sarail.counter.description import DescriptionError, load_description
from sarail.counter.netlist import GENERATOR, netlist_text
from sarail.files import REPOSITORY, write_text

DESCRIPTION = Path(__file__).resolve().parent / "register_rank.toml"
OUT = REPOSITORY / "block" / "register_rank.v"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the structural Verilog of a block from its description of ranks.")
    parser.add_argument("--description", type=Path, default=DESCRIPTION, help=f"the ranks, ports and gates (default {DESCRIPTION.name})")
    parser.add_argument("--out", type=Path, default=OUT, help="the Verilog file to write (default block/register_rank.v)")
    arguments = parser.parse_args(argv)
    try:
        text = netlist_text(load_description(arguments.description))
    except DescriptionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        write_text(arguments.out, text)
    except OSError as error:
        print(f"error: {arguments.out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
