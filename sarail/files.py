import os
import re
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]


def source_name(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return path.as_posix()


def write_text(path, text):
    """Write through a temporary name and rename, so that a failed write leaves no file that looks finished."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text, encoding="utf-8")
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def toml_error_line(error, text):
    """The line of a tomllib error, which gives it only in its message and says "at end of document" for the last."""
    found = re.search(r"at line (\d+)", str(error))
    return int(found.group(1)) if found else max(1, len(text.splitlines()))
