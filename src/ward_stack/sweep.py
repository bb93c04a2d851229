"""SIS sweep in ngspice."""

import datetime
import hashlib
import itertools
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from .decks import Deck, number, render
from .errors import WardError
from .files import write_whole
from .grid import TABLES, geometric, middles, miss_size, misses, refinement_axes
from .kit import Kit, corner_of, model_section
from .netlist import read_subckt
from .pool import Pool, claimed, pack
from .provenance import check_inputs, digest, file_digest, read_result, source_state
from .sets import PARTS, load_set
from .spice import ngspice_version

NOT_BUILT = {"confirm": "run by `ward-stack discover --confirm`, which plans it",
             "mis_aligned": "the MIS sweep is not built yet (signoff/pending)",
             "unseen": "the R fit and its unseen points are not built yet (signoff/pending)",
             "skew": "the skew experiment is not built yet (signoff/pending)",
             "capacitance": "taken from the SIS transients: no deck of its own"}


# ---------------------------------------------------------------- cell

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

    @property
    def vdd(self):
        return corner_of("tt")["vdd"]

    def common(self) -> dict:
        discovery = self.discovery
        bodies = {kind: port for port, kind in discovery["bodies"].items()}
        if set(bodies) != {"nwell", "pwell"}:
            raise WardError(f"{self.name}: discovery found bodies {discovery['bodies']}, not one nwell and one pwell port")
        return {"CELL": self.name, "MODELS": model_section(self.kit.models, corner_of("tt")["models"]),
                "TEMP": corner_of("tt")["temp"], "RELTOL": self.setting["deck"]["reltol"],
                "TRTOL": self.setting["deck"]["trtol"], "NETLIST": self.netlist_text.strip(),
                "VDD": self.vdd, "NODES": " ".join(self.ports), "SUPPLY": discovery["supply"],
                "GROUND": discovery["ground"], "NWELL": bodies["nwell"], "PWELL": bodies["pwell"]}

    # read thresholds and ramps from the kit header
    def pct(self, name, edge):
        return float(self.header[f"{name}_threshold_pct_{edge}"]) / 100

    def ramp(self, slew):
        """A Liberty slew as the full-swing ramp: t * slew_derate / ((upper - lower) / 100)."""
        spans = {edge: self.pct("slew_upper", edge) - self.pct("slew_lower", edge) for edge in ("rise", "fall")}
        if abs(spans["rise"] - spans["fall"]) > 1e-12:
            raise WardError(f"the header's slew thresholds differ between rise and fall: {spans}; one ramp serves both edges here")
        return slew * float(self.header["slew_derate_from_library"]) / spans["rise"]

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


def load_cell(name, build: Path, setting, kit: Kit, header) -> Cell:
    found = build / "discover" / f"{name}.json"
    discovery, raw = read_result(found, f"ward-stack discover {name} --json")
    path = build / "netlists" / "tt" / f"{name}.spice"
    if not path.is_file():
        raise WardError(f"{path} is missing: run `ward-stack netlists --cells {name}` first")
    netlist = file_digest(path, "netlist")
    check_inputs(discovery, found, {"netlist": (netlist, path)}, f"ward-stack discover {name} --json")
    if missing := [key for key in ("inputs", "outputs", "arcs", "bodies", "supply", "ground") if key not in discovery]:
        raise WardError(f"{found} has no {', '.join(missing)}: run `ward-stack discover {name} --json` again")
    subckt = read_subckt(path, name)
    if len(discovery["outputs"]) != 1:
        raise WardError(f"{name} has outputs {discovery['outputs']}: cells with more than one output are not built yet")
    cell = Cell(name, discovery, path.read_text(), list(subckt.ports), header, kit, setting,
                made_from={"netlist": netlist, "set": setting["digest"], "discovery": digest(raw)})
    cell.arcs = list(discovery["arcs"])[: setting["sis"].get("arcs", len(discovery["arcs"]))]
    if not cell.arcs:
        raise WardError(f"{name}: discovery found no timing arc")
    return cell


# ---------------------------------------------------------------- decks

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


