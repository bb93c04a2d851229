# ward-stack

ward-stack characterises sky130_fd_sc_hd cells from their transistor netlists alone. It reads a cell's `.subckt`,
derives its function, every timing arc (`related_pin`, `timing_sense`, `when`) and the sets of inputs whose
simultaneous switching changes the delay (MIS groups) from the switch graph, confirms each arc's sense and each
group's tag in ngspice, measures single-input switching (SIS) over a slew and load grid, and writes one SIS Liberty
library per cell for the eight cells of lists/library.txt, with one merged library of all eight beside them. It also measures every MIS group aligned over a grid, at
fixed unseen points and with late aggressors (the skew experiment), fits the MIS delay ratio R(slew, load) and
takes the worst-case R of every arc (Rwc, Rtr). The early library for OpenSTA's `read_liberty -min` and the hold
path are not built yet. signoff/pending lists them with every other row, cell, corner and fault that is still
open.

## Set-up

On a fresh machine (Debian, with the tools below on PATH and the kit under `$PDK_ROOT`), two commands do all
set-up:

    make flow     # the main job: installs a venv in .venv, then netlists, discovery, SIS and MIS sweep, Liberty, fit
    make check    # the tests: installs, then pytest with the tiny sweep set sets/smoke.toml (about 4 minutes)

`make flow` takes `CELLS=lists/library.txt CONFIRM_CELLS=lists/library.txt SET=hold-signoff JOBS=N` by default, so
it sweeps and writes the six MIS cells of lists/mis6.txt (sky130_fd_sc_hd__nand2_8, a22oi_2, o211ai_1, and3_4,
mux2i_1 and maj3_1) and sky130_fd_sc_hd__inv_1 and buf_1, which have no MIS group but without which ABC maps
nothing. lists/spine.txt holds the first two, which the benchmark sweeps. JOBS defaults to `nproc`, the cores that
the process may run on. A whole flow takes tens of minutes, so run it in
the background with its progress bar in a log. `.ci/run` is the whole CI: it installs what it uses, runs
`make check`, `make flow` and `signoff run signoff/ward-stack.toml`, prints the wall time of each phase (each flow
stage, each sweep part from the sweep's cost table, and each bench and fault of signoff's run), and prints
signoff/pending. CI builds the whole set with no sample of cells, so there is no sets/ci.toml. Only the skew
experiment, a study that is compared and not gated, runs on the hold path's two groups in CI, and
`make reff-study` runs it on every group. On two cores the whole of CI stays inside 60 minutes but not inside the
30 minutes that the design's budget asks for (reports/performance.md gives the figures, and signoff/pending the
miss). The interrupt tests run ahead of tests/test_figures.py, so the smoke pipeline reads nand2_8's smoke decks from
the cache of their rerun. Run alone, tests/test_figures.py simulates every deck itself.

## Tools

| tool | what it does here |
|---|---|
| ngspice (45) | every number in the libraries, with the kit's combined models (`libs.tech/combined/sky130.lib.spice`, section tt) |
| OpenSTA, Yosys | read each written library in signoff's `liberty` check; `ward-stack lib` reads the merged library with OpenSTA (sta/read_library.tcl); tests/test_yosys.py maps a 4-bit adder and the hold path's two stages with `abc -liberty` on the merged library of the eight cells and proves each mapped netlist equal to its design |
| Magic | extracts the kit layouts through `signoff extract` |
| signoff | the project's sign-off (below) |
| Python 3.11 | numpy, scipy (the fit's splines), liberty-parser (reads the shipped tt Liberty's header and cells), tqdm (the sweep's progress bar), matplotlib (the reports' PNG histograms) and pytest, installed by `make` from PyPI into `.venv` |

Every package that the project names was served, so nothing was replaced.

## Sign-off

`signoff run signoff/ward-stack.toml` simulates the written libraries again and judges them. Its last line
decides, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending. nand2_8 is characterised on the "rc" extraction of the kit layout and a22oi_2 on its "c"
extraction, the very netlists that signoff simulates, and the other six cells on the kit's plain netlists.
reports/extraction.md gives the kit median error of each cell on plain, "c" and "rc" netlists.

