import re
from pathlib import Path

from sarail.files import REPOSITORY

MAKEFILE = REPOSITORY / "Makefile"
CELLS_LINE = re.compile(r"CELLS\s*:=((?:\s+[a-z][a-z0-9_]*)*)\s*")


class LibraryError(Exception):
    pass


def cells(makefile=MAKEFILE):
    """Short names of the library's cells, from the Makefile's CELLS := line."""
    path = Path(makefile)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LibraryError(f"{path}: {error.strerror}") from None
    names, first = None, None
    for number, line in enumerate(lines, start=1):
        if not re.match(r"CELLS\b", line):
            continue
        if first is not None:
            raise LibraryError(f"{path}:{number}: second CELLS := line, the first is line {first}")
        first = number
        match = CELLS_LINE.fullmatch(line)
        if match is None:
            raise LibraryError(f"{path}:{number}: CELLS := line does not parse: {line.strip()}")
        names = match.group(1).split()
        if not names:
            raise LibraryError(f"{path}:{number}: CELLS := names no cell")
        if len(set(names)) != len(names):
            raise LibraryError(f"{path}:{number}: CELLS := names a cell twice")
    if names is None:
        raise LibraryError(f"{path}: has no CELLS := line")
    return names