def arc_vectors(cell: Cell, arc, times, rising: bool) -> str:
    """alter lines that move the related pin at t1 (up where `rising`, else down), and hold every side input at its
    level with the same corner times, so that a side input adds no breakpoint of its own."""
    t1, ramp = (float(times[key]) for key in ("T1", "RAMP"))
    corners = [0.0, t1, t1 + ramp]
    lines = []
    for pin in cell.discovery["inputs"]:
        if pin == arc["related_pin"]:
            levels = (0.0, 0.0, cell.vdd) if rising else (cell.vdd, cell.vdd, 0.0)
        elif pin in arc["side"]:
            levels = (cell.vdd * arc["side"][pin],) * 3
        else:
            raise WardError(f"{cell.name}: arc {arc_name(arc)} gives input {pin} no level")
        lines.append(f"alter @vin_{pin}[pwl] = [ " + " ".join(f"{at:.9e} {level:g}" for at, level in zip(corners, levels)) + " ]")
    return "\n".join(lines)


def edge_values(cell: Cell, arc) -> dict:
    edge1, edge2 = out_edges(arc)
    values = {"RELATED": arc["related_pin"], "VIN1": cell.pct("input", "rise") * cell.vdd,
              "VIN2": cell.pct("input", "fall") * cell.vdd, "VOUT1": cell.pct("output", edge1) * cell.vdd,
              "VOUT2": cell.pct("output", edge2) * cell.vdd, "EDGE1": edge1, "EDGE2": edge2}
    (values["VSA1"], values["VSB1"]), (values["VSA2"], values["VSB2"]) = cell.edge_levels(edge1), cell.edge_levels(edge2)
    return values


def point_label(arc, slew, load) -> str:
    return f"arc {arc_name(arc)} at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"


def sis_deck(cell: Cell, entries, max_load, label, part="sis") -> Deck:
    """One session for (arc, slew, load) entries of one cell, each point a rising and a falling transient."""
    values = cell.common() | {"OUTPUT": cell.arcs[0]["pin"], "INPUTS": input_sources(cell), "SAVE": saved(cell)}
    blocks, expected, labels = [], [], []
    for index, (arc, slew, load) in enumerate(entries):
        times = cell.times(slew, load, cell.max_transition * load / max_load)
        levels = {run: "\n".join(f"meas tran p{index}_level{run}_{pin.lower()} find v({pin}) at={times['T1']}"
                                 for pin in cell.discovery["inputs"]) for run in (1, 2)}
        blocks.append({"P": index, "ALTER1": arc_vectors(cell, arc, times, True), "LEVELS1": levels[1],
                       "ALTER2": arc_vectors(cell, arc, times, False), "LEVELS2": levels[2]}
                      | edge_values(cell, arc) | {key: value for key, value in times.items() if not key.startswith("_")})
        expected += [f"p{index}_{name}" for name in SIS_MEASURES]
        expected += [f"p{index}_level{run}_{pin.lower()}" for run in (1, 2) for pin in cell.discovery["inputs"]]
        labels.append(point_label(arc, slew, load))
    text = render("sis.sp", values, blocks)
    # Name the deck by its arc, or its count of arcs, and its text, because one arc's points can fill two decks.
    arcs = {arc_tag(arc) for arc, _, _ in entries}
    name = f"{label}/{cell.name}/{arc_tag(entries[0][0]) if len(arcs) == 1 else f'{len(arcs)}arcs'}-{deck_digest(text)}"
    return Deck(name, text, expected, 2 * len(entries) * cell.setting["deck"]["steps"], part, labels)


def deck_digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:8]


def check_rail(cell: Cell, arc, edge, volts, deck: Deck, index, slew, load):
    """Confirms an arc's sense in ngspice: at the end of its window the output lies within 10% of the rail that the
    edge drives it to."""
    rail = cell.vdd if edge == "rise" else 0.0
    if abs(volts - rail) > 0.1 * cell.vdd:
        raise WardError(f"deck {deck.name} point {index} ({point_label(arc, slew, load)}): "
                        f"{arc['pin']} ended at {volts:.3f} V, not within 10% of the {rail:g} V rail that the "
                        f"{arc['timing_sense']} arc drives it to")


def check_levels(cell: Cell, arc, values, deck: Deck, index, slew, load):
    """Each input at t1 of both transients lies within 1% of the supply of the level its arc gives it: the related
    pin low before it rises and high before it falls, a side input at its side level."""
    for run, related in ((1, 0.0), (2, cell.vdd)):
        for pin in cell.discovery["inputs"]:
            want = related if pin == arc["related_pin"] else cell.vdd * arc["side"][pin]
            volts = values[f"p{index}_level{run}_{pin.lower()}"]
            if abs(volts - want) > 0.01 * cell.vdd:
                raise WardError(f"deck {deck.name} point {index} ({point_label(arc, slew, load)}): input {pin} is at "
                                f"{volts:.3f} V at t1 of the {('rising', 'falling')[run - 1]} transient, not at the "
                                f"{want:g} V that the arc gives it")


