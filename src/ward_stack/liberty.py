"""Writes the SIS Liberty library: one whole library per cell, build/lib/tt/CELL.lib (architecture part 7).

The header is the kit tt Liberty's header values (units, thresholds, slew derate, operating conditions,
voltage_map, default_max_transition, nom_*) written back unchanged; nothing is taken from the kit's cells. The cell
holds area from the kit LEF's SIZE, pg_pins and function from discovery, and every number of the pins, tables and
leakage from the project's ngspice sweep, converted from SI to the header's units. The text is written here, in the
kit's layout, not by liberty-parser's writer.
"""

import json
import math
import os
from pathlib import Path

from .errors import WardError
from .kit import HEADER_NUMBERS, Kit, lef_area

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = (("rise_power", "rise_energy"), ("fall_power", "fall_energy"))


def num(value: float) -> str:
    """A number with 10 significant digits (a re-read differs by at most 5e-10 of the value)."""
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
    values = [_positive(v, f"{what} entry {i}") for i, v in enumerate(values)]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise WardError(f"{what} is not strictly ascending: {values}")
    return values


def _table(rows, n_slews, n_loads, what, positive=True) -> list[list[float]]:
    """A rows-by-slew, entries-by-load table; NaN, None, a wrong shape (and for delays and transitions a
    non-positive entry) is a WardError."""
    if not isinstance(rows, list) or len(rows) != n_slews or any(not isinstance(r, list) or len(r) != n_loads for r in rows):
        shape = [len(r) if isinstance(r, list) else None for r in rows] if isinstance(rows, list) else rows
        raise WardError(f"{what}: shape {shape} does not match {n_slews} slews by {n_loads} loads")
    out = []
    for i, row in enumerate(rows):
        for j, value in enumerate(row):
            entry = f"{what} at slew {i}, load {j}"
            if positive:
                _positive(value, entry)
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise WardError(f"{entry} is {value!r}, not a finite number (a failed run is never written)")
        out.append([float(v) for v in row])
    return out


def input_capacitances(arcs: list[dict], cell: str = "") -> dict[str, tuple[float, float]]:
    """{pin: (rise_capacitance, fall_capacitance)} in farads: per related_pin, the greatest rise_capacitance and the
    greatest fall_capacitance over its arcs (a worst over the sensitising states)."""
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
    """Discovery arcs paired with sweep arcs by (pin, related_pin, when); every arc on each side must be matched."""
    def key(arc, what):
        return tuple(_get(arc, k, what) for k in ("pin", "related_pin", "when"))

    measured = {}
    for arc in _get(sweep, "arcs", f"sweep of {cell}"):
        k = key(arc, f"{cell} sweep arc")
        if k in measured:
            raise WardError(f"{cell}: sweep holds arc {k[0]}/{k[1]} when {k[2]!r} twice")
        measured[k] = arc
    pairs = []
    for arc in _get(discovery, "arcs", f"discovery of {cell}"):
        k = key(arc, f"{cell} discovery arc")
        if k not in measured:
            raise WardError(f"{cell}: discovery arc {k[0]}/{k[1]} when {k[2]!r} has no sweep data (run ward-stack sweep)")
        data = measured.pop(k)
        if data.get("timing_sense") != arc.get("timing_sense"):
            raise WardError(f"{cell}: arc {k[0]}/{k[1]} when {k[2]!r} has timing_sense {arc.get('timing_sense')!r} in "
                            f"discovery and {data.get('timing_sense')!r} in the sweep")
        pairs.append((arc, data))
    if measured:
        k = next(iter(measured))
        raise WardError(f"{cell}: sweep arc {k[0]}/{k[1]} when {k[2]!r} is not a discovery arc (discovery and sweep "
                        f"are out of step: run ward-stack discover --json and sweep again)")
    if not pairs:
        raise WardError(f"{cell}: discovery has no arcs")
    return pairs


class _Text:
    """Liberty text in the kit's layout: 4-space indent, `name : value;`, groups `name ("arg") {`."""

    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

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
        self.line(f'index_1("{", ".join(num(v) for v in index_1)}");')
        self.line(f'index_2("{", ".join(num(v) for v in index_2)}");')
        body = [f'"{", ".join(num(v) for v in row)}"' for row in rows]
        self.line("values(" + (", \\\n" + "    " * (self.depth + 1)).join(body) + ");")
        self.close()


