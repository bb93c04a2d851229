"""Direct MIS runs for signoff's benches."""

import itertools
import os
from pathlib import Path

from .cells import load_cell
from .errors import WardError
from .fit import need, read_fit
from .kit import Kit
from .mis import group_name, group_run, point_runs, simulate, swept_groups, victim_run
from .pool import Pool, deck_count, writable_folder
from .sets import load_set
from .spice import content_key

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def environment() -> dict:
    """signoff's header, netlist and run folder; a bench run outside signoff has none of them and fails."""
    found = {name: os.environ.get(name, "") for name in ENVIRONMENT}
    if missing := [name for name, value in found.items() if not value]:
        raise WardError(f"{', '.join(missing)} not set: the bench runs under `signoff run` or `signoff sim`, which "
                        "give its header, netlists and run folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise WardError(f"{name} {found[name]} is missing")
    return found


def matched_groups(cell, fit, shown) -> list[dict]:
    """The discovery record's swept groups, each the same group as the fit's entry at its place."""
    groups = swept_groups(cell)
    fitted = fit.get("groups")
    if not isinstance(fitted, list) or len(fitted) != len(groups):
        raise WardError(f"{shown} holds {len(fitted) if isinstance(fitted, list) else 'no'} groups where discovery "
                        f"sweeps {len(groups)}: rerun `ward-stack fit`")
    for group, entry in zip(groups, fitted):
        if not isinstance(entry, dict) or any(entry.get(key) != group[key] for key in ("pin", "edge", "pins", "start")):
            raise WardError(f"{shown}: group {group_name(group)} of discovery is not the fit's group at its place; rerun "
                            "`ward-stack fit`")
    return groups


def direct_runs(names, set_name, build: Path, part: str) -> list[tuple]:
    """[(cell, fit, groups, values)] with every group and victim run at the fit's unseen points (part "unseen") or
    grid points (part "mis_aligned"), simulated on signoff's header and netlists outside the sweep's cache."""
    found = environment()
    setting, kit = load_set(set_name), Kit()
    header = kit.header("tt")
    cells, fits, groups, points, max_load, started = [], {}, {}, {}, {}, {}
    for name in names:
        cell = load_cell(name, build, setting, kit, header)
        cell.includes = (found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"])
        fit, path = read_fit(build, name, setting)
        groups[name] = matched_groups(cell, fit, path)
        if part == "unseen":
            points[name] = [(point["slew"], point["load"]) for point in fit["unseen"]]
        else:
            points[name] = list(itertools.product(fit["slews"], fit["loads"]))
            start = need(fit, "start", path)
            started[name] = set(itertools.product(need(start, "slews", path), need(start, "loads", path)))
        max_load[name] = fit["loads"][-1]
        cells.append(cell)
        fits[name] = fit

    # simulate in signoff's run folder
    # Keep the bench cache in the build under a relative name and key it by contents, not paths, because a fault's
    # copy of the project carries a copy of the build and runs decks equal to the main run's from other folders.
    folder, cache = Path(found["SIGNOFF_DIR"]), build / "bench-cache"
    writable_folder(cache, "bench cache folder")
    jobs = len(os.sched_getaffinity(0))
    pool = Pool(folder, jobs, setting["limits"], cache, content_key)
    # The grid's starting points count against the aligned part's limits and the refinement's points against its own.
    if part == "unseen":
        work = {part: {cell.name: point_runs(groups[cell.name], points[cell.name]) for cell in cells}}
    else:
        work = {kind: {cell.name: point_runs(groups[cell.name], [point for point in points[cell.name]
                                                                 if (point in started[cell.name]) == (kind == part)])
                       for cell in cells} for kind in (part, "mis_refine")}
    values = simulate(cells, work, pool, max_load, f"bench {part}")
    run, cached = pool.answered()
    print(f"bench {part}: {deck_count(run)} simulated in ngspice, {deck_count(cached)} answered from the bench cache "
          f"{cache}, {deck_count(jobs, 'worker')}")
    return [(cell, fits[cell.name], groups[cell.name], points[cell.name], values) for cell in cells]


def ratio(values, cell, group, victim, point, measure) -> float:
    """d_MIS / d_SIS or tr_MIS / tr_SIS of direct runs at one point."""
    slew, load = point
    mis = values[cell.name, group_run(group).key, slew, load][measure]
    sis = values[cell.name, victim_run(group, victim).key, slew, load][measure]
    return mis / sis


def short(cell_name: str) -> str:
    return cell_name.split("__")[-1]


def bench_unseen(args) -> int:
    """|R_fit - R_direct| at every unseen point of the domain, for every group victim that the early library may use
    (the fit's misses stand on the pending list), printed as figures."""
    worst, count, per_cell, left_out = None, 0, {}, []
    for cell, fit, groups, points, values in direct_runs(args.cells, args.set_name, Path(args.build), "unseen"):
        for group, entry in zip(groups, fit["groups"]):
            for victim, fitted in zip(group["victims"], entry["victims"]):
                errors = []
                for k, point in enumerate(fitted["unseen"]):
                    if "R_fit" not in point:
                        continue
                    direct = ratio(values, cell, group, victim, points[k], "d")
                    errors.append((abs(point["R_fit"] - direct), k))
                if not errors:
                    continue
                error, k = max(errors)
                what = f"{cell.name} {group_name(group)} victim {victim['pin']}"
                if fitted.get("listed"):
                    left_out.append(f"{what}: worst {error:.4f} (listed on signoff/pending, left out of this figure)")
                    continue
                count += len(errors)
                per_cell[cell.name] = max(per_cell.get(cell.name, 0.0), error)
                if worst is None or error > worst[0]:
                    worst = (error, what, points[k])
    for line in left_out:
        print(line)
    if worst is None:
        raise WardError("no unseen point of R's domain was compared")
    error, what, (slew, load) = worst
    print(f"worst: {what} at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF")
    for name, value in per_cell.items():
        print(f"unseen_r_error_{short(name)} = {value:.5f}")
    print(f"unseen_points = {count}")
    print(f"unseen_r_error = {error:.5f}")
    return 0


def bench_rwc(args) -> int:
    """Rwc and Rtr of every arc against the least R and Rtr of direct runs at the same grid points."""
    worst = {"R": None, "Rtr": None}
    arcs = 0
    for cell, fit, groups, points, values in direct_runs(args.cells, args.set_name, Path(args.build), "mis_aligned"):
        columns = len(fit["loads"])
        for arc in fit["arcs"]:
            arcs += 1
            for name, measure, key in (("R", "d", "Rwc"), ("Rtr", "tr", "Rtr")):
                direct = []
                for number in arc["groups"]:
                    group = groups[number]
                    victim = next(victim for victim in group["victims"] if victim["pin"] == arc["related_pin"])
                    fitted = next(entry for entry in fit["groups"][number]["victims"] if entry["pin"] == victim["pin"])
                    direct += [ratio(values, cell, group, victim, point, measure)
                               for k, point in enumerate(points)
                               if fitted["domain"][k // columns][k % columns]]
                if arc[key] is None:
                    if direct:
                        raise WardError(f"{cell.name} arc {arc['pin']}<-{arc['related_pin']} has no {key} in its fit")
                    continue
                error = abs(arc[key]["value"] - min(direct))
                what = f"{cell.name} {arc['pin']} {arc['edge']} <- {arc['related_pin']} when {arc['when'] or '1'}"
                if worst[name] is None or error > worst[name][0]:
                    worst[name] = (error, what, arc[key]["value"], min(direct))
    if worst["R"] is None:
        raise WardError("no arc had an Rwc to compare")
    for name, key in (("R", "rwc"), ("Rtr", "rtr")):
        error, what, reported, direct = worst[name]
        print(f"worst {key}: {what}, reported {reported:.4f} against direct {direct:.4f}")
        print(f"{key}_error = {error:.5f}")
    print(f"rwc_arcs = {arcs}")
    print(f"rwc_rtr_error = {max(worst['R'][0], worst['Rtr'][0]):.5f}")
    return 0


def cli_bench(args) -> int:
    if args.kind == "unseen":
        return bench_unseen(args)
    if args.kind == "rwc":
        return bench_rwc(args)
    raise WardError(f"bench {args.kind!r} is not one of unseen, rwc")
