"""Extraction and discovery reports."""

import datetime
import json
import subprocess
import sys
import tomllib
from pathlib import Path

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


def cli_report(args):
    if args.kind == "discovery":
        return report_discovery(args)
    if args.kind != "extraction":
        raise WardError(f"unknown report {args.kind!r}: built reports are: extraction, discovery")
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
