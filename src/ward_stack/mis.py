"""MIS runs: the aligned grid, its refinement by R, the unseen points and the skew experiment."""

import itertools
import math
from dataclasses import dataclass, field
from functools import cached_property

from .cells import Cell, input_sources, saved
from .decks import Deck, number, render
from .errors import WardError
from .grid import geometric
from .logic import TAGS
from .pool import Pool, pack
from .surface import in_domain, ratio_surfaces

MEASURES = ("d", "s", "v0", "v")
RAIL_SHARE = 0.1
PARTS = ("mis_aligned", "mis_refine", "unseen", "skew")
OUTSIDE_SAMPLE = "the set's [skew] groups do not name it"


@dataclass
class Run:
    """One transient: the pins in `moves` switch from their start level at t1, or at t1 plus their skew for the
    pins in `late`, and every other input holds its start level. The delay is taken from the crossing of `trig`."""
    kind: str          # "arc", "victim" or "group"
    output: str
    edge: str          # output edge
    start: dict        # every input's level before t1
    moves: list        # pins that switch
    trig: str          # pin whose crossing starts the delay
    point: str = ""    # the confirmation's point name
    late: dict = field(default_factory=dict)    # aggressor -> skew after t1 (s)

    # Keep the key once made, because the plans and the packing ask it of every run many times over.
    @cached_property
    def key(self):
        return (self.output, self.edge, tuple(sorted(self.start.items())), tuple(self.moves), self.trig, self.point,
                tuple(sorted(self.late.items())))


def arc_run(arc, point="") -> Run:
    """The related pin rising alone from its arc's side levels."""
    edge = "rise" if arc["timing_sense"] == "positive_unate" else "fall"
    return Run("arc", arc["pin"], edge, arc["side"] | {arc["related_pin"]: 0}, [arc["related_pin"]], arc["related_pin"],
               point)


def victim_run(group, victim, point="") -> Run:
    """The victim alone on its reference arc: its partners at their final values, the rest at the start vector."""
    start = victim["side"] | {victim["pin"]: group["start"][victim["pin"]]}
    return Run("victim", group["pin"], group["edge"], start, [victim["pin"]], victim["pin"], point)


def group_run(group, point="", late=None) -> Run:
    """Every pin of the group from its start vector, the first pin the victim, each pin of `late` after its skew."""
    late = {pin: skew for pin, skew in (late or {}).items() if skew}
    return Run("group", group["pin"], group["edge"], dict(group["start"]), list(group["pins"]), group["pins"][0],
               point, late)


# ---------------------------------------------------------------- deck

def mis_deck(cell: Cell, entries, max_load, name, part) -> Deck:
    """One session for (run, slew, load) entries of one cell. Each window holds the input ramp, the latest skew and
    the settling of the output transition expected at its load (default_max_transition scaled by load / max_load)."""
    inputs = cell.discovery["inputs"]
    values = cell.common() | {"OUTPUT": entries[0][0].output, "INPUTS": input_sources(cell), "SAVE": saved(cell, False)}
    deck = cell.setting["deck"]
    t1 = deck["t1"]
    blocks, expected, labels = [], [], []
    for index, (run, slew, load) in enumerate(entries):
        ramp = cell.ramp(slew)
        latest = max(run.late.values(), default=0.0)
        tend = t1 + latest + cell.window(slew, cell.max_transition * load / max_load)

        # set every input's waveform
        alter = []
        for pin in inputs:
            before = cell.vdd * run.start[pin]
            if pin in run.moves:
                after, at = cell.vdd - before, t1 + run.late.get(pin, 0.0)
                vector = f"0 {before:g} {number(at)} {before:g} {number(at + ramp)} {after:g} {number(tend)} {after:g}"
            else:
                vector = f"0 {before:g} {number(tend)} {before:g}"
            alter.append(f"alter @vin_{pin}[pwl] = [ {vector} ]")
        in_edge = "fall" if run.start[run.trig] else "rise"
        trigger, target = cell.edge_levels(run.edge)
        blocks.append({"P": index, "ALTER": "\n".join(alter), "CL": number(load), "TRIG": run.trig, "INEDGE": in_edge,
                       "VIN": cell.pct("input", in_edge) * cell.vdd, "VOUT": cell.pct("output", run.edge) * cell.vdd,
                       "EDGE": run.edge, "VSA": trigger, "VSB": target, "T1": number(t1),
                       "TSTEP": number(tend / deck["steps"]), "TEND": number(tend),
                       "TENDM": number(tend * (1 - 0.5 / deck["steps"]))})
        expected += [f"p{index}_{measure}" for measure in MEASURES]
        labels.append(f"{run_name(run)} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF")
    text = render("mis.sp", values, blocks)
    return Deck(name, text, expected, len(entries) * deck["steps"], part, labels)


