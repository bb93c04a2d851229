"""R(slew, load) fit."""

import datetime
import json
import math
from pathlib import Path

from .cells import read_swept
from .confirm import read_pending, sort_outcomes
from .errors import WardError
from .files import write_whole
from .mis import group_name
from .provenance import check_inputs, digest, read_result, source_state
from .sets import load_set
from .surface import Surface, in_domain, ratio_surfaces


# ---------------------------------------------------------------- the one worst-R selector

def worst_r(candidates):
    """The candidate (value, what) with the least value: the greatest speedup, which is the worst case for hold.
    Rwc, Rtr and the early library's choice per point all take their worst case here."""
    candidates = list(candidates)
    if not candidates:
        raise WardError("no R to choose the worst case from")
    chosen = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] < chosen[0]:
            chosen = candidate
    return chosen


# ---------------------------------------------------------------- reading the sweep

def matrix(table, rows, columns, what):
    if (not isinstance(table, list) or len(table) != rows
            or any(not isinstance(row, list) or len(row) != columns for row in table)):
        raise WardError(f"{what} is not a {rows}x{columns} table")
    return [[finite(value, what) for value in row] for row in table]


def vector(values, count, what):
    if not isinstance(values, list) or len(values) != count:
        raise WardError(f"{what} does not hold {count} values")
    return [finite(value, what) for value in values]


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WardError(f"{what} holds {value!r}, not a measured number")
    return float(value)


def positive_transitions(table, what):
    if any(value <= 0 for row in table for value in row):
        raise WardError(f"{what} holds a transition of zero or below")


def need(mapping, key, what):
    if not isinstance(mapping, dict) or key not in mapping:
        raise WardError(f"{what} has no {key}")
    return mapping[key]