SIS_MEASURES = ("d1", "s1", "v1", "qin1", "qs1", "qn1", "is0", "is1", "d2", "s2", "v2", "qin2", "qs2", "qn2", "is2", "is3")


def read_sis(cell: Cell, entries, max_load, deck: Deck, values) -> list[dict]:
    """Per (arc, slew, load) entry: cell_rise, cell_fall, rise/fall_transition, rise/fall_energy, and the related
    pin's rise/fall capacitance. Each point's inputs must sit at their levels, and its output must end both windows
    within 10% of the rail it was driven to."""
    vdd, derate = cell.vdd, float(cell.header["slew_derate_from_library"])
    found = []
    for index, (arc, slew, load) in enumerate(entries):
        edge1, edge2 = out_edges(arc)
        measured = {name: values[f"p{index}_{name}"] for name in SIS_MEASURES}
        check_levels(cell, arc, values, deck, index, slew, load)
        times = cell.times(slew, load, cell.max_transition * load / max_load)
        for window, edge in (("v1", edge1), ("v2", edge2)):
            check_rail(cell, arc, edge, measured[window], deck, index, slew, load)

        # take leakage and the load's own charge out of each transient's energy
        half_cv2 = 0.5 * load * vdd ** 2
        leak1 = -0.5 * (measured["is0"] + measured["is1"]) * vdd * (times["_tend"] - times["_t1"])
        leak2 = -0.5 * (measured["is2"] + measured["is3"]) * vdd * (times["_tend"] - times["_t1"])
        energy1 = -vdd * (measured["qs1"] + measured["qn1"]) - leak1 - half_cv2
        energy2 = -vdd * (measured["qs2"] + measured["qn2"]) - leak2 - half_cv2

        one = {f"cell_{edge1}": measured["d1"], f"{edge1}_transition": measured["s1"] / derate,
               f"{edge1}_energy": energy1, f"cell_{edge2}": measured["d2"],
               f"{edge2}_transition": measured["s2"] / derate, f"{edge2}_energy": energy2,
               "rise_capacitance": abs(measured["qin1"]) / vdd, "fall_capacitance": abs(measured["qin2"]) / vdd}
        for name in TABLES:
            if not math.isfinite(one[name]) or (name.endswith("transition") and one[name] <= 0):
                raise WardError(f"deck {deck.name} point {index} ({point_label(arc, slew, load)}): {name} = "
                                f"{one[name]} is no delay")
        found.append(one)
    return found


def maxload_deck(cell: Cell, label="maxload") -> Deck:
    """One session per cell: every arc at each probe load, then the search rounds of search_lines."""
    values = cell.common() | {"OUTPUT": cell.arcs[0]["pin"], "INPUTS": input_sources(cell), "SAVE": saved(cell, False)}
    search = cell.setting["max_load"]
    blocks, expected, labels = [], [], []
    for index, (k, j, load) in enumerate(probe_points(cell)):
        arc = cell.arcs[k]
        times = cell.times(search["slew"], load, search["probe_settle"] / cell.setting["deck"]["settle_transitions"])
        keep = {f"KEEP{e}": f"set l{k}e{e}n{j} = {times['CL']}\nset s{k}e{e}n{j} = \"$&p{index}_s{e}\"" for e in (1, 2)}
        blocks.append({"P": index, "ALTER1": arc_vectors(cell, arc, times, True),
                       "ALTER2": arc_vectors(cell, arc, times, False)} | keep | edge_values(cell, arc)
                      | {key: value for key, value in times.items() if not key.startswith("_")})
        expected += [f"p{index}_{name}" for name in ("s1", "v1", "s2", "v2")]
        labels.append(point_label(arc, search["slew"], load))
    values["SEARCH"] = search_lines(cell)
    text = render("maxload.sp", values, blocks)
    steps = 2 * len(cell.arcs) * (len(search["probe_loads"]) + search["rounds"]) * cell.setting["deck"]["steps"]
    return Deck(f"{label}/{cell.name}", text, expected + ["max_load_rounds", "max_load_found"], steps, "max_load",
                labels, r"r\d+_")