Two `[[bench]]` commands of the configuration run `ward-stack bench`, which simulates MIS again on signoff's header
and netlists in signoff's run folder. The benches keep their runs in build/bench-cache, apart from the sweep's
build/cache. A bench deck's key covers its text with each included path replaced by the digest of that file's
contents (and of the files it includes in turn) and the ngspice version. A copy of the project at another path, such
as the copy of the fault `least_speedup`, is therefore answered from the bench cache when nothing it reads has
changed, and a changed byte in any included file is simulated again. Each bench prints one line with the number of
decks it simulated and the number the bench cache answered, and a garbled entry ends the bench with exit status 2
and names the entry to remove. The bench `rwc` counts the starting grid's points against the set's `mis_aligned`
limits and the refinement's points against `mis_refine`. `bench unseen` prints the worst
|R_fit - R_ngspice| at the unseen points of R's domain, and `bench rwc` prints the worst difference of Rwc and Rtr
from the least R and Rtr of direct runs at the grid points. A `[[spec]]` row bounds each at 0.03. Both need the
build's discovery records and fit results, and fail outside signoff, where their environment is missing.

After `signoff run`, `make accuracy-report` prints for each cell and table a text histogram of the signed SIS error
against the kit's tables (signoff's models/reference.tt.csv) and against signoff's fresh ngspice runs (the `arcs`
items of report.json), with its median and worst value, and writes reports/sis-accuracy.md with one PNG per cell.
It fails when the libraries in build/lib/tt are not the ones that signoff judged. `.ci/run` calls it after
`signoff run`, so CI's log shows the histograms.

## Stages

Each stage reads only what the stage before it wrote under build/.

| command | writes |
|---|---|
| `ward-stack netlists --cells LIST` | build/netlists/tt/CELL.spice, from the kit SPICE or `signoff extract` |
| `ward-stack discover CELL \| --cells LIST [--json]` | function, arcs, MIS groups and the findings against the shipped tt Liberty on stdout; with `--json`, build/discover/CELL.json |
| `ward-stack discover --cells LIST --confirm --set hold-signoff --pending signoff/pending [--plan]` | build/confirm/SET/CELL.json, after the sweep |
| `ward-stack sweep --set hold-signoff --cells LIST [--jobs N] [--plan] [--sis-only]` | build/sweep/SET/CELL.json, SIS tables and the MIS section |
| `ward-stack fit --set hold-signoff --cells LIST [--pending signoff/pending]` | build/fit/SET/CELL.json: R and Rtr per group, victim and edge, their errors at the unseen points, Rwc and Rtr per arc |
| `ward-stack lib --set hold-signoff --cells LIST` | build/lib/tt/CELL.lib, and build/lib/all/tt.lib holding every cell of LIST |
| `ward-stack report extraction --set hold-signoff --cells LIST` | reports/extraction.md, from build/study/{plain,c,rc} |
| `ward-stack report discovery --cells LIST [--set hold-signoff]` | reports/discovery.md, from build/discover and build/confirm (`make discovery-report`) |
| `ward-stack report nand --set hold-signoff --cells LIST` | reports/nand-finding.md, from the sweep's MIS section (`make nand-report`) |
| `ward-stack report reff --set SET --cells LIST` | reports/reff.md and reports/reff.png from the skew experiment and the fit of a set that sweeps every group (`make reff-study`), or BUILD/reports/reff.md and reff.png, headed as the CI sample, for a set that names its `[skew] groups` (`make reff-report`) |
| `ward-stack report accuracy --set hold-signoff --cells LIST` | reports/sis-accuracy.md and reports/sis-accuracy/CELL.png, from signoff's build/signoff/ward-stack/models/reference.tt.csv and report.json (`make accuracy-report`, after `signoff run`) |

