"""Whole-file reads and writes."""

import itertools
import os
from pathlib import Path

from .errors import WardError

WRITES = itertools.count()


def write_whole(path: Path, text: str | bytes):
    """Writes text or bytes under a name of this process and write, then renames it into place, so that no reader
    ever sees part of a file and no two processes share a temporary name."""
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{next(WRITES)}.tmp")
    try:
        if isinstance(text, bytes):
            temporary.write_bytes(text)
        else:
            temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise WardError(f"cannot write {path}: {error.strerror or error}") from None
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def read_lines(path: Path, what: str) -> list[str]:
    """The lines of a list file. A byte order mark, which some editors put at the start of a UTF-8 file, is
    dropped, so that the first line reads as typed."""
    if not path.exists():
        raise WardError(f"{what} {path} is missing")
    if path.is_dir():
        raise WardError(f"{what} {path} is not a file but a folder")
    if not path.is_file():
        raise WardError(f"{what} {path} is not a file")
    try:
        return path.read_text(encoding="utf-8-sig").splitlines()
    except UnicodeDecodeError as error:
        raise WardError(f"{what} {path} is not text: {error.reason} at byte {error.start}") from None