def probe_points(cell: Cell) -> list[tuple]:
    """(arc index, probe index, load) of each probe point, arc by arc."""
    return [(k, j, load) for k in range(len(cell.arcs)) for j, load in enumerate(cell.setting["max_load"]["probe_loads"])]


def search_lines(cell: Cell) -> str:
    """The search rounds in ngspice's control language. Each round runs every arc at the guessed load and keeps each
    arc edge's last two (load, transition) points; it ends the search where the weakest edge's transition lies
    within the tolerance of the target, and otherwise guesses the least load at which the line through an edge's
    last two points meets the target. An edge whose transition does not grow with load stops the search (done 2),
    so that the sweep names it."""
    search = cell.setting["max_load"]
    target = number(cell.max_transition * float(cell.header["slew_derate_from_library"]))
    edges = [(k, e) for k in range(len(cell.arcs)) for e in (1, 2)]
    times = cell.times(search["slew"], 1e-15, cell.max_transition)

    def guess():
        lines = ["let least = 1", "set guess = 1"]
        for k, e in edges:
            older, newer = f"{k}e{e}n0", f"{k}e{e}n1"
            lines += [f"let slope = ($s{newer} - $s{older}) * ($l{newer} - $l{older})",
                      "if slope le 0", "set done = 2", "else",
                      f"let pred = $l{newer} + ({target} - $s{newer}) * ($l{newer} - $l{older}) / ($s{newer} - $s{older})",
                      "if pred lt least", "let least = pred", 'set guess = "$&pred"', "end", "end"]
        return lines + ["if least le 0", "set done = 2", "end"]

    # keep an edge's new point, in the plot of the transient that measured it
    def shift(k, e, name):
        return [f"set l{k}e{e}n0 = $l{k}e{e}n1", f"set s{k}e{e}n0 = $s{k}e{e}n1", f"set l{k}e{e}n1 = $guess",
                f'set s{k}e{e}n1 = "$&{name}_s{e}"']

    lines = ["set done = 0", "set found = 0", "set rounds = 0"] + guess()
    for round_ in range(1, search["rounds"] + 1):
        lines += ["if $done eq 0", f"set rounds = {round_}", f"echo r{round_}_load = $guess"]
        for k, arc in enumerate(cell.arcs):
            values = edge_values(cell, arc)
            name = f"r{round_}_a{k}"
            tran = f"tran {times['TSTEP']} {times['TEND']} 0 {times['TSTEP']}"
            lines += [arc_vectors(cell, arc, times, True), "alter @cload[capacitance] = $guess", tran,
                      f"meas tran {name}_s1 trig v({arc['pin']}) val={values['VSA1']} td={times['T1']} {values['EDGE1']}=1 "
                      f"targ v({arc['pin']}) val={values['VSB1']} td={times['T1']} {values['EDGE1']}=1",
                      f"meas tran {name}_v1 find v({arc['pin']}) at={times['TENDM']}"] + shift(k, 1, name) + [
                      arc_vectors(cell, arc, times, False), tran,
                      f"meas tran {name}_s2 trig v({arc['pin']}) val={values['VSA2']} td={times['T1']} {values['EDGE2']}=1 "
                      f"targ v({arc['pin']}) val={values['VSB2']} td={times['T1']} {values['EDGE2']}=1",
                      f"meas tran {name}_v2 find v({arc['pin']}) at={times['TENDM']}"] + shift(k, 2, name)
        lines.append("let worst = 0")
        for k, e in edges:
            lines += [f"let value = $s{k}e{e}n1", "if value gt worst", "let worst = value", "end"]
        lines += [f"let miss = abs(worst / {target} - 1)", f"if miss le {search['tolerance']}", "set done = 1",
                  "set found = $guess", "else"] + guess() + ["end", "end"]
    return "\n".join(lines)