def run_name(run: Run) -> str:
    start = "".join(str(run.start[pin]) for pin in sorted(run.start))
    late = "".join(f", {pin} {skew * 1e12:.4g} ps late" for pin, skew in sorted(run.late.items()))
    return f"{run.kind} {run.output} {run.edge} {'+'.join(run.moves)} from {start}{late}"


def when_of(run: Run) -> str:
    return "&".join(("" if level else "!") + pin for pin, level in run.start.items() if pin != run.trig)


def check_levels(cell: Cell, run: Run, measured, deck_name):
    """The output starts within 10% of the rail opposite the edge and ends within 10% of the edge's own rail."""
    final = cell.vdd if run.edge == "rise" else 0.0
    for name, rail in (("v0", cell.vdd - final), ("v", final)):
        if abs(measured[name] - rail) > RAIL_SHARE * cell.vdd:
            moment = "at t1" if name == "v0" else "at the end of the window"
            what = (f"arc {run.output}<-{run.trig} when {when_of(run)}" if run.kind == "arc" else run_name(run))
            raise WardError(f"deck {deck_name}: {what} ({run.edge}) has {run.output} at {measured[name]:.3f} V {moment}, "
                            f"not within 10% of the {rail:g} V rail")


def read_runs(cell: Cell, entries, deck: Deck, values) -> list[dict]:
    """Per entry: the delay from the trigger pin's crossing to the output's, the output transition in the library's
    terms (the slew thresholds over slew_derate_from_library) and the deck. The output must start and end within 10%
    of its rails."""
    derate = float(cell.header["slew_derate_from_library"])
    found = []
    for index, (run, slew, load) in enumerate(entries):
        measured = {name: values[f"p{index}_{name}"] for name in MEASURES}
        check_levels(cell, run, measured, deck.name)
        if not math.isfinite(measured["d"]) or not math.isfinite(measured["s"]) or measured["s"] <= 0:
            raise WardError(f"deck {deck.name} {deck.point(index)}: delay {measured['d']:g} s and transition "
                            f"{measured['s']:g} s are no measurement")
        found.append({"d": measured["d"], "tr": measured["s"] / derate, "deck": deck.name})
    return found


# ---------------------------------------------------------------- groups

def check_groups(cell_name: str, discovery) -> list[dict]:
    """The discovery record's groups, each checked: known keys and levels, pins among the unate inputs, one victim
    per pin with its reference arc among the arcs, and every pin moving toward the group's output edge in one
    direction. Pins that move in opposite directions are a scope not built yet."""
    inputs, outputs = discovery.get("inputs"), discovery.get("outputs")
    groups, arcs = discovery.get("groups"), discovery.get("arcs")
    if not isinstance(groups, list) or not isinstance(arcs, list) or not isinstance(inputs, list):
        raise WardError(f"{cell_name}: the discovery record has no list of groups, arcs and inputs; run "
                        f"`ward-stack discover {cell_name} --json` again")
    for number_, group in enumerate(groups):
        where = f"{cell_name}: group {number_} of the discovery record"
        if not isinstance(group, dict) or (missing := [key for key in ("pin", "edge", "start", "pins", "tag", "n_mis", "victims")
                                                         if key not in group]):
            raise WardError(f"{where} is garbled: it lacks {', '.join(missing) if isinstance(group, dict) else 'every key'}")
        pins, start = group["pins"], group["start"]
        if group["pin"] not in outputs or group["edge"] not in ("rise", "fall") or group["tag"] not in TAGS.values():
            raise WardError(f"{where} is garbled: output {group['pin']!r}, edge {group['edge']!r}, tag {group['tag']!r}")
        if not isinstance(start, dict) or sorted(start) != sorted(inputs) or any(start[pin] not in (0, 1) for pin in start):
            raise WardError(f"{where} is garbled: its start vector {start!r} does not give every input 0 or 1")
        if (not isinstance(pins, list) or len(pins) < 2 or len(set(pins)) != len(pins)
                or any(pin not in inputs for pin in pins)):
            raise WardError(f"{where} is garbled: pins {pins!r} are not two or more distinct inputs")
        victims = group["victims"]
        if not isinstance(victims, list) or [victim.get("pin") if isinstance(victim, dict) else None
                                             for victim in victims] != pins:
            raise WardError(f"{where} is garbled: its victims are not one for each of its pins {pins}")

        # each victim's reference arc and the direction it moves the output
        name = f"{where} ({group['pin']} {group['edge']} {{{','.join(pins)}}})"
        moves = {}
        for victim in victims:
            side = victim.get("side")
            if not isinstance(side, dict) or sorted(side) != sorted(set(inputs) - {victim["pin"]}):
                raise WardError(f"{name} is garbled: victim {victim['pin']} has side levels {side!r}")
            arc = [arc for arc in arcs if arc.get("pin") == group["pin"] and arc.get("related_pin") == victim["pin"]
                   and arc.get("side") == side]
            if len(arc) != 1 or arc[0].get("timing_sense") not in ("positive_unate", "negative_unate"):
                raise WardError(f"{name} is garbled: victim {victim['pin']} has no unate reference arc among the arcs")
            moves[victim["pin"]] = "rise" if start[victim["pin"]] == 0 else "fall"
            drives = moves[victim["pin"]] if arc[0]["timing_sense"] == "positive_unate" else \
                {"rise": "fall", "fall": "rise"}[moves[victim["pin"]]]
            if drives != group["edge"]:
                raise WardError(f"{name} is garbled: victim {victim['pin']} {moves[victim['pin']]}s from its start "
                                f"level and drives the output to {drives}, not toward the group's {group['edge']}")
        if len(set(moves.values())) > 1:
            text = ", ".join(f"{pin} {move}s" for pin, move in moves.items())
            raise WardError(f"{name}: its pins move in opposite directions ({text}); such groups are not swept, because "
                            "that scope is not built (signoff/pending)")
    return groups


