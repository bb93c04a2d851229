"""Process kit files."""

import copy
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import WardError

# Any other kit name is an error, never a fall-back to a default kit.
KITS = {"sky130A": ("sky130_fd_sc_hd",)}
CORNERS = {"tt": {"models": "tt", "liberty": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0}}


@dataclass(frozen=True)
class Kit:
    name: str = "sky130A"
    library: str = "sky130_fd_sc_hd"

    def __post_init__(self):
        if self.name not in KITS:
            raise WardError(f"unknown kit {self.name!r}: this machine has {', '.join(sorted(KITS))}")
        if self.library not in KITS[self.name]:
            raise WardError(f"kit {self.name} has no cell library {self.library!r}: it has {', '.join(KITS[self.name])}")

    @property
    def root(self) -> Path:
        base = os.environ.get("PDK_ROOT", "/opt/pdk")
        path = Path(base) / self.name
        if not path.is_dir():
            raise WardError(f"kit folder {path} is missing (PDK_ROOT={base})")
        return path

    def _file(self, *parts) -> Path:
        path = self.root.joinpath(*parts)
        if not path.is_file():
            raise WardError(f"kit file {path} is missing")
        return path

    @property
    def spice(self) -> Path:
        return self._file("libs.ref", self.library, "spice", f"{self.library}.spice")

    def liberty(self, corner: str = "tt") -> Path:
        return self._file("libs.ref", self.library, "lib", f"{self.library}__{corner_of(corner)['liberty']}.lib")

    @property
    def lef(self) -> Path:
        return self._file("libs.ref", self.library, "lef", f"{self.library}.lef")

    def header(self, corner: str = "tt") -> dict:
        """The corner Liberty's header, read once per file. Each call returns its own copy."""
        path = str(self.liberty(corner))
        if path not in _HEADERS:
            _HEADERS[path] = read_header(path)
        return copy.deepcopy(_HEADERS[path])

    @property
    def models(self) -> Path:
        """The combined model library, which signoff also simulates with."""
        return self._file("libs.tech", "combined", "sky130.lib.spice")


