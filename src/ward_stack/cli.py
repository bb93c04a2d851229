"""ward-stack's command line: one sub-command per stage. Each stage reads only what the stage before it wrote under
the build folder, plus the set file and the cell list."""

import argparse
import sys

from .errors import WardError


def _cells(text):
    """A cell list: a file with one name per line (# starts a comment), or names separated by commas."""
    from .cells import read_cells
    return read_cells(text)


def build_parser():
    parser = argparse.ArgumentParser(prog="ward-stack", description=__doc__)
    parser.add_argument("--build", default="build", help="the build folder (default: build)")
    parser.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default: sky130A)")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("netlists", help="write build/netlists/tt/CELL.spice, copied from the kit or from signoff extract")
    p.add_argument("--cells", required=True, type=_cells, help="a list file or comma-separated cell names")
    p.add_argument("--parasitics", choices=["config", "plain", "c", "rc"], default="config",
                   help="config: as signoff/ward-stack.toml names per cell (default); plain, c or rc: every cell so")
    p.add_argument("--config", default="signoff/ward-stack.toml", help="the signoff configuration")

    p = sub.add_parser("discover", help="function, arcs (related_pin, timing_sense, when) from the netlist alone")
    p.add_argument("cell")
    p.add_argument("--netlist", help="read this netlist instead of build/netlists/tt/CELL.spice")
    p.add_argument("--json", action="store_true", help="also write build/discover/CELL.json")

    p = sub.add_parser("sweep", help="SIS sweep in ngspice")
    p.add_argument("--set", required=True, dest="set_name", help="a set under sets/ (name or path)")
    p.add_argument("--cells", required=True, type=_cells)
    p.add_argument("--jobs", type=int, default=0, help="workers (default: the machine's core count)")
    p.add_argument("--plan", action="store_true", help="print decks and time steps per part, check the set's limits, run nothing")
    p.add_argument("--cache", default="", help="the deck cache folder (default: BUILD/cache); keys are deck contents, so builds may share one")
    p.add_argument("--arcs", default="", help="only the arcs whose related_pin is in this comma-separated list (rebuild of one pin)")

    p = sub.add_parser("lib", help="write build/lib/tt/CELL.lib from the sweep")
    p.add_argument("--set", required=True, dest="set_name")
    p.add_argument("--cells", required=True, type=_cells)
    p = sub.add_parser("report", help="write a short report under reports/")
    p.add_argument("kind", help="extraction: the kit median per netlist kind, from build/study/KIND")
    p.add_argument("--set", required=True, dest="set_name")
    p.add_argument("--cells", required=True, type=_cells)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.command == "netlists":
            from .netlists import cli_netlists as run
        elif args.command == "discover":
            from .discover import cli_discover as run
        elif args.command == "sweep":
            from .sweep import cli_sweep as run
        elif args.command == "lib":
            from .liberty import cli_lib as run
        elif args.command == "report":
            from .report import cli_report as run
        return run(args) or 0
    except WardError as error:
        print(f"ward-stack {args.command}: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