def read_max_load(cell: Cell, deck: Deck, values) -> float:
    """The cell's maximum load from its max-load deck. The search is followed again from the printed values: each
    round's load must be the sweep's own prediction (next_max_load) within 0.1%, every output must reach its rail,
    and the search must have ended within the tolerance."""
    search = cell.setting["max_load"]
    derate, target = float(cell.header["slew_derate_from_library"]), cell.max_transition
    series = {(k, e): [] for k in range(len(cell.arcs)) for e in (1, 2)}

    def take(prefix, k, load, index):
        arc = cell.arcs[k]
        for e, edge in zip((1, 2), out_edges(arc)):
            check_rail(cell, arc, edge, values[f"{prefix}_v{e}"], deck, index, search["slew"], load)
            series[k, e].append((load, values[f"{prefix}_s{e}"] / derate))

    for index, (k, _, load) in enumerate(probe_points(cell)):
        take(f"p{index}", k, float(number(load)), index)
    rounds = values["max_load_rounds"]
    if rounds != int(rounds) or not 0 <= rounds <= search["rounds"]:
        raise WardError(f"deck {deck.name} printed max_load_rounds = {rounds:g}, not a round of the search")
    for round_ in range(1, int(rounds) + 1):
        predicted = next_max_load(series.values(), target, cell.name)
        name = f"r{round_}_load"
        if name not in values:
            raise WardError(f"deck {deck.name} printed no {name}, though it ran {int(rounds)} rounds")
        load = values[name]
        if abs(load / predicted - 1) > 1e-3:
            raise WardError(f"deck {deck.name} round {round_} simulated {load:g} F where the sweep predicts "
                            f"{predicted:g} F from the same points")
        for k in range(len(cell.arcs)):
            take(f"r{round_}_a{k}", k, load, f"{round_} arc {k}")
        worst = max(pairs[-1][1] for pairs in series.values())
        if abs(worst / target - 1) <= search["tolerance"]:
            if round_ != rounds or values["max_load_found"] != load:
                raise WardError(f"deck {deck.name} reached the target in round {round_} but printed "
                                f"max_load_rounds = {rounds:g}, max_load_found = {values['max_load_found']:g}")
            return load

    # An early end means an edge whose transition does not grow with load; next_max_load names it.
    if rounds < search["rounds"]:
        next_max_load(series.values(), target, cell.name)
        raise WardError(f"deck {deck.name} ended its search after {int(rounds)} rounds for no reason the sweep finds")
    raise WardError(f"the max-load search did not reach default_max_transition within {search['tolerance']:.0%} in "
                    f"{search['rounds']} rounds for {cell.name}")


def leakage_deck(cell: Cell) -> tuple[Deck, list]:
    inputs = cell.discovery["inputs"]
    states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    values = cell.common() | {"INPUTS": input_sources(cell, "dc 0")}
    sources = ["vsupply", "vnwell"] + [f"vin_{pin}" for pin in inputs]
    blocks, expected, labels = [], [], []
    for index, state in enumerate(states):
        alter = "\n".join(f"alter @vin_{pin}[dc] = {cell.vdd * level:g}" for pin, level in state.items())
        currents = "\n".join(f"let p{index}_i{k} = i({source})\nprint p{index}_i{k}" for k, source in enumerate(sources))
        blocks.append({"P": index, "ALTER": alter, "CURRENTS": currents})
        expected += [f"p{index}_i{k}" for k in range(len(sources))]
        labels.append("state " + " ".join(f"{pin}={level}" for pin, level in state.items()))
    text = render("leakage.sp", values, blocks)
    return Deck(f"leakage/{cell.name}", text, expected, 0, "leakage", labels), states


def read_leakage(cell: Cell, states, values) -> list[dict]:
    """Power delivered by every source that holds a voltage: supply and nwell at vdd, inputs at their levels."""
    inputs = cell.discovery["inputs"]
    found = []
    for index, state in enumerate(states):
        volts = [cell.vdd, cell.vdd] + [cell.vdd * state[pin] for pin in inputs]
        power = sum(-level * values[f"p{index}_i{k}"] for k, level in enumerate(volts))
        when = "&".join(("" if state[pin] else "!") + pin for pin in inputs)
        if not math.isfinite(power) or power <= 0:
            raise WardError(f"deck leakage/{cell.name} state {when}: the sources deliver {power:g} W, which is no leakage")
        found.append({"when": when, "state": state, "power": power})
    return found


# ---------------------------------------------------------------- counts against the limits

def max_load_plan(cells, setting) -> tuple[int, int]:
    """The max-load search: one deck per cell, whose time steps are bounded by the probe loads and `rounds` search
    rounds of one load per arc."""
    search = setting["max_load"]
    return (len(cells), 2 * sum(len(cell.arcs) for cell in cells) * (len(search["probe_loads"]) + search["rounds"])
            * setting["deck"]["steps"])


