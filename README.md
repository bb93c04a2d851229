# ward-stack

ward-stack characterises sky130_fd_sc_hd cells from their transistor netlists alone. It reads a cell's `.subckt`,
derives its function and every timing arc (`related_pin`, `timing_sense`, `when`) from the switch graph, measures
single-input switching (SIS) in ngspice over a slew and load grid, and writes one SIS Liberty library per cell. The
multi-input switching (MIS) parts are not built yet: the MIS groups, the MIS sweep, the R(slew, load) fit, the early
library for OpenSTA's `read_liberty -min` and the hold path. signoff/pending lists them with every other row, cell,
corner and fault that is still open.

## Set-up

On a fresh machine (Debian, with the tools below on PATH and the kit under `$PDK_ROOT`), two commands do all
set-up:

    make flow     # the main job: installs a venv in .venv, then netlists, discovery, SIS sweep and Liberty
    make check    # the tests: installs, then pytest with the tiny sweep set sets/smoke.toml (under 3 minutes)

`make flow` takes `CELLS=lists/spine.txt SET=hold-signoff JOBS=N` by default. lists/spine.txt holds the two cells
built so far, sky130_fd_sc_hd__nand2_8 and sky130_fd_sc_hd__a22oi_2. A whole flow takes tens of minutes, so run it
in the background with its progress bar in a log. `.ci/run` is the whole CI: it installs what it uses, runs
`make check`, `make flow` and `signoff run signoff/ward-stack.toml`, and prints signoff/pending.

## Tools

| tool | what it does here |
|---|---|
| ngspice (45) | every number in the libraries, with the kit's combined models (`libs.tech/combined/sky130.lib.spice`, section tt) |
| OpenSTA, Yosys | read each written library in signoff's `liberty` check |
| Magic | extracts the kit layouts through `signoff extract` |
| signoff | the project's sign-off (below) |
| Python 3.11 | numpy, scipy, liberty-parser (reads the shipped tt Liberty's header), tqdm (the sweep's progress bar) and pytest, installed by `make` from PyPI into `.venv` |

Every package that the project names was served, so nothing was replaced.

## Sign-off

`signoff run signoff/ward-stack.toml` simulates the written libraries again and judges them. Its last line
decides, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending. nand2_8 is characterised on the "rc" extraction of the kit layout and a22oi_2 on its "c"
extraction, the very netlists that signoff simulates. reports/extraction.md gives the kit median error of each cell
on plain, "c" and "rc" netlists, which chose them.

## Stages

Each stage reads only what the stage before it wrote under build/.

| command | writes |
|---|---|
| `ward-stack netlists --cells LIST` | build/netlists/tt/CELL.spice, from the kit SPICE or `signoff extract` |
| `ward-stack discover CELL [--json]` | function and arcs on stdout; with `--json`, build/discover/CELL.json |
| `ward-stack sweep --set hold-signoff --cells LIST [--jobs N] [--plan]` | build/sweep/SET/CELL.json |
| `ward-stack lib --set hold-signoff --cells LIST` | build/lib/tt/CELL.lib |
| `ward-stack report extraction --set hold-signoff --cells LIST` | reports/extraction.md, from build/study/{plain,c,rc} |

LIST is a list file (one cell per line, `#` starts a comment) or cell names separated by commas. `--plan` prints
the decks and time steps that each part of the sweep will run and checks them against the set's count limits,
running nothing. Only one sweep at a time can use a build folder. A second one fails at once and names the
process that holds it. `make extraction-study` builds every netlist kind under build/study/ and rewrites
reports/extraction.md.

A bad input (a missing cell, list or kit file, a garbled netlist or set file, a deck whose `meas` fails, a garbled
cache entry, a folder that can't be written) ends the stage with exit status 2 and one line that names it, and
nothing is written in place of the missing result.

## Layout

| folder | contents |
|---|---|
| decks/ | SPICE deck templates (sis.sp, maxload.sp, leakage.sp) |
| sets/ | sweep sets with their count limits |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| libs/samples/ | a committed sample library, held equal to the fresh build by signoff's `rebuilt` |
| reports/ | short reports, each naming the run that made its figures |
| doc/design_review.rst | the review table: each finding, its severity, fix, and the test or run that covers it |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/fixtures files taken from elsewhere, tests/faults deliberate test bugs |