def swept_groups(cell: Cell) -> list[dict]:
    """The groups that the set sweeps: every group, or the first `groups` of the set's [mis] table."""
    groups = check_groups(cell.name, cell.discovery)
    return groups[: cell.setting["mis"].get("groups", len(groups))]


# ---------------------------------------------------------------- points

def aligned_axes(cell: Cell, max_load) -> tuple[list, list]:
    """The aligned grid: the SIS slew range (the set's fastest slew to default_max_transition) and load range (the
    set's least load to the cell's maximum load), geometric with the set's counts."""
    mis = cell.setting["mis"]
    return (geometric(mis["slew_min"], cell.max_transition, mis["slew_points"]),
            geometric(mis["load_min"], max_load, mis["load_points"]))


def unseen_cells(pattern, slew_points, load_points, shown="") -> list[tuple]:
    """The distinct cells of the starting grid that the set's pattern names, [slew interval, load interval], a
    negative index counted from the end."""
    cells = []
    for i, j in pattern:
        if not (-(slew_points - 1) <= i < slew_points - 1 and -(load_points - 1) <= j < load_points - 1):
            raise WardError(f"{shown + ': ' if shown else ''}unseen cell [{i}, {j}] is outside the "
                            f"{slew_points - 1}x{load_points - 1} cells of the {slew_points}x{load_points} starting "
                            "aligned grid")
        cell = (i % (slew_points - 1), j % (load_points - 1))
        if cell not in cells:
            cells.append(cell)
    return cells


def third(axis, low, high, last) -> float:
    """The point at one third, in log, of the final sub-cell of [low, high] on the refined axis: the sub-cell at the
    lower corner, or at the upper corner where [low, high] is the axis's last starting interval."""
    inner = [value for value in axis if low <= value <= high]
    if inner[0] != low or inner[-1] != high:
        raise WardError(f"the refined axis lost the starting line {low:g} or {high:g}")
    below, above = (inner[-2], inner[-1]) if last else (inner[0], inner[1])
    return math.exp(math.log(below) + (math.log(above) - math.log(below)) / 3)


def unseen_points(start, final, pattern, shown="") -> list[tuple]:
    """One point per cell of the pattern, counted on the starting grid `start` (slews, loads) and placed on the
    refined grid `final` at one third of the sub-cell at the starting cell's lower corner (upper corner in an axis
    where the cell is the last interval). Lines and probes fall only at halvings of starting cells, so no point is
    ever a grid point or a probe."""
    (slews, loads), (final_slews, final_loads) = start, final
    return [(third(final_slews, slews[i], slews[i + 1], i == len(slews) - 2),
             third(final_loads, loads[j], loads[j + 1], j == len(loads) - 2))
            for i, j in unseen_cells(pattern, len(slews), len(loads), shown)]


