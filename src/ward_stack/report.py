"""Extraction, discovery and NAND finding reports."""

import datetime
import json
import math
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

from .cells import read_swept
from .errors import WardError
from .files import write_whole
from .kit import Kit
from .logic import TAGS as GROUP_TAGS
from .provenance import check_inputs, file_digest, source_state
from .sets import load_set

KINDS = ("plain", "c", "rc")
LIMITS_FILE = Path("signoff") / "ward-stack.limits.toml"
LIMIT_KEYS = {"plain": "reference_plain_pct", "c": "reference_extracted_pct", "rc": "reference_extracted_pct"}
REPORT = Path("reports") / "extraction.md"
MARKER = "<!-- choice -->"
DISCOVERY_REPORT = Path("reports") / "discovery.md"
TAGS = tuple(GROUP_TAGS.values())
DISCOVERY_KEYS = ("cell", "netlist", "inputs", "outputs", "functions", "truth", "arcs", "senses")
DETAILED = ("sky130_fd_sc_hd__nand2_8", "sky130_fd_sc_hd__a22oi_2")     # cells whose every group the report lists
NAND_REPORT = Path("reports") / "nand-finding.md"
GROUP_KEYS = ("pin", "edge", "pins", "start", "tag", "n_mis", "aligned", "victims")
MOVES = {1: "fall", 0: "rise"}     # a pin that starts at 1 falls
VERDICTS = ("holds", "holds in part", "mirrored", "mirrored in part", "does not hold")
WIDTH = 110