def read_section(sweep, shown) -> dict:
    """The sweep's MIS section with every table checked for its shape and for measured numbers."""
    section = need(sweep, "mis", f"{shown} (a sweep run with --sis-only?)")
    slews = vector(need(section, "slews", shown), len(section["slews"]) if isinstance(section["slews"], list) else -1,
                   f"{shown} mis slews")
    loads = vector(need(section, "loads", shown), len(section["loads"]) if isinstance(section["loads"], list) else -1,
                   f"{shown} mis loads")
    if (len(slews) < 2 or len(loads) < 2 or slews != sorted(set(slews)) or loads != sorted(set(loads))
            or slews[0] <= 0 or loads[0] <= 0):
        raise WardError(f"{shown}: the aligned grid's slews and loads are not two or more rising positive values each")
    first = need(need(section, "refinement", f"{shown} (a sweep made before R's refinement?)"), "start", shown)
    first = {name: vector(need(first, name, shown), len(first[name]) if isinstance(first[name], list) else -1,
                          f"{shown} mis refinement start {name}") for name in ("slews", "loads")}
    if not set(first["slews"]) <= set(slews) or not set(first["loads"]) <= set(loads) or len(first["slews"]) < 2 \
            or len(first["loads"]) < 2:
        raise WardError(f"{shown}: the refinement's starting grid is not two or more lines of the aligned grid on each "
                        "axis")
    unseen = need(section, "unseen", shown)
    if not isinstance(unseen, list) or any(not isinstance(point, dict) for point in unseen):
        raise WardError(f"{shown}: mis unseen is not a list of points")
    unseen = [(finite(need(point, "slew", shown), f"{shown} unseen slew"),
               finite(need(point, "load", shown), f"{shown} unseen load")) for point in unseen]
    if any(slew <= 0 or load <= 0 for slew, load in unseen):
        raise WardError(f"{shown}: an unseen point has a slew or load of zero or below")
    groups = need(section, "groups", shown)
    if not isinstance(groups, list):
        raise WardError(f"{shown}: mis groups is not a list")
    rows, columns, count = len(slews), len(loads), len(unseen)
    checked = []
    for number, group in enumerate(groups):
        where = f"{shown} mis group {number}"
        entry = {key: need(group, key, where) for key in ("pin", "edge", "pins", "start", "tag", "n_mis")}
        pins, start = entry["pins"], entry["start"]
        if (not isinstance(pins, list) or len(pins) < 2 or any(not isinstance(pin, str) for pin in pins)
                or not isinstance(start, dict) or any(level not in (0, 1) for level in start.values())
                or any(pin not in start for pin in pins) or entry["edge"] not in ("rise", "fall")
                or not isinstance(entry["pin"], str) or not isinstance(entry["tag"], str)
                or isinstance(entry["n_mis"], bool) or not isinstance(entry["n_mis"], int) or entry["n_mis"] < 2):
            raise WardError(f"{where} is garbled: pins {pins!r}, start {start!r}, output {entry['pin']!r}, edge "
                            f"{entry['edge']!r}, tag {entry['tag']!r}, N_MIS {entry['n_mis']!r}")
        aligned, far = need(group, "aligned", where), need(group, "unseen", where)
        entry["d_MIS"] = matrix(need(aligned, "d_MIS", where), rows, columns, f"{where} aligned d_MIS")
        entry["tr_MIS"] = matrix(need(aligned, "tr_MIS", where), rows, columns, f"{where} aligned tr_MIS")
        entry["unseen_d_MIS"] = vector(need(far, "d_MIS", where), count, f"{where} unseen d_MIS")
        entry["unseen_tr_MIS"] = vector(need(far, "tr_MIS", where), count, f"{where} unseen tr_MIS")
        positive_transitions(entry["tr_MIS"], f"{where} aligned tr_MIS")
        positive_transitions([entry["unseen_tr_MIS"]], f"{where} unseen tr_MIS")
        victims = need(group, "victims", where)
        if not isinstance(victims, list) or not victims:
            raise WardError(f"{where} has no victims")
        entry["victims"] = []
        for victim in victims:
            shown_victim = f"{where} victim {victim.get('pin') if isinstance(victim, dict) else victim!r}"
            aligned, far = need(victim, "aligned", shown_victim), need(victim, "unseen", shown_victim)
            entry["victims"].append({
                "pin": need(victim, "pin", shown_victim), "when": need(victim, "when", shown_victim),
                "d_SIS": matrix(need(aligned, "d_SIS", shown_victim), rows, columns, f"{shown_victim} aligned d_SIS"),
                "tr_SIS": matrix(need(aligned, "tr_SIS", shown_victim), rows, columns, f"{shown_victim} aligned tr_SIS"),
                "unseen_d_SIS": vector(need(far, "d_SIS", shown_victim), count, f"{shown_victim} unseen d_SIS"),
                "unseen_tr_SIS": vector(need(far, "tr_SIS", shown_victim), count, f"{shown_victim} unseen tr_SIS")})
            positive_transitions(entry["victims"][-1]["tr_SIS"], f"{shown_victim} aligned tr_SIS")
            positive_transitions([entry["victims"][-1]["unseen_tr_SIS"]], f"{shown_victim} unseen tr_SIS")
        checked.append(entry)
    return {"slews": slews, "loads": loads, "start": first, "unseen": unseen, "groups": checked}


# ---------------------------------------------------------------- the fit

