# ward-stack

ward-stack characterises sky130_fd_sc_hd cells from their transistor netlists alone. It derives every timing arc
(function, `related_pin`, `timing_sense`, `when`), measures single-input switching (SIS) in ngspice and writes a
SIS Liberty library per cell. The multi-input switching (MIS) parts of the plan (groups, the MIS sweep, the R fit,
the early library for OpenSTA's `read_liberty -min`, the hold path) are not built yet: signoff/pending lists them,
with every other row, cell, corner and fault of the specification that is still open.

## Set-up and the two commands

On a fresh machine (Debian, with the tools below on PATH and the kit under `$PDK_ROOT`):

    make flow     # the main job: installs (a venv in .venv), then netlists, discovery, SIS sweep, Liberty
    make check    # the tests: installs, then pytest with the tiny sweep set sets/smoke.toml (under 3 minutes)

`make flow CELLS=lists/spine.txt SET=hold-signoff JOBS=N` are the defaults' names; `lists/spine.txt` holds the two
cells built so far, sky130_fd_sc_hd__nand2_8 and sky130_fd_sc_hd__a22oi_2. `.ci/run` is the whole CI: it installs
what it uses, runs `make check`, `make flow`, `signoff run signoff/ward-stack.toml`, and prints signoff/pending.
A whole CI run takes tens of minutes: run `make flow` in the background with its progress bar in a log.
`make extraction-study` rebuilds reports/extraction.md (the same flow on each netlist kind under build/study/).

## Tools the project needs

- **ngspice** (45): every number in the libraries comes from the project's own ngspice runs, with the kit's
  combined models (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section tt).
- **OpenSTA** and **Yosys**: signoff's `liberty` check reads each written library with both.
- **Magic** (through `signoff extract`): nand2_8 is characterised on the kit layout's "rc" extraction and a22oi_2 on
  its "c" extraction, the very netlists that signoff simulates (reports/extraction.md gives the six figures that
  chose them: the kit median error of each cell on plain, "c" and "rc" netlists).
- **signoff**: the project's sign-off. `signoff run signoff/ward-stack.toml` re-simulates the libraries and judges
  them; its last line decides, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  failed stands on signoff/pending.
- Python 3.11 with numpy, scipy, liberty-parser (reads the shipped tt Liberty's header), tqdm (the sweep's progress
  bar) and pytest, installed by `make` from PyPI into `.venv`. No package named by the specification was replaced.

## Stages

    ward-stack netlists --cells LIST          build/netlists/tt/CELL.spice (kit SPICE, or signoff extract)
    ward-stack discover CELL [--json]         function, arcs (related_pin, timing_sense, when); build/discover/CELL.json
    ward-stack sweep --set hold-signoff --cells LIST [--jobs N] [--plan]
                                              SIS decks in ngspice; build/sweep/SET/CELL.json
    ward-stack lib --set hold-signoff --cells LIST
                                              build/lib/tt/CELL.lib
    ward-stack report extraction --set hold-signoff --cells LIST
                                              reports/extraction.md from build/study/{plain,c,rc}

Each stage reads only what the stage before it wrote under build/. A bad input (a missing cell or kit file, a
garbled netlist, a deck whose `meas` fails, a truncated cache entry) is a clear error, exit status 2, and nothing
is written in place of the missing result.

## Layout

decks/ holds the SPICE deck templates (sis.sp, maxload.sp, leakage.sp); sets/ the sweep sets with their count
limits; signoff/ the sign-off configuration, its locked limits and the pending list; libs/samples/ a committed
sample library that signoff's `rebuilt` holds equal to the fresh build; reports/ short reports; docs/review.md the
review table; tests/ the tests (tests/cases: inputs the project writes; tests/fixtures: files taken from elsewhere;
tests/faults: deliberate test bugs).
