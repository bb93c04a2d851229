"""Reff study over the skew experiment."""

import datetime
from pathlib import Path

from . import histogram
from .cells import read_swept
from .errors import WardError
from .files import write_whole
from .fit import need, read_fit, surfaces, vector
from .mis_model import K_TR, clamped, pseudo_current_neff, reff
from .provenance import source_state
from .sets import load_set

REPORT = Path("reports/reff.md")
PICTURE = Path("reports/reff.png")
SAMPLE = "reports"      # folder in the build of a sampled set's report and picture
TEXT_WIDTH = 0.1        # bin widths of the histograms (R)
PICTURE_WIDTH = 0.02


def skew_points(skew, shown) -> list[dict]:
    """Every point of a group's skew table: {load index, late pins and their skews, d_MIS} in table order."""
    axes, skews, loads = need(skew, "axes", shown), need(skew, "skews", shown), need(skew, "loads", shown)
    if not isinstance(axes, list) or not 1 <= len(axes) <= 2 or not isinstance(skews, list) or not isinstance(loads, list):
        raise WardError(f"{shown}: the skew table has no axes, skews and loads")
    table = need(skew, "d_MIS", shown)
    if not isinstance(table, list) or len(table) != len(loads):
        raise WardError(f"{shown}: the skew table's d_MIS does not hold one table per load")
    points = []
    for index, values in enumerate(table):
        if len(axes) == 2:
            if not isinstance(values, list) or len(values) != len(skews):
                raise WardError(f"{shown}: the skew table at load {index} is not {len(skews)}x{len(skews)}")
            values = [value for row in values for value in (row if isinstance(row, list) else [None])]
        values = vector(values, len(skews) ** len(axes), f"{shown} skew d_MIS at load {index}")
        for k, d_mis in enumerate(values):
            steps = [k // len(skews), k % len(skews)] if len(axes) == 2 else [k]
            late = {pin: skews[step] for pins, step in zip(axes, steps) for pin in pins}
            points.append({"load": index, "late": late, "skews": [skews[step] for step in steps], "d_MIS": d_mis})
    return points


def study_group(group_number, group, fit, shown) -> list[dict]:
    """Reff against ngspice's d_MIS / d_SIS at every point of one group's skew table."""
    skew = group["skew"]
    victim = need(skew, "victim", shown)
    r_fit, _ = surfaces(fit, group_number, victim)
    inputs = {entry.get("pin"): entry for entry in need(skew, "inputs", shown) if isinstance(entry, dict)}
    loads = vector(need(skew, "loads", shown), len(skew["loads"]), f"{shown} skew loads")
    slew = need(skew, "slew", shown)
    alone = {}
    for pin in group["pins"]:
        if pin not in inputs:
            raise WardError(f"{shown}: the skew table has no lone run of {pin}")
        alone[pin] = {name: vector(need(inputs[pin], name, shown), len(loads), f"{shown} {pin} {name}")
                      for name in ("d_SIS", "tr_SIS")}

    found = []
    for point in skew_points(skew, shown):
        k, load = point["load"], loads[point["load"]]
        entry = {"group": group_number, "pins": group["pins"], "tag": group["tag"], "victim": victim, "load": load,
                 "skews": point["skews"], "late": point["late"]}
        entry["R_ngspice"] = point["d_MIS"] / alone[victim]["d_SIS"][k]
        r = r_fit.at(slew, load)
        if r is None:
            entry["outside"] = "the skew point's slew and load lie outside the fit's domain"
            found.append(entry)
            continue

        # pseudo-current Neff of the arrivals, the victim first
        order = [victim] + [pin for pin in group["pins"] if pin != victim]
        times = [point["late"].get(pin, 0.0) + alone[pin]["d_SIS"][k] for pin in order]
        transitions = [alone[pin]["tr_SIS"][k] for pin in order]
        current = pseudo_current_neff(times, transitions, K_TR)
        neff, moved = clamped(current.neff, group["n_mis"])
        entry |= {"R": r, "neff_raw": current.neff, "neff": neff, "clamped": moved,
                  "Reff": reff(r, group["n_mis"], neff)}
        entry["error"] = entry["Reff"] - entry["R_ngspice"]
        found.append(entry)
    return found


def study_cell(build: Path, cell: str, setting) -> tuple[dict, list[dict]]:
    fit, _ = read_fit(build, cell, setting)
    swept = read_swept(build, cell, setting)
    sweep, path = swept.sweep, swept.path
    groups = need(need(sweep, "mis", path), "groups", path)
    if not isinstance(groups, list) or len(groups) != len(fit["groups"]):
        raise WardError(f"{path}: its MIS groups are not the fit's; rerun `ward-stack fit`")
    points = []
    for number, group in enumerate(groups):
        shown = f"{path} mis group {number}"
        if "skipped" in need(group, "skew", shown):
            continue
        points += [point | {"cell": cell} for point in study_group(number, group, fit, shown)]
    return sweep, points


def ps(value) -> str:
    return f"{value * 1e12:.4g}"


def report_paths(setting, build: Path) -> tuple[Path, Path]:
    """(report, picture): reports/reff.md and its picture for a set that sweeps every group's skew table, and the
    build's own copies for a set that samples groups, so that a sample never replaces the committed study."""
    if setting["skew"].get("groups") is None:
        return REPORT, PICTURE
    return build / SAMPLE / REPORT.name, build / SAMPLE / PICTURE.name


def sample_lines(setting) -> list[str]:
    named = setting["skew"].get("groups")
    if named is None:
        return []
    return ([f"This is the CI sample. Set {setting['name']} runs the skew experiment only on the groups named in "
             "its [skew] table, and each of them takes a table only where it speeds up at the primary-region point:",
             ""] + [f"- {name}" for name in named]
            + ["", "The study over every group is reports/reff.md, which `make reff-study` writes.", ""])


def report_lines(points, runs, command, loads, setting, state) -> list[str]:
    compared = [point for point in points if "error" in point]
    outside = [point for point in points if "error" not in point]
    optimistic = [point for point in compared if point["error"] > 0]
    sample = sample_lines(setting)
    lines = ["Generated by `ward-stack report reff`; rerun it rather than editing.", "",
             f"# Reff against ngspice over the skew experiment{' (CI sample)' if sample else ''}", ""] + sample + [
             "The TAU 2015 slides derate a MIS arc by Reff(R, N_MIS, Neff) (page 17), with Neff taken from the "
             "inputs' arrival times by a pseudo-current (page 24). This study puts that model beside ngspice on the "
             "sweep's skew experiment (page 33): 20 ps full-swing ramps, loads of 10, 20 and 40 fF, and aggressors "
             "late by 0 to 250 ps. R is the fit's R(slew, load) of the group and its skew victim, at the experiment's "
             "slew and load. Neff comes from each input's lone crossing and output transition at that load, with "
             f"k_tr = {K_TR} and pulses of unit area, and is clamped to [1, N_MIS]. ngspice's ratio is the group's "
             "d_MIS at those skews over the victim's lone d_SIS.", "",
             "The error is Reff - R_ngspice. A negative error predicts a faster arc than ngspice, which is "
             "pessimistic for hold, and a positive one is optimistic. The study is compared, not gated.", "",
             "## Run", "",
             f"Made by `{command}` at commit {state} on {datetime.date.today().isoformat()}, from the "
             f"sweeps and fits of set {setting['name']}:", ""]
    lines += [f"- {run}" for run in runs]
    lines += ["", "## Signed error per load", "",
              f"{len(compared)} points compared over {len({(p['cell'], p['group']) for p in compared})} groups, "
              f"{len(optimistic)} of them optimistic. {len(outside)} points lie outside the fit's domain and are not "
              f"compared. The picture reff.png beside this report holds the same histograms in bins of "
              f"{PICTURE_WIDTH:g}.", ""]
    for load in loads:
        values = [point["error"] for point in compared if point["load"] == load]
        lines += [f"### {load * 1e15:.4g} fF", ""]
        if not values:
            lines += ["No point compared at this load.", ""]
            continue
        lines += ["```", histogram.text(values, TEXT_WIDTH, "", f"Reff - R_ngspice at {load * 1e15:.4g} fF"), "```", ""]
    lines += ["## Per cell and tag", "",
              "| cell | tag | groups | points | least error | median | greatest error | optimistic |",
              "|---|---|---|---|---|---|---|---|"]
    for cell, tag in sorted({(point["cell"], point["tag"]) for point in compared}):
        values = [point["error"] for point in compared if point["cell"] == cell and point["tag"] == tag]
        count = len({point["group"] for point in compared if point["cell"] == cell and point["tag"] == tag})
        lines.append(f"| {cell.split('__')[-1]} | {tag} | {count} | {len(values)} | {min(values):+.4f} | "
                     f"{histogram.median(values):+.4f} | {max(values):+.4f} | {sum(value > 0 for value in values)} |")
    lines += ["", "## Optimistic points", "",
              "Each row holds one group, victim and load, and lists every optimistic point of it as the aggressors' "
              "skews in ps with the error.", ""]
    if optimistic:
        lines += ["| cell | group | tag | victim | load (fF) | points (skews: error) |", "|---|---|---|---|---|---|"]
        rows = {}
        for point in optimistic:
            rows.setdefault((point["cell"], point["group"], point["load"]), []).append(point)
        for (cell, _, load), found in sorted(rows.items()):
            first = found[0]
            text = "; ".join(f"{'/'.join(ps(skew) for skew in point['skews'])}: {point['error']:+.3f}" for point in found)
            lines.append(f"| {cell.split('__')[-1]} | {{{','.join(first['pins'])}}} | {first['tag']} | "
                         f"{first['victim']} | {load * 1e15:.4g} | {text} |")
    else:
        lines.append("None.")
    if outside:
        lines += ["", "## Points outside the fit's domain", ""]
        groups = sorted({(point["cell"], point["group"], tuple(point["pins"]), point["load"]) for point in outside})
        lines += [f"- {cell.split('__')[-1]} {{{','.join(pins)}}} at {load * 1e15:.4g} fF"
                  for cell, _, pins, load in groups]
    return lines


def report_reff(args) -> int:
    if not getattr(args, "set_name", None):
        raise WardError("report reff needs --set, the set that its sweep and fit were made with")
    # Take the source state before the picture is written, because the picture is a tracked file.
    setting, build, state = load_set(args.set_name), Path(args.build), source_state()
    points, runs = [], []
    for cell in args.cells:
        sweep, found = study_cell(build, cell, setting)
        points += found
        runs.append(f"{cell}: set {setting['name']}, commit {sweep.get('commit', 'unknown')}, "
                    f"{sweep.get('ngspice', 'ngspice version unknown')}, {sweep.get('date', 'date unknown')}")
    if not any("error" in point for point in points):
        raise WardError("no skew point of these cells lies in the fit's domain, so the study compares nothing")
    loads = setting["skew"]["loads"]
    command = f"ward-stack --build {args.build} report reff --set {args.set_name} --cells {','.join(args.cells)}"

    # write the picture, then the report
    report, picture = report_paths(setting, build)
    sampled = " (CI sample)" if setting["skew"].get("groups") is not None else ""
    groups = {f"{load * 1e15:.4g} fF": [point["error"] for point in points if "error" in point and point["load"] == load]
              for load in loads}
    picture.parent.mkdir(parents=True, exist_ok=True)
    histogram.png(picture, {name: values for name, values in groups.items() if values}, PICTURE_WIDTH, "",
                  f"Reff - R_ngspice over the skew experiment{sampled} (negative is pessimistic for hold)")
    write_whole(report, "\n".join(report_lines(points, runs, command, loads, setting, state)) + "\n")
    print(f"wrote {report} and {picture}{sampled}")
    for name, values in groups.items():
        if values:
            print(f"  {name}: {len(values)} points, Reff - R_ngspice from {min(values):+.4f} to {max(values):+.4f}, "
                  f"median {histogram.median(values):+.4f}, {sum(value > 0 for value in values)} optimistic")
    return 0