def fit_victim(slews, loads, unseen, group, victim, rule) -> dict:
    """R and Rtr of one group and victim on the grid's domain, the points outside it, and the fit's error at every
    unseen point of the domain."""
    rows, columns = len(slews), len(loads)
    d_sis = victim["d_SIS"]
    ratios = ratio_surfaces(slews, loads, group["d_MIS"], group["tr_MIS"], d_sis, victim["tr_SIS"], rule)
    domain, r, rtr, fits = ratios["domain"], ratios["R"], ratios["Rtr"], ratios["surfaces"]
    outside = [{"slew": slews[i], "load": loads[j], "d_SIS": d_sis[i][j]}
               for i in range(rows) for j in range(columns) if not domain[i][j]]

    # compare the fit with ngspice at the unseen points
    points = []
    for k, (slew, load) in enumerate(unseen):
        point = {"slew": slew, "load": load, "d_SIS": victim["unseen_d_SIS"][k]}
        if not in_domain(point["d_SIS"], slew, rule):
            point["outside"] = "d_SIS is below the domain's floor or share of the slew"
            points.append(point)
            continue
        point["R_ngspice"] = group["unseen_d_MIS"][k] / victim["unseen_d_SIS"][k]
        point["Rtr_ngspice"] = group["unseen_tr_MIS"][k] / victim["unseen_tr_SIS"][k]
        if not fits[0].fitted(slew, load):
            point["outside"] = "a corner of its grid cell is outside the domain"
        else:
            for name, surface in (("R", fits[0]), ("Rtr", fits[1])):
                point[f"{name}_fit"] = surface.at(slew, load)
                point[f"{name}_error"] = point[f"{name}_fit"] - point[f"{name}_ngspice"]
        points.append(point)
    compared = [point for point in points if "outside" not in point]
    worst = max(compared, key=lambda point: abs(point["R_error"]), default=None)
    return {"pin": victim["pin"], "when": victim["when"], "domain": domain, "R": r, "Rtr": rtr, "outside": outside,
            "unseen": points, "worst_error": abs(worst["R_error"]) if worst else None,
            "worst_point": {"slew": worst["slew"], "load": worst["load"]} if worst else None,
            "worst_tr_error": max((abs(point["Rtr_error"]) for point in compared), default=None),
            "passes": worst is None or abs(worst["R_error"]) <= rule["gate"]}


def arc_key(group, victim) -> tuple:
    return group["pin"], victim["pin"], victim["when"], group["edge"]


def worst_per_arc(slews, loads, groups) -> list[dict]:
    """Rwc and Rtr of every arc (output, related pin, `when`, edge) that a group maps to: the least R and the least
    Rtr over those groups at the grid points of their domains."""
    arcs = {}
    for number, group in enumerate(groups):
        for victim in group["victims"]:
            arcs.setdefault(arc_key(group, victim), []).append((number, victim))
    found = []
    for (output, pin, when, edge), mapped in arcs.items():
        entry = {"pin": output, "related_pin": pin, "when": when, "edge": edge,
                 "groups": [number for number, _ in mapped], "tags": sorted({groups[n]["tag"] for n, _ in mapped})}
        for name in ("R", "Rtr"):
            candidates = [(victim[name][i][j], {"group": number, "slew": slews[i], "load": loads[j]})
                          for number, victim in mapped for i in range(len(slews)) for j in range(len(loads))
                          if victim["domain"][i][j]]
            if candidates:
                value, where = worst_r(candidates)
                entry["Rwc" if name == "R" else "Rtr"] = {"value": value} | where
            else:
                entry["Rwc" if name == "R" else "Rtr"] = None
        found.append(entry)
    return found


def fit_cell(sweep, shown, rule) -> dict:
    section = read_section(sweep, shown)
    slews, loads, unseen = section["slews"], section["loads"], section["unseen"]
    groups = []
    for group in section["groups"]:
        entry = {key: group[key] for key in ("pin", "edge", "pins", "start", "tag", "n_mis")}
        entry["victims"] = [fit_victim(slews, loads, unseen, group, victim, rule) for victim in group["victims"]]
        groups.append(entry)
    return {"slews": slews, "loads": loads, "start": section["start"],
            "unseen": [{"slew": slew, "load": load} for slew, load in unseen],
            "groups": groups, "arcs": worst_per_arc(slews, loads, groups)}


# ---------------------------------------------------------------- reading a fit

def surfaces(fit, group_number, victim_pin) -> tuple[Surface, Surface]:
    """(R, Rtr) of one group and victim of a fit result."""
    groups = need(fit, "groups", "the fit")
    if not isinstance(groups, list) or not 0 <= group_number < len(groups):
        raise WardError(f"the fit has no group {group_number}")
    victims = [victim for victim in need(groups[group_number], "victims", "the fit's group")
               if isinstance(victim, dict) and victim.get("pin") == victim_pin]
    if len(victims) != 1:
        raise WardError(f"the fit's group {group_number} has no victim {victim_pin}")
    victim = victims[0]
    slews, loads = need(fit, "slews", "the fit"), need(fit, "loads", "the fit")
    domain = need(victim, "domain", "the fit's victim")
    return tuple(Surface(slews, loads, need(victim, name, "the fit's victim"), domain) for name in ("R", "Rtr"))