def skew_values(setting) -> list[float]:
    skew = setting["skew"]
    count = skew["last"] / skew["step"]
    if abs(count - round(count)) > 1e-9:
        raise WardError(f"sweep set {setting['file']}: [skew] last = {skew['last']:g} is not a whole number of steps "
                        f"of {skew['step']:g}")
    return [k * skew["step"] for k in range(round(count) + 1)]


def skew_axes(group) -> tuple[str, list[list[str]]]:
    """(victim, aggressor sets): the victim is the group's first pin (the slides' i0). One aggressor gives one skew
    axis and two give two; more are split in pin order into two fixed sets, the first holding the larger half."""
    victim, aggressors = group["pins"][0], group["pins"][1:]
    if len(aggressors) <= 2:
        return victim, [[pin] for pin in aggressors]
    half = math.ceil(len(aggressors) / 2)
    return victim, [aggressors[:half], aggressors[half:]]


def skew_slew(cell: Cell) -> float:
    """The Liberty slew of the skew experiment's full-swing ramp."""
    return cell.setting["skew"]["ramp"] / cell.ramp(1.0)


def skew_points(group, skews) -> list[dict]:
    """{aggressor: skew} of every point of the group's skew table, the first axis outermost."""
    _, axes = skew_axes(group)
    return [{pin: value for pins, value in zip(axes, values) for pin in pins}
            for values in itertools.product(skews, repeat=len(axes))]


def start_levels(group) -> str:
    """The group's start vector as its levels in sorted-pin order."""
    return "".join(str(level) for _, level in sorted(group["start"].items()))


def group_key(cell_name: str, group) -> str:
    """The group's name in a set's [skew] groups: CELL:OUTPUT-EDGE:PIN+PIN:START, the start vector's levels in
    sorted-pin order, as the pending list's keys name a group."""
    return f"{cell_name}:{group['pin']}-{group['edge']}:{'+'.join(group['pins'])}:{start_levels(group)}"


def skew_sample(cell: Cell, groups) -> list[bool]:
    """Per group, whether the skew experiment may take it: every group where the set's [skew] table has no `groups`,
    else the groups it names. A name of this cell that matches none of its swept groups fails."""
    named = cell.setting["skew"].get("groups")
    if named is None:
        return [True] * len(groups)
    keys = [group_key(cell.name, group) for group in groups]
    for name in named:
        if name.split(":")[0] == cell.name and name not in keys:
            raise WardError(f"sweep set {cell.setting['file']}: [skew] groups names {name}, which is no group that the "
                            f"sweep takes from the discovery record of {cell.name}")
    return [key in named for key in keys]


def sampled_groups(cell: Cell, groups) -> list[dict]:
    """The cell's swept groups that the skew experiment may take."""
    return list(itertools.compress(groups, skew_sample(cell, groups)))


# ---------------------------------------------------------------- runs per part

def distinct(entries) -> list[tuple]:
    """The (run, slew, load) entries, each once, in their first order."""
    found, seen = [], set()
    for run, slew, load in entries:
        if (run.key, slew, load) not in seen:
            seen.add((run.key, slew, load))
            found.append((run, slew, load))
    return found


def point_runs(groups, points) -> list[tuple]:
    """(run, slew, load) of every group and every distinct victim run at every point, each once."""
    return distinct((run, slew, load) for group in groups for slew, load in points
                    for run in [group_run(group)] + [victim_run(group, victim) for victim in group["victims"]])


def skew_runs(groups, slew, loads, skews) -> list[tuple]:
    """(run, slew, load) of the skew tables of these groups: every skew point, and every pin of each group alone on
    its reference arc, at each load."""
    return distinct((run, slew, load) for group in groups for load in loads
                    for run in [group_run(group, late=late) for late in skew_points(group, skews)]
                    + [victim_run(group, victim) for victim in group["victims"]])


# ---------------------------------------------------------------- R's refinement

def middle(axis, k) -> float:
    """The log mid-point of interval k."""
    return math.sqrt(axis[k] * axis[k + 1])