def model_section(path, section: str) -> str:
    """The lines of one `.lib` section of a model library, with every `.include` given its absolute path.

    A deck writes these lines in place of `.lib FILE SECTION`, because ngspice reads every section of the file and
    its includes before it picks one: about 8.7 s of CPU for the kit's combined library against 0.33 s for the tt
    section. Only `.param`, `.include`, comments and blank lines are expanded; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise WardError(f"model library {path} is missing")
    lines, inside, found = [], False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1] == section:
                inside = found = True
            continue
        if keyword == ".endl":
            inside = False
            break
        if not words or keyword.startswith("*"):
            continue
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            target = path.parent / words[1].strip("\"'")
            if not target.is_file():
                raise WardError(f"{path} line {number}: section {section} includes {target}, which is missing")
            lines.append(f'.include "{target}"')
        else:
            raise WardError(f"{path} line {number}: section {section} holds {line.strip()!r}, which the deck writer "
                            "does not expand (it takes .param and .include lines)")
    if not found:
        raise WardError(f"model library {path} has no section {section!r}")
    if inside:
        raise WardError(f"model library {path}: section {section} has no .endl")
    return "\n".join([f"* section {section} of {path}"] + lines)


def corner_of(name: str) -> dict:
    if name not in CORNERS:
        raise WardError(f"unknown corner {name!r}: built corners are {', '.join(CORNERS)}")
    return CORNERS[name]


# read the kit Liberty header and LEF sizes
UNIT_BASES = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A", "leakage_power_unit": "W",
              "pulling_resistance_unit": "ohm"}
HEADER_NUMBERS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library", "default_max_transition",
                  "nom_process", "nom_voltage", "nom_temperature")
CONDITION_ATTRIBUTES = ("voltage", "process", "temperature", "tree_type")
_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_CELL_START = re.compile(r"^\s*cell\s*\(")
_HEADERS: dict[str, dict] = {}


def header_text(path) -> str:
    """The text before the first `cell (` group, with the library group closed. A file with no cell is returned whole."""
    path = Path(path)
    if not path.is_file():
        raise WardError(f"Liberty file {path} is missing")
    lines = []
    with path.open() as handle:
        for line in handle:
            if _CELL_START.match(line):
                lines.append("}\n")
                break
            lines.append(line)
    return "".join(lines)


def _unit_scale(path, name, text, base) -> float:
    """The SI factor of a Liberty unit such as "1ns" or "1kohm" (multiplier 1, 10 or 100)."""
    match = re.fullmatch(r"(1|10|100)([fpnumk]?)([A-Za-z]+)", text)
    if not match or match[3].lower() != base.lower():
        raise WardError(f"{path}: {name} {text!r} is not a unit of {base} (e.g. \"1n{base}\")")
    return int(match[1]) * _PREFIXES[match[2]]


def read_header(path) -> dict:
    """The header attributes of a Liberty file, with "si" holding the SI factor of each unit.

    The energy factor is the capacitive unit times the voltage unit squared, which is the unit of internal_power
    tables. A missing, repeated or unreadable attribute is a WardError naming the file and the attribute."""
    from liberty.parser import parse_liberty

    # parse the text before the first cell
    path = Path(path)
    try:
        library = parse_liberty(header_text(path))
    except WardError:
        raise
    except Exception as error:  # liberty-parser raises several kinds, and each means the header cannot be read
        raise WardError(f"{path}: liberty-parser cannot read the header: {error}") from None
    if library.group_name != "library" or not library.args:
        raise WardError(f"{path}: the header is not a library (\"name\") group")

    def one(group, name, where="library"):
        values = group.get_attributes(name)
        if len(values) != 1:
            raise WardError(f"{path}: {where} has {len(values)} {name} attributes, needs exactly one")
        value = values[0]
        return getattr(value, "value", value)

    def number(group, name, where="library"):
        value = one(group, name, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise WardError(f"{path}: {where} {name} {value!r} is not a number")
        return float(value)

    def text(group, name, where="library"):
        value = one(group, name, where)
        if not isinstance(value, str) or not value:
            raise WardError(f"{path}: {where} {name} {value!r} is not a string")
        return value

    # read the units
    header = {"path": str(path), "library": getattr(library.args[0], "value", library.args[0]),
              "delay_model": text(library, "delay_model")}
    si = {}
    for name, base in UNIT_BASES.items():
        header[name] = text(library, name)
        si[name] = _unit_scale(path, name, header[name], base)
    cap = one(library, "capacitive_load_unit")
    if not (isinstance(cap, list) and len(cap) == 2 and isinstance(cap[0], (int, float)) and cap[0] > 0):
        raise WardError(f"{path}: capacitive_load_unit {cap!r} is not (value, \"ff\" or \"pf\")")
    cap_unit = getattr(cap[1], "value", cap[1])
    if not isinstance(cap_unit, str) or cap_unit.lower() not in ("ff", "pf"):
        raise WardError(f"{path}: capacitive_load_unit unit {cap_unit!r} is not \"ff\" or \"pf\"")
    header["capacitive_load_unit"] = (float(cap[0]), cap_unit)

    # read thresholds and nominal values
    for name in HEADER_NUMBERS:
        header[name] = number(library, name)

    # read the operating conditions
    header["default_operating_conditions"] = text(library, "default_operating_conditions")
    conditions = {}
    for group in library.get_groups("operating_conditions"):
        name = getattr(group.args[0], "value", group.args[0]) if group.args else ""
        where = f"operating_conditions ({name!r})"
        conditions[name] = {key: number(group, key, where) for key in CONDITION_ATTRIBUTES[:3]}
        conditions[name]["tree_type"] = text(group, "tree_type", where)
    if header["default_operating_conditions"] not in conditions:
        raise WardError(f"{path}: default_operating_conditions {header['default_operating_conditions']!r} "
                        f"names no operating_conditions group (has {sorted(conditions)})")
    header["operating_conditions"] = conditions

    # read the voltage map in file order
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[1], (int, float))):
            raise WardError(f"{path}: voltage_map {entry!r} is not (name, volts)")
        voltage_map[getattr(entry[0], "value", entry[0])] = float(entry[1])
    if not voltage_map:
        raise WardError(f"{path}: library has no voltage_map attributes")
    header["voltage_map"] = voltage_map

    # derive the SI factors
    header["si"] = {"time": si["time_unit"], "capacitance": header["capacitive_load_unit"][0] *
                    _PREFIXES[cap_unit.lower()[0]], "voltage": si["voltage_unit"], "current": si["current_unit"],
                    "resistance": si["pulling_resistance_unit"], "leakage_power": si["leakage_power_unit"]}
    header["si"]["energy"] = header["si"]["capacitance"] * header["si"]["voltage"] ** 2
    return header


def lef_area(lef_path, cell: str) -> tuple[float, float, float]:
    """(width, height, area) in um and um2, from the SIZE line of MACRO `cell` in a LEF file."""
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise WardError(f"LEF file {lef_path} is missing")
    inside = False
    with lef_path.open() as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:2] == ["END", cell]:
                break
            elif inside and words[:1] == ["SIZE"]:
                if len(words) < 4 or words[2] != "BY":
                    raise WardError(f"{lef_path}: MACRO {cell} has a SIZE line that is not 'SIZE w BY h ;': {line.strip()}")
                try:
                    width, height = float(words[1]), float(words[3])
                except ValueError:
                    raise WardError(f"{lef_path}: MACRO {cell} SIZE {line.strip()!r} holds no numbers") from None
                if width <= 0 or height <= 0:
                    raise WardError(f"{lef_path}: MACRO {cell} SIZE {width} BY {height} is not positive")
                return width, height, width * height
    if not inside:
        raise WardError(f"{lef_path}: no MACRO {cell}")
    raise WardError(f"{lef_path}: MACRO {cell} has no SIZE line")
