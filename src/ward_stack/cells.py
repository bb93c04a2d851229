"""Cell lists."""

from collections import Counter
from pathlib import Path

from .errors import WardError


def read_cells(text: str) -> list[str]:
    """The full kit names of a list file (one a line, # starts a comment) or of comma-separated text."""
    if not text.strip():
        raise WardError(f"cell list {text!r} names no cell")

    # read a list file or split the text
    path, shown = Path(text), text
    if path.suffix == ".txt" or path.exists():
        if not path.exists():
            raise WardError(f"cell list {text} is missing")
        if not path.is_file():
            raise WardError(f"cell list {text} is not a file")
        try:
            lines = path.read_text().splitlines()
        except UnicodeDecodeError as error:
            raise WardError(f"cell list {text} is not text: {error.reason} at byte {error.start}") from None
        names = [line.split("#")[0].strip() for line in lines]
    else:
        names, shown = [name.strip() for name in text.split(",")], repr(text)

    # check the names
    names = [name for name in names if name]
    if not names:
        raise WardError(f"cell list {shown} names no cell")
    if twice := sorted(name for name, count in Counter(names).items() if count > 1):
        raise WardError(f"cell list {shown} names {', '.join(twice)} twice")
    return names
