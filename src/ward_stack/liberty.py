"""SIS Liberty writer."""

import math
import os
import textwrap
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .cells import read_swept
from .errors import WardError
from .files import write_whole
from .kit import HEADER_NUMBERS, Kit, lef_area
from .opensta import read_library
from .sets import load_set
from .table import check_measured, delay_floor

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = (("rise_power", "rise_energy"), ("fall_power", "fall_energy"))


def num(value: float) -> str:
    """10 significant digits, so that a re-read value differs by at most 5e-10 of itself."""
    return f"{value:.10g}"


def _get(mapping, key, what):
    if not isinstance(mapping, dict) or key not in mapping:
        raise WardError(f"{what} has no {key!r}")
    return mapping[key]


def _positive(value, what) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WardError(f"{what} is {value!r}, not a positive finite number (a failed run is never written)")
    return float(value)


def _axis(values, what) -> list[float]:
    if not isinstance(values, list) or not values:
        raise WardError(f"{what} is not a non-empty list")
    values = [_positive(value, f"{what} entry {i}") for i, value in enumerate(values)]
    if any(high <= low for low, high in zip(values, values[1:])):
        raise WardError(f"{what} is not strictly ascending: {values}")
    return values


def _table(rows, slew_count, load_count, what, positive=True) -> list[list[float]]:
    """A table with a row per slew and an entry per load. A wrong shape, NaN or None is a WardError, and so is a
    non-positive entry when `positive` is set."""
    if not isinstance(rows, list) or len(rows) != slew_count or any(
            not isinstance(row, list) or len(row) != load_count for row in rows):
        shape = [len(row) if isinstance(row, list) else None for row in rows] if isinstance(rows, list) else rows
        raise WardError(f"{what}: shape {shape} does not match {slew_count} slews by {load_count} loads")
    out = []
    for i, row in enumerate(rows):
        for j, value in enumerate(row):
            entry = f"{what} at slew {i}, load {j}"
            if positive:
                _positive(value, entry)
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise WardError(f"{entry} is {value!r}, not a finite number (a failed run is never written)")
        out.append([float(value) for value in row])
    return out


def input_capacitances(arcs: list[dict], cell: str = "") -> dict[str, tuple[float, float]]:
    """{related_pin: (rise, fall)} in farads, each the greatest over the pin's arcs (the worst sensitising state)."""
    caps: dict[str, list[float]] = {}
    for arc in arcs:
        pin = _get(arc, "related_pin", f"{cell} sweep arc")
        what = f"{cell} arc {arc.get('pin')}/{pin} when {arc.get('when')!r}"
        rise = _positive(_get(arc, "rise_capacitance", what), f"{what} rise_capacitance")
        fall = _positive(_get(arc, "fall_capacitance", what), f"{what} fall_capacitance")
        best = caps.setdefault(pin, [rise, fall])
        best[0], best[1] = max(best[0], rise), max(best[1], fall)
    return {pin: (rise, fall) for pin, (rise, fall) in caps.items()}


def _match_arcs(cell, discovery, sweep) -> list[tuple[dict, dict]]:
    """Discovery arcs paired with sweep arcs by (pin, related_pin, when). Every arc on each side must be matched."""
    def arc_key(arc, what):
        return tuple(_get(arc, name, what) for name in ("pin", "related_pin", "when"))

    # index the sweep arcs
    measured = {}
    for arc in _get(sweep, "arcs", f"sweep of {cell}"):
        pin, related, when = key = arc_key(arc, f"{cell} sweep arc")
        if key in measured:
            raise WardError(f"{cell}: sweep holds arc {pin}/{related} when {when!r} twice")
        measured[key] = arc

    # pair each discovery arc
    pairs = []
    for arc in _get(discovery, "arcs", f"discovery of {cell}"):
        pin, related, when = key = arc_key(arc, f"{cell} discovery arc")
        if key not in measured:
            raise WardError(f"{cell}: discovery arc {pin}/{related} when {when!r} has no sweep data (run ward-stack sweep)")
        data = measured.pop(key)
        if data.get("timing_sense") != arc.get("timing_sense"):
            raise WardError(f"{cell}: arc {pin}/{related} when {when!r} has timing_sense {arc.get('timing_sense')!r} in "
                            f"discovery and {data.get('timing_sense')!r} in the sweep")
        pairs.append((arc, data))

    if measured:
        pin, related, when = next(iter(measured))
        raise WardError(f"{cell}: sweep arc {pin}/{related} when {when!r} is not a discovery arc (discovery and sweep "
                        f"are out of step: run ward-stack discover --json and sweep again)")
    if not pairs:
        raise WardError(f"{cell}: discovery has no arcs")
    return pairs