LIST is a list file (one cell per line, `#` starts a comment, a byte order mark is ignored) or cell names separated
by commas. `--plan` prints the decks and time steps that each part of the sweep will run and checks them against
the set's count limits, running nothing. `--jobs 0`, the default, takes the cores that the process may run on (its
affinity mask, which `taskset` narrows). A plan over a limit names the most workers, at most those you asked for,
whose plan fits every limit, or says that no count fits. Only one sweep at a time can use a build folder. A second one fails at once and names the
process that holds it. `make extraction-study` builds every netlist kind under build/study/ and rewrites
reports/extraction.md.
`ward-stack lib` converts every cell of the list before it writes any library, so that a bad cell leaves the
libraries of the earlier run as they were. It then writes each cell's own library and build/lib/all/tt.lib, one
library of every cell with one header and the union of the table templates, for tools that read one file per
corner. OpenSTA (`sta` on your PATH) must read that file through sta/read_library.tcl without a message, or `lib`
fails and keeps it as tt.lib.rejected. signoff reads only build/lib/tt/*.lib, so no cell is judged twice.
`make yosys-cases` sweeps the eight cells on the small set sets/yosys-cases.toml and refreshes tests/cases/library,
from which the tests write the merged library that Yosys maps.
`make bench` sweeps lists/spine.txt afresh in build/bench and logs it, cost per part last, in build/bench/bench.log.
reports/performance.md gives its figures.

## Decks

Each ngspice session loads the models once, so the sweep packs a cell's points into few decks: at most the set's
`per_deck` transients each (120 in sets/hold-signoff.toml), and at least one deck per worker where there are
enough points. A SIS point is two transients of one conditional arc: the related pin rises at t1 in the first and
falls at t1 in the second, each from the DC operating point of its start vector, while every other input holds its
side level. Between transients the deck moves the inputs' PWL vectors and the load with `alter`, never with
`alterparam` and `reset`, which would re-load the circuit. A deck writes out the `.param` and `.include` lines of
the kit library's tt section in place of `.lib`, because ngspice reads every section of a `.lib` file (8.7 s of
CPU against 0.33 s), and saves only the vectors its measurements read. Each transient checks every input's level
at t1 and the output's rail at the end of its window. The max-load search runs in one session per cell: the deck
itself guesses each round's load, and the sweep follows the rounds again from the printed values. The sweep ends
with a table of its cost per part: decks, transients, wall time, the CPU time of ngspice and of the sweep, and
ngspice's own transient-analysis time.

## MIS groups and their confirmation

For each output edge, start vector and set of two or more unate pins that each move the output toward its final
value, discovery finds the minimal toggling subsets. All singletons make a speedup (parallel devices, hold), the
whole set alone makes a slowdown (a series stack, setup), and anything else is mixed. N_MIS is the size of the set
for a slowdown, and otherwise the most pins that can each complete the output alone from one state of the others.
A set with a pin in no minimal toggling subset is redundant and dropped. A non_unate pin, such as mux2i_1's S, is
not grouped. Each victim runs alone on its reference arc: the first minimal toggling subset holding it (smallest
first, then in port order), with its partners at their final values and every other input at the start vector.

The confirmation runs every conditional arc once and checks that the output leaves one rail and ends within 10%
of the other. It runs every group with its pins aligned, and each victim alone, at the cell's maximum load. A
speedup or mixed group runs at the fastest slew of the set's MIS grid (the primary-region point of the TAU 2015
slides, page 10). A slowdown group runs at the slowest slew of that grid, the header's `default_max_transition`,
because a series stack slows only while both of its devices are partly on, which a fast ramp leaves no time for
(the STA Mentor Guide page, Technical Explanation). The sign of d_MIS - d_SIS must pass the set's `sign_floor`
(2 ps): below it for a speedup or mixed group, above it for a slowdown. A victim that contradicts its tag fails the
command unless its `plan:mis:tag:` row stands on the list given with `--pending`, and a listed row whose tag holds
fails it too. `--plan` prints the confirmation's decks and time steps against the set's limits and runs nothing.
reports/discovery.md gives each tag's range per cell and every group of nand2_8 and a22oi_2 with its measured
values.

A bad input (a missing cell, list or kit file, a garbled netlist, set file or discovery record, a pending list that
is a folder or not text, a deck whose `meas` fails, a garbled cache entry, a folder that can't be written) ends the
stage with exit status 2 and one line that names it, and nothing is written in place of the missing result.

The sweep also refuses measured SIS tables that no circuit gives, fresh or from the cache, and `lib` refuses them in
a sweep result: a value that is not a finite number, a transition that is not positive, a delay before the input
ramp starts (below minus half the full-swing ramp with the kit's 50% input thresholds), and a table row that falls
as load grows. The line names the deck or decks that measured the points. A negative delay above that floor is
kept, because slow slews into small loads give one (the TAU 2015 slides, page 10, "Exception"). A delay negated
where a negative value is physical can't be told from a real one, and signoff/pending lists that case.

## MIS sweep

After the SIS tables, `ward-stack sweep` runs three MIS parts for every group of each cell, all in decks/mis.sp. A
run moves every pin of a group from its start vector toward the final output value and holds every other input.
The victim is the group's first pin and switches at t1, and each aggressor switches at t1 plus its skew. d_MIS and
d_SIS are taken from the victim's input threshold crossing to the output's, and tr_MIS and tr_SIS are the output
transitions in the library's terms. The output must start and end within 10% of its rails in every run.

| part | points | runs at each point |
|---|---|---|
| mis_aligned | the aligned grid: the SIS slew range (10 ps to default_max_transition) and load range (0.5 fF to the cell's maximum load), geometric, 7x7 in sets/hold-signoff.toml | every group aligned (skew 0), and each victim alone on its reference arc |
| mis_refine | R's refinement of each cell's aligned grid: probes at the log mid-points of grid cells in R's domain, then the grid points of the lines that missing probes add | as on the grid |
| unseen | one point in each starting grid cell that the set's `unseen` names, the last interval of both axes among them, placed after refinement | as on the grid, kept apart from it |
| skew | 20 ps full-swing ramps (a Liberty slew of 12 ps), loads 10, 20 and 40 fF, aggressors 0 to 250 ps late in 25 ps steps (the TAU 2015 slides, page 33) | the group with its victim at t1, and every pin of the group alone |

R's refinement runs per cell, so that every group of a cell shares one grid. A round places a probe at the log
mid-point of each grid cell whose four corners lie in R's domain for at least one group victim (every such cell in
the first round, and in later rounds only the cells that new lines made) and runs every group and victim there. A
probe misses when R or Rtr of a group victim lies more than `r` (0.015, half the R gate) from the fit's own
interpolation, or when that difference times d_SIS (tr_SIS) passes max(`rel` of min(SIS, MIS), `abs`), half the
early table's bound of 5% or 2 ps. The missing probes add their slew and load lines, worst first, at most
`new_per_axis` on each axis a round, ties broken by the lower slew and then the lower load, and the new grid points
are simulated. A probe that lies on both new lines is kept as a grid point. sets/hold-signoff.toml runs one round of
at most two lines on each axis (`[mis_refine]`), and the sweep prints each cell's probes, misses and added lines.
The unseen points are then placed on the refined grid: in its starting cell, each lies at one third, in log slew
and log load, of the final sub-cell at the cell's lower corner, or its upper corner in an axis where the cell is
the last interval. Lines and probes fall only at halvings of starting cells, so no unseen point is ever a grid
point or a probe.

R = d_MIS / d_SIS is formed later from two runs at one point, never from an interpolated SIS table, so each victim
runs at every point of its group. A victim run that several groups share (the six cells' 188 victims need only 62
runs) is simulated once per point. The skew experiment takes the groups named in the set's `[skew] groups`, or every
group where the key is absent. Of those, it takes only the ones whose aligned d_MIS is below the first victim's
d_SIS at the primary-region point (the grid's fastest slew and largest load). A name reads
CELL:OUTPUT-EDGE:PIN+PIN:START with the start levels in sorted-pin order, as in the pending keys
(sky130_fd_sc_hd__a22oi_2:Y-fall:A1+B1:0101). A garbled name fails the set, and a name of a swept cell that matches
none of its groups fails the sweep. The study is compared and not gated, so sets/hold-signoff.toml names only the
hold path's two groups, nand2_8 Y-rise {A,B} and a22oi_2 Y-fall {A1,B1} from A2 = B2 = 1, and
sets/reff-study.toml is the same set without the key. A two-pin group has
one skew axis and a three-pin group the whole skew1 x skew2 plane. A larger group keeps two axes, with its
aggressors split in pin order into two fixed sets, the first holding the larger half. A group that is not named
or does not speed up keeps the reason in its `skew` entry.

build/sweep/SET/CELL.json holds the section under `mis`: the grid (`slews`, `loads`), the `unseen` points, the
`primary` point and per group its `aligned` tables (rows by slew, columns by load), its `unseen` values, each
victim's tables, and its `skew` table with every input's own d_SIS and tr_SIS at each load. Every value is stored
beside the name of the deck that measured it. The set's `mis_aligned`, `mis_refine`, `unseen` and `skew` limits hold
what `--plan` counts, where the refinement is the bound in which every probe misses and the skew part the bound in
which every named group takes a table. The section's `refinement` holds each cell's starting grid and, per round,
its probes, its missing probes with their sizes and the lines they added. `--sis-only` skips the MIS
parts, and `--arcs` keeps the MIS section of the previous result, after checking the parts it keeps: a garbled
previous result fails before any deck runs and is left as it was. A group that is garbled in the discovery record,
or whose pins move in opposite directions, fails the sweep with its name.

`ward-stack report nand` writes reports/nand-finding.md from these results: for each cell and output edge, the
measured d_MIS - d_SIS at the primary-region point and its sign over the aligned grid. The STA Mentor Guide page
finds that falling inputs on a NAND speed up the rising output and rising inputs do not. On nand2_8 the falling
half holds at every point of the aligned grid. The rising half holds in part, because rising inputs together are
more than 2 ps faster than one alone at 8 of 162 victim points (victim B -5.22 ps at 10 ps and 945.9 fF).

## Fit

`ward-stack fit` forms R = d_MIS / d_SIS and Rtr = tr_MIS / tr_SIS of every group and victim at each point of the
aligned grid and interpolates them by a cubic spline in log slew and log load. reports/fit.md gives the rule that
chose this model and R's domain: d_SIS of at least 10 ps and of at least 5% of the input slew (`[fit]` in the set).
Grid points outside the domain are listed in the result, and no R is fitted there. The unseen points never train
the fit. At each of them the result holds R_ngspice, R_fit and the signed error R_fit - R_ngspice, and a group
victim passes when its worst |error| is at most 0.03.

A group victim that misses must stand on signoff/pending under `plan:fit:unseen:`, or the fit fails after writing
its result. A listed row whose victim now passes fails it too. The bench leaves listed victims out of its figure,
and the early library must leave them out.

For every arc (output, related pin, `when`, edge) that a group maps to, Rwc is the least R over those groups at
the grid points of their domains, and Rtr the least ratio of output transitions. One selector picks the worst case
for Rwc, Rtr and, later, each point of the early library. The fault `least_speedup` turns it to the greatest R in a
copy, and the bench `rwc` must then fail its row.

`ward-stack report reff` puts the TAU 2015 slides' Reff(R, N_MIS, Neff) beside ngspice over the skew experiment:
R from the fit at the experiment's slew and load, Neff from the pseudo-current of the inputs' lone crossings
(k_tr = 0.45, pulses of unit area). reports/reff.md gives the signed error Reff - R_ngspice per load as text
histograms, with reports/reff.png beside it, and lists every optimistic point.

`make reff-study` runs netlists, discovery, the sweep with set reff-study and the fit in build/study/reff, sharing
the main build's deck cache. It then writes reports/reff.md, which names its command, commit, date and set. After a
current `make flow` with the same JOBS, only the skew experiment is simulated. CI's `make reff-report` on
hold-signoff writes the two-group sample to build/reports/reff.md and leaves reports/reff.md alone.

## Results and their inputs

Each stage's result records the SHA-256 digests of what it was made from, under `made_from`: a discovery record its
netlist, and a sweep and a confirmation their netlist, set file and discovery record. `ward-stack sweep` (with or
without `--arcs`), `fit`, `lib`, the reports `discovery`, `nand`, `fit` and `reff`, and the benches refuse a result
whose inputs have changed since it was made, and name the stage to run again. A fit is also refused where its
sweep's own netlist, set file or discovery record has changed. After you edit a netlist or a set file, run
discovery, the sweep, `fit` and `lib` of the cell again. Each result and report also records the commit of the work tree that holds the ward_stack code that ran,
whichever folder you run the command from, or `unknown` where that code lies outside a git work tree.

A deck's cache key covers its text, the ngspice version and the digest of every file that it includes, followed
through the includes of the model files themselves, so that a model file edited in place is simulated again.

Ctrl-C (SIGINT) stops a sweep or a confirmation. No queued deck starts, the decks that are running end and enter
the cache, no result is half written, and the command exits with status 130 and one line. Run the same command
again to resume from the cache.

## Layout

| folder | contents |
|---|---|
| decks/ | SPICE deck templates (sis.sp, maxload.sp, leakage.sp, mis.sp) |
| sets/ | sweep sets with their count limits |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| libs/samples/ | a committed sample library, held equal to the fresh build by signoff's `rebuilt` |
| reports/ | short reports, each naming the run that made its figures |
| doc/design_review.rst | the review table: each finding, its severity, fix, and the test or run that covers it |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/fixtures files taken from elsewhere, tests/faults deliberate test bugs |