def plan(cells: list[Cell], setting, jobs: int) -> dict:
    """{part: (decks, steps)}: exact for the fixed parts, the bound for the adaptive ones. SIS and refinement decks
    are packed as the sweep packs them for `jobs` workers."""
    steps, per_deck = setting["deck"]["steps"], setting["deck"]["per_deck"]
    slew_points, load_points = setting["sis"]["slew_points"], setting["sis"]["load_points"]
    rounds, add = setting["refine"]["rounds"], setting["refine"]["new_per_axis"]
    totals = {part: (0, 0) for part in PARTS}
    totals["max_load"] = max_load_plan(cells, setting)
    totals["leakage"] = (len(cells), 0)

    def packed(points_per_arc):
        work = [(cell, [None] * (len(cell.arcs) * points_per_arc)) for cell in cells]
        points = sum(len(entries) for _, entries in work)
        return (len(pack(work, per_deck, jobs, 2)) if points else 0), 2 * points * steps

    totals["sis"] = packed(slew_points * load_points + (slew_points - 1) * (load_points - 1))

    # count the grid points and mid-points that each refinement round adds
    decks, time_steps, a, b = 0, 0, slew_points, load_points
    for _ in range(rounds):
        a2, b2 = a + min(add, a - 1), b + min(add, b - 1)
        one = packed((a2 * b2 - a * b) + ((a2 - 1) * (b2 - 1) - (a - 1) * (b - 1)))
        decks, time_steps = decks + one[0], time_steps + one[1]
        a, b = a2, b2
    totals["refinement"] = (decks, time_steps)
    return totals


def check_plan(totals, setting):
    for part, (decks, steps) in totals.items():
        limit = setting["limits"][part]
        if decks > limit["decks"] or steps > limit["steps"]:
            raise WardError(f"the plan of part {part} is over the set's limits: {decks} decks and {steps} time steps "
                            f"against {limit['decks']} and {limit['steps']} ({setting['file']} [limits.{part}])")


def print_plan(totals, setting, jobs):
    print(f"plan of set {setting['name']} for {jobs} workers: decks and time steps (sum of stop/step) per part; "
          "limits in brackets")
    for part, (decks, steps) in totals.items():
        limit = setting["limits"][part]
        bound = " at most" if part in ("max_load", "refinement") else ""
        note = f"  ({NOT_BUILT[part]})" if part in NOT_BUILT else ""
        print(f"  {part:12s}{bound:8s} {decks:6d} decks [{limit['decks']}]  {steps:9d} steps [{limit['steps']}]{note}")


# ---------------------------------------------------------------- sweep

def next_max_load(series, target, name="the cell"):
    """The least load, over the arc edges, at which the line through each edge's last two (load, transition) points
    reaches the target transition: the weakest edge sets the cell's maximum load."""
    predictions = []
    for pairs in series:
        if len(pairs) < 2:
            raise WardError(f"{name}: the max-load search needs two loads per arc edge, and has {len(pairs)}")
        (l0, t0), (l1, t1) = sorted(pairs[-2:])
        if not t1 > t0:
            raise WardError(f"{name}: the output transition does not grow with load between {l0:g} F and {l1:g} F")
        predictions.append(l1 + (target - t1) * (l1 - l0) / (t1 - t0))
    least = min(predictions)
    if not least > 0:
        raise WardError(f"{name}: the max-load search predicts {least:g} F")
    return least


def search_max_load(cells, setting, pool: Pool, beside=()) -> tuple[dict, list]:
    """({cell: max load}, [values of the `beside` decks]): the load where the weakest arc edge's output transition
    reaches default_max_transition, one deck per cell. The `beside` decks (the leakage decks) run in the same pool
    call."""
    decks = [maxload_deck(cell) for cell in cells]
    results = pool.run(decks + list(beside), "max load")
    found = {cell.name: read_max_load(cell, deck, values) for cell, deck, values in zip(cells, decks, results)}
    return found, results[len(decks):]


