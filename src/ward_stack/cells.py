"""Cell lists: lists/*.txt files or comma-separated names, full kit names only."""

from pathlib import Path

from .errors import WardError


def read_cells(text: str) -> list[str]:
    path = Path(text)
    if path.suffix == ".txt" or path.exists():
        if not path.is_file():
            raise WardError(f"cell list {text} is missing")
        names = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    else:
        names = [name.strip() for name in text.split(",")]
    names = [name for name in names if name]
    if not names:
        raise WardError(f"cell list {text!r} names no cell")
    if len(set(names)) != len(names):
        raise WardError(f"cell list {text!r} names a cell twice")
    return names