def write_library(path, *, kit_header: dict, cell: str, area: float, discovery: dict, sweep: dict,
                  library_name: str) -> Path:
    """Write one whole Liberty library holding `cell` to `path` (temporary file, then rename).

    kit_header is ward_stack.kit.read_header's dict; area is in um2; discovery and sweep are the
    build/discover/CELL.json and build/sweep/SET/CELL.json contents (SI units). Returns the path."""
    path = Path(path)
    si = kit_header["si"]
    for what, data in (("discovery", discovery), ("sweep", sweep)):
        if _get(data, "cell", f"{what} of {cell}") != cell:
            raise WardError(f"{what} is for cell {data['cell']!r}, not {cell!r}")
    pairs = _match_arcs(cell, discovery, sweep)
    caps = input_capacitances([data for _, data in pairs], cell)
    max_transition = num(kit_header["default_max_transition"])
    voltage_map = kit_header["voltage_map"]

    # Tables in the header's units, checked first so that a bad run never reaches the file.
    arcs = []
    for arc, data in pairs:
        what = f"{cell} arc {arc['pin']}/{arc['related_pin']} when {arc['when']!r}"
        slews = _axis(_get(data, "slews", what), f"{what} slews")
        loads = _axis(_get(data, "loads", what), f"{what} loads")
        n, m = len(slews), len(loads)
        # A delay may be negative (slow slews into small loads, the TAU 2015 slides, page 10, "Exception");
        # a transition may not.
        tables = {name: _table(_get(data, name, what), n, m, f"{what} {name}", positive=name.endswith("transition"))
                  for name in TIMING_TABLES}
        energies = {name: _table(_get(data, key, what), n, m, f"{what} {key}", positive=False)
                    for name, key in POWER_TABLES}
        arcs.append({"arc": arc, "shape": (n, m), "slews": [s / si["time"] for s in slews],
                     "loads": [c / si["capacitance"] for c in loads],
                     "timing": {k: [[v / si["time"] for v in row] for row in t] for k, t in tables.items()},
                     "power": {k: [[v / si["energy"] for v in row] for row in t] for k, t in energies.items()}})
    leakage = _get(sweep, "leakage", f"sweep of {cell}")
    if not isinstance(leakage, list) or not leakage:
        raise WardError(f"{cell}: sweep holds no leakage states (run ward-stack sweep)")
    states = [(_get(s, "when", f"{cell} leakage state"),
               _positive(_get(s, "power", f"{cell} leakage state"), f"{cell} leakage when {s.get('when')!r} power")
               / si["leakage_power"]) for s in leakage]
    shapes = sorted({a["shape"] for a in arcs})

    out = _Text()
    version = str(_get(sweep, "ngspice", f"sweep of {cell}")).replace("*/", "* /")
    out.line(f"/* Generated by `ward-stack lib` (ward_stack.liberty) from the ngspice sweep of set "
             f"{_get(sweep, 'set', f'sweep of {cell}')!s} for {cell}.")
    out.line(f"   ngspice: {version}")
    out.line(f"   Header values read from {Path(kit_header['path']).name} (library {kit_header['library']}); "
             f"no cell data is taken from it. */")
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
    for name, volts in voltage_map.items():
        out.line(f'voltage_map("{name}", {volts!r});')
    for name in sorted(HEADER_NUMBERS):
        if name != "default_max_transition":
            out.attr(name, repr(kit_header[name]))
    for n, m in shapes:
        for group, name, variable_1 in (("lu_table_template", f"delay_{n}x{m}", "input_net_transition"),
                                        ("power_lut_template", f"energy_{n}x{m}", "input_transition_time")):
            out.open(group, name)
            out.attr("variable_1", variable_1, quoted=True)
            out.attr("variable_2", "total_output_net_capacitance", quoted=True)
            out.line(f'index_1("{", ".join(str(i + 1) for i in range(n))}");')
            out.line(f'index_2("{", ".join(str(i + 1) for i in range(m))}");')
            out.close()

    out.open("cell", cell)
    for when, power in states:
        out.open("leakage_power")
        out.attr("value", num(power))
        out.attr("when", when, quoted=True)
        out.close()
    out.attr("area", num(area))
    out.attr("cell_leakage_power", num(sum(p for _, p in states) / len(states)))
    supply, ground = _get(discovery, "supply", f"discovery of {cell}"), _get(discovery, "ground", f"discovery of {cell}")
    bodies = _get(discovery, "bodies", f"discovery of {cell}")
    bias = {kind: name for name, kind in bodies.items()}
    pg = {supply: ("primary_power", bias.get("nwell")), ground: ("primary_ground", bias.get("pwell"))}
    for name, kind in bodies.items():
        if kind not in ("nwell", "pwell"):
            raise WardError(f"discovery of {cell}: body {name} is {kind!r}, not nwell or pwell")
        pg[name] = (kind, None)
    for name in sorted(pg):
        if name not in voltage_map:
            raise WardError(f"{cell}: pg_pin {name} has no voltage_map entry in {kit_header['path']}")
        kind, related = pg[name]
        out.open("pg_pin", name)
        out.attr("pg_type", kind, quoted=True)
        if kind in ("nwell", "pwell"):
            out.attr("physical_connection", "device_layer", quoted=True)
        if related:
            out.attr("related_bias_pin", related, quoted=True)
        out.attr("voltage_name", name, quoted=True)
        out.close()

    for pin in _get(discovery, "inputs", f"discovery of {cell}"):
        if pin not in caps:
            raise WardError(f"{cell}: input {pin} is the related_pin of no arc, so no capacitance was measured")
        rise, fall = caps[pin]
        out.open("pin", pin)
        out.attr("direction", "input", quoted=True)
        out.attr("capacitance", num(max(rise, fall) / si["capacitance"]))
        out.attr("rise_capacitance", num(rise / si["capacitance"]))
        out.attr("fall_capacitance", num(fall / si["capacitance"]))
        out.attr("max_transition", max_transition)
        out.attr("related_power_pin", supply, quoted=True)
        out.attr("related_ground_pin", ground, quoted=True)
        out.close()

    functions = _get(discovery, "functions", f"discovery of {cell}")
    max_load = _get(sweep, "max_load", f"sweep of {cell}")
    for pin in _get(discovery, "outputs", f"discovery of {cell}"):
        out.open("pin", pin)
        out.attr("direction", "output", quoted=True)
        out.attr("function", _get(functions, pin, f"discovery of {cell} functions"), quoted=True)
        load = _positive(_get(max_load, pin, f"sweep of {cell} max_load"), f"{cell} max_load of {pin}")
        out.attr("max_capacitance", num(load / si["capacitance"]))
        out.attr("max_transition", max_transition)
        out.attr("related_power_pin", supply, quoted=True)
        out.attr("related_ground_pin", ground, quoted=True)
        mine = [a for a in arcs if a["arc"]["pin"] == pin]
        for a in mine:
            n, m = a["shape"]
            out.open("internal_power")
            out.attr("related_pin", a["arc"]["related_pin"], quoted=True)
            if a["arc"]["when"]:
                out.attr("when", a["arc"]["when"], quoted=True)
            for name, _ in POWER_TABLES:
                out.table(name, f"energy_{n}x{m}", a["slews"], a["loads"], a["power"][name])
            out.close()
        for a in mine:
            n, m = a["shape"]
            arc = a["arc"]
            out.open("timing")
            out.attr("related_pin", arc["related_pin"], quoted=True)
            out.attr("timing_sense", _get(arc, "timing_sense", f"{cell} discovery arc"), quoted=True)
            out.attr("timing_type", "combinational", quoted=True)
            if arc["when"]:
                out.attr("when", arc["when"], quoted=True)
                out.attr("sdf_cond", _get(arc, "sdf_cond", f"{cell} discovery arc {pin}/{arc['related_pin']}"),
                         quoted=True)
            for name in TIMING_TABLES:
                out.table(name, f"delay_{n}x{m}", a["slews"], a["loads"], a["timing"][name])
            out.close()
        out.close()
    out.close()
    out.close()

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text("\n".join(out.lines) + "\n")
    os.replace(temporary, path)
    return path