class _Text:
    """Liberty text in the kit's layout (4-space indent, `name : value;`, groups `name ("arg") {`)."""

    def __init__(self, depth=0):
        self.lines: list[str] = []
        self.depth = depth

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attr(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, name, arg=None):
        self.line(f'{name} ("{arg}") {{' if arg is not None else f"{name} () {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, index_1, index_2, rows):
        self.open(name, template)
        self.line(f'index_1("{", ".join(num(value) for value in index_1)}");')
        self.line(f'index_2("{", ".join(num(value) for value in index_2)}");')
        body = [f'"{", ".join(num(value) for value in row)}"' for row in rows]
        self.line("values(" + (", \\\n" + "    " * (self.depth + 1)).join(body) + ");")
        self.close()


@dataclass(frozen=True)
class LibraryCell:
    """One converted cell: its cell group as lines inside a library group, and the table templates it uses
    ({name: (group, variable_1, rows, columns)})."""
    name: str
    lines: tuple[str, ...]
    templates: dict
    set_name: str
    ngspice: str


def convert_cell(*, kit_header: dict, cell: str, area: float, discovery: dict, sweep: dict) -> LibraryCell:
    """The cell group of `cell`, after checking every value. area is in um2, and discovery and sweep are the contents
    of build/discover/CELL.json and build/sweep/SET/CELL.json (SI units). No cell data is taken from the kit."""
    for what, data in (("discovery", discovery), ("sweep", sweep)):
        if _get(data, "cell", f"{what} of {cell}") != cell:
            raise WardError(f"{what} is for cell {data['cell']!r}, not {cell!r}")
    pairs = _match_arcs(cell, discovery, sweep)
    caps = input_capacitances([data for _, data in pairs], cell)

    # convert every table first, so that a bad run never reaches a file
    arcs = converted_arcs(cell, pairs, kit_header)
    states = leakage_states(cell, sweep, kit_header["si"])
    set_name = str(_get(sweep, "set", f"sweep of {cell}"))
    version = str(_get(sweep, "ngspice", f"sweep of {cell}"))

    # write the cell group inside a library group
    out = _Text(depth=1)
    out.open("cell", cell)
    write_leakage_and_area(out, states, area)
    write_pg_pins(out, cell, discovery, kit_header)
    write_input_pins(out, cell, discovery, caps, kit_header)
    write_output_pins(out, cell, discovery, sweep, arcs, kit_header)
    out.close()
    return LibraryCell(cell, tuple(out.lines), table_templates(sorted({entry["shape"] for entry in arcs})), set_name,
                       version)


def write_library(path, *, kit_header: dict, cell: str, area: float, discovery: dict, sweep: dict,
                  library_name: str) -> Path:
    """Write a whole library holding `cell` to `path` and return the path (see convert_cell)."""
    converted = convert_cell(kit_header=kit_header, cell=cell, area=area, discovery=discovery, sweep=sweep)
    return write_cell_library(path, kit_header=kit_header, cell=converted, library_name=library_name)


def write_cell_library(path, *, kit_header: dict, cell: LibraryCell, library_name: str) -> Path:
    """One cell's own library. kit_header is read_header's dict, and its values are written back unchanged."""
    version = cell.ngspice.replace("*/", "* /")
    note = [f"/* Generated by `ward-stack lib` (ward_stack.liberty) from the ngspice sweep of set {cell.set_name} for "
            f"{cell.name}.",
            f"   ngspice: {version}"]
    return _write(path, kit_header, note, library_name, cell.templates, [cell])


def write_merged_library(path, *, kit_header: dict, cells: list[LibraryCell], library_name: str) -> Path:
    """One library holding every cell, with one header and the union of the cells' table templates."""
    path = Path(path)
    if not cells:
        raise WardError(f"merged library {path}: no cell to write")
    if twice := sorted(name for name, count in Counter(cell.name for cell in cells).items() if count > 1):
        raise WardError(f"merged library {path}: {', '.join(twice)} given twice")
    sets = sorted({cell.set_name for cell in cells})
    if len(sets) > 1:
        raise WardError(f"merged library {path}: the cells come from the sweeps of sets {', '.join(sets)}, not of one")
    templates = template_union(cells)

    # name the set, the cells and each ngspice version in the note
    versions: dict[str, list[str]] = {}
    for cell in cells:
        versions.setdefault(cell.ngspice.replace("*/", "* /"), []).append(cell.name)
    note = [f"/* Generated by `ward-stack lib` (ward_stack.liberty) from the ngspice sweeps of set {sets[0]}, one "
            f"library of {len(cells)} cells:"]
    note += textwrap.wrap(", ".join(cell.name for cell in cells) + ".", 112, initial_indent="   ",
                          subsequent_indent="   ", break_on_hyphens=False)
    if len(versions) == 1:
        note.append(f"   ngspice: {next(iter(versions))}")
    else:
        note += [f"   ngspice: {version} ({', '.join(names)})" for version, names in versions.items()]
    return _write(path, kit_header, note, library_name, templates, cells)


def template_union(cells: list[LibraryCell]) -> dict:
    """Every cell's templates by name. A name whose definitions differ between two cells is a WardError."""
    union, first = {}, {}
    for cell in cells:
        for name, definition in cell.templates.items():
            if name in union and union[name] != definition:
                raise WardError(f"table template {name} has two shapes: {union[name][2]}x{union[name][3]} in "
                                f"{first[name]} and {definition[2]}x{definition[3]} in {cell.name}")
            union.setdefault(name, definition)
            first.setdefault(name, cell.name)
    return dict(sorted(union.items(), key=lambda item: (item[1][2], item[1][3], item[1][0] != "lu_table_template")))


def _write(path, kit_header, note, library_name, templates, cells) -> Path:
    """The note, the kit header, the templates and the cell groups as one library file."""
    out = _Text()
    for line in note:
        out.line(line)
    out.line(f"   Header values read from {Path(kit_header['path']).name} (library {kit_header['library']}); "
             f"no cell data is taken from it. */")
    write_header(out, kit_header, library_name)
    write_templates(out, templates)
    for cell in cells:
        out.lines.extend(cell.lines)
    out.close()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, "\n".join(out.lines) + "\n")
    return path


