"""Cells under test and cell lists."""

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from .decks import number
from .errors import WardError
from .files import read_lines
from .kit import Kit, corner_of, model_section
from .netlist import read_subckt
from .provenance import check_inputs, digest, file_digest, read_result
from .table import full_ramp


def read_cells(text: str) -> list[str]:
    """The full kit names of a list file (one a line, # starts a comment) or of comma-separated text."""
    if not text.strip():
        raise WardError(f"cell list {text!r} names no cell")

    # read a list file or split the text
    path, shown = Path(text), text
    if path.suffix == ".txt" or path.exists():
        names = [line.split("#")[0].strip() for line in read_lines(path, "cell list")]
    else:
        names, shown = [name.strip() for name in text.split(",")], repr(text)

    # check the names
    names = [name for name in names if name]
    if not names:
        raise WardError(f"cell list {shown} names no cell")
    if twice := sorted(name for name, count in Counter(names).items() if count > 1):
        raise WardError(f"cell list {shown} names {', '.join(twice)} twice")
    return names


@dataclass
class Cell:
    name: str
    discovery: dict
    netlist_text: str
    ports: list
    header: dict
    kit: Kit
    setting: dict
    arcs: list = field(default_factory=list)
    made_from: dict = field(default_factory=dict)     # digests of the netlist, set file and discovery record
    includes: tuple = ()                              # (models, netlist) files that a deck includes in their place

    @property
    def vdd(self):
        return corner_of("tt")["vdd"]

    def common(self) -> dict:
        discovery = self.discovery
        bodies = {kind: port for port, kind in discovery["bodies"].items()}
        if set(bodies) != {"nwell", "pwell"}:
            raise WardError(f"{self.name}: discovery found bodies {discovery['bodies']}, not one nwell and one pwell port")
        if self.includes:
            models, netlist = (f'.include "{path}"' for path in self.includes)
        else:
            models, netlist = model_section(self.kit.models, corner_of("tt")["models"]), self.netlist_text.strip()
        return {"CELL": self.name, "MODELS": models,
                "TEMP": corner_of("tt")["temp"], "RELTOL": self.setting["deck"]["reltol"],
                "TRTOL": self.setting["deck"]["trtol"], "NETLIST": netlist,
                "VDD": self.vdd, "NODES": " ".join(self.ports), "SUPPLY": discovery["supply"],
                "GROUND": discovery["ground"], "NWELL": bodies["nwell"], "PWELL": bodies["pwell"]}

    # read thresholds and ramps from the kit header
    def pct(self, name, edge):
        return float(self.header[f"{name}_threshold_pct_{edge}"]) / 100

    def ramp(self, slew):
        return full_ramp(self.header, slew)

    @property
    def max_transition(self):
        return float(self.header["default_max_transition"]) * self.header["si"]["time"]

    def edge_levels(self, out_edge):
        """(trigger level, target level) of the output slew measure, in volts, in the order the edge crosses them."""
        low, high = self.pct("slew_lower", out_edge) * self.vdd, self.pct("slew_upper", out_edge) * self.vdd
        return (low, high) if out_edge == "rise" else (high, low)

    def window(self, slew, expected_transition):
        deck = self.setting["deck"]
        return self.ramp(slew) + deck["settle_fixed"] + deck["settle_transitions"] * expected_transition

    def times(self, slew, load, expected_transition):
        """Times of one edge's transient: the input edge at t1, and the window to its end."""
        deck = self.setting["deck"]
        t1 = deck["t1"]
        tend = t1 + self.window(slew, expected_transition)
        return {"RAMP": number(self.ramp(slew)), "CL": number(load), "T1": number(t1), "TEND": number(tend),
                "TSTEP": number(tend / deck["steps"]), "TENDM": number(tend * (1 - 0.5 / deck["steps"])),
                "_t1": t1, "_tend": tend}


def out_edges(arc):
    """(output edge while the related pin rises, output edge while it falls)."""
    if arc["timing_sense"] == "negative_unate":
        return "fall", "rise"
    if arc["timing_sense"] == "positive_unate":
        return "rise", "fall"
    raise WardError(f"arc {arc_name(arc)} has timing_sense {arc['timing_sense']!r}; a conditional arc is negative or positive unate")


def arc_name(arc):
    return f"{arc['pin']}<-{arc['related_pin']}" + (f" when {arc['when']}" if arc["when"] else "")


def arc_tag(arc):
    return f"{arc['pin']}_{arc['related_pin']}_" + ("".join(f"{pin}{level}" for pin, level in sorted(arc["side"].items())) or "x")


def check_discovery(discovery: dict, path: Path, rerun: str):
    """Refuses a discovery record that lacks a part the sweep or `lib` reads, or holds one of the wrong kind."""
    if missing := [key for key in ("inputs", "outputs", "arcs", "bodies", "supply", "ground", "functions")
                   if key not in discovery]:
        raise WardError(f"{path} has no {', '.join(missing)}: run `{rerun}` again")
    if problem := discovery_problem(discovery):
        raise WardError(f"{path} is garbled ({problem}): run `{rerun}` again")