def _load(path: Path, stage: str) -> dict:
    if not path.is_file():
        raise WardError(f"{path} is missing: run `ward-stack {stage}` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WardError(f"{path} is not JSON ({error}): run `ward-stack {stage}` again") from None


def cli_lib(args) -> int:
    """`ward-stack lib --set SET --cells LIST`: build/lib/tt/CELL.lib for each cell."""
    kit = Kit(args.kit)
    header = kit.header("tt")
    build = Path(args.build)
    set_name = Path(args.set_name).stem if args.set_name.endswith(".toml") else args.set_name
    for cell in args.cells:
        discovery_path = build / "discover" / f"{cell}.json"
        sweep_path = build / "sweep" / set_name / f"{cell}.json"
        discovery = _load(discovery_path, f"discover {cell} --json")
        sweep = _load(sweep_path, f"sweep --set {set_name}")
        area = lef_area(kit.lef, cell)[2]
        target = build / "lib" / "tt" / f"{cell}.lib"
        try:
            write_library(target, kit_header=header, cell=cell, area=area, discovery=discovery, sweep=sweep,
                          library_name=f"ward_stack_{cell}_{header['default_operating_conditions']}")
        except WardError as error:
            raise WardError(f"{error} (read from {discovery_path} and {sweep_path})") from None
        print(f"wrote {target}")
    return 0
