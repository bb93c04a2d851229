# Sweep performance

The benchmark is the sweep of lists/spine.txt (sky130_fd_sc_hd__nand2_8 on its "rc" extraction and
sky130_fd_sc_hd__a22oi_2 on its "c" extraction) with set hold-signoff, run from nothing. `make bench` removes
build/bench, writes the netlists and discovery there, and runs the sweep with a deck cache of its own
(build/bench/cache), so every deck is simulated in ngspice and nothing is answered from the main cache. The
sweep's output is kept in build/bench/bench.log and ends in a cost table with one row per part of the sweep.

You run it on two cores with:

    taskset -c 6,7 make bench JOBS=2

`taskset` holds the benchmark to two named cores, away from the cores that other jobs use, so that they change its
wall time as little as possible. The run takes about 13 minutes, of which the MIS parts take about 5.

## Reading the cost table

| column | meaning |
|---|---|
| decks | ngspice sessions of the part |
| loads | decks run in ngspice, each of which reads the models once |
| transients | `tran` analyses in those decks |
| wall s | wall time of the pool runs, shared among their decks |
| ngspice CPU s | user and system time of every ngspice process, taken per child with `os.wait4` |
| python CPU s | CPU time of the sweep process itself during the pool runs |
| transient s | ngspice's own "Transient analysis time", which every deck prints with `rusage trantime` before `quit` |
| ratio | (ngspice CPU s + python CPU s) / transient s |

The part of the ratio above 1 is the cost of everything that is not transient analysis: reading the models and the
netlist, setting up each analysis, evaluating the `meas` lines and the Python around the runs. The target is a
ratio of 1.2 or less in every part.

## Results

Before is commit dfb274a, whose decks read the models with `.lib FILE tt`, run one deck per arc, put both edges of
a point in one transient and move to each point with `alterparam` and `reset`. After is the code of commit 1d0833d,
whose decks write the tt section's `.param` and `.include` lines out, pack up to `per_deck` (120) transients of one
cell into a deck, move between transients with `alter`, save only the vectors that the measurements read, run the
max-load search in one session per cell, and run each edge of a point as a transient of its own from the DC
operating point of its start vector. After therefore runs twice the transients of before on the same points, each
from a steady state. Before found maximum loads of 945.7 fF (nand2_8) and 135.1 fF (a22oi_2); after, whose second
edges start from a steady state, found 945.9 fF and 135.2 fF. Both builds refined to the same grids except one
nand2_8 arc (12x13 before, 13x13 after) and one a22oi_2 arc (9x8 before, 10x8 after).

| part | | decks | model loads | transients | wall s | ngspice CPU s | python CPU s | transient s | ratio |
|---|---|---|---|---|---|---|---|---|---|
| max_load | before | 5 | 5 | 44 | 37.0 | 62.9 | 0.0 | 8.6 | 7.28 |
| max_load | after | 2 | 2 | 88 | 3.5 | 12.7 | 0.0 | 11.2 | 1.142 |
| sis | before | 14 | 14 | 1190 | 221.7 | 432.9 | 0.6 | 186.3 | 2.33 |
| sis | after | 20 | 20 | 2380 | 138.3 | 271.1 | 1.1 | 242.1 | 1.125 |
| refinement | before | 27 | 27 | 2084 | 478.5 | 926.1 | 1.1 | 394.9 | 2.35 |
| refinement | after | 36 | 36 | 4262 | 291.3 | 575.2 | 1.9 | 524.6 | 1.100 |

The leakage part runs two operating-point decks and no transient, so it has no ratio. Its ngspice CPU time fell
from 20.5 s to 1.2 s. The whole sweep took 751 s of wall time before and 439 s after. Every part meets the target
of 1.2.

An intermediate build, commit 1dbefb3 (packed decks, both edges in one transient, one max-load deck per round and
cell), gave max_load 1.35, sis 1.12 and refinement 1.10 on the same benchmark in 296 s. Its max-load part ran five
decks of 2 to 24 transients, and the fixed cost of a session (below) held it over the target; the one-session search
of the after build brings it under.

