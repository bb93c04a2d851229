# Review table

One row for each finding of the design review of the architecture (the round of 2026-12-19), naming the test or run
that covers it in this project, or the signoff/pending row under which it waits where its part is not built yet.
Below it, the cases of the second review of the plan (filed as issue 5), each with what was run and its outcome.

| id | finding | covered by |
|---|---|---|
| O1 / L1 | R = d_MIS/d_SIS has a pole where d_SIS nears zero | not built yet: pending row `plan:fit:r` (R's domain d_SIS >= 10 ps, and the second review's case 1); the tag confirmation by the sign of d_MIS - d_SIS waits under `plan:mis:confirm` |
| O2 / L5 | the reference arc of a victim must come from the netlist, never from the tag | not built yet: pending row `plan:mis:groups` |
| O3 / L2 | one worst-R selector; the least-speedup fault must reach the default early library | not built yet: pending rows `plan:fit:rwc` and `plan:fault:least_speedup` |
| O4 / L3 | one doubled PMOS finger moves nand2_8's A->Y rise by about the arcs bound | the `[[fault]]` "pmos_length_doubled" in signoff/ward-stack.toml (build tests/faults/double_pmos_length.py, fails `rebuilt` against libs/samples), run by `signoff run` in CI |
| O5 | the early library must be held to 5% or 2 ps against direct runs on unseen points | not built yet: pending row `plan:early-library` |
| O6 / L4 | discovery must not read terminal order, must merge R-joined pieces and ignore C | tests/test_discover.py: the both-orders netlist, the extracted-style inverter, and plain against extracted discovery of nand2_8 and a22oi_2 |
| B1 | the skew experiment over every group and victim costs 43 CPU-minutes | not built yet: pending row `plan:mis:sweep` (one victim per group, speedup groups only) |
| B2 | one deck per edge and separate capacitance and energy decks cost as many model loads as all SIS transients | decks/sis.sp: one deck per conditional arc with both edges in one transient; capacitance and energy from the same transients; the plan's part `capacitance` has no deck (tests/test_sweep.py) |
| B3 | a cap on transients can't hold CI's time; refinement is unbounded | sets/hold-signoff.toml: limits per part on decks and time steps, rounds per table; `ward-stack sweep --plan` in `make flow`; tests/test_sweep.py holds the CI set's plan under its limits and fails a plan one past a limit, naming the part; the sweep holds each part's running totals to the limits |
| B4 | the PMOS fault's build re-ran all of nand2_8 | tests/faults/double_pmos_length.py re-runs only the A arcs (`ward-stack sweep --arcs A`) and `lib` |
| B5 | `make check` was both the test command and all of CI | Makefile: `make check` is pytest with sets/smoke.toml; .ci/run runs it, then `make flow`, then `signoff run` |