def converted_arcs(cell, pairs, header) -> list[dict]:
    """Each arc's axes and tables in the library's units, after checking every value."""
    si = header["si"]
    arcs = []
    for arc, data in pairs:
        what = f"{cell} arc {arc['pin']}/{arc['related_pin']} when {arc['when']!r}"
        slews = _axis(_get(data, "slews", what), f"{what} slews")
        loads = _axis(_get(data, "loads", what), f"{what} loads")
        rows, columns = len(slews), len(loads)
        # Allow a negative delay, which slow slews into small loads give (the TAU 2015 slides, page 10,
        # "Exception"). A transition must be positive.
        tables = {name: _table(_get(data, name, what), rows, columns, f"{what} {name}",
                               positive=name.endswith("transition"))
                  for name in TIMING_TABLES}
        check_measured(slews, loads, tables, [delay_floor(header, slew) for slew in slews], what)
        energies = {name: _table(_get(data, key, what), rows, columns, f"{what} {key}", positive=False)
                    for name, key in POWER_TABLES}
        arcs.append({"arc": arc, "shape": (rows, columns), "slews": [slew / si["time"] for slew in slews],
                     "loads": [load / si["capacitance"] for load in loads],
                     "timing": {name: [[value / si["time"] for value in row] for row in table]
                                for name, table in tables.items()},
                     "power": {name: [[value / si["energy"] for value in row] for row in table]
                               for name, table in energies.items()}})
    return arcs


def leakage_states(cell, sweep, si) -> list[tuple[str, float]]:
    """(when, leakage power in the library's unit) of every input state of the sweep."""
    leakage = _get(sweep, "leakage", f"sweep of {cell}")
    if not isinstance(leakage, list) or not leakage:
        raise WardError(f"{cell}: sweep holds no leakage states (run ward-stack sweep)")
    return [(_get(state, "when", f"{cell} leakage state"),
             _positive(_get(state, "power", f"{cell} leakage state"), f"{cell} leakage when {state.get('when')!r} power")
             / si["leakage_power"]) for state in leakage]


def write_header(out: _Text, kit_header, library_name):
    """The library group's opening with the kit header's values."""
    out.open("library", library_name)
    out.attr("delay_model", kit_header["delay_model"], quoted=True)
    for name in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"):
        out.attr(name, kit_header[name], quoted=True)
    value, unit = kit_header["capacitive_load_unit"]
    out.line(f'capacitive_load_unit({value!r}, "{unit}");')
    out.attr("default_max_transition", repr(kit_header["default_max_transition"]))
    out.attr("default_operating_conditions", kit_header["default_operating_conditions"], quoted=True)
    for name, condition in kit_header["operating_conditions"].items():
        out.open("operating_conditions", name)
        for key in ("voltage", "process", "temperature"):
            out.attr(key, repr(condition[key]))
        out.attr("tree_type", condition["tree_type"], quoted=True)
        out.close()
    for name, volts in kit_header["voltage_map"].items():
        out.line(f'voltage_map("{name}", {volts!r});')
    for name in sorted(HEADER_NUMBERS):
        if name != "default_max_transition":
            out.attr(name, repr(kit_header[name]))


