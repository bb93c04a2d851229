"""Shipped Liberty of one cell."""

import re
from pathlib import Path

from .errors import WardError
from .kit import Kit

SENSES = ("positive_unate", "negative_unate", "non_unate")
_STRING_OR_COMMENT = re.compile(r'"[^"]*"|/\*.*?\*/')


class MissingCell(WardError):
    """The Liberty file has no group of that cell."""


def _plain(value) -> str:
    return str(getattr(value, "value", value))


def cell_group(path, cell: str) -> tuple[int, str]:
    """First line and text of the `cell ("CELL")` group of a Liberty file, cut out by counting braces outside
    strings and comments."""
    path = Path(path)
    if not path.is_file():
        raise WardError(f"Liberty file {path} is missing")
    start = re.compile(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)')
    lines, depth, opened = [], 0, False
    with path.open(errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if not lines:
                if not start.match(line):
                    continue
                first = number
            lines.append(line)

            # count braces
            bare = _STRING_OR_COMMENT.sub("", line)
            depth += bare.count("{") - bare.count("}")
            opened = opened or "{" in bare
            if opened and depth <= 0:
                return first, "".join(lines)
    if not lines:
        raise MissingCell(f"{path}: no cell (\"{cell}\") group")
    raise WardError(f"{path}:{first}: cell (\"{cell}\") group is not closed before the end of the file")


def read_cell(cell: str, path=None) -> dict:
    """Function, related pins and overall timing_sense per related pin of each output pin of a cell in a Liberty
    file (the kit's tt Liberty by default), as {output: {"function", "related_pins", "senses"}}.

    The senses of a pin are the union over its timing groups, so positive and negative together give non_unate.
    A timing group without timing_sense adds its related pin and no sense."""
    from liberty.parser import parse_liberty

    path = Path(path) if path is not None else Kit().liberty("tt")
    first, text = cell_group(path, cell)
    where = f"{path}: cell {cell}"
    try:
        group = parse_liberty(text)
    except Exception as error:  # liberty-parser raises several kinds; each means the group cannot be read
        raise WardError(f"{where}: liberty-parser cannot read the cell group (from line {first}): {error}") from None
    if group.group_name != "cell":
        raise WardError(f"{where}: the group read is {group.group_name!r}, not a cell")

    def one(owner, name, label):
        values = owner.get_attributes(name)
        if len(values) > 1:
            raise WardError(f"{where}: {label} has {len(values)} {name} attributes")
        return _plain(values[0]) if values else None

    # read each output pin
    outputs = {}
    for pin in group.get_groups("pin"):
        if len(pin.args) != 1:
            raise WardError(f"{where}: a pin group has {len(pin.args)} names")
        name = _plain(pin.args[0])
        label = f"pin {name}"
        if one(pin, "direction", label) != "output":
            continue
        related, senses = set(), {}
        for timing in pin.get_groups("timing"):
            pins = (one(timing, "related_pin", f"{label} timing") or "").split()
            if not pins:
                raise WardError(f"{where}: {label} has a timing group without related_pin")
            sense = one(timing, "timing_sense", f"{label} timing")
            if sense is not None and sense not in SENSES:
                raise WardError(f"{where}: {label} has timing_sense {sense!r}, not one of {', '.join(SENSES)}")
            for source in pins:
                related.add(source)
                if sense is None:
                    continue
                old = senses.get(source)
                senses[source] = sense if old in (None, sense) else "non_unate"
        outputs[name] = {"function": one(pin, "function", label), "related_pins": sorted(related),
                         "senses": dict(sorted(senses.items()))}
    if not outputs:
        raise WardError(f"{where}: no output pin")
    return outputs