def probe_size(fitted, values, slew, rule, refine) -> dict:
    """How far a probe's simulated R and Rtr of one group victim lie from the fit's (R_fit, Rtr_fit), as one size:
    the greatest of each difference over the set's bound on R, and of each difference times d_SIS (tr_SIS) over the
    set's share of the early table's bound, max(rel * min(SIS, MIS), abs). Over 1 is a miss. A probe whose d_SIS
    lies outside R's domain although its cell's corners lie inside misses without bound."""
    r_fit, rtr_fit = fitted
    d_mis, tr_mis, d_sis, tr_sis = values
    if not in_domain(d_sis, slew, rule):
        return {"size": math.inf, "outside": "d_SIS is outside R's domain at the probe"}
    r, rtr = d_mis / d_sis, tr_mis / tr_sis
    bound_d = max(refine["rel"] * min(d_sis, d_mis), refine["abs"])
    bound_tr = max(refine["rel"] * min(tr_sis, tr_mis), refine["abs"])
    size = max(abs(r - r_fit) / refine["r"], abs(rtr - rtr_fit) / refine["r"], abs(r - r_fit) * d_sis / bound_d,
               abs(rtr - rtr_fit) * tr_sis / bound_tr)
    return {"size": size, "R": r, "R_fit": r_fit, "Rtr": rtr, "Rtr_fit": rtr_fit, "d_SIS": d_sis, "tr_SIS": tr_sis}


def chosen_lines(misses, cap) -> tuple[list, list]:
    """(slews, loads) that the missing probes add: worst first, at most `cap` new values on each axis, ties broken by
    the lower slew and then the lower load."""
    slews, loads = [], []
    for miss in sorted(misses, key=lambda miss: (-miss["size"], miss["slew"], miss["load"])):
        if miss["slew"] not in slews and len(slews) < cap:
            slews.append(miss["slew"])
        if miss["load"] not in loads and len(loads) < cap:
            loads.append(miss["load"])
    return slews, loads


def new_cells(old, new) -> list[tuple]:
    """[slew interval, load interval] of every cell of the grid `new` (slews, loads) that the grid `old` lacks."""
    (old_slews, old_loads), (slews, loads) = old, new
    kept_slews, kept_loads = set(zip(old_slews, old_slews[1:])), set(zip(old_loads, old_loads[1:]))
    return [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)
            if (slews[i], slews[i + 1]) not in kept_slews or (loads[j], loads[j + 1]) not in kept_loads]


def grid_ratios(found, cell, groups, slews, loads, rule) -> list[tuple]:
    """[(group, victim, ratios)] of every group victim on the grid, from the runs found so far."""
    def table(run, measure):
        return [[found[cell.name, run.key, slew, load][measure] for load in loads] for slew in slews]

    ratios = []
    for group in groups:
        run = group_run(group)
        d_mis, tr_mis = table(run, "d"), table(run, "tr")
        for victim in group["victims"]:
            alone = victim_run(group, victim)
            ratios.append((group, victim, ratio_surfaces(slews, loads, d_mis, tr_mis, table(alone, "d"),
                                                         table(alone, "tr"), rule)))
    return ratios


def probed_cells(ratios, cells) -> list[tuple]:
    """The cells among `cells` whose four corners lie in R's domain of at least one group victim."""
    return [(i, j) for i, j in cells
            if any(all(entry["domain"][a][b] for a in (i, i + 1) for b in (j, j + 1)) for *_, entry in ratios)]


def judged(found, cell, ratios, point, rule, refine) -> dict:
    """The worst group victim at a probe, over those whose fitted cell holds it, with its size."""
    slew, load = point
    worst = None
    for group, victim, entry in ratios:
        r_surface, rtr_surface = entry["surfaces"]
        if not r_surface.fitted(slew, load):
            continue
        mis_ = found[cell.name, group_run(group).key, slew, load]
        sis = found[cell.name, victim_run(group, victim).key, slew, load]
        size = probe_size((r_surface.at(slew, load), rtr_surface.at(slew, load)),
                          (mis_["d"], mis_["tr"], sis["d"], sis["tr"]), slew, rule, refine)
        if worst is None or size["size"] > worst["size"]:
            worst = size | {"group": group_name(group), "victim": victim["pin"]}
    if worst is None:
        raise WardError(f"{cell.name}: no group victim's fitted cell holds the probe at {slew * 1e12:.4g} ps, "
                        f"{load * 1e15:.4g} fF")
    return {"slew": slew, "load": load} | worst


def group_name(group) -> str:
    """A group as the reports print it: output, edge, pins and start levels in sorted-pin order."""
    return f"{group['pin']} {group['edge']} {{{','.join(group['pins'])}}} from {start_levels(group)}"