def read_limits(path: Path = LIMITS_FILE) -> dict[str, float]:
    """The kit median error limit in percent of each netlist kind, from the locked limits file."""
    if not path.is_file():
        raise WardError(f"limits file {path} is missing")
    try:
        limits = tomllib.loads(path.read_text()).get("limits")
    except tomllib.TOMLDecodeError as error:
        raise WardError(f"{path} is not TOML: {error}") from None
    if not isinstance(limits, dict):
        raise WardError(f"{path} has no [limits] table")

    found = {}
    for kind, key in LIMIT_KEYS.items():
        value = limits.get(key)
        if value is None:
            raise WardError(f"{path}: [limits] has no {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 100:
            raise WardError(f"{path}: [limits] {key} = {value!r} is not a percentage above 0 and below 100")
        found[kind] = float(value)
    return found


def study_config(kind: str, cell: str, study: Path) -> Path:
    """A one-cell signoff configuration: this kind's netlist and library."""
    lines = [f'include = "{LIMITS_FILE.as_posix()}"', f'name = "study-{kind}-{cell}"', "",
             "[[corner]]", 'name = "tt"', "vdd = 1.8", "temp = 25", f'lib = ["{study}/{kind}/lib/tt/{cell}.lib"]', "",
             "[library]", f'cells = ["{cell}"]'] + ([f'parasitics = "{kind}"'] if kind != "plain" else [])
    path = study / kind / f"signoff-{cell}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, "\n".join(lines) + "\n")
    return path


def read_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise WardError(f"{path} cannot be read as JSON: {error}") from None
    if not isinstance(data, dict):
        raise WardError(f"{path} holds no JSON object")
    return data


def run_reference(kind: str, cell: str, study: Path) -> dict:
    config = study_config(kind, cell, study)
    out = study / kind / f"signoff-{cell}"
    try:
        done = subprocess.run(["signoff", "run", str(config), "--only", "reference", "--out", str(out)],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise WardError("signoff is not on PATH, so the reference check cannot run") from None

    # read the one kit median figure
    report = out / "report.json"
    if not report.is_file():
        raise WardError(f"signoff run {config} --only reference wrote no report.json:\n{done.stdout}{done.stderr}")
    data = read_json(report)
    figures = {name: value for name, value in data.get("figures", {}).items() if name.startswith("kit_median_error_tt_")}
    if len(figures) != 1:
        raise WardError(f"{report}: expected one kit median figure, found {sorted(figures)}; signoff said:\n{done.stdout[-2000:]}")
    name, value = figures.popitem()
    value = value.get("value") if isinstance(value, dict) else value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise WardError(f"{report}: figure {name} is {value!r}, not a number")

    status = data.get("checks", {}).get("reference", {}).get("status")
    if status not in ("pass", "fail"):
        raise WardError(f"{report}: the reference check has no pass or fail status")
    return {"figure": name, "value": float(value), "verdict": status, "config": str(config)}


def failed_flow(kind: str, cell: str, study: Path) -> str | None:
    """The error that stopped the cell's flow of this kind, from the logs that `make extraction-study` keeps, or
    None when the flow ran through or left no exit status."""
    status = study / kind / "log" / f"{cell}.exit"
    if not status.is_file():
        return None
    code = status.read_text().strip()
    if code == "0":
        return None

    # take the error from its own line to the end, past the progress bars that share its line
    log = study / kind / "log" / f"{cell}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    lines = [line for line in text.replace("\r", "\n").splitlines() if line.strip()]
    for index, line in enumerate(lines):
        start = line.find("ward-stack ")
        if start >= 0 and ": error: " in line[start:]:
            return "\n".join([line[start:]] + lines[index + 1:])
    return f"the flow stopped with exit status {code or 'unknown'} and printed no error (see {log})"


def report_text(rows, sweeps, limits, command, set_name, cells, failures=None, copied=None) -> list[str]:
    """The generated part of reports/extraction.md, up to the choice marker."""
    lines = [
        "# Extraction study", "",
        "This file is generated by `ward-stack report extraction`. You can edit the paragraphs below the choice",
        "marker, which are kept. The text above the marker is rewritten on every run.", "",
        "The study chooses the netlist that each cell is characterised on. A cell can be characterised on the kit's",
        "plain netlist, which has no parasitics, or on an extraction of its layout with parasitic capacitance (\"c\")",
        "or with parasitic resistance and capacitance (\"rc\"). For every netlist kind, the whole flow (netlists,",
        "discover, sweep and lib) is run on the same cells with the same set in build/study/KIND. The signoff",
        "`reference` check then compares the SIS tables of each library with the kit's tt tables, and the median",
        "error of that comparison is the figure given below. You can then pick for each cell the netlist whose library",
        "comes closest to the kit's. The limit of each figure is read from signoff/ward-stack.limits.toml",
        "(reference_plain_pct for plain netlists, reference_extracted_pct for extracted ones). Each cell runs its",
        "own flow, so that a failed flow costs only that cell's figure, which is then given as missing.", "",
        "## Results", "",
        "| netlist | cell | kit median error | limit | signoff `reference` |", "|---|---|---|---|---|"]
    for kind, cell, found in rows:
        if found is None:
            lines.append(f"| {kind} | {cell} | missing | {limits[kind]:g}% | not run |")
        else:
            lines.append(f"| {kind} | {cell} | {found['value']:.2f}% | {limits[kind]:g}% | {found['verdict']} |")

    # missing figures with their errors
    if failures:
        lines += [
            "", "## Missing figures", "",
            "The flow of each cell below stopped before its library was written, so that netlist kind has no figure",
            "for the cell. The error is the one that ward-stack printed, and the whole output of the flow is in",
            "build/study/KIND/log/CELL.log until the next study."]
        for (kind, cell), error in failures.items():
            lines += ["", f"{kind} netlist of {cell}:", "", "```text", error, "```"]

    lines += [
        "", "## Runs", "",
        "Every figure above comes from the sweep of its row below and from a signoff `reference` run at commit",
        f"{source_state()} on {datetime.date.today().isoformat()}.",
        f"The study used set {set_name} and the cells {', '.join(cells)}.",
        *([f"Its flows ran from a copy of src, decks and sets taken at {copied} when the study began, and",
           "build/study/code/tree.diff holds that copy's changes against its commit."] if copied else []),
        f"This file was written by `{command}`.",
        "You can build the study folders and write this file in one step with `make extraction-study`.",
        "A deck whose text and ngspice version match a deck run before is answered from the cache, so a sweep's",
        "numbers can be older than its commit.", "",
        "| netlist | cell | sweep commit | sweep date | ngspice |", "|---|---|---|---|---|"]
    for kind, cell, found in rows:
        if found is None:
            continue
        sweep = sweeps[kind, cell]
        lines.append(f"| {kind} | {cell} | {sweep.get('commit', 'unknown')} | {sweep.get('date', 'unknown')} | "
                     f"{sweep['ngspice']} |")

    lines += [
        "", "## Netlist of each cell", "",
        "The paragraphs below the marker are written, not generated. They say which netlist kind",
        "signoff/ward-stack.toml names for each cell, and why.", ""]
    return lines


def read_discovery(path: Path, cell: str, build) -> dict:
    """A discover JSON, checked for the keys and shapes that the comparison reads."""
    rerun = f"`ward-stack --build {build} discover {cell} --json`"
    if not path.is_file():
        raise WardError(f"{path} is missing: run {rerun} first")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WardError(f"{path} cannot be read as JSON ({error}): run {rerun} again") from None

    # check the parts the comparison reads
    garbled = f"{path} is not a discover JSON of {cell}"
    if not isinstance(data, dict):
        raise WardError(f"{garbled} (no JSON object): run {rerun} again")
    if missing := [key for key in DISCOVERY_KEYS if key not in data]:
        raise WardError(f"{garbled} (no {', '.join(missing)}): run {rerun} again")
    if data["cell"] != cell:
        raise WardError(f"{garbled} (it names {data['cell']!r}): run {rerun} again")
    outputs = data["outputs"]
    if not isinstance(outputs, list) or not all(isinstance(data[key], dict) and set(outputs) <= set(data[key])
                                                for key in ("functions", "truth", "senses")):
        raise WardError(f"{garbled} (functions, truth or senses lack an output): run {rerun} again")
    if not isinstance(data["arcs"], list) or not all(isinstance(arc, dict) and {"pin", "related_pin"} <= set(arc)
                                                     for arc in data["arcs"]):
        raise WardError(f"{garbled} (an arc has no pin or related_pin): run {rerun} again")

    # check the MIS group tags
    groups = data.get("groups", [])
    if not isinstance(groups, list):
        raise WardError(f"{garbled} (groups is not a list): run {rerun} again")
    for group in groups:
        tag = group.get("tag") if isinstance(group, dict) else None
        if tag not in TAGS:
            raise WardError(f"{path}: a group has tag {tag!r}, not one of {', '.join(TAGS)}")
    return data


def discovery_text(rows, liberty: str, command: str) -> list[str]:
    """The whole of reports/discovery.md."""
    lines = [
        "Generated by `ward-stack report discovery`; rerun it rather than editing.", "",
        "# Discovery compared with the shipped Liberty", "",
        "`ward-stack discover` derives the function, the conditional arcs and the timing_sense of every pin of a",
        "cell from its transistor netlist alone. This report compares that result with the cell in the kit's tt",
        "Liberty file, which is read and never copied. That file is the following, under the PDK root:", "",
        f"    {liberty}", "",
        "Three things are compared for every output pin:", "",
        "- the function, by truth table over the netlist's inputs (never as text),",
        "- the set of related_pins, taken from the netlist's arcs and from the Liberty's timing groups,",
        "- the timing_sense of each pin related on both sides. The Liberty's sense of a pin is the union over its",
        "  timing groups, so a pin with positive and negative groups is non_unate.", "",
        "Every mismatch is listed below as a finding, and so is an output found on one side only. A finding does",
        "not stop the command. A missing or unreadable discover JSON or Liberty cell does, and so does a shipped",
        "function that names a pin the netlist lacks.", "",
        "## Cells", "",
        "The arcs are the netlist's conditional arcs, one per related pin and sensitising state. The MIS groups",
        "are counted by tag from the groups list of each discover JSON.", "",
        "| cell | outputs | conditional arcs | speedup groups | slowdown groups | mixed groups | findings |",
        "|---|---|---|---|---|---|---|"]
    for cell, _, data, found in rows:
        tags = [sum(group["tag"] == tag for group in data.get("groups", [])) for tag in TAGS]
        lines.append(f"| {cell} | {' '.join(data['outputs'])} | {len(data['arcs'])} | "
                     + " | ".join(map(str, tags)) + f" | {len(found)} |")

    lines += ["", "## Findings", ""]
    if not any(found for *_, found in rows):
        lines += ["No cell has a finding.", ""]
    for cell, _, _, found in rows:
        if found:
            lines += [f"### {cell}", ""] + [f"- {line}" for line in found] + [""]

    lines += [
        "## Run", "",
        f"This file was written by `{command}` at commit {source_state()} on {datetime.date.today().isoformat()}.",
        "Each cell was read from the discover JSON below, which names the netlist it was discovered from.", "",
        "| cell | discover JSON | netlist |", "|---|---|---|"]
    for cell, path, data, _ in rows:
        lines.append(f"| {cell} | {path} | {data['netlist']} |")
    return lines


def read_confirmation(path: Path, cell: str, build, set_name: str) -> dict:
    """A confirmation record of `ward-stack discover --confirm`, checked for the keys the report reads."""
    rerun = f"`ward-stack --build {build} discover {cell} --confirm --set {set_name}`"
    data = read_json(path) if path.is_file() else None
    if data is None:
        raise WardError(f"{path} is missing: run {rerun} first")
    missing = [key for key in ("cell", "netlist", "points", "sign_floor", "arcs", "groups", "ranges", "commit", "date")
               if key not in data]
    if missing or data["cell"] != cell or not isinstance(data["groups"], list):
        raise WardError(f"{path} is not a confirmation record of {cell} (missing {', '.join(missing) or 'nothing'}): "
                        f"run {rerun} again")
    points = data["points"] if isinstance(data["points"], dict) else {}
    if not all(isinstance(points.get(name), dict) and {"slew", "load"} <= set(points[name]) for name in ("primary", "slow")):
        raise WardError(f"{path}: the primary-region or the slow point lacks its slew or load: run {rerun} again")
    for group in data["groups"]:
        if not {"pin", "edge", "pins", "start", "tag", "point", "slew", "load", "d_MIS", "victims"} <= set(group) or not all(
                {"pin", "d_SIS", "d_MIS - d_SIS", "holds"} <= set(victim) for victim in group["victims"]):
            raise WardError(f"{path}: a group or victim lacks its measured values: run {rerun} again")
    return data


def confirmation_text(records, set_name: str, detailed) -> list[str]:
    """The confirmation part of reports/discovery.md: a summary per cell, each tag's range, every group victim of
    the detailed cells, and every contradiction."""
    lines = [
        "## Confirmation in ngspice", "",
        f"`ward-stack discover --confirm --set {set_name}` runs every conditional arc once and checks that the output",
        "leaves one rail and ends within 10% of the other, which confirms its timing_sense. It then runs every MIS",
        "group with its pins aligned, and each victim alone on its reference arc, at the cell's maximum load. A",
        "speedup or mixed group runs at the primary-region point of the TAU 2015 slides (page 10), the fastest slew",
        "of the set's MIS grid. A slowdown group runs at the slowest slew of that grid, because a series stack slows",
        "only while both of its devices are partly on, which a fast ramp leaves no time for (the STA Mentor Guide",
        "page, Technical Explanation). A tag is confirmed for a victim when d_MIS - d_SIS is below minus the sign",
        "floor for a speedup or mixed group, or above the floor for a slowdown. A contradiction fails the command",
        "unless it stands on signoff/pending.", "",
        "| cell | primary-region point | slow point | arcs confirmed | group victims | tag holds | contradicts |",
        "|---|---|---|---|---|---|---|"]
    for cell, record in records:
        victims = [victim for group in record["groups"] for victim in group["victims"]]
        held = sum(victim["holds"] for victim in victims)
        lines.append(f"| {cell} | {point_text(record['points']['primary'])} | {point_text(record['points']['slow'])} | "
                     f"{len(record['arcs'])} | {len(victims)} | {held} | {len(victims) - held} |")

    # each tag's range
    lines += ["", "Each tag's victims span the range below. The worst victim of a slowdown is the least value, and the",
              "worst of a speedup or mixed group the greatest.", "",
              "| cell | tag | point | victims | tag holds | least d_MIS - d_SIS (ps) | greatest d_MIS - d_SIS (ps) |",
              "|---|---|---|---|---|---|---|"]
    for cell, record in records:
        for tag, entry in record["ranges"].items():
            least, greatest = entry["least"], entry["greatest"]
            lines.append(f"| {cell} | {tag} | {entry['point']} | {entry['victims']} | {entry['holds']} | "
                         f"{least['value'] * 1e12:+.2f} ({where_text(least)}) | "
                         f"{greatest['value'] * 1e12:+.2f} ({where_text(greatest)}) |")

    # every group of the detailed cells
    for cell, record in records:
        if cell not in detailed:
            continue
        lines += ["", f"### {cell}", "",
                  "Each row is one group at its point. The last column gives d_MIS - d_SIS in ps for each victim.", "",
                  "| output edge | pins | start | tag | point | d_MIS (ps) | d_MIS - d_SIS per victim (ps) |",
                  "|---|---|---|---|---|---|---|"]
        for group in record["groups"]:
            start = "".join(str(level) for level in group["start"].values())
            each = ", ".join(f"{victim['pin']} {victim['d_MIS - d_SIS'] * 1e12:+.2f}" + ("" if victim["holds"] else " (contradicts)")
                             for victim in group["victims"])
            lines.append(f"| {group['pin']} {group['edge']} | {' '.join(group['pins'])} | {start} | {group['tag']} | "
                         f"{point_text(group)} | {group['d_MIS'] * 1e12:.2f} | {each} |")

    # every contradiction
    lines += ["", "### Contradictions", ""]
    found = [(cell, record, group, victim) for cell, record in records for group in record["groups"]
             for victim in group["victims"] if not victim["holds"]]
    if not found:
        lines.append("none")
    else:
        lines += ["| cell | output edge | pins | start | tag | point | victim | d_MIS (ps) | d_SIS (ps) | d_MIS - d_SIS (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for cell, record, group, victim in found:
            start = "".join(str(level) for level in group["start"].values())
            lines.append(f"| {cell} | {group['pin']} {group['edge']} | {' '.join(group['pins'])} | {start} | {group['tag']} | "
                         f"{point_text(group)} | {victim['pin']} | {group['d_MIS'] * 1e12:.2f} | "
                         f"{victim['d_SIS'] * 1e12:.2f} | {victim['d_MIS - d_SIS'] * 1e12:+.2f} |")
    return lines


def point_text(point) -> str:
    return f"{point['slew'] * 1e12:.4g} ps, {point['load'] * 1e15:.4g} fF"


def where_text(where) -> str:
    return f"{where['edge']} {' '.join(where['pins'])} from {where['start']}, victim {where['victim']}"


def report_discovery(args):
    from .shipped import findings

    kit = Kit(args.kit)
    liberty = kit.liberty("tt")
    folder = Path(args.build) / "discover"

    # read every JSON before comparing any
    paths = [folder / f"{cell}.json" for cell in args.cells]
    datas = [read_discovery(path, cell, args.build) for path, cell in zip(paths, args.cells)]
    for path, cell, data in zip(paths, args.cells, datas):
        netlist = Path(data["netlist"])
        check_inputs(data, path, {"netlist": (file_digest(netlist, "netlist"), netlist)},
                     f"ward-stack --build {args.build} discover {cell} --json")
    rows = [(cell, path, data, findings(data, liberty)) for cell, path, data in zip(args.cells, paths, datas)]
    records = []
    if args.set_name:
        setting = load_set(args.set_name)
        folder = Path(args.build) / "confirm" / setting["name"]
        for cell, path in zip(args.cells, paths):
            record = read_confirmation(folder / f"{cell}.json", cell, args.build, args.set_name)
            netlist = Path(args.build) / record["netlist"]
            now = {"netlist": (file_digest(netlist, "netlist"), netlist), "set": (setting["digest"], setting["file"]),
                   "discovery": (file_digest(path, "discovery record"), path)}
            check_inputs(record, folder / f"{cell}.json", now,
                         f"ward-stack --build {args.build} discover {cell} --confirm --set {args.set_name}")
            records.append((cell, record))

    # write the report whole
    command = (f"ward-stack --build {args.build} report discovery --cells {','.join(args.cells)}"
               + (f" --set {args.set_name}" if args.set_name else ""))
    text = discovery_text(rows, f"{kit.name}/{liberty.relative_to(kit.root).as_posix()}", command)
    if records:
        run = text.index("## Run")
        text[run:run] = confirmation_text(records, args.set_name, DETAILED) + [""]
    DISCOVERY_REPORT.parent.mkdir(parents=True, exist_ok=True)
    write_whole(DISCOVERY_REPORT, "\n".join(text) + "\n")

    print(f"wrote {DISCOVERY_REPORT}")
    for cell, _, _, found in rows:
        print(f"  {cell}: {len(found)} finding{'' if len(found) == 1 else 's'}")
        for line in found:
            print(f"    {line}")
    return 0


def check_senses(discovery: dict, path: Path, rerun: str):
    """Refuses a discovery record without the outputs, senses and ungrouped pins that the NAND report reads."""
    senses, ungrouped = discovery.get("senses"), discovery.get("ungrouped")
    if not (isinstance(discovery.get("outputs"), list) and isinstance(senses, dict) and isinstance(ungrouped, dict)
            and all(isinstance(pins, dict) for pins in senses.values())
            and all(isinstance(pins, list) for pins in ungrouped.values())):
        raise WardError(f"{path} has no outputs, or no senses or ungrouped pins of each output: run `{rerun}` again")


def is_grid(value, rows: int, columns: int) -> bool:
    return (isinstance(value, list) and len(value) == rows
            and all(isinstance(row, list) and len(row) == columns and all(is_number(number) for number in row)
                    for row in value))


def is_number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_mis(sweep: dict, path: Path, cell: str, rerun: str):
    """The MIS section of a sweep result, checked for every key and shape that the NAND report reads."""
    missing = [key for key in ("cell", "ngspice", "commit", "date") if key not in sweep]
    if missing or sweep["cell"] != cell:
        raise WardError(f"{path} is not a sweep result of {cell} (missing {', '.join(missing) or 'nothing'}, "
                        f"cell {sweep.get('cell')!r}): run `{rerun}` again")
    mis = sweep.get("mis")
    if mis is None:
        raise WardError(f"{path} has no MIS section, as a sweep with --sis-only writes: run `{rerun}`")
    if not isinstance(mis, dict) or (missing := [key for key in ("slews", "loads", "primary", "groups") if key not in mis]):
        raise WardError(f"{path}: the MIS section lacks {', '.join(missing) if isinstance(mis, dict) else 'its keys'}: "
                        f"run `{rerun}` again")

    # find the primary-region point on the aligned grid
    slews, loads, primary = mis["slews"], mis["loads"], mis["primary"]
    for name, axis in (("slews", slews), ("loads", loads)):
        if not isinstance(axis, list) or not axis or not all(is_number(value) and value > 0 for value in axis):
            raise WardError(f"{path}: the MIS {name} are not a list of positive numbers: run `{rerun}` again")
    if not (isinstance(primary, dict) and is_number(primary.get("slew")) and is_number(primary.get("load"))
            and any(math.isclose(primary["slew"], slew, rel_tol=1e-9) for slew in slews)
            and any(math.isclose(primary["load"], load, rel_tol=1e-9) for load in loads)):
        raise WardError(f"{path}: the MIS primary-region point {primary!r} is not a point of the aligned grid: "
                        f"run `{rerun}` again")

    # check every group and victim
    if not isinstance(mis["groups"], list):
        raise WardError(f"{path}: the MIS groups are not a list: run `{rerun}` again")
    seen = set()
    for index, group in enumerate(mis["groups"]):
        if not isinstance(group, dict):
            raise WardError(f"{path}: MIS group {index} is not an object: run `{rerun}` again")
        shown = f"MIS group {index} ({group.get('pin')} {group.get('edge')} {' '.join(map(str, group.get('pins', [])))})"
        if missing := [key for key in GROUP_KEYS if key not in group]:
            raise WardError(f"{path}: {shown} lacks {', '.join(missing)}: run `{rerun}` again")
        pins, start = group["pins"], group["start"]
        if (not isinstance(pins, list) or len(pins) < 2 or not all(isinstance(pin, str) for pin in pins)
                or not isinstance(start, dict) or not all(pin in start for pin in pins)
                or not all(level in (0, 1) for level in start.values())):
            raise WardError(f"{path}: {shown} has no start level of 0 or 1 for each of its pins: run `{rerun}` again")
        if len({start[pin] for pin in pins}) != 1:
            raise WardError(f"{path}: {shown} has pins that start at different levels, and groups whose pins move in "
                            f"opposite directions are not built: run `{rerun}` again")
        if group["edge"] not in ("rise", "fall") or not isinstance(group["pin"], str):
            raise WardError(f"{path}: {shown} has no output pin or no rise or fall edge: run `{rerun}` again")
        if (key := (group["pin"], frozenset(pins), tuple(sorted(start.items())))) in seen:
            raise WardError(f"{path}: {shown} from {start_text(group)} is there twice: run `{rerun}` again")
        seen.add(key)
        if not isinstance(group["aligned"], dict) or not is_grid(group["aligned"].get("d_MIS"), len(slews), len(loads)):
            raise WardError(f"{path}: {shown} has no aligned d_MIS of {len(slews)} slews by {len(loads)} loads: "
                            f"run `{rerun}` again")
        victims = group["victims"]
        if not isinstance(victims, list) or not victims:
            raise WardError(f"{path}: {shown} has no victims: run `{rerun}` again")
        for victim in victims:
            aligned = victim.get("aligned") if isinstance(victim, dict) else None
            if (not isinstance(aligned, dict) or victim.get("pin") not in pins
                    or not is_grid(aligned.get("d_SIS"), len(slews), len(loads))):
                raise WardError(f"{path}: a victim of {shown} lacks its pin or its aligned d_SIS of {len(slews)} slews "
                                f"by {len(loads)} loads: run `{rerun}` again")


def measured_groups(mis: dict, floor: float) -> list[dict]:
    """Per group: its input direction, d_MIS - d_SIS of each victim at the primary-region point, and the count of
    the grid's points (victims x points) below -floor, within +-floor and above +floor."""
    row = next(k for k, slew in enumerate(mis["slews"]) if math.isclose(slew, mis["primary"]["slew"], rel_tol=1e-9))
    column = next(k for k, load in enumerate(mis["loads"]) if math.isclose(load, mis["primary"]["load"], rel_tol=1e-9))
    entries = []
    for group in mis["groups"]:
        primary, values = [], []
        for victim in group["victims"]:
            differences = [[mis_delay - sis_delay for mis_delay, sis_delay in zip(mis_row, sis_row)]
                           for mis_row, sis_row in zip(group["aligned"]["d_MIS"], victim["aligned"]["d_SIS"])]
            primary.append((victim["pin"], differences[row][column]))
            values += [value for line in differences for value in line]
        below = sum(value < -floor for value in values)
        above = sum(value > floor for value in values)
        entries.append({"group": group, "inputs": MOVES[group["start"][group["pins"][0]]], "primary": primary,
                        "below": below, "within": len(values) - below - above, "above": above, "points": len(values)})
    return entries


def pair_groups(entries: list[dict]) -> tuple[list, list]:
    """([(falling-input entry, rising-input entry)] of the groups with the same output, pins and other inputs'
    levels, in the order of the falling-input groups; [entries with no partner])."""
    keys, keyed = [], {}
    for entry in entries:
        group = entry["group"]
        side = tuple(sorted((pin, level) for pin, level in group["start"].items() if pin not in group["pins"]))
        keys.append((group["pin"], frozenset(group["pins"]), side))
        keyed.setdefault(keys[-1], {})[entry["inputs"]] = entry
    pairs = [(entry, keyed[key]["rise"]) for key, entry in zip(keys, entries)
             if entry["inputs"] == "fall" and "rise" in keyed[key]]
    alone = [entry for key, entry in zip(keys, entries) if len(keyed[key]) == 1]
    return pairs, alone


def finding(falling: dict, rising: dict) -> tuple[str, str]:
    """(verdict, its wording) of a pair. The finding holds when the falling inputs are faster than the floor at every
    point of the grid and the rising inputs at none, and holds in part when the rising inputs are faster at some
    points but not all. It is mirrored when the rising inputs meet the parallel devices instead (a NOR network), so
    that they are faster at every point and the falling inputs at none, or at some (mirrored in part)."""
    if falling["below"] == falling["points"] and rising["below"] < rising["points"]:
        if rising["below"]:
            return "holds in part", f"holds in part, rising inputs are faster at {rising['below']} of {rising['points']} points"
        return "holds", "holds"
    if rising["below"] == rising["points"] and falling["below"] < falling["points"]:
        if falling["below"]:
            return ("mirrored in part", f"mirrored in part, falling inputs are faster at {falling['below']} of "
                                        f"{falling['points']} points")
        return "mirrored", "mirrored"
    if falling["below"] == falling["points"]:
        return "does not hold", "does not hold, rising inputs are faster at every point as well"
    slower = falling["points"] - falling["below"]
    return "does not hold", f"does not hold, falling inputs are not faster at {slower} of {falling['points']} points"


def tally_text(verdicts: list[str]) -> str:
    """'holds for 6, is mirrored for 4 and does not hold for 5' from the verdicts of some pairs."""
    parts = [f"{'is ' if verdict.startswith('mirrored') else ''}{verdict} for {verdicts.count(verdict)}"
             for verdict in VERDICTS if verdict in verdicts]
    return ", ".join(parts[:-1]) + (" and " if len(parts) > 1 else "") + parts[-1]


def start_text(group) -> str:
    return "".join(str(level) for level in group["start"].values())


def victims_text(entry) -> str:
    return ", ".join(f"{pin} {value * 1e12:+.2f}" for pin, value in entry["primary"])


def cell_lines(cell: str, discovery: dict, mis: dict, entries: list, pairs: list, alone: list, floor_ps: str) -> list[str]:
    """The section of one cell: which inputs drive each output edge, what its pairs show, one table of its groups,
    and a line where the cell or an edge gives no pair."""
    lines = [f"### {cell}", ""]
    if not entries:
        ungrouped = [pin for pins in discovery["ungrouped"].values() for pin in pins]
        reason = (f"Its {' and '.join(ungrouped)} {'pin is' if len(ungrouped) == 1 else 'pins are'} non_unate, and "
                  "groups whose pins move in opposite directions are not built yet. Discovery found no group among "
                  "its other inputs either." if ungrouped else "Discovery found no inputs that switch its output "
                                                               "together.")
        return lines + [textwrap.fill(f"The sweep holds no MIS group of this cell, so it gives no pair. {reason}",
                                      WIDTH), ""]

    # say which inputs drive each output edge
    drives = {}
    for entry in entries:
        drives.setdefault((entry["group"]["pin"], entry["group"]["edge"]), set()).add(entry["inputs"])
    words = {"fall": "falling", "rise": "rising"}
    said = ", and ".join(f"{' and '.join(words[inputs] for inputs in sorted(found))} inputs drive {pin} {edge}"
                         for (pin, edge), found in drives.items())
    senses = {sense for pins in discovery["senses"].values() for sense in pins.values()}
    sentences = ([f"The cell is {senses.pop()}."] if len(senses) == 1 else []) + [
        f"{said[0].upper()}{said[1:]}.",
        f"Start vectors give {' '.join(entries[0]['group']['start'])} in that order, and the primary-region point is "
        f"{point_text(mis['primary'])}."]

    # sum up what its pairs show
    verdicts = [finding(falling, rising)[0] for falling, rising in pairs]
    if len(pairs) == 1:
        sentences.append(f"For its one pair, the finding {'is ' if verdicts[0].startswith('mirrored') else ''}{verdicts[0]}.")
    elif pairs:
        sentences.append(f"Of its {len(pairs)} pairs, the finding {tally_text(verdicts)}.")
    failed = [falling["group"]["tag"] for (falling, _), verdict in zip(pairs, verdicts) if verdict == "does not hold"]
    if failed:
        tags = [f"{tag} ({failed.count(tag)})" for tag in TAGS if tag in failed]
        sentences.append(f"The falling-input groups of the pairs where it does not hold are tagged "
                         f"{', '.join(tags[:-1]) + ' and ' if len(tags) > 1 else ''}{tags[-1]}.")
    for pin in discovery["outputs"]:
        for edge in ("rise", "fall"):
            if (pin, edge) not in drives:
                sentences.append(f"{pin} {edge} has no MIS group, so no pair of this cell compares it.")
    if alone:
        sentences.append("These groups have no group of the same pins and other inputs in the opposite direction, so "
                         "they give no pair: " + "; ".join(f"{entry['group']['pin']} {entry['group']['edge']} "
                                                           f"{' '.join(entry['group']['pins'])} from "
                                                           f"{start_text(entry['group'])}" for entry in alone) + ".")

    # list its groups in one table
    lines += [textwrap.fill(" ".join(sentences), WIDTH), "",
              f"| output edge | inputs | pins | start | tag | N_MIS | d_MIS - d_SIS at the primary-region point (ps) "
              f"| below -{floor_ps} ps | within ±{floor_ps} ps | above +{floor_ps} ps |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        group = entry["group"]
        lines.append(f"| {group['pin']} {group['edge']} | {entry['inputs']} | {' '.join(group['pins'])} | "
                     f"{start_text(group)} | {group['tag']} | {group['n_mis']} | {victims_text(entry)} | "
                     f"{entry['below']} | {entry['within']} | {entry['above']} |")
    return lines + [""]


def nand_text(cells: list, floor: float, command: str, set_name: str) -> list[str]:
    """The whole of reports/nand-finding.md."""
    floor_ps = f"{floor * 1e12:g}"
    lines = [
        "Generated by `ward-stack report nand`; rerun it rather than editing.", "",
        "# The NAND finding in the MIS sweep", "",
        "When both inputs of a 2-input NAND fall together, its two parallel pfets turn on at once and the output",
        "rises faster than when one input falls alone. When both inputs rise together, the output falls through two",
        "series nfets, which gain nothing from switching together and can be slowed down. The speedup shortens a",
        "path's minimum delay, which is why MIS is applied to hold and not to setup (the STA Mentor Guide page,",
        "Technical Explanation). This report reads the finding from the aligned MIS grid of the sweep, for every",
        "group of every cell and in both input directions.", "",
        "The input direction of a group is read from its start vector, since a pin that starts at 1 falls. Each",
        "victim's d_MIS - d_SIS is formed at every point of the aligned grid from the group's aligned d_MIS and the",
        "victim alone on its reference arc at the same slew and load, so a negative value means that switching",
        "together is faster. The table of each cell gives that value at the primary-region point (the fastest slew",
        "and the largest load of the grid, the TAU 2015 slides' primary region of MIS concern, page 10). It then",
        f"counts the grid's points, every victim at every point, against the {floor_ps} ps sign floor of the set",
        "([mis] sign_floor).", "",
        "A pair is two groups of the same output and pins whose other inputs stand at the same levels, one with",
        "falling and one with rising inputs. The finding holds for a pair when its falling inputs are faster than",
        f"-{floor_ps} ps at every point of the grid and its rising inputs at none. It holds in part when the rising",
        "inputs are faster at some points but not at all of them. Where the falling inputs of a pair meet series",
        "pfets and the rising inputs parallel nfets (the NOR network of an AOI or OAI cell), the finding is",
        "mirrored: the rising inputs are faster at every point, and the falling inputs at none, or at some (mirrored",
        "in part).", "",
        "In a positive_unate cell, falling inputs drive the falling output. Its first stage inverts, as every static",
        "CMOS stage does, so the falling inputs meet the pfets of that stage and drive its inner node up as in the",
        "NAND, and the output stage passes a speedup there on as a faster falling output (the TAU 2015 slides show",
        "this for an AND3 on page 11).", "",
        "## Cells", ""]
    for cell, _, sweep, discovery, entries, pairs, alone in cells:
        lines += cell_lines(cell, discovery, sweep["mis"], entries, pairs, alone, floor_ps)

    # set the pairs side by side
    every = [(cell, falling, rising) for cell, *_, pairs, _ in cells for falling, rising in pairs]
    lines += ["## Pairs", ""]
    if every:
        lines += [f"Of the {len(every)} pairs, the finding "
                  f"{tally_text([finding(falling, rising)[0] for _, falling, rising in every])}. Each side gives its",
                  "output edge, its tag and each victim's d_MIS - d_SIS in ps at the primary-region point.", "",
                  "| cell | pins | other inputs | falling inputs | rising inputs | finding |", "|---|---|---|---|---|---|"]
    else:
        lines.append("No cell gives a pair.")
    for cell, falling, rising in every:
        group = falling["group"]
        other = " ".join(f"{pin}={level}" for pin, level in group["start"].items() if pin not in group["pins"]) or "none"
        sides = [f"{entry['group']['pin']} {entry['group']['edge']}, {entry['group']['tag']}: {victims_text(entry)}"
                 for entry in (falling, rising)]
        lines.append(f"| {cell} | {' '.join(group['pins'])} | {other} | {sides[0]} | {sides[1]} | "
                     f"{finding(falling, rising)[1]} |")

    lines += [
        "", "## Run", "",
        f"This file was written by `{command}` at commit {source_state()} on {datetime.date.today().isoformat()}.",
        f"It read the sweep results of set {set_name} below, and each was checked against the netlist, set file and",
        "discovery record it was made from. A deck whose text and ngspice version match a deck run before is",
        "answered from the cache, so a sweep's numbers can be older than its commit.", "",
        "| cell | sweep result | sweep commit | sweep date | ngspice |", "|---|---|---|---|---|"]
    for cell, path, sweep, *_ in cells:
        lines.append(f"| {cell} | {path} | {sweep['commit']} | {sweep['date']} | {sweep['ngspice']} |")
    return lines


def report_nand(args):
    if not getattr(args, "set_name", None):
        raise WardError("report nand needs --set, the set that its sweep results were made with")
    setting = load_set(args.set_name)
    floor = setting["mis"]["sign_floor"]
    build = Path(args.build)

    # read and check every cell before writing
    cells, prefix = [], f"ward-stack --build {build}"
    for cell in args.cells:
        swept = read_swept(build, cell, setting, check_senses, prefix, args.set_name)
        check_mis(swept.sweep, swept.path, cell, f"{prefix} sweep --set {args.set_name} --cells {cell}")
        entries = measured_groups(swept.sweep["mis"], floor)
        cells.append((cell, swept.path, swept.sweep, swept.discovery.record, entries, *pair_groups(entries)))

    # write the report whole
    command = f"ward-stack --build {args.build} report nand --set {args.set_name} --cells {','.join(args.cells)}"
    NAND_REPORT.parent.mkdir(parents=True, exist_ok=True)
    write_whole(NAND_REPORT, "\n".join(nand_text(cells, floor, command, args.set_name)) + "\n")

    print(f"wrote {NAND_REPORT}")
    for cell, _, _, _, entries, pairs, _ in cells:
        verdicts = [finding(falling, rising)[0] for falling, rising in pairs]
        said = f"the finding {tally_text(verdicts)}" if pairs else "no pair"
        print(f"  {cell}: {len(entries)} group{'' if len(entries) == 1 else 's'}, "
              f"{len(pairs)} pair{'' if len(pairs) == 1 else 's'}, {said}")
    return 0


def cli_report(args):
    if args.kind == "discovery":
        return report_discovery(args)
    if args.kind == "nand":
        return report_nand(args)
    if args.kind == "reff":
        from .reff import report_reff
        return report_reff(args)
    if args.kind == "fit":
        from .fit_report import report_fit
        return report_fit(args)
    if args.kind == "accuracy":
        from .accuracy import report_accuracy
        return report_accuracy(args)
    if args.kind != "extraction":
        raise WardError(f"unknown report {args.kind!r}: built reports are: extraction, discovery, nand, reff, fit, "
                        f"accuracy")
    if not getattr(args, "set_name", None):
        raise WardError("report extraction needs --set, the set its study was swept with")
    limits = read_limits()
    study, cells = Path(args.build) / "study", args.cells

    # check the study, then run signoff on each library
    rows, sweeps, failures = [], {}, {}
    for kind in KINDS:
        for cell in cells:
            error = failed_flow(kind, cell, study)
            if error is not None:
                failures[kind, cell] = error
                rows.append((kind, cell, None))
                continue
            if not (study / kind / "lib" / "tt" / f"{cell}.lib").is_file():
                raise WardError(f"{study}/{kind}/lib/tt/{cell}.lib is missing: build the study first (make extraction-study)")
            sweep_json = study / kind / "sweep" / args.set_name / f"{cell}.json"
            if not sweep_json.is_file():
                raise WardError(f"{sweep_json} is missing: build the study first (make extraction-study)")
            sweeps[kind, cell] = read_json(sweep_json)
            if "ngspice" not in sweeps[kind, cell]:
                raise WardError(f"{sweep_json} names no ngspice version: run the study's sweep again")
            rows.append((kind, cell, run_reference(kind, cell, study)))

    # write the report, keeping the written paragraphs
    command = f"ward-stack --build {args.build} report extraction --set {args.set_name} --cells {','.join(cells)}"
    copy = study / "code" / "source-state"
    copied = copy.read_text().strip() if copy.is_file() else None
    lines = report_text(rows, sweeps, limits, command, args.set_name, cells, failures, copied)
    keep = ""
    if REPORT.is_file() and MARKER in REPORT.read_text():
        keep = REPORT.read_text().split(MARKER, 1)[1]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    write_whole(REPORT, "\n".join(lines) + MARKER + keep)

    print(f"wrote {REPORT}")
    for kind, cell, found in rows:
        if found is None:
            print(f"  {kind:5s} {cell}: missing, {failures[kind, cell].splitlines()[0]}")
        else:
            print(f"  {kind:5s} {cell}: {found['value']:.2f}%  (reference {found['verdict']})")
    if failures:
        print(f"ward-stack report: {len(failures)} of {len(rows)} figures are missing, because their flows failed",
              file=sys.stderr)
        return 1
    return 0