def sweep_cells(cells: list[Cell], setting, pool: Pool, build: Path, only_pins=None):
    out = build / "sweep" / setting["name"]
    out.mkdir(parents=True, exist_ok=True)
    previous = {}
    if only_pins:
        for cell in cells:
            path = out / f"{cell.name}.json"
            if not path.is_file():
                raise WardError(f"--arcs re-runs arcs of an existing sweep, and {path} is missing")
            try:
                previous[cell.name] = json.loads(path.read_text())
            except ValueError:
                raise WardError(f"--arcs re-runs arcs of an existing sweep, and {path} is garbled or truncated") from None
            where = {"netlist": build / "netlists" / "tt" / f"{cell.name}.spice", "set": setting["file"],
                     "discovery": build / "discover" / f"{cell.name}.json"}
            now = {name: (value, where[name]) for name, value in cell.made_from.items()}
            check_inputs(previous[cell.name], path, now, f"ward-stack sweep --set {setting['name']} --cells {cell.name}")
            if strangers := sorted(set(only_pins) - {arc["related_pin"] for arc in cell.arcs}):
                raise WardError(f"--arcs names {', '.join(strangers)}, the related_pin of no arc of {cell.name}")
        max_load = {cell.name: previous[cell.name]["max_load"][cell.arcs[0]["pin"]] for cell in cells}
        leakage = {cell.name: previous[cell.name]["leakage"] for cell in cells}
    else:
        decks_states = [leakage_deck(cell) for cell in cells]
        max_load, results = search_max_load(cells, setting, pool, [deck for deck, _ in decks_states])
        leakage = {cell.name: read_leakage(cell, states, values) for cell, (_, states), values in zip(cells, decks_states, results)}

    # gather the arcs and their grids
    work = []
    for cell in cells:
        for arc in cell.arcs:
            if only_pins and arc["related_pin"] not in only_pins:
                continue
            if only_pins:
                old = [a for a in previous[cell.name]["arcs"] if (a["pin"], a["related_pin"], a["when"]) == (arc["pin"], arc["related_pin"], arc["when"])]
                if len(old) != 1:
                    raise WardError(f"{cell.name}: the existing sweep has no arc {arc_name(arc)}")
                slews, loads = old[0]["slews"], old[0]["loads"]
            else:
                slews = geometric(setting["sis"]["slew_min"], cell.max_transition, setting["sis"]["slew_points"])
                loads = geometric(setting["sis"]["load_min"], max_load[cell.name], setting["sis"]["load_points"])
            work.append({"cell": cell, "arc": arc, "slews": slews, "loads": loads, "points": {}, "decks": [], "checked": set()})
    if only_pins and not work:
        raise WardError(f"no arc has its related_pin in {sorted(only_pins)}")

    def simulate(items, label, part, wanted):
        asked = {id(item): wanted(item) for item in items}
        per_cell = []
        for cell in cells:
            entries = [(item, point) for item in items if item["cell"] is cell for point in asked[id(item)]]
            if entries:
                per_cell.append((cell, entries))
        chunks = [(cell, chunk, [(item["arc"], *point) for item, point in chunk])
                  for cell, chunk in pack(per_cell, setting["deck"]["per_deck"], pool.jobs, 2)]
        decks = [sis_deck(cell, entries, max_load[cell.name], label, part) for cell, _, entries in chunks]
        for (cell, chunk, entries), deck, values in zip(chunks, decks, pool.run(decks, label)):
            found = read_sis(cell, entries, max_load[cell.name], deck, values)
            for (item, point), one in zip(chunk, found):
                item["points"][point] = one
                if deck.name not in item["decks"]:
                    item["decks"].append(deck.name)
        return asked

    def unsimulated(item):
        return [point for point in itertools.product(item["slews"], item["loads"]) if point not in item["points"]]

    def unchecked(item):
        return [point for point in middles(item["slews"], item["loads"]) if point not in item["checked"]]

    # Each round is one deck per arc: the grid points not simulated yet and the mid-points not checked yet. A
    # mid-point that misses bilinear interpolation adds its slew, its load or both to the grid.
    rounds = 0 if only_pins else setting["refine"]["rounds"]
    active, left = list(work), {}
    for round_ in range(rounds + 1):
        label, part = ("sis", "sis") if round_ == 0 else (f"refine-r{round_}", "refinement")
        asked = simulate(active, label, part, lambda item: unsimulated(item) + ([] if only_pins else unchecked(item)))
        grow = []
        for item in active:
            mids = [point for point in asked[id(item)] if point in middles(item["slews"], item["loads"])]
            if not mids:
                continue
            tables = {name: [[item["points"][s, l][name] for l in item["loads"]] for s in item["slews"]] for name in TABLES}
            found = misses(item["slews"], item["loads"], tables, {point: item["points"][point] for point in mids}, setting)
            item["checked"].update(mids)
            left[id(item)] = sorted(found, key=miss_size, reverse=True)
            if found and round_ < rounds:
                new_slews, new_loads = refinement_axes(item["slews"], item["loads"], tables, found, setting)
                item["slews"] = sorted(set(item["slews"]) | set(new_slews))
                item["loads"] = sorted(set(item["loads"]) | set(new_loads))
                grow.append(item)
        active = grow
        if not active:
            break
    # Mid-points of the final grid that were never checked, or that still miss, are reported in the result.
    results = []
    for cell in cells:
        arcs_out = []
        for item in (item for item in work if item["cell"] is cell):
            arc, slews, loads = item["arc"], item["slews"], item["loads"]
            entry = {key: arc[key] for key in ("pin", "related_pin", "when", "timing_sense")} | {"slews": slews, "loads": loads}
            for name in TABLES + ("rise_energy", "fall_energy"):
                entry[name] = [[item["points"][a, b][name] for b in loads] for a in slews]
            first = item["points"][slews[0], loads[0]]
            entry["rise_capacitance"], entry["fall_capacitance"] = first["rise_capacitance"], first["fall_capacitance"]
            entry["decks"] = item["decks"]
            entry["refine_misses"] = [{"slew": miss[0], "load": miss[1], "table": miss[2], "ngspice": miss[3], "bilinear": miss[4]}
                                      for miss in left.get(id(item), []) if miss[0] not in slews or miss[1] not in loads]
            entry["refine_unchecked"] = [{"slew": a, "load": b} for a, b in middles(slews, loads) if (a, b) not in item["checked"]]
            arcs_out.append(entry)
        if only_pins:
            keep = [old for old in previous[cell.name]["arcs"] if old["related_pin"] not in only_pins]
            order = [(known["pin"], known["related_pin"], known["when"]) for known in cell.arcs]
            arcs_out = sorted(keep + arcs_out, key=lambda entry: order.index((entry["pin"], entry["related_pin"], entry["when"])))
        result = {"cell": cell.name, "set": setting["name"], "ngspice": ngspice_version(), "commit": source_state(),
                  "date": datetime.date.today().isoformat(),
                  "netlist": f"netlists/tt/{cell.name}.spice", "max_load": {cell.arcs[0]["pin"]: max_load[cell.name]},
                  "arcs": arcs_out, "leakage": leakage[cell.name], "made_from": cell.made_from}
        path = out / f"{cell.name}.json"
        try:
            text = json.dumps(result, indent=1, allow_nan=False)
        except ValueError:
            raise WardError(f"the sweep of {cell.name} holds a number that is not finite; {path} is not written") from None
        write_whole(path, text)
        results.append(result)
    return results