def read_fit(build: Path, cell: str, setting) -> tuple[dict, Path]:
    """A cell's fit result, refused where the sweep it was made from has changed since, or the netlist, set file or
    discovery record that the sweep was made from."""
    path = build / "fit" / setting["name"] / f"{cell}.json"
    again = f"ward-stack fit --set {setting['name']} --cells {cell}"
    fit, _ = read_result(path, again)
    swept = read_swept(build, cell, setting)
    check_inputs(fit, path, {"sweep": (digest(swept.data), swept.path)}, again)
    return fit, path


# ---------------------------------------------------------------- command

def pending_key(cell: str, group, victim: str) -> str:
    """The key under which a group victim whose fit misses the unseen-point gate stands on signoff/pending."""
    start = "".join(str(level) for level in group["start"].values())
    return f"plan:fit:unseen:{cell}:{group['pin']}-{group['edge']}:{'+'.join(group['pins'])}:{start}:{victim}"


def fit_rule(setting) -> dict:
    return dict(setting["fit"])


def cli_fit(args) -> int:
    build, setting = Path(args.build), load_set(args.set_name)
    rule = fit_rule(setting)
    listed = read_pending(Path(args.pending)) if args.pending else set()
    outcomes, written = [], []
    for cell in args.cells:
        swept = read_swept(build, cell, setting)
        sweep = swept.sweep
        result = {"cell": cell, "set": setting["name"], "commit": source_state(),
                  "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
                  "rule": rule, "sweep_run": {key: sweep.get(key) for key in ("commit", "ngspice", "date")},
                  "made_from": {"sweep": digest(swept.data), "set": setting["digest"]}}
        result |= fit_cell(sweep, swept.path, rule)

        # sort the misses of the unseen-point gate
        for group in result["groups"]:
            for victim in group["victims"]:
                key = pending_key(cell, group, victim["pin"])
                text = (f"{cell} {group_name(group)} victim {victim['pin']}: worst unseen |R_fit - R_ngspice| "
                        f"{victim['worst_error']:.4f}" if victim["worst_error"] is not None
                        else f"{cell} {group_name(group)} victim {victim['pin']}: no unseen point in the domain")
                victim["listed"] = key in listed
                outcomes.append((key, victim["passes"], text))
        target = build / "fit" / setting["name"] / f"{cell}.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        write_whole(target, json.dumps(result, indent=1))
        written.append((target, result))

    # report per cell
    for target, result in written:
        victims = [victim for group in result["groups"] for victim in group["victims"]]
        errors = [victim["worst_error"] for victim in victims if victim["worst_error"] is not None]
        outside = sum(len(victim["outside"]) for victim in victims)
        print(f"wrote {target}: {len(result['groups'])} groups, {len(victims)} victims, worst unseen |R_fit - R_ngspice| "
              + (f"{max(errors):.4f}" if errors else "none (no unseen point in the domain)")
              + f", {outside} grid points outside R's domain, {len(result['arcs'])} arcs with Rwc")

    # A miss fails the command unless its row stands on the pending list, and a listed row that now passes fails it
    # too, because the list must hold exactly the misses.
    misses, unlisted, stale = sort_outcomes(outcomes, listed, args.cells, "plan:fit:unseen")
    for text in misses:
        print(f"listed miss ({args.pending}), which the early library must leave out: {text}")
    for text in unlisted:
        print(f"miss: {text}")
    for text in stale:
        print(f"stale row: {text}")
    if unlisted:
        raise WardError(f"{len(unlisted)} group victim(s) miss the unseen-point gate of {rule['gate']} and are not on the "
                        f"pending list, the first being {unlisted[0]}")
    if stale:
        raise WardError(f"{len(stale)} row(s) of {args.pending} name group victims that pass or do not exist; remove "
                        f"them: {stale[0]}")
    return 0