def refine_grids(cells, setting, pool: Pool, max_load, axes, groups, found) -> dict:
    """Refines each cell's aligned grid by R, so that every group of a cell shares one grid and one set of unseen
    points. Each round probes the log mid-point of the cells whose corners lie in R's domain (every cell in the first
    round, then the cells that new lines created), and the probes that miss the fit add their slew and load lines,
    worst first. A probe on both lines of the new grid is a grid point with its runs already simulated. Fills `found`
    and `axes` in place and returns each cell's record of the rounds."""
    rule, refine = setting["fit"], setting["mis_refine"]
    record = {cell.name: {"start": {"slews": axes[cell.name][0], "loads": axes[cell.name][1]}, "rounds": []}
              for cell in cells}
    cells_of = {cell.name: [(i, j) for i in range(len(axes[cell.name][0]) - 1) for j in range(len(axes[cell.name][1]) - 1)]
                for cell in cells}
    done = {cell.name: set(itertools.product(*axes[cell.name])) for cell in cells}
    for round_ in range(1, refine["rounds"] + 1):
        # place and simulate the probes
        ratios = {cell.name: grid_ratios(found, cell, groups[cell.name], *axes[cell.name], rule) for cell in cells}
        probes = {cell.name: [(middle(axes[cell.name][0], i), middle(axes[cell.name][1], j))
                              for i, j in probed_cells(ratios[cell.name], cells_of[cell.name])] for cell in cells}
        if not any(probes.values()):
            break
        found |= simulate(cells, {"mis_refine": {cell.name: point_runs(groups[cell.name], probes[cell.name])
                                                 for cell in cells}}, pool, max_load, f"mis probes r{round_}",
                          f"r{round_}-probes")

        # judge them and add the lines of the worst misses
        added = {}
        for cell in cells:
            slews, loads = axes[cell.name]
            sizes = [judged(found, cell, ratios[cell.name], point, rule, refine) for point in probes[cell.name]]
            misses = [size for size in sizes if size["size"] > 1]
            new_slews, new_loads = chosen_lines(misses, refine["new_per_axis"])
            grown = (sorted(slews + new_slews), sorted(loads + new_loads))
            cells_of[cell.name] = new_cells(axes[cell.name], grown)
            axes[cell.name] = grown
            done[cell.name] |= set(probes[cell.name])
            added[cell.name] = [point for point in itertools.product(*grown) if point not in done[cell.name]]
            done[cell.name] |= set(added[cell.name])
            record[cell.name]["rounds"].append({
                "probes": len(probes[cell.name]), "slews_added": sorted(new_slews), "loads_added": sorted(new_loads),
                "grid_points_added": len(added[cell.name]),
                "misses": [{key: (None if value == math.inf else value) for key, value in miss.items()}
                           for miss in sorted(misses, key=lambda miss: (-miss["size"], miss["slew"], miss["load"]))]})

        # simulate the new grid points
        if any(added.values()):
            found |= simulate(cells, {"mis_refine": {cell.name: point_runs(groups[cell.name], added[cell.name])
                                                     for cell in cells}}, pool, max_load, f"mis grid r{round_}",
                              f"r{round_}-grid")
    return record


def refine_bound(slew_points, load_points, rounds, cap) -> list[tuple]:
    """[(probes, new grid points)] of each round at most: every cell probed in the first round, every cell that new
    lines created in the later ones, and `cap` new lines on each axis a round, at most one in each interval."""
    bound, a, b, cells = [], slew_points, load_points, (slew_points - 1) * (load_points - 1)
    for _ in range(rounds):
        a2, b2 = a + min(cap, a - 1), b + min(cap, b - 1)
        bound.append((cells, a2 * b2 - a * b))
        cells = (a2 - 1) * (b2 - 1) - (a - 1 - (a2 - a)) * (b - 1 - (b2 - b))
        a, b = a2, b2
    return bound