## MIS parts

The MIS parts run in decks/mis.sp, one transient per run, packed like the SIS decks and moved between runs with
`alter`. `taskset -c 6,7 make bench JOBS=2` on commit a23a8c7 (a clean tree) gave:

| part | decks | model loads | transients | wall s | ngspice CPU s | python CPU s | transient s | ratio |
|---|---|---|---|---|---|---|---|---|
| mis_aligned | 26 | 26 | 2940 | 135.1 | 271.7 | 1.0 | 248.3 | 1.098 |
| unseen | 6 | 6 | 600 | 31.2 | 57.1 | 0.2 | 52.1 | 1.100 |
| skew | 36 | 36 | 4203 | 158.1 | 309.3 | 1.0 | 283.9 | 1.093 |

Every MIS part meets the target of 1.2. The SIS parts of the same run gave sis 1.117, refinement 1.103 and max_load
1.155, and the whole sweep took 751 s of wall time.

## Six cells in CI

CI sweeps the six cells of lists/mis6.txt on two workers, MIS parts included, and .ci/run prints the same cost
table. On a clean clone of commit 028b72f under `taskset -c 0,1` with an empty HOME, the sweep took 1135 s of
wall time, of which the MIS parts took 519 s:

| part | decks | model loads | transients | wall s | ngspice CPU s | python CPU s | transient s | ratio |
|---|---|---|---|---|---|---|---|---|
| max_load | 6 | 6 | 232 | 5.9 | 20.6 | 0.2 | 17.2 | 1.207 |
| sis | 55 | 55 | 6290 | 202.5 | 402.3 | 2.0 | 345.9 | 1.169 |
| refinement | 85 | 85 | 9562 | 392.7 | 774.3 | 4.0 | 672.0 | 1.158 |
| mis_aligned | 61 | 61 | 6958 | 202.5 | 415.4 | 1.6 | 372.9 | 1.118 |
| unseen | 15 | 15 | 1420 | 49.8 | 84.5 | 0.4 | 74.7 | 1.137 |
| skew | 76 | 76 | 8907 | 266.3 | 526.5 | 1.8 | 476.0 | 1.110 |

The aligned part and the unseen points run in one pool run, so the table splits that run's wall time between the
two parts by deck. The whole of CI took 27 minutes: make check 137 s, make flow 1156 s and signoff with its three
faults 297 s.

The max-load part of the six cells stays over 1.2, although the benchmark's is under it. Four of the six cells
are plain netlists, whose transients cost 0.03 to 0.04 s each (a deck of 72 transients of maj3_1 and one of
mux2i_1, run on their own), so one session per cell, with its fixed cost of about 0.4 s, weighs more there than on
nand2_8's "rc" extraction.

## Sign-off benches

The benches `unseen` and `rwc` simulate MIS again inside `signoff run`, and the fault `least_speedup` runs `rwc`
once more in its copy. On a clean clone of commit 5eb2f6e under `taskset -c 0,1` with an empty HOME, `unseen`
ran 15 decks (284,000 time steps) and `rwc` 61 decks (1,391,600 time steps), the same counts as the sweep's
unseen and mis_aligned parts, whose limits they keep. signoff's `spec` check, which runs both, took 226 s, and its
four faults 455 s. The whole of CI took 31 min 37 s: make check 132 s, make flow 997 s (the sweep 968 s, the fit
13 s) and signoff with its four faults 682 s.

## Eight cells in CI

inv_1 and buf_1 joined the six cells (lists/library.txt) so that ABC maps with the written library. On a clean
clone of commit 61171c8 under `taskset -c 0,1` with an empty HOME, nothing else running, the whole of CI took
34 min 7 s (2047 s): make check 173 s, make flow 1076 s (the sweep 1043 s, the fit 15 s) and signoff with its four
faults 686 s (its `spec` check 244 s, the faults 441 s), then the accuracy report. The two cells add four SIS decks
and seven refinement decks of one arc each, on plain netlists:

| part | decks | model loads | transients | wall s | ngspice CPU s | python CPU s | transient s | ratio |
|---|---|---|---|---|---|---|---|---|
| leakage | 8 | 8 | 0 | 4.4 | 2.2 | 0.1 | 0.0 | - |
| max_load | 8 | 8 | 244 | 4.4 | 14.9 | 0.1 | 11.9 | 1.261 |
| sis | 59 | 59 | 6630 | 170.9 | 338.5 | 1.8 | 288.9 | 1.178 |
| refinement | 92 | 92 | 10314 | 338.9 | 672.0 | 3.3 | 583.0 | 1.158 |
| mis_aligned | 61 | 61 | 6958 | 197.0 | 414.9 | 1.6 | 369.3 | 1.128 |
| unseen | 15 | 15 | 1420 | 48.5 | 73.0 | 0.4 | 64.3 | 1.142 |
| skew | 76 | 76 | 8907 | 270.2 | 538.1 | 1.9 | 485.9 | 1.111 |

## R's refinement and the CI budget

R's refinement of the aligned grid, the skew sample, the bench cache and the faster tests came together. Before is
the two-core CI run of c615944, and after is the one of 3a178d6. Both ran `bash .ci/run` on a clean clone under
`taskset -c 0,1` with an empty HOME, with nothing else running. The after run took 38 min 19 s (2299 s), against
36 min 4 s (2164 s) before, and its sweep ran 7,022,400 time steps against 6,970,600. The design's budget is 30
minutes, so the run misses it by 8 minutes, and signoff/pending lists the miss.

| phase | before s | after s |
|---|---|---|
| make install | not printed | 51 |
| make check | 181 | 228 |
| make flow | 1114 | 1244 |
| the reports | not printed | 6 |
| signoff run with its faults | 765 | 747 |
| of which bench `rwc` | 261 | 406 |
| of which bench `unseen` | 91 | 80 |
| of which fault `least_speedup` | 431 | 42 |
| of which fault `pmos_length_doubled` | 492 | 330 |
| of which fault `when_tables_swapped` | 40 | 45 |
| of which fault `series_as_parallel` | 3 | 7 |
| make accuracy-report | not printed | 23 |

The benches and faults run beside each other inside signoff, so their times overlap. Each is the span of the files
that signoff wrote into its folder, which .ci/run prints. The sweep's parts were as follows:

| part | transients before | transients after | ngspice CPU s before | ngspice CPU s after |
|---|---|---|---|---|
| max_load | 244 | 244 | 17.8 | 19.5 |
| sis | 6630 | 6630 | 384.9 | 394.6 |
| refinement | 10314 | 10314 | 735.3 | 746.4 |
| mis_aligned | 6958 | 6958 | 363.8 | 439.5 |
| mis_refine | 0 | 9088 | 0 | 539.4 |
| unseen | 1420 | 1420 | 78.7 | 76.6 |
| skew | 8907 | 78 | 530.5 | 17.6 |

The three levers saved what the fourth review expected of them:

- The skew sample runs the experiment on the hold path's two groups, 78 transients against 8,907, and saves 513
  CPU-seconds. `make reff-study` runs it on every group, and reports/reff.md comes from that run.
