"""Command line of ward-stack."""

import argparse
import sys

from .errors import WardError

DESCRIPTION = ("ward-stack characterises cells in stages. Each stage reads only what the stage before it wrote under "
               "the build folder, plus the set file and the cell list.")
CELLS = "a list file (one name a line, # starts a comment) or comma-separated cell names"


def build_parser():
    parser = argparse.ArgumentParser(prog="ward-stack", description=DESCRIPTION)
    parser.add_argument("--build", default="build", help="the build folder (default: build)")
    parser.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT (default: sky130A)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlists", help="write build/netlists/tt/CELL.spice, copied from the kit or from signoff extract")
    command.add_argument("--cells", required=True, help=CELLS)
    command.add_argument("--parasitics", choices=["config", "plain", "c", "rc"], default="config",
                         help="config: as signoff/ward-stack.toml names per cell (default); plain, c or rc: every cell so")
    command.add_argument("--config", default="signoff/ward-stack.toml", help="the signoff configuration")

    command = commands.add_parser("discover", help="function, arcs (related_pin, timing_sense, when) and MIS groups from "
                                                   "the netlist alone, compared with the shipped tt Liberty")
    command.add_argument("cell", nargs="?", help="one cell (or give --cells)")
    command.add_argument("--cells", help=CELLS)
    command.add_argument("--netlist", help="read this netlist instead of build/netlists/tt/CELL.spice (one cell only)")
    command.add_argument("--json", action="store_true", help="also write build/discover/CELL.json")
    command.add_argument("--confirm", action="store_true",
                         help="confirm every arc's sense and every group's tag in ngspice, a slowdown at the slowest slew of "
                              "the MIS grid and the rest at the fastest, each at the cell's maximum load")
    command.add_argument("--set", dest="set_name", default="hold-signoff", help="the set that names the MIS grid (--confirm)")
    command.add_argument("--jobs", default="0", help="workers for --confirm (default 0: every core this process may use)")
    command.add_argument("--pending", default="", help="with --confirm: contradictions listed on this list (signoff/pending) "
                                                       "are printed as misses instead of failing")
    command.add_argument("--plan", action="store_true", help="with --confirm: print the confirmation's decks and time "
                                                            "steps, check the set's limits, run nothing")

    command = commands.add_parser("sweep", help="SIS and MIS sweep in ngspice")
    command.add_argument("--set", required=True, dest="set_name", help="a set under sets/ (name or path)")
    command.add_argument("--cells", required=True, help=CELLS)
    command.add_argument("--jobs", default="0", help="workers, a whole number (default 0: every core this process may use)")
    command.add_argument("--plan", action="store_true", help="print decks and time steps per part, check the set's limits, run nothing")
    command.add_argument("--cache", default="", help="the deck cache folder (default: BUILD/cache); keys are deck contents, so builds may share one")
    command.add_argument("--arcs", default="", help="only the arcs whose related_pin is in this comma-separated list (rebuild of "
                                                    "one pin); the previous result's MIS section is kept")
    command.add_argument("--sis-only", action="store_true", help="SIS tables only: the result has no MIS section, which "
                                                               "the later MIS stages need")

    command = commands.add_parser("fit", help="fit R(slew, load) of every group and victim on R's domain, with its error at "
                                              "the unseen points and Rwc and Rtr per arc: build/fit/SET/CELL.json")
    command.add_argument("--set", required=True, dest="set_name", help="the set that the sweep was run with")
    command.add_argument("--cells", required=True, help=CELLS)
    command.add_argument("--pending", default="", help="misses of the unseen-point gate listed on this list "
                                                       "(signoff/pending) are printed instead of failing")

    command = commands.add_parser("bench", help="direct MIS runs for a signoff bench, on signoff's header and netlists: "
                                                "unseen (the fit at the unseen points) or rwc (Rwc and Rtr per arc)")
    command.add_argument("kind", choices=["unseen", "rwc"])
    command.add_argument("--set", required=True, dest="set_name", help="the set that the sweep and the fit were run with")
    command.add_argument("--cells", required=True, help=CELLS)

    command = commands.add_parser("lib", help="write build/lib/tt/CELL.lib from the sweep")
    command.add_argument("--set", required=True, dest="set_name")
    command.add_argument("--cells", required=True, help=CELLS)

    command = commands.add_parser("report", help="write a short report under reports/")
    command.add_argument("kind", help="extraction: the kit median per netlist kind, from build/study/KIND; discovery: "
                                      "build/discover/CELL.json against the shipped tt Liberty; nand: the NAND finding "
                                      "per cell and output edge, from build/sweep/SET/CELL.json; reff: Reff against ngspice over the "
                                      "skew experiment, from the sweep and build/fit/SET/CELL.json; fit: the fit's unseen-point errors "
                                      "and Rwc per hold-relevant arc, from build/fit and build/confirm; accuracy: SIS error "
                                      "histograms against the kit and against ngspice, from signoff's outputs in "
                                      "build/signoff/ward-stack")
    command.add_argument("--set", dest="set_name", help="the set that the study (extraction), the confirmation "
                                                        "(discovery) or the sweep (nand, reff, fit, accuracy) was run with")
    command.add_argument("--cells", required=True, help=CELLS)
    return parser


def workers(text: str) -> int:
    try:
        count = int(text)
    except ValueError:
        count = -1
    if count < 0:
        raise WardError(f"--jobs {text!r} is not a whole number of workers (0 or more; 0 takes every core this process may use)")
    return count


def system_error(error: OSError) -> str:
    """An OSError in one line: the file or files it names, then the system's reason."""
    names = " -> ".join(str(name) for name in (error.filename, error.filename2) if name is not None)
    reason = error.strerror or str(error)
    return f"{names}: {reason}" if names else reason


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        # read the inputs that every stage shares
        if getattr(args, "cells", None) is not None:
            from .cells import read_cells
            args.cells = read_cells(args.cells)
        if args.command in ("sweep", "discover"):
            args.jobs = workers(args.jobs)

        # run the stage
        if args.command == "netlists":
            from .netlists import cli_netlists as run
        elif args.command == "discover" and args.confirm:
            from .confirm import confirm
            from .discover import discover_cells
            return confirm(discover_cells(args), args)
        elif args.command == "discover":
            from .discover import cli_discover as run
        elif args.command == "sweep":
            from .sweep import cli_sweep as run
        elif args.command == "fit":
            from .fit import cli_fit as run
        elif args.command == "bench":
            from .bench import cli_bench as run
        elif args.command == "lib":
            from .liberty import cli_lib as run
        elif args.command == "report":
            from .report import cli_report as run
        return run(args) or 0
    except KeyboardInterrupt as interrupt:
        print(f"ward-stack {args.command}: {str(interrupt) or 'interrupted'}", file=sys.stderr)
        return 130
    except WardError as error:
        message = str(error)
    except OSError as error:
        message = system_error(error)
    print(f"ward-stack {args.command}: error: {message}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