def plan(cells: list[Cell], setting, jobs: int) -> dict:
    """{part: (decks, steps)} of the MIS parts. The aligned grid and the unseen points are exact. The refinement is
    the bound in which every probe misses and each round adds its cap of lines on each axis, and the skew part the
    bound in which every group of the set's sample takes its skew table, because what they run is measured first."""
    steps, per_deck = setting["deck"]["steps"], setting["deck"]["per_deck"]
    mis, skew, refine = setting["mis"], setting["skew"], setting["mis_refine"]
    grid = [(k, k) for k in range(mis["slew_points"] * mis["load_points"])]
    unseen = [(-1 - k, -1 - k) for k in range(len(unseen_cells(mis["unseen"], mis["slew_points"], mis["load_points"],
                                                               setting["file"])))]
    slew_of, skews = 1.0, skew_values(setting)
    groups = {cell.name: swept_groups(cell) for cell in cells}
    per_point = {cell.name: len(point_runs(groups[cell.name], [(0, 0)])) for cell in cells}
    work = {"mis_aligned": [(cell, point_runs(groups[cell.name], grid)) for cell in cells],
            "unseen": [(cell, point_runs(groups[cell.name], unseen)) for cell in cells],
            "skew": [(cell, skew_runs(sampled_groups(cell, groups[cell.name]), slew_of, skew["loads"], skews))
                     for cell in cells]}
    totals = {}
    for part, entries in work.items():
        entries = [(cell, runs) for cell, runs in entries if runs]
        count = sum(len(runs) for _, runs in entries)
        totals[part] = (len(pack(entries, per_deck, jobs)) if count else 0, count * steps)

    # the refinement's bound: a pool run of probes and one of grid points each round
    decks, transients = 0, 0
    for probes, points in refine_bound(mis["slew_points"], mis["load_points"], refine["rounds"], refine["new_per_axis"]):
        for count in (probes, points):
            entries = [(cell, [None] * (count * per_point[cell.name])) for cell in cells if count * per_point[cell.name]]
            decks += len(pack(entries, per_deck, jobs)) if entries else 0
            transients += sum(len(runs) for _, runs in entries)
    totals["mis_refine"] = (decks, transients * steps)
    return {part: totals[part] for part in PARTS}


# ---------------------------------------------------------------- sweep

def simulate(cells, parts: dict, pool: Pool, max_load, label, stage="") -> dict:
    """{(cell, run key, slew, load): measured} of every part's entries ({part: {cell: entries}}), packed into decks
    of one cell and part, all in one pool run. A stage names the decks of one round within its part."""
    chunks, decks = [], []
    for part, entries_of in parts.items():
        work = [(cell, entries_of[cell.name]) for cell in cells if entries_of[cell.name]]
        count = {}
        for cell, chunk in pack(work, cells[0].setting["deck"]["per_deck"], pool.jobs) if work else []:
            k = count[cell.name] = count.get(cell.name, -1) + 1
            chunks.append((cell, chunk))
            name = f"{part}/{stage}/{cell.name}/{k}" if stage else f"{part}/{cell.name}/{k}"
            decks.append(mis_deck(cell, chunk, max_load[cell.name], name, part))
    found = {}
    for (cell, chunk), deck, values in zip(chunks, decks, pool.run(decks, label) if decks else []):
        for (run, slew, load), one in zip(chunk, read_runs(cell, chunk, deck, values)):
            found[cell.name, run.key, slew, load] = one
    return found


def measured(found, cell, run, points, kind, shape=None) -> dict:
    """{d_KIND, tr_KIND, decks} of a run at these points, as a table of rows by slew where `shape` gives the grid's
    (slews, loads), else one value a point."""
    values = {measure: [found[cell.name, run.key, slew, load][measure] for slew, load in points]
              for measure in ("d", "tr", "deck")}
    if shape:
        columns = len(shape[1])
        values = {measure: [row[k:k + columns] for k in range(0, len(row), columns)] for measure, row in values.items()}
    return {f"d_{kind}": values["d"], f"tr_{kind}": values["tr"], "decks": values["deck"]}


def point_result(found, cell, group, slews, loads, unseen) -> dict:
    """A group's aligned grid and unseen points: d_MIS and tr_MIS, and each victim's d_SIS and tr_SIS, with decks."""
    grid = list(itertools.product(slews, loads))
    run = group_run(group)
    entry = {key: group[key] for key in ("pin", "edge", "pins", "start", "tag", "n_mis")}
    entry["aligned"] = measured(found, cell, run, grid, "MIS", (slews, loads))
    entry["unseen"] = measured(found, cell, run, unseen, "MIS")
    entry["victims"] = []
    for victim in group["victims"]:
        alone = victim_run(group, victim)
        entry["victims"].append({"pin": victim["pin"], "when": victim["when"],
                                 "aligned": measured(found, cell, alone, grid, "SIS", (slews, loads)),
                                 "unseen": measured(found, cell, alone, unseen, "SIS")})
    return entry


