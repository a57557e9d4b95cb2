import os
import re
import tomllib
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


def read_toml(path, error):
    """The text and the table of a TOML file. Every failure raises `error` with the file, and the line where known."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except UnicodeDecodeError as problem:
        raise error(f"{path}: not UTF-8 text ({problem.reason})") from None
    except OSError as problem:
        raise error(f"{path}: {problem.strerror}") from None
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}:{toml_error_line(problem, text)}: TOML syntax error, {problem}") from None