- The bench cache answered all 101 decks of the copy's bench `rwc` (`bench mis_aligned: 0 decks simulated in ngspice,
  101 decks answered from the bench cache`), so that the fault `least_speedup` took 42 s against 431. The fault
  `pmos_length_doubled` then had both cores to itself for most of its run and took 330 s against 492.
- The SIS refinement already probed only the cells that new lines made and kept a splitting mid-point as a grid
  point. tests/test_sis_refine.py now holds that.

R's refinement cost more than the review expected, for two reasons. Every cell with groups missed at a third or
more of its 36 probes, 76 of 180 in all, and 68 of those by Rtr alone, so every cell took its cap of two lines on
each axis. The refinement's 9,088 transients cost 539 CPU-seconds in the sweep, and the bench `rwc` now simulates
81 grid points a cell where it simulated 49, which took it from 261 to 406 s. `make check` grew by the tests of this
change and by the smoke set's own refinement, which adds a grid point to the smoke pipeline's sweep and its second
simulation. The test changes that reuse the interrupt test's smoke decks and start the import checks two at a
time took the suite from 207 s to 151 s on cores 2 and 3 before this change's other tests were added, and those added
back more than that.

mis_aligned ran the same 6,958 transients in 439.5 CPU-seconds against 363.8 before, at a transient time of 391.5 s
against 323.9. No run here tells why.

## Where the fixed cost goes

The fixed cost of each ngspice session weighs most where a deck runs few transients. The five max-load decks of
the intermediate build (1dbefb3) were run again outside the sweep, one at a time on core 6, with `rusage all` in place of `rusage trantime`. Together they took 9.6 s of CPU time, of
which 7.0 s was transient analysis and 2.5 s was netlist loading, subcircuit expansion and parsing (0.29 to 0.71
s a deck). A deck that holds only the model lines and `quit` takes 0.34 to 0.36 s of CPU time (five runs), so
most of the fixed cost is reading the models. The `meas` lines and the Python around the runs add less than 0.1
s to the part.

For comparison, a packed SIS deck of a22oi_2 with 60 transients, run in the same way, took 6.33 s of CPU
time: 0.56 s for loading and parsing, 5.26 s of transient analysis, 0.13 s of analysis set-up and about 0.38 s
(6.4 ms a transient) for `alter`, the `meas` lines and the rest of the control block.

In the before build, one `.lib FILE tt` load of the a22oi_2 max-load deck took 9.3 s of CPU time, because
ngspice reads every section of the .lib file, and the `alterparam` lines, `reset` and measurements of each point
added about 80 ms.

## Runs

After: `taskset -c 6,7 make bench JOBS=2` in /work/main on 2026-12-20, ngspice-45, with the code of commit 1d0833d.
The working tree held uncommitted edits of documents, the Makefile's other targets, signoff/ward-stack.toml,
src/ward_stack/report.py, a comment in src/ward_stack/kit.py and tests, none of which the sweep runs. The
netlists step chose "rc" for nand2_8 and "c" for a22oi_2. The intermediate figures came from the same command at
commit 1dbefb3.

Before: a scratch git worktree of dfb274a in /tmp/old, on the same day and machine. dfb274a prints no cost
table, so the accounting was added in that scratch copy only and never committed:

- decks/sis.sp and decks/maxload.sp print `rusage trantime` after every transient's measurements. Because
  `reset` rebuilds the circuit and zeroes ngspice's statistics, a single line before `quit` would give the last
  transient alone (a three-transient test deck printed 1.37, 1.44 and 1.59 s with `reset` between them, and
  1.40, 2.80 and 4.20 s without), so the scratch sweep sums every line of a deck's log.
- spice.run_deck reaps ngspice with `os.wait4` and counts the `tran` lines of the deck.
- The pool sums the same columns per part as Pool.cost_lines of the packed sweep, and the sweep prints the table
  at its end in the same format.

The before figures come from these commands in /tmp/old (only the sweep ran under `taskset`):

    rm -rf build/bench
    PYTHONPATH=src /work/main/.venv/bin/python -m ward_stack --build build/bench netlists --cells lists/spine.txt
    PYTHONPATH=src /work/main/.venv/bin/python -m ward_stack --build build/bench discover --cells lists/spine.txt --json
    taskset -c 6,7 env PYTHONPATH=src /work/main/.venv/bin/python -m ward_stack --build build/bench sweep \
      --set hold-signoff --cells lists/spine.txt --jobs 2 --cache build/bench/cache | tee build/bench/bench.log

The machine has 8 cores (`nproc`), an Intel Xeon processor at 2.00 GHz and 23 GB of memory. Both benchmarks ran
on cores 6 and 7 with two workers, one after the other.