def speeds_up(entry) -> tuple[bool, str]:
    """Whether the group's aligned d_MIS is below its first victim's d_SIS at the primary-region point (the fastest
    slew and the largest load of the aligned grid), and the values."""
    mis = entry["aligned"]["d_MIS"][0][-1]
    sis = entry["victims"][0]["aligned"]["d_SIS"][0][-1]
    return mis < sis, (f"aligned d_MIS {mis * 1e12:.2f} ps against d_SIS {sis * 1e12:.2f} ps of victim "
                       f"{entry['victims'][0]['pin']} at the primary-region point")


def skew_result(found, cell, group, slew, loads, skews) -> dict:
    victim, axes = skew_axes(group)
    points = skew_points(group, skews)
    entry = {"victim": victim, "axes": axes, "ramp": cell.setting["skew"]["ramp"], "slew": slew, "loads": loads,
             "skews": skews}
    for measure, name in (("d", "d_MIS"), ("tr", "tr_MIS"), ("deck", "decks")):
        entry[name] = []
        for load in loads:
            values = [found[cell.name, group_run(group, late=late).key, slew, load][measure] for late in points]
            entry[name].append(values if len(axes) == 1 else [values[k:k + len(skews)]
                                                              for k in range(0, len(values), len(skews))])
    entry["inputs"] = [{"pin": victim_["pin"], "when": victim_["when"]}
                       | {name: [found[cell.name, victim_run(group, victim_).key, slew, load][measure] for load in loads]
                          for measure, name in (("d", "d_SIS"), ("tr", "tr_SIS"), ("deck", "decks"))}
                       for victim_ in group["victims"]]
    return entry


def sweep_mis(cells: list[Cell], setting, pool: Pool, max_load) -> dict:
    """{cell: MIS section of its sweep result}: the aligned grid of every group, refined by R per cell, the unseen
    points placed on the refined grid, then the skew tables of the set's sampled groups whose aligned d_MIS is below
    d_SIS at the primary-region point."""
    axes, start, groups = {}, {}, {}
    for cell in cells:
        axes[cell.name] = start[cell.name] = aligned_axes(cell, max_load[cell.name])
        groups[cell.name] = swept_groups(cell)
        unseen_cells(setting["mis"]["unseen"], *map(len, start[cell.name]), setting["file"])

    # aligned grid and its refinement
    found = simulate(cells, {"mis_aligned": {cell.name: point_runs(groups[cell.name], list(itertools.product(*axes[cell.name])))
                                             for cell in cells}}, pool, max_load, "mis aligned")
    refinement = refine_grids(cells, setting, pool, max_load, axes, groups, found)

    # unseen points on the refined grid
    unseen = {cell.name: unseen_points(start[cell.name], axes[cell.name], setting["mis"]["unseen"], setting["file"])
              for cell in cells}
    found |= simulate(cells, {"unseen": {cell.name: point_runs(groups[cell.name], unseen[cell.name]) for cell in cells}},
                      pool, max_load, "mis unseen")
    entries = {cell.name: [point_result(found, cell, group, *axes[cell.name], unseen[cell.name])
                           for group in groups[cell.name]] for cell in cells}

    # skew experiment on the sampled groups that speed up
    skews, loads = skew_values(setting), setting["skew"]["loads"]
    verdicts = {cell.name: [speeds_up(entry) for entry in entries[cell.name]] for cell in cells}
    slews = {cell.name: skew_slew(cell) for cell in cells}
    sampled = {cell.name: skew_sample(cell, groups[cell.name]) for cell in cells}
    chosen = {cell.name: [group for group, (faster, _), taken in zip(groups[cell.name], verdicts[cell.name],
                                                                      sampled[cell.name]) if faster and taken]
              for cell in cells}
    found |= simulate(cells, {"skew": {cell.name: skew_runs(chosen[cell.name], slews[cell.name], loads, skews)
                                       for cell in cells}}, pool, max_load, "skew")
    for cell in cells:
        for group, entry, (faster, text), taken in zip(groups[cell.name], entries[cell.name], verdicts[cell.name],
                                                       sampled[cell.name]):
            entry["skew"] = (skew_result(found, cell, group, slews[cell.name], loads, skews) if faster and taken
                             else {"skipped": f"{text} is not faster" if taken else OUTSIDE_SAMPLE})

    results = {}
    for cell in cells:
        slews_, loads_ = axes[cell.name]
        results[cell.name] = {"slews": slews_, "loads": loads_, "refinement": refinement[cell.name],
                              "unseen": [{"slew": slew, "load": load} for slew, load in unseen[cell.name]],
                              "primary": {"slew": slews_[0], "load": loads_[-1]},
                              "groups": entries[cell.name]}
    return results
