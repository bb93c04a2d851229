"""Sweep sets."""

import json
import math
import re
import tomllib
from pathlib import Path

from .errors import WardError
from .provenance import digest

PARTS = ("max_load", "leakage", "sis", "capacitance", "refinement", "confirm", "mis_aligned", "mis_refine", "unseen",
         "skew")
SETS = Path(__file__).resolve().parents[2] / "sets"


def whole(least):
    def check(value):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            return f"a whole number of at least {least}"
    return check


def positive(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        return "a positive finite number"


def fraction(value):
    if positive(value) or value >= 1:
        return "a number between 0 and 1, both excluded"


def cells_pattern(value):
    if (not isinstance(value, list) or not value
            or any(not isinstance(pair, list) or len(pair) != 2 or any(whole(-10 ** 6)(index) for index in pair)
                   for pair in value)):
        return "a list of one or more [slew interval, load interval] pairs of whole numbers"


def rising_loads(least=2):
    def check(value):
        if (not isinstance(value, list) or len(value) < least or any(positive(load) for load in value)
                or any(high <= low for low, high in zip(value, value[1:]))):
            return f"a list of {least} or more positive loads in rising order"
    return check


# CELL:OUTPUT-EDGE:PIN+PIN...:START, the start vector's levels in sorted-pin order
GROUP_NAME = re.compile(r"(\w+):(\w+)-(rise|fall):(\w+(?:\+\w+)+):([01]+)")


def group_names(value):
    need = ("a list of one or more distinct group names CELL:OUTPUT-EDGE:PIN+PIN:START (such as "
            "sky130_fd_sc_hd__a22oi_2:Y-fall:A1+B1:0101)")
    if not isinstance(value, list) or not value:
        return need
    for number, name in enumerate(value):
        match = GROUP_NAME.fullmatch(name) if isinstance(name, str) else None
        if not match or len(set(pins := match.group(4).split("+"))) != len(pins):
            return f"{need}, and entry {number} {json.dumps(name)} is not one"
        if name in value[:number]:
            return f"{need}, and entry {number} {json.dumps(name)} is there twice"


SCHEMA = {
    "deck": {"reltol": positive, "trtol": positive, "steps": whole(1), "t1": positive, "settle_fixed": positive,
             "settle_transitions": whole(1), "per_deck": whole(2)},
    "sis": {"slew_points": whole(2), "slew_min": positive, "load_points": whole(2), "load_min": positive,
            "arcs": whole(1)},
    "max_load": {"slew": positive, "probe_loads": rising_loads(2), "probe_settle": positive, "tolerance": fraction,
                 "rounds": whole(1)},
    "refine": {"rel": positive, "abs": positive, "rounds": whole(0), "new_per_axis": whole(1)},
    "mis": {"slew_min": positive, "slew_points": whole(2), "load_min": positive, "load_points": whole(2),
            "unseen": cells_pattern, "sign_floor": positive, "groups": whole(1)},
    "mis_refine": {"r": positive, "rel": fraction, "abs": positive, "rounds": whole(0), "new_per_axis": whole(1)},
    "skew": {"ramp": positive, "loads": rising_loads(1), "step": positive, "last": positive, "groups": group_names},
    "fit": {"floor": positive, "share": fraction, "gate": positive},
}
OPTIONAL = {("sis", "arcs"), ("mis", "groups"), ("skew", "groups")}
LIMIT = {"decks": whole(0), "steps": whole(0)}


def check_table(shown, title, table, schema):
    """Every key of a set table known, present where required, and of its own type and range."""
    if not isinstance(table, dict):
        raise WardError(f"sweep set {shown}: [{title}] is not a table")
    for key in schema:
        if key not in table and (title, key) not in OPTIONAL:
            raise WardError(f"sweep set {shown}: [{title}] {key} is missing")
    for key, value in table.items():
        if key not in schema:
            raise WardError(f"sweep set {shown}: [{title}] {key} is not a key of the table (keys: {', '.join(schema)})")
        if need := schema[key](value):
            raise WardError(f"sweep set {shown}: [{title}] {key} = {json.dumps(value, default=str)} must be {need}")


def load_set(name: str) -> dict:
    """The set under sets/ of that name, or the set file at that path, with every key checked."""
    path = Path(name) if name.endswith(".toml") else SETS / f"{name}.toml"
    shown = name if name.endswith(".toml") else str(path)
    if not path.is_file():
        raise WardError(f"sweep set {shown} is missing")
    raw = path.read_bytes()
    try:
        data = tomllib.loads(raw.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WardError(f"sweep set {shown} is not TOML: {error}") from None

    # check the tables
    for title, table in data.items():
        if title not in SCHEMA and title != "limits":
            shape = f"[{title}]" if isinstance(table, dict) else title
            raise WardError(f"sweep set {shown}: {shape} is not a table of a sweep set (tables: "
                            f"{', '.join(f'[{known}]' for known in SCHEMA)}, [limits.PART])")
    for title, schema in SCHEMA.items():
        check_table(shown, title, data.get(title, {}), schema)

    # check the limits of every part
    limits = data.get("limits", {})
    if not isinstance(limits, dict):
        raise WardError(f"sweep set {shown}: limits is not a table")
    for part in limits:
        if part not in PARTS:
            raise WardError(f"sweep set {shown}: [limits.{part}] is not a part of the sweep (parts: {', '.join(PARTS)})")
    for part in PARTS:
        if part not in limits:
            raise WardError(f"sweep set {shown}: [limits.{part}] is missing")
        check_table(shown, f"limits.{part}", limits[part], LIMIT)

    data["name"], data["file"], data["path"], data["digest"] = path.stem, shown, str(path), digest(raw)
    return data