def cli_sweep(args):
    build, setting = Path(args.build), load_set(args.set_name)
    kit = Kit(args.kit)
    header = kit.header("tt")
    cells = [load_cell(name, build, setting, kit, header) for name in args.cells]
    cache = Path(args.cache) if args.cache else build / "cache"
    pool = Pool(build, args.jobs, setting["limits"], cache)
    totals = plan(cells, setting, pool.jobs)
    if args.plan:
        print_plan(totals, setting, pool.jobs)
        check_plan(totals, setting)
        return 0
    check_plan(totals, setting)
    only = {pin.strip() for pin in args.arcs.split(",") if pin.strip()} or None

    with claimed(build, pool, build / "sweep" / setting["name"], "sweep folder"):
        results = sweep_cells(cells, setting, pool, build, only)

    # report
    wall = time.time() - pool.started
    for result in results:
        misses_left = sum(len(arc["refine_misses"]) + len(arc["refine_unchecked"]) for arc in result["arcs"])
        grids = ", ".join(f"{len(arc['slews'])}x{len(arc['loads'])}" for arc in result["arcs"])
        print(f"{result['cell']}: {len(result['arcs'])} arcs, max load {list(result['max_load'].values())[0] * 1e15:.4g} fF, "
              f"grids {grids}"
              + (f"; {misses_left} mid-points still miss bilinear interpolation or were not checked (see the sweep's "
                 "refine_misses and refine_unchecked)" if misses_left else ""))
    *parts, total = pool.summary()
    print("\n".join(parts))
    print("cost per part (decks run in ngspice load the models once each; ratio is all CPU over transient time):")
    print("\n".join(pool.cost_lines()))
    print(f"sweep {setting['name']}: {total}, wall time {wall:.0f} s, {pool.jobs} workers, {ngspice_version()}")
    return 0
