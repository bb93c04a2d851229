"""Senses and group tags in ngspice."""

import datetime
import json
from pathlib import Path

from .cells import Cell
from .decks import Deck
from .discover import record_text
from .errors import WardError
from .files import read_lines, write_whole
from .kit import Kit
from .maxload import max_load_plan, search_max_load
from .mis import MEASURES, Run, arc_run, check_levels, group_run, mis_deck, victim_run
from .netlist import read_subckt
from .pool import Pool, claimed, pack
from .provenance import digest, source_state
from .sets import load_set
from .spice import ngspice_version
from .sweep import check_plan as sweep_check_plan

# A series stack slows only while both of its devices are partly on, which a fast ramp leaves no time for, so a
# slowdown tag is judged at the slow end of the grid and every other tag at the primary-region point.
POINT_OF_TAG = {"speedup": "primary", "mixed": "primary", "slowdown": "slow"}


def point_of(tag: str) -> str:
    if tag not in POINT_OF_TAG:
        raise WardError(f"unknown group tag {tag!r}")
    return POINT_OF_TAG[tag]


def runs_of(discovery) -> list[Run]:
    """Every conditional arc, every distinct victim run and every group, each once, in that order. Arcs run at the
    primary-region point, and a group and its victims at the point of its tag."""
    runs, seen = [], set()
    wanted = [arc_run(arc, "primary") for arc in discovery["arcs"]]
    wanted += [victim_run(group, victim, point_of(group["tag"])) for group in discovery["groups"]
               for victim in group["victims"]]
    wanted += [group_run(group, point_of(group["tag"])) for group in discovery["groups"]]
    for run in wanted:
        if run.key not in seen:
            seen.add(run.key)
            runs.append(run)
    return runs


def points_of(cell: Cell, max_load: float) -> dict:
    """{point: (slew, load)}: the fastest and the slowest slew of the MIS grid, each at the cell's maximum load."""
    return {"primary": (cell.setting["mis"]["slew_min"], max_load), "slow": (cell.max_transition, max_load)}


def confirm_deck(cell: Cell, runs, points: dict, label) -> Deck:
    """One session for these runs, each at the (slew, load) of its point."""
    entries = [(run, *points[run.point]) for run in runs]
    return mis_deck(cell, entries, max(load for _, load in points.values()), label, "confirm")


def sign_holds(tag: str, difference: float, floor: float) -> bool:
    """Whether d_MIS - d_SIS shows the tag: below -floor for a speedup or a mixed group, above +floor for a slowdown."""
    if tag in ("speedup", "mixed"):
        return difference < -floor
    if tag == "slowdown":
        return difference > floor
    raise WardError(f"unknown group tag {tag!r}")


def pending_key(cell: str, group, victim: str) -> str:
    """The key under which a group victim's contradiction stands on signoff/pending."""
    start = "".join(str(level) for level in group["start"].values())
    return f"plan:mis:tag:{cell}:{group['pin']}-{group['edge']}:{'+'.join(group['pins'])}:{start}:{victim}"


def read_pending(path: Path) -> set:
    """The keys of the list's rows."""
    return {line.split()[0] for line in read_lines(path, "pending list") if line.strip() and not line.startswith("#")}


def sort_outcomes(outcomes, listed: set, cells, prefix="plan:mis:tag") -> tuple[list, list, list]:
    """(listed misses, misses not listed, listed rows that now hold or name nothing) of (pending key, holds, text)
    outcomes, among the rows of the cells judged whose keys start with the prefix."""
    keys = {key for key, _, _ in outcomes}
    misses = [text for key, holds, text in outcomes if not holds and key in listed]
    unlisted = [text for key, holds, text in outcomes if not holds and key not in listed]
    stale = [f"{key} ({text})" for key, holds, text in outcomes if holds and key in listed]
    prefixes = tuple(f"{prefix}:{cell}:" for cell in cells)
    stale += [f"{key} (no such group victim)" for key in sorted(listed) if key.startswith(prefixes) and key not in keys]
    return misses, unlisted, stale