def discovery_problem(discovery: dict) -> str:
    """What is of the wrong kind in a discovery record that has every part, or nothing."""
    inputs, outputs, bodies, functions = (discovery[key] for key in ("inputs", "outputs", "bodies", "functions"))

    # check the ports and the function of each output
    if not all(isinstance(pins, list) and all(isinstance(pin, str) for pin in pins) for pins in (inputs, outputs)):
        return "its inputs or outputs are not lists of pin names"
    if not outputs:
        return "it has no output"
    if not all(isinstance(discovery[key], str) for key in ("supply", "ground")):
        return "its supply or ground is not a port name"
    if not isinstance(bodies, dict) or not all(isinstance(kind, str) for kind in bodies.values()):
        return "its bodies are not a map of port to well"
    if not isinstance(functions, dict) or not all(isinstance(functions.get(pin), str) for pin in outputs):
        return "its functions lack an output"
    if not isinstance(discovery["arcs"], list):
        return "its arcs are not a list"

    # check each arc
    for number_, arc in enumerate(discovery["arcs"]):
        if (not isinstance(arc, dict) or not isinstance(arc.get("side"), dict)
                or not all(isinstance(arc.get(key), str) for key in ("pin", "related_pin", "when", "sdf_cond", "timing_sense"))):
            return f"arc {number_} lacks its pin, related_pin, when, sdf_cond, side or timing_sense"
        if arc["pin"] not in outputs or arc["related_pin"] not in inputs:
            return f"arc {number_} ({arc_name(arc)}) does not lead from an input to an output"
    return ""


class Discovered(NamedTuple):
    record: dict
    data: bytes
    path: Path
    netlist: Path
    netlist_digest: str


class Swept(NamedTuple):
    discovery: Discovered
    sweep: dict
    data: bytes
    path: Path


def read_discovered(build: Path, name: str, check=check_discovery, command="ward-stack") -> Discovered:
    """A cell's discovery record, refused where the netlist has changed since it was made or where `check` finds it
    lacking. `command` begins every command that the error names."""
    found = build / "discover" / f"{name}.json"
    again = f"{command} discover {name} --json"
    discovery, raw = read_result(found, again)
    path = build / "netlists" / "tt" / f"{name}.spice"
    if not path.is_file():
        raise WardError(f"{path} is missing: run `{command} netlists --cells {name}` first")
    netlist = file_digest(path, "netlist")
    check_inputs(discovery, found, {"netlist": (netlist, path)}, again)
    check(discovery, found, again)
    return Discovered(discovery, raw, found, path, netlist)


def read_swept(build: Path, name: str, setting, check=check_discovery, command="ward-stack", set_name=None) -> Swept:
    """A cell's discovery record and sweep result, each refused where a file it was made from has changed since.
    The record is checked first, because a changed netlist makes discovery the stage to run again."""
    discovered = read_discovered(build, name, check, command)
    path = build / "sweep" / setting["name"] / f"{name}.json"
    again = f"{command} sweep --set {set_name or setting['name']} --cells {name}"
    sweep, raw = read_result(path, again)
    check_inputs(sweep, path, {"netlist": (discovered.netlist_digest, discovered.netlist),
                               "set": (setting["digest"], setting["file"]),
                               "discovery": (digest(discovered.data), discovered.path)}, again)
    return Swept(discovered, sweep, raw, path)


def load_cell(name, build: Path, setting, kit: Kit, header) -> Cell:
    discovered = read_discovered(build, name)
    discovery, path = discovered.record, discovered.netlist
    subckt = read_subckt(path, name)
    if len(discovery["outputs"]) != 1:
        raise WardError(f"{name} has outputs {discovery['outputs']}: cells with more than one output are not built yet")
    cell = Cell(name, discovery, path.read_text(), list(subckt.ports), header, kit, setting,
                made_from={"netlist": discovered.netlist_digest, "set": setting["digest"],
                           "discovery": digest(discovered.data)})
    cell.arcs = list(discovery["arcs"])[: setting["sis"].get("arcs", len(discovery["arcs"]))]
    if not cell.arcs:
        raise WardError(f"{name}: discovery found no timing arc")
    return cell


def input_sources(cell: Cell, kind="pwl(0 0 1e-9 0)") -> str:
    return "\n".join(f"vin_{pin} {pin} 0 {kind}" for pin in cell.discovery["inputs"])


def saved(cell: Cell, currents=True) -> str:
    """The vectors that a transient deck's measurements read: every input and output, and with `currents` the
    supply, nwell and input source currents."""
    inputs, outputs = cell.discovery["inputs"], cell.discovery["outputs"]
    names = [f"v({pin})" for pin in inputs + outputs]
    if currents:
        names += ["i(vsupply)", "i(vnwell)"] + [f"i(vin_{pin})" for pin in inputs]
    return " ".join(names)
