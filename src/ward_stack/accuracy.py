"""SIS accuracy report."""

import csv
import datetime
import math
from collections import Counter
from pathlib import Path

from . import histogram
from .errors import WardError
from .files import read_lines, write_whole
from .provenance import file_digest, read_result
from .sets import load_set

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ITEM_KINDS = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
              ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
CORNER = "tt"
COLUMNS = ("cell", "arc", "table", "index", "own_ps", "kit_ps")
REPORT = Path("reports/sis-accuracy.md")
PICTURES = Path("reports/sis-accuracy")

# Bins in percent. Beyond the limits, values are counted in open bins: a kit delay near zero or below it (nand2_8
# A-Y@B cell_fall at the slowest slew is -28.1 ps in the kit) gives errors of hundreds of percent. The ngspice limit
# is the 5% bound of the arcs check.
SOURCES = {
    "kit": {"text": 5.0, "picture": 2.0, "limit": 50.0, "heading": "own minus kit over |kit|"},
    "ngspice": {"text": 0.5, "picture": 0.2, "limit": 5.0, "heading": "table minus ngspice over |ngspice|"},
}


def number(text, what):
    """A finite number from a CSV field or a JSON value."""
    if isinstance(text, bool):
        raise WardError(f"{what} is {text!r}, not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WardError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise WardError(f"{what} is {text!r}, not a finite number")
    return value


def error_pct(value, base, what) -> float:
    """(value - base) / |base| in percent, so that a positive error is the slower one whatever the sign of base."""
    if base == 0:
        raise WardError(f"{what} is compared with 0 ps, so it has no relative error")
    return (value - base) / abs(base) * 100


def read_reference(path: Path, cells) -> tuple[dict, dict]:
    """({(cell, table): [error in percent]} of the listed cells, {other cell: rows}) from models/reference.tt.csv."""
    if not path.is_file():
        raise WardError(f"{path} is missing: run `signoff run signoff/ward-stack.toml` first")
    reader = csv.reader(read_lines(path, "signoff reference table"))

    # find the columns by name
    header = next(reader, None)
    if not header:
        raise WardError(f"{path} is empty")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise WardError(f"{path} has no column {', '.join(missing)} (its columns: {', '.join(header)})")
    where = {name: header.index(name) for name in COLUMNS}

    # read every row
    errors, others = {(cell, kind): [] for cell in cells for kind in KINDS}, Counter()
    for row in reader:
        line = reader.line_num
        if not row:
            continue
        if len(row) != len(header):
            raise WardError(f"{path} line {line}: {len(row)} fields where the header has {len(header)}")
        field = {name: row[where[name]].strip() for name in COLUMNS}
        if not field["cell"] or not field["arc"]:
            raise WardError(f"{path} line {line}: no cell or arc name")
        if field["table"] not in KINDS:
            raise WardError(f"{path} line {line}: table {field['table']!r} is none of {', '.join(KINDS)}")
        if not all(part.isdigit() for part in field["index"].split()) or not field["index"].split():
            raise WardError(f"{path} line {line}: index {field['index']!r} is not whole numbers")
        own = number(field["own_ps"], f"{path} line {line}: own_ps")
        kit = number(field["kit_ps"], f"{path} line {line}: kit_ps")
        if field["cell"] not in cells:
            others[field["cell"]] += 1
            continue
        errors[field["cell"], field["table"]].append(error_pct(own, kit, f"{path} line {line}: own_ps"))
    for (cell, kind), values in errors.items():
        if not values:
            raise WardError(f"{path} has no {kind} row of {cell}")
    return errors, others


def item_value(item, key, shown):
    """table_ps, or ngspice_ps, which signoff gives as a number or a list of equal numbers."""
    if key not in item:
        raise WardError(f"{shown} has no {key}")
    value = item[key]
    values = value if isinstance(value, list) else [value]
    for entry in values:
        if isinstance(entry, bool) or not isinstance(entry, (int, float)):
            raise WardError(f"{shown} {key} is {value!r}, not a number or a list of numbers")
    values = [number(entry, f"{shown} {key}") for entry in values]
    if len(set(values)) != 1:
        raise WardError(f"{shown} {key} is {value!r}, not one value")
    return values[0]


def need(data, key, shown):
    if not isinstance(data, dict) or key not in data:
        raise WardError(f"{shown} has no key {key!r}")
    return data[key]


def read_arcs(path: Path, cells) -> tuple[dict, dict, dict]:
    """({(cell, table): [error in percent]}, {(cell, table): [points on the grid, between]}, {what: items not
    compared}) from the arcs check in report.json."""
    report, _ = read_result(path, "signoff run signoff/ward-stack.toml")
    items = need(need(need(report, "checks", path), "arcs", f"{path} checks"), "items", f"{path} checks.arcs")
    if not isinstance(items, list):
        raise WardError(f"{path} checks.arcs.items is not a list")

    errors = {(cell, kind): [] for cell in cells for kind in KINDS}
    points = {(cell, kind): [0, 0] for cell in cells for kind in KINDS}
    others = Counter()
    for position, item in enumerate(items):
        name = need(item, "name", f"{path} arcs item {position}")
        shown = f"{path} arcs item {name!r}"
        parts = name.split("/") if isinstance(name, str) else []
        if len(parts) < 3:
            raise WardError(f"{path} arcs item {position}: name {name!r} is not CELL/CORNER/KIND/...")
        cell, corner, kind = parts[:3]

        # count what is not compared
        if kind not in ("delay", "slew"):
            others[f"arcs items of kind {kind}"] += 1
            continue
        if len(parts) not in (5, 6) or (len(parts) == 6 and parts[5] != "between") or parts[4] not in ("rise", "fall"):
            raise WardError(f"{shown} is not CELL/CORNER/{kind}/ARC/EDGE or CELL/CORNER/{kind}/ARC/EDGE/between")
        table, ngspice = item_value(item, "table_ps", shown), item_value(item, "ngspice_ps", shown)
        if corner != CORNER:
            others[f"arcs timing items at corner {corner}"] += 1
            continue
        if cell not in cells:
            others[f"arcs timing items of {cell}"] += 1
            continue

        # file the error under its table
        key = (cell, ITEM_KINDS[kind, parts[4]])
        errors[key].append(error_pct(table, ngspice, f"{shown} table_ps"))
        points[key][len(parts) == 6] += 1
    for (cell, kind), values in errors.items():
        if not values:
            raise WardError(f"{path} has no arcs item of {cell} for {kind}")
    return errors, points, others


def run_lines(report_path: Path, build: Path, cells, setting) -> list[str]:
    """What identifies the signoff run and the build it judged: the report's tool, configuration, verdict and
    library digests, which must match build/lib/tt, and the sweep results' commit, date and ngspice."""
    report, _ = read_result(report_path, "signoff run signoff/ward-stack.toml")
    version, name = need(report, "version", report_path), need(report, "name", report_path)
    verdict, not_run = need(report, "verdict", report_path), need(report, "not_run", report_path)
    inputs, checks = need(report, "inputs", report_path), need(report, "checks", report_path)
    figures = need(report, "figures", report_path)
    when = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)

    # tie each judged library to this build
    runs = set()
    for cell in cells:
        library = build / "lib" / CORNER / f"{cell}.lib"
        judged = inputs.get(library.as_posix()) if isinstance(inputs, dict) else None
        if judged is None:
            raise WardError(f"{report_path} inputs have no {library}, so signoff did not judge this build's {cell}")
        if file_digest(library, "library") != judged:
            raise WardError(f"{library} is not the library that {report_path} judged (its SHA-256 differs): "
                            f"run signoff again")
        sweep_path = build / "sweep" / setting["name"] / f"{cell}.json"
        sweep, _ = read_result(sweep_path, f"ward-stack sweep --set {setting['name']} --cells {cell}")
        ngspice = str(sweep.get("ngspice", "an unknown ngspice")).split(" : ")[0]
        runs.add(f"commit {sweep.get('commit', 'unknown')} on {sweep.get('date', 'an unknown date')} with {ngspice}")

    # name the checks whose outputs are read, and the gated medians
    status = {check: need(need(checks, check, f"{report_path} checks"), "status", f"{report_path} checks.{check}")
              for check in ("reference", "arcs")}
    medians = []
    for figure in sorted(figures):
        if figure.startswith("kit_median_error_"):
            kind = figure.removeprefix("kit_median_error_").removesuffix("_pct").replace("_", " ")
            medians.append(f"{kind} {item_value(figures, figure, f'{report_path} figures'):.2f}%")
    lines = [f"- signoff {version}, configuration `{name}`, verdict {verdict}"
             + (f" (not run: {', '.join(not_run)})" if not_run else "")
             + f", {report_path} last written {when:%Y-%m-%d %H:%M} UTC.",
             f"- The `reference` check gave {status['reference']}, with the kit median errors "
             f"{', '.join(medians) or 'none'}, and the `arcs` check gave {status['arcs']}.",
             f"- The {len(cells)} libraries in {build / 'lib' / CORNER} have the SHA-256 digests that report.json "
             f"records for them, so they are the libraries that this run judged.",
             f"- Their sweep of set {setting['name']}: {'; '.join(sorted(runs))}."]
    return lines