def judge(cell: Cell, runs, measured, decks, floor, points) -> tuple[dict, list]:
    """The cell's confirmation record, and (pending key, whether the tag holds, text) for every group victim."""
    found = {run.key: values for run, values in zip(runs, measured)}
    deck_of = {run.key: deck for run, deck in zip(runs, decks)}
    discovery, outcomes = cell.discovery, []
    arcs = []
    for arc in discovery["arcs"]:
        run = arc_run(arc, "primary")
        values = found[run.key]
        arcs.append({key: arc[key] for key in ("pin", "related_pin", "when", "timing_sense")}
                    | {"edge": run.edge, "v0": values["v0"], "v": values["v"], "deck": deck_of[run.key]})
    groups = []
    for group in discovery["groups"]:
        point = point_of(group["tag"])
        mis = found[group_run(group, point).key]
        slew, load = points[point]
        victims = []
        for victim in group["victims"]:
            alone = victim_run(group, victim, point).key
            sis = found[alone]
            difference = mis["d"] - sis["d"]
            holds = sign_holds(group["tag"], difference, floor)
            victims.append({"pin": victim["pin"], "when": victim["when"], "d_SIS": sis["d"], "tr_SIS": sis["s"],
                            "d_MIS - d_SIS": difference, "holds": holds, "deck": deck_of[alone]})
            start = " ".join(f"{pin}={level}" for pin, level in group["start"].items())
            bound = f"above +{floor * 1e12:g} ps" if group["tag"] == "slowdown" else f"below -{floor * 1e12:g} ps"
            text = (f"{cell.name} {group['pin']} {group['edge']} group {{{','.join(group['pins'])}}} from {start}, "
                    f"tagged {group['tag']}, victim {victim['pin']}: d_MIS {mis['d'] * 1e12:.2f} ps - d_SIS "
                    f"{sis['d'] * 1e12:.2f} ps = {difference * 1e12:+.2f} ps, {'' if holds else 'not '}{bound}, "
                    f"at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF")
            outcomes.append((pending_key(cell.name, group, victim["pin"]), holds, text))
        groups.append({key: group[key] for key in ("pin", "edge", "pins", "start", "tag", "n_mis")}
                      | {"point": point, "slew": slew, "load": load, "d_MIS": mis["d"], "tr_MIS": mis["s"],
                         "deck": deck_of[group_run(group, point).key], "victims": victims})
    return {"arcs": arcs, "groups": groups, "ranges": ranges(groups)}, outcomes


def ranges(groups) -> dict:
    """Per tag: its point, the count of victims and of those whose tag holds, and the least and the greatest
    d_MIS - d_SIS with the group and victim that gave each. The least is the worst of a slowdown, the greatest the
    worst of a speedup or a mixed group."""
    found = {}
    for group in groups:
        for victim in group["victims"]:
            entry = found.setdefault(group["tag"], {"point": group["point"], "victims": 0, "holds": 0})
            entry["victims"] += 1
            entry["holds"] += bool(victim["holds"])
            value = victim["d_MIS - d_SIS"]
            where = {"value": value, "edge": f"{group['pin']} {group['edge']}", "pins": group["pins"],
                     "start": "".join(str(level) for level in group["start"].values()), "victim": victim["pin"]}
            if "least" not in entry or value < entry["least"]["value"]:
                entry["least"] = where
            if "greatest" not in entry or value > entry["greatest"]["value"]:
                entry["greatest"] = where
    return {tag: found[tag] for tag in sorted(found, key=list(POINT_OF_TAG).index)}


def confirm_cells(cells: list[Cell], setting, pool: Pool, build: Path) -> list[tuple]:
    """Runs every cell's arcs, victims and groups, each at its point, and writes build/confirm/SET/CELL.json.
    Returns the outcome of every group victim; a level outside its rail is an error at once."""
    commit = source_state()
    max_load, _ = search_max_load(cells, setting, pool)
    points = {cell.name: points_of(cell, max_load[cell.name]) for cell in cells}
    work, count = [], {}
    for cell, part in pack([(cell, runs_of(cell.discovery)) for cell in cells], setting["deck"]["per_deck"], pool.jobs):
        k = count[cell.name] = count.get(cell.name, -1) + 1
        work.append((cell, part, confirm_deck(cell, part, points[cell.name], f"confirm/{cell.name}/{k}")))
    results = pool.run([deck for _, _, deck in work], "confirm")

    # read every run and check its levels
    measured = {cell.name: ([], [], []) for cell in cells}
    for (cell, part, deck), values in zip(work, results):
        for index, run in enumerate(part):
            one = {name: values[f"p{index}_{name}"] for name in MEASURES}
            check_levels(cell, run, one, deck.name)
            for store, item in zip(measured[cell.name], (run, one, deck.name)):
                store.append(item)

    # judge each tag and write the record
    out = build / "confirm" / setting["name"]
    outcomes = []
    for cell in cells:
        runs, values, decks = measured[cell.name]
        record, found = judge(cell, runs, values, decks, setting["mis"]["sign_floor"], points[cell.name])
        outcomes += found
        record = {"cell": cell.name, "set": setting["name"], "ngspice": ngspice_version(), "commit": commit,
                  "date": datetime.date.today().isoformat(), "netlist": f"netlists/tt/{cell.name}.spice",
                  "points": {name: {"slew": slew, "load": load} for name, (slew, load) in points[cell.name].items()},
                  "sign_floor": setting["mis"]["sign_floor"], "made_from": cell.made_from} | record
        write_whole(out / f"{cell.name}.json", json.dumps(record, indent=1, allow_nan=False) + "\n")
        print_record(record)
    return outcomes


