"""Sweep of the SIS and MIS parts."""

import datetime
import json
import time
from pathlib import Path

from .cells import Cell, arc_name, load_cell
from .errors import WardError
from .files import write_whole
from .kit import Kit
from .leakage import leakage_deck, read_leakage
from .maxload import max_load_plan, search_max_load
from .mis import plan as mis_plan
from .mis import sweep_mis
from .pool import Pool, claimed, pack
from .provenance import check_inputs, read_result, source_state
from .sets import PARTS, load_set
from .sis import arc_results, sweep_arcs
from .spice import finite, ngspice_version

NOT_BUILT = {"confirm": "run by `ward-stack discover --confirm`, which plans it",
             "capacitance": "taken from the SIS transients: no deck of its own"}
# parts whose count is a bound, because what they run is found as they run
BOUNDS = ("max_load", "refinement", "mis_refine", "skew")


# ---------------------------------------------------------------- counts against the limits

def plan(cells: list[Cell], setting, jobs: int, mis=True) -> dict:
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
    if mis:
        totals |= mis_plan(cells, setting, jobs)
    return totals


def over_limits(totals, setting) -> str:
    """Where the plan passes a limit of the set, the first such part and its counts, else ''."""
    for part, (decks, steps) in totals.items():
        limit = setting["limits"][part]
        if decks > limit["decks"] or steps > limit["steps"]:
            return (f"the plan of part {part} is over the set's limits: {decks} decks and {steps} time steps against "
                    f"{limit['decks']} and {limit['steps']} ({setting['file']} [limits.{part}])")
    return ""


def check_plan(totals, setting, jobs=None, plan_for=None):
    """Refuses a plan over the set's limits. Given the workers and plan_for (the plan of a count of workers), the
    message also names the most workers, at most `jobs`, whose plan fits every limit, or says that none does."""
    if not (over := over_limits(totals, setting)):
        return
    if plan_for is not None:
        most = most_workers(jobs, plan_for, setting)
        over += (f"; --jobs {most} is the most workers whose plan fits every limit" if most else
                 "; no --jobs fits: the plan of one worker is over the limits too")
    raise WardError(over)


def most_workers(jobs, plan_for, setting) -> int:
    """The most workers, fewer than `jobs` (whose plan is over), whose plan fits every limit, or 0 where none does.
    Search by halves, because a plan of more workers only splits decks further: no part's decks fall and no steps
    change."""
    if over_limits(plan_for(1), setting):
        return 0
    fits, over = 1, jobs
    while over - fits > 1:
        middle = (fits + over) // 2
        if over_limits(plan_for(middle), setting):
            over = middle
        else:
            fits = middle
    return fits


def print_plan(totals, setting, jobs):
    print(f"plan of set {setting['name']} for {jobs} workers: decks and time steps (sum of stop/step) per part; "
          "limits in brackets")
    for part, (decks, steps) in totals.items():
        limit = setting["limits"][part]
        bound = " at most" if part in BOUNDS else ""
        note = f"  ({NOT_BUILT[part]})" if part in NOT_BUILT else ""
        print(f"  {part:12s}{bound:8s} {decks:6d} decks [{limit['decks']}]  {steps:9d} steps [{limit['steps']}]{note}")


# ---------------------------------------------------------------- sweep


def is_axis(values) -> bool:
    return (isinstance(values, list) and bool(values) and all(finite(value) and value > 0 for value in values)
            and all(low < high for low, high in zip(values, values[1:])))


def kept_problem(result, cell: Cell) -> str:
    """What is missing or of the wrong kind in the parts of a previous result that --arcs keeps or re-runs on
    (max load, leakage, every arc's key and grid, the MIS section), or nothing."""
    pin, max_load = cell.arcs[0]["pin"], result.get("max_load")
    if not isinstance(max_load, dict) or not finite(max_load.get(pin)) or max_load[pin] <= 0:
        return f"it has no max_load of pin {pin}"
    if not isinstance(result.get("leakage"), list):
        return "its leakage is not a list"
    if "mis" in result and not isinstance(result["mis"], dict):
        return "its MIS section is not an object"
    arcs = result.get("arcs")
    if not isinstance(arcs, list):
        return "its arcs are not a list"
    for number_, arc in enumerate(arcs):
        if not isinstance(arc, dict) or not all(isinstance(arc.get(key), str) for key in ("pin", "related_pin", "when")):
            return f"arc {number_} lacks its pin, related_pin or when"
        if not is_axis(arc.get("slews")) or not is_axis(arc.get("loads")):
            return f"arc {number_} ({arc_name(arc)}) has no ascending slews and loads"
    return ""