def short(cell: str) -> str:
    return cell.split("__")[-1]


def report_text(cells, kit, arcs, points, skipped, runs, command) -> list[str]:
    lines = ["Generated by `ward-stack report accuracy`; rerun it rather than editing.", "",
             "# SIS accuracy", "",
             "Each SIS table is compared in two ways. signoff's `reference` check puts every entry of the library's "
             "cell_rise, cell_fall, rise_transition and fall_transition tables beside the kit's shipped tt tables, and "
             "gates the median of the unsigned error over the cells of each netlist kind. "
             "signoff's `arcs` check simulates every arc again in ngspice at one point on the table's grid and one "
             "between grid points, and compares the value that the table gives there.", "",
             "The errors here are signed, in percent, and taken per cell and table. Against the kit the error is "
             "(own - kit) / |kit|, and against ngspice it is (table - ngspice) / |ngspice|. A positive error means "
             "that the library is slower than the kit, or than ngspice. The worst error is the one of the greatest "
             "magnitude, given with its sign. The divisor is the magnitude because a few kit delays are negative. "
             "signoff gates the median of the unsigned error, so the medians here differ from its figure.", "",
             "## Run", "", f"Made by `{command}` from the signoff run whose outputs are "
                              "models/reference.tt.csv and report.json:", ""]
    lines += runs
    lines += ["", "## Median and worst error", "",
              "| cell | table | kit entries | kit median | kit worst | ngspice points (on, between) | ngspice median | "
              "ngspice worst |", "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for kind in KINDS:
            own, simulated = kit[cell, kind], arcs[cell, kind]
            on, between = points[cell, kind]
            lines.append(f"| {short(cell)} | {kind} | {len(own)} | {histogram.median(own):+.2f}% | "
                         f"{histogram.worst(own):+.2f}% | {len(simulated)} ({on}, {between}) | "
                         f"{histogram.median(simulated):+.3f}% | {histogram.worst(simulated):+.3f}% |")
    lines += ["", "## Histograms", "",
              f"Each cell has one picture with a panel per table, against the kit on the left (bins of "
              f"{SOURCES['kit']['picture']:g}%) and against ngspice on the right (bins of "
              f"{SOURCES['ngspice']['picture']:g}%). Errors beyond {SOURCES['kit']['limit']:g}% and "
              f"{SOURCES['ngspice']['limit']:g}% are counted in red bars just outside the limit. The command prints "
              f"the same histograms as text.", ""]
    lines += [f"- [{short(cell)}](sis-accuracy/{cell}.png)" for cell in cells]
    if skipped:
        lines += ["", "## Not compared", "",
                  "These rows and items of the two files are outside the cells and tables that this report covers:", ""]
        lines += [f"- {what}: {count}" for what, count in sorted(skipped.items())]
    return lines


def histogram_text(values, source, label) -> str:
    setting = SOURCES[source]
    shown = histogram.text(values, setting["text"], "%", label, limit=setting["limit"])
    return f"{shown}\nworst {histogram.worst(values):+.3f} %"


def report_accuracy(args) -> int:
    if not getattr(args, "set_name", None):
        raise WardError("report accuracy needs --set, the set that the judged libraries were swept with")
    setting, build, cells = load_set(args.set_name), Path(args.build), args.cells
    signoff = build / "signoff" / "ward-stack"

    # read both files whole before writing
    kit, other_rows = read_reference(signoff / "models" / f"reference.{CORNER}.csv", cells)
    arcs, points, skipped = read_arcs(signoff / "report.json", cells)
    skipped.update({f"reference rows of {cell}": count for cell, count in other_rows.items()})
    runs = run_lines(signoff / "report.json", build, cells, setting)

    # print the text histograms
    for cell in cells:
        print(f"{cell}")
        for kind in KINDS:
            print(histogram_text(kit[cell, kind], "kit", f"{short(cell)} {kind}, (own - kit) / |kit|"))
            print(histogram_text(arcs[cell, kind], "ngspice", f"{short(cell)} {kind}, (table - ngspice) / |ngspice|"))
            print()

    # write one picture per cell, then the report
    PICTURES.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        columns = [histogram.Column({kind: values[cell, kind] for kind in KINDS}, SOURCES[source]["picture"], "%",
                                    SOURCES[source]["heading"], SOURCES[source]["limit"])
                   for source, values in (("kit", kit), ("ngspice", arcs))]
        title = f"{short(cell)}: signed SIS error against the kit and against ngspice (positive is slower)"
        histogram.png_columns(PICTURES / f"{cell}.png", columns, title)
    command = f"ward-stack --build {args.build} report accuracy --set {args.set_name} --cells {','.join(cells)}"
    write_whole(REPORT, "\n".join(report_text(cells, kit, arcs, points, skipped, runs, command)) + "\n")
    print(f"wrote {REPORT} and {len(cells)} pictures in {PICTURES}")
    return 0