def print_record(record):
    points = record["points"]
    print(f"confirmation of {record['cell']}: arcs, speedup and mixed groups at {point_text(points['primary'])}, "
          f"slowdown groups at {point_text(points['slow'])} (the fastest and the slowest slew of the MIS grid, the "
          "cell's maximum load)")
    print(f"  {len(record['arcs'])} arcs, each with its stated sense: the output left one rail and reached the other "
          "within 10%")
    for group in record["groups"]:
        start = "".join(str(level) for level in group["start"].values())
        print(f"  {group['pin']} {group['edge']:<4} {{{','.join(group['pins'])}}} from {start} {group['tag']:<8} "
              f"at {group['slew'] * 1e12:6.4g} ps  d_MIS {group['d_MIS'] * 1e12:8.2f} ps")
        for victim in group["victims"]:
            mark = "holds" if victim["holds"] else "CONTRADICTS THE TAG"
            print(f"      victim {victim['pin']:<3} d_SIS {victim['d_SIS'] * 1e12:8.2f} ps  "
                  f"d_MIS - d_SIS {victim['d_MIS - d_SIS'] * 1e12:+8.2f} ps  {mark}")

    # print each tag's range
    for tag, entry in record["ranges"].items():
        least, greatest = entry["least"], entry["greatest"]
        print(f"  {tag}: {entry['holds']} of {entry['victims']} victims hold at the {entry['point']} point; "
              f"d_MIS - d_SIS from {least['value'] * 1e12:+.2f} ps ({victim_text(least)}) to "
              f"{greatest['value'] * 1e12:+.2f} ps ({victim_text(greatest)})")


def point_text(point) -> str:
    return f"{point['slew'] * 1e12:.4g} ps and {point['load'] * 1e15:.4g} fF"


def victim_text(where) -> str:
    return f"{where['edge']} {{{','.join(where['pins'])}}} from {where['start']}, victim {where['victim']}"


def plan(cells: list[Cell], setting, jobs: int) -> dict:
    steps, size = setting["deck"]["steps"], setting["deck"]["per_deck"]
    work = [(cell, runs_of(cell.discovery)) for cell in cells]
    return {"max_load": max_load_plan(cells, setting),
            "confirm": (len(pack(work, size, jobs)), sum(len(runs) for _, runs in work) * steps)}


def check_plan(totals, setting, jobs=None, plan_for=None):
    for part, (decks, steps) in totals.items():
        limit = setting["limits"][part]
        print(f"  {part:10s} at most {decks:4d} decks [{limit['decks']}]  {steps:8d} steps [{limit['steps']}]")
    sweep_check_plan(totals, setting, jobs, plan_for)


def confirm(discoveries: list[dict], args) -> int:
    build, setting = Path(args.build), load_set(args.set_name)
    kit = Kit(args.kit)
    header = kit.header("tt")
    cells = []
    for discovery in discoveries:
        if len(discovery["outputs"]) != 1:
            raise WardError(f"{discovery['cell']} has outputs {discovery['outputs']}: cells with more than one output are "
                            "not built yet")
        path = Path(discovery["netlist"])
        ports = list(read_subckt(path, discovery["cell"]).ports)
        made_from = {"netlist": discovery["made_from"]["netlist"], "set": setting["digest"],
                     "discovery": digest(record_text(discovery).encode())}
        cells.append(Cell(discovery["cell"], discovery, path.read_text(), ports, header, kit, setting,
                          list(discovery["arcs"]), made_from))
    listed = read_pending(Path(args.pending)) if args.pending else set()
    pool = Pool(build, args.jobs, setting["limits"], build / "cache")
    totals = plan(cells, setting, pool.jobs)
    print(f"plan of the confirmation, set {setting['name']}, {pool.jobs} workers: decks and time steps; limits in brackets")
    check_plan(totals, setting, pool.jobs, lambda jobs: plan(cells, setting, jobs))
    if getattr(args, "plan", False):
        return 0

    # claim the build folder, as the sweep does, because both use its run folders
    with claimed(build, pool, build / "confirm" / setting["name"], "confirmation folder"):
        outcomes = confirm_cells(cells, setting, pool, build)
    *_, total = pool.summary()
    print(f"confirmation: {total}, {pool.jobs} workers, {ngspice_version()}")

    # A contradiction fails the command unless its row stands on the pending list, and a listed row whose tag now
    # holds fails it too, because the list must hold exactly the misses.
    misses, unlisted, stale = sort_outcomes(outcomes, listed, [cell.name for cell in cells])
    for text in misses:
        print(f"listed miss ({args.pending}): {text}")
    for text in unlisted:
        print(f"contradiction: {text}")
    for text in stale:
        print(f"stale row: {text}")
    if unlisted:
        raise WardError(f"the measured d_MIS - d_SIS contradicts {len(unlisted)} group tag(s) not on the pending list, "
                        f"the first being {unlisted[0]}")
    if stale:
        raise WardError(f"{len(stale)} row(s) of {args.pending} name group victims whose tag holds or that do not exist; "
                        f"remove them: {stale[0]}")
    held = sum(holds for _, holds, _ in outcomes)
    print(f"confirmed: {sum(len(cell.arcs) for cell in cells)} arc senses and {held} of {len(outcomes)} group victims' tags; "
          f"{len(misses)} listed misses")
    return 0