def sweep_cells(cells: list[Cell], setting, pool: Pool, build: Path, only_pins=None, mis=True):
    """Writes build/sweep/SET/CELL.json: the max load, leakage, every arc's SIS tables and, unless `mis` is off, the
    MIS section. With only_pins, the listed pins' arcs run again and the rest of the previous result is kept."""
    # Take the source state before anything runs, because the tree may change during a long sweep.
    commit = source_state()
    out = build / "sweep" / setting["name"]
    out.mkdir(parents=True, exist_ok=True)
    previous = {}
    if only_pins:
        for cell in cells:
            path = out / f"{cell.name}.json"
            if not path.is_file():
                raise WardError(f"--arcs re-runs arcs of an existing sweep, and {path} is missing")
            again = f"ward-stack sweep --set {setting['name']} --cells {cell.name}"
            previous[cell.name], _ = read_result(path, again)
            where = {"netlist": build / "netlists" / "tt" / f"{cell.name}.spice", "set": setting["file"],
                     "discovery": build / "discover" / f"{cell.name}.json"}
            now = {name: (value, where[name]) for name, value in cell.made_from.items()}
            check_inputs(previous[cell.name], path, now, again)
            if problem := kept_problem(previous[cell.name], cell):
                raise WardError(f"{path} is garbled ({problem}): run `{again}` again")
            if strangers := sorted(set(only_pins) - {arc["related_pin"] for arc in cell.arcs}):
                raise WardError(f"--arcs names {', '.join(strangers)}, the related_pin of no arc of {cell.name}")
        max_load = {cell.name: previous[cell.name]["max_load"][cell.arcs[0]["pin"]] for cell in cells}
        leakage = {cell.name: previous[cell.name]["leakage"] for cell in cells}
    else:
        decks_states = [leakage_deck(cell) for cell in cells]
        max_load, results = search_max_load(cells, setting, pool, [deck for deck, _ in decks_states])
        leakage = {cell.name: read_leakage(cell, states, values) for cell, (_, states), values in zip(cells, decks_states, results)}

    work, left = sweep_arcs(cells, setting, pool, max_load, previous, only_pins)
    if only_pins:
        sections = {cell.name: previous[cell.name].get("mis") for cell in cells}
    elif mis:
        sections = sweep_mis(cells, setting, pool, max_load)
    else:
        sections = {cell.name: None for cell in cells}

    # write each cell's result
    results = []
    for cell in cells:
        arcs_out = arc_results(work, left, cell)
        if only_pins:
            keep = [old for old in previous[cell.name]["arcs"] if old["related_pin"] not in only_pins]
            order = [(known["pin"], known["related_pin"], known["when"]) for known in cell.arcs]
            arcs_out = sorted(keep + arcs_out, key=lambda entry: order.index((entry["pin"], entry["related_pin"], entry["when"])))
        result = {"cell": cell.name, "set": setting["name"], "ngspice": ngspice_version(), "commit": commit,
                  "date": datetime.date.today().isoformat(),
                  "netlist": f"netlists/tt/{cell.name}.spice", "max_load": {cell.arcs[0]["pin"]: max_load[cell.name]},
                  "arcs": arcs_out, "leakage": leakage[cell.name], "made_from": cell.made_from}
        if sections[cell.name] is not None:
            result["mis"] = sections[cell.name]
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

    def plan_for(jobs):
        return plan(cells, setting, jobs, not args.sis_only)

    totals = plan_for(pool.jobs)
    if args.plan:
        print_plan(totals, setting, pool.jobs)
        check_plan(totals, setting, pool.jobs, plan_for)
        return 0
    check_plan(totals, setting, pool.jobs, plan_for)
    only = {pin.strip() for pin in args.arcs.split(",") if pin.strip()} or None

    with claimed(build, pool, build / "sweep" / setting["name"], "sweep folder"):
        results = sweep_cells(cells, setting, pool, build, only, not args.sis_only)

    # report
    wall = time.time() - pool.started
    for result in results:
        misses_left = sum(len(arc["refine_misses"]) + len(arc["refine_unchecked"]) for arc in result["arcs"])
        grids = ", ".join(f"{len(arc['slews'])}x{len(arc['loads'])}" for arc in result["arcs"])
        print(f"{result['cell']}: {len(result['arcs'])} arcs, max load {list(result['max_load'].values())[0] * 1e15:.4g} fF, "
              f"grids {grids}"
              + (f"; {misses_left} mid-points still miss bilinear interpolation or were not checked (see the sweep's "
                 "refine_misses and refine_unchecked)" if misses_left else ""))
        if "mis" in result:
            section = result["mis"]
            skewed = sum("skipped" not in group["skew"] for group in section["groups"])
            print(f"  MIS: {len(section['groups'])} groups on a {len(section['slews'])}x{len(section['loads'])} aligned "
                  f"grid with {len(section['unseen'])} unseen points, {skewed} skew tables")
            for number_, round_ in enumerate(section["refinement"]["rounds"], 1):
                added = ", ".join([f"slew {value * 1e12:.4g} ps" for value in round_["slews_added"]]
                                  + [f"load {value * 1e15:.4g} fF" for value in round_["loads_added"]]) or "no line"
                print(f"  R's refinement round {number_}: {round_['probes']} probes, {len(round_['misses'])} missing, "
                      f"{added}, {round_['grid_points_added']} grid points simulated")
    *parts, total = pool.summary()
    print("\n".join(parts))
    print("cost per part (decks run in ngspice load the models once each; ratio is all CPU over transient time):")
    print("\n".join(pool.cost_lines()))
    print(f"sweep {setting['name']}: {total}, wall time {wall:.0f} s, {pool.jobs} workers, {ngspice_version()}")
    return 0
