"""SPICE subcircuit reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import WardError

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix (f p n u m k meg g t), e.g. `650000u` -> 0.65, `1e+06u` -> 1.0.
    Raises ValueError when the text is not such a number."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: str            # as written, e.g. "650000u" (kit) or "0.65" (extracted)
    l: str
    polarity: str     # "nfet" or "pfet", from the model name
    line: int         # first line of the device, 1-based

    @property
    def w_value(self) -> float:
        return spice_number(self.w)

    @property
    def l_value(self) -> float:
        return spice_number(self.l)


@dataclass(frozen=True)
class TwoTerminal:
    name: str
    a: str
    b: str
    value: str
    line: int


@dataclass
class Subckt:
    name: str
    path: str
    ports: list
    line: int                                   # line of the .subckt card
    mosfets: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def _logical_lines(path: Path):
    """(line number, fields) per logical line: comments removed, '+' continuations joined to the line they continue."""
    current, start = None, 0
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current is None:
                raise WardError(f"{path}:{number}: continuation line '+' with no line before it")
            current.extend(text[1:].split())
            continue
        if current is not None:
            yield start, current
        current, start = text.split(), number
    if current is not None:
        yield start, current


def read_subckt(path, cell: str) -> Subckt:
    """The `.subckt CELL` of the SPICE file at path, with its ports in order, MOSFETs, resistors and capacitors.

    Lines starting with `*` are comments, `$` starts a comment inside a line, `+` continues the line before, and
    keywords are read in any case. A MOSFET is an X or M line whose model name holds `nfet` or `pfet`. Any other
    device or control line inside the `.subckt` is an error naming the file and line, so nothing is skipped."""
    path = Path(path)
    if not path.is_file():
        raise WardError(f"netlist {path} is missing")
    found, inside = None, False
    for number, fields in _logical_lines(path):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise WardError(f"{path}:{number}: .subckt inside .subckt {cell} (opened at line {found.line}) "
                                f"before its .ends")
            if len(fields) < 2 or fields[1] != cell:
                continue
            if found is not None:
                raise WardError(f"{path}:{number}: a second .subckt {cell} (the first is at line {found.line})")
            ports = fields[2:]
            if not ports:
                raise WardError(f"{path}:{number}: .subckt {cell} has no ports")
            bad = [port for port in ports if "=" in port or port.lower() == "params:"]
            if bad:
                raise WardError(f"{path}:{number}: .subckt {cell} has parameters ({' '.join(bad)}); only ports "
                                f"are read")
            if len(set(ports)) != len(ports):
                raise WardError(f"{path}:{number}: .subckt {cell} names a port twice: {' '.join(ports)}")
            found, inside = Subckt(cell, str(path), ports, number), True
        elif not inside:
            continue
        elif keyword == ".ends":
            if len(fields) > 1 and fields[1] != cell:
                raise WardError(f"{path}:{number}: '.ends {fields[1]}' closes .subckt {cell}")
            inside = False
        else:
            _device(path, number, fields, found)
    if found is None:
        raise WardError(f"no .subckt {cell} in {path}")
    if inside:
        raise WardError(f"{path}: .subckt {cell} (line {found.line}) has no .ends")
    return found


def _device(path, number, fields, subckt):
    where = f"{path}:{number}"
    kind = fields[0][0].upper()
    if kind in "XM":
        nodes = [word for word in fields if "=" not in word]
        params = dict(word.split("=", 1) for word in fields if "=" in word)
        if len(nodes) < 3:
            raise WardError(f"{where}: device line {fields[0]} has too few fields: {' '.join(fields)}")
        model = nodes[-1]
        kinds = [polarity for polarity in ("nfet", "pfet") if polarity in model.lower()]
        if len(kinds) != 1:
            raise WardError(f"{where}: {fields[0]} uses {model!r}, which is not a MOSFET of known polarity: its name "
                            f"holds {'both' if kinds else 'neither'} of nfet, pfet (ward-stack reads flat netlists of "
                            f"MOSFETs, R and C)")
        if len(nodes) != 6:
            raise WardError(f"{where}: MOSFET {fields[0]} has {len(nodes) - 2} terminals, not 4 "
                            f"(drain gate source bulk)")
        for key in ("w", "l"):
            value = params.get(key, params.get(key.upper()))
            if value is None:
                raise WardError(f"{where}: MOSFET {fields[0]} has no {key}=")
            try:
                spice_number(value)
            except ValueError:
                raise WardError(f"{where}: MOSFET {fields[0]} has {key}={value}, which is not a number") from None
        subckt.mosfets.append(Mosfet(fields[0], nodes[1], nodes[2], nodes[3], nodes[4], model,
                                     params.get("w", params.get("W")), params.get("l", params.get("L")),
                                     kinds[0], number))
    elif kind in "RC":
        if len(fields) < 4:
            raise WardError(f"{where}: device line {fields[0]} has too few fields (two nets and a value): "
                            f"{' '.join(fields)}")
        part = TwoTerminal(fields[0], fields[1], fields[2], fields[3], number)
        (subckt.resistors if kind == "R" else subckt.capacitors).append(part)
    elif kind == ".":
        raise WardError(f"{where}: {fields[0]} inside .subckt {subckt.name} is not read by ward-stack")
    else:
        raise WardError(f"{where}: device line {fields[0]} is not a MOSFET, resistor or capacitor "
                        f"(ward-stack reads only X/M MOSFETs, R and C lines)")