def table_templates(shapes) -> dict:
    """A delay and an energy table template per grid shape, named by its size."""
    templates = {}
    for rows, columns in shapes:
        templates[f"delay_{rows}x{columns}"] = ("lu_table_template", "input_net_transition", rows, columns)
        templates[f"energy_{rows}x{columns}"] = ("power_lut_template", "input_transition_time", rows, columns)
    return templates


def write_templates(out: _Text, templates: dict):
    for name, (group, variable_1, rows, columns) in templates.items():
        out.open(group, name)
        out.attr("variable_1", variable_1, quoted=True)
        out.attr("variable_2", "total_output_net_capacitance", quoted=True)
        out.line(f'index_1("{", ".join(str(i + 1) for i in range(rows))}");')
        out.line(f'index_2("{", ".join(str(i + 1) for i in range(columns))}");')
        out.close()


def write_leakage_and_area(out: _Text, states, area):
    for when, power in states:
        out.open("leakage_power")
        out.attr("value", num(power))
        out.attr("when", when, quoted=True)
        out.close()
    out.attr("area", num(area))
    out.attr("cell_leakage_power", num(sum(power for _, power in states) / len(states)))


def write_pg_pins(out: _Text, cell, discovery, kit_header):
    """The supply and ground pins, each with its body pin as related_bias_pin, and the body pins."""
    supply, ground = _get(discovery, "supply", f"discovery of {cell}"), _get(discovery, "ground", f"discovery of {cell}")
    bodies = _get(discovery, "bodies", f"discovery of {cell}")
    bias = {kind: name for name, kind in bodies.items()}
    power_pins = {supply: ("primary_power", bias.get("nwell")), ground: ("primary_ground", bias.get("pwell"))}
    for name, kind in bodies.items():
        if kind not in ("nwell", "pwell"):
            raise WardError(f"discovery of {cell}: body {name} is {kind!r}, not nwell or pwell")
        power_pins[name] = (kind, None)
    for name in sorted(power_pins):
        if name not in kit_header["voltage_map"]:
            raise WardError(f"{cell}: pg_pin {name} has no voltage_map entry in {kit_header['path']}")
        kind, related = power_pins[name]
        out.open("pg_pin", name)
        out.attr("pg_type", kind, quoted=True)
        if kind in ("nwell", "pwell"):
            out.attr("physical_connection", "device_layer", quoted=True)
        if related:
            out.attr("related_bias_pin", related, quoted=True)
        out.attr("voltage_name", name, quoted=True)
        out.close()


def write_input_pins(out: _Text, cell, discovery, caps, kit_header):
    si = kit_header["si"]
    for pin in _get(discovery, "inputs", f"discovery of {cell}"):
        if pin not in caps:
            raise WardError(f"{cell}: input {pin} is the related_pin of no arc, so no capacitance was measured")
        rise, fall = caps[pin]
        out.open("pin", pin)
        out.attr("direction", "input", quoted=True)
        out.attr("capacitance", num(max(rise, fall) / si["capacitance"]))
        out.attr("rise_capacitance", num(rise / si["capacitance"]))
        out.attr("fall_capacitance", num(fall / si["capacitance"]))
        out.attr("max_transition", num(kit_header["default_max_transition"]))
        out.attr("related_power_pin", discovery["supply"], quoted=True)
        out.attr("related_ground_pin", discovery["ground"], quoted=True)
        out.close()


def write_output_pins(out: _Text, cell, discovery, sweep, arcs, kit_header):
    """Each output pin with its function, limits, and its internal_power and timing groups."""
    functions = _get(discovery, "functions", f"discovery of {cell}")
    max_load = _get(sweep, "max_load", f"sweep of {cell}")
    for pin in _get(discovery, "outputs", f"discovery of {cell}"):
        out.open("pin", pin)
        out.attr("direction", "output", quoted=True)
        out.attr("function", _get(functions, pin, f"discovery of {cell} functions"), quoted=True)
        load = _positive(_get(max_load, pin, f"sweep of {cell} max_load"), f"{cell} max_load of {pin}")
        out.attr("max_capacitance", num(load / kit_header["si"]["capacitance"]))
        out.attr("max_transition", num(kit_header["default_max_transition"]))
        out.attr("related_power_pin", discovery["supply"], quoted=True)
        out.attr("related_ground_pin", discovery["ground"], quoted=True)
        pin_arcs = [entry for entry in arcs if entry["arc"]["pin"] == pin]
        write_power_groups(out, pin_arcs)
        write_timing_groups(out, cell, pin_arcs)
        out.close()


