"""Whole-file writes."""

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