def write_power_groups(out: _Text, pin_arcs):
    for entry in pin_arcs:
        rows, columns = entry["shape"]
        out.open("internal_power")
        out.attr("related_pin", entry["arc"]["related_pin"], quoted=True)
        if entry["arc"]["when"]:
            out.attr("when", entry["arc"]["when"], quoted=True)
        for name, _ in POWER_TABLES:
            out.table(name, f"energy_{rows}x{columns}", entry["slews"], entry["loads"], entry["power"][name])
        out.close()


def write_timing_groups(out: _Text, cell, pin_arcs):
    """One timing group per conditional arc, with its `when` and `sdf_cond`."""
    for entry in pin_arcs:
        rows, columns = entry["shape"]
        arc = entry["arc"]
        out.open("timing")
        out.attr("related_pin", arc["related_pin"], quoted=True)
        out.attr("timing_sense", _get(arc, "timing_sense", f"{cell} discovery arc"), quoted=True)
        out.attr("timing_type", "combinational", quoted=True)
        if arc["when"]:
            out.attr("when", arc["when"], quoted=True)
            out.attr("sdf_cond", _get(arc, "sdf_cond", f"{cell} discovery arc {arc['pin']}/{arc['related_pin']}"),
                     quoted=True)
        for name in TIMING_TABLES:
            out.table(name, f"delay_{rows}x{columns}", entry["slews"], entry["loads"], entry["timing"][name])
        out.close()


def cli_lib(args) -> int:
    """Write build/lib/tt/CELL.lib for each cell and, when every cell converted, build/lib/all/tt.lib holding them all,
    which OpenSTA must read without a message."""
    kit = Kit(args.kit)
    header = kit.header("tt")
    build = Path(args.build)
    setting = load_set(args.set_name)
    conditions = header["default_operating_conditions"]

    # convert every cell first, so that a bad cell leaves every library of the earlier run as it was
    if twice := sorted(name for name, count in Counter(args.cells).items() if count > 1):
        raise WardError(f"the cell list names {', '.join(twice)} twice, so nothing was written")
    converted, failures = [], []
    for cell in args.cells:
        try:
            swept = read_swept(build, cell, setting)
            area = lef_area(kit.lef, cell)[2]
            try:
                converted.append(convert_cell(kit_header=header, cell=cell, area=area,
                                              discovery=swept.discovery.record, sweep=swept.sweep))
            except WardError as error:
                raise WardError(f"{error} (read from {swept.discovery.path} and {swept.path})") from None
        except WardError as error:
            failures.append(error)
    if failures:
        others = len(failures) - 1
        more = f" ({others} more {'cell' if others == 1 else 'cells'} failed too)" if others else ""
        raise WardError(f"{failures[0]}{more}, so no library was written")

    # write each cell's own library, then the merged one
    for library_cell in converted:
        target = write_cell_library(build / "lib" / "tt" / f"{library_cell.name}.lib", kit_header=header,
                                    cell=library_cell, library_name=f"ward_stack_{library_cell.name}_{conditions}")
        print(f"wrote {target}")
    write_merged(build / "lib" / "all" / "tt.lib", header, converted, f"ward_stack_{conditions}")
    return 0


def write_merged(path, header, cells: list[LibraryCell], library_name) -> Path:
    """Write the merged library and read it with OpenSTA. A library that OpenSTA does not read cleanly is moved
    aside to PATH.rejected, so that no reader takes it for the corner's library."""
    path = write_merged_library(path, kit_header=header, cells=cells, library_name=library_name)
    try:
        name, count = read_library(path)
        if (name, count) != (library_name, len(cells)):
            raise WardError(f"OpenSTA read library {name} with {count} cells from {path}, not {library_name} with "
                            f"{len(cells)}")
    except WardError as error:
        rejected = rejected_name(path)
        os.replace(path, rejected)
        raise WardError(f"{error} (the library is kept as {rejected})") from None
    rejected_name(path).unlink(missing_ok=True)
    print(f"wrote {path}: {len(cells)} cells, read by OpenSTA as {name} without a message")
    return path


def rejected_name(path: Path) -> Path:
    return path.with_name(path.name + ".rejected")
