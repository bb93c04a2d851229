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
| O6 / L4 | discovery must not read terminal order, must merge R-joined pieces and ignore C | tests/test_discover.py: `test_nand3_both_orders_equals_plain`, `test_extracted_style_inverter_equals_plain`, and `test_plain_and_extracted_discovery_are_identical` (the kit's plain netlists against the "rc" and "c" extractions of nand2_8 and a22oi_2) |
| B1 | the skew experiment over every group and victim costs 43 CPU-minutes | not built yet: pending row `plan:mis:sweep` (one victim per group, speedup groups only) |
| B2 | one deck per edge and separate capacitance and energy decks cost as many model loads as all SIS transients | decks/sis.sp: one deck per conditional arc with both edges in one transient, capacitance and energy from the same transients (tests/test_sweep.py `test_sis_deck_measures_every_expected_name_once_per_point`, `test_read_sis_negative_unate_edges_energy_and_capacitance`); the plan's part `capacitance` has no deck (`test_plan_of_the_ci_set_is_within_its_limits`); the mid-points of each round ride in the same deck as its grid points |
| B3 | a cap on transients can't hold CI's time; refinement is unbounded | sets/hold-signoff.toml: limits per part on decks and time steps, rounds per table and values added per round; `ward-stack sweep --plan` in `make flow`; tests/test_sweep.py `test_plan_of_the_ci_set_is_within_its_limits` and `test_a_limit_one_below_the_plan_fails_naming_the_part`; the sweep holds each part's running totals to the limits (tests/test_stages.py `test_pool_fails_just_past_a_limit_and_runs_nothing`) |
| B4 | the PMOS fault's build re-ran all of nand2_8 | tests/faults/double_pmos_length.py re-runs only the A arcs (`ward-stack sweep --arcs A`, one deck on the existing grid) and `lib`; tests/test_stages.py `test_arcs_mode_rebuilds_only_the_listed_pin` |
| B5 | `make check` was both the test command and all of CI | Makefile: `make check` is pytest with sets/smoke.toml; .ci/run runs it, then `make flow`, then `signoff run` |

## Second review of the plan (issue 5)

The cases were found by reading the plan; each was taken with the method spine (issue 2). What was run for each:

**Case 1: R's domain still holds the pole, so R and Rwc go strongly negative** (parts 6 and 7). Run: the deck
tests/cases/review2_case1_r_pole.sp (a22oi_2, Y falling from 0000, victim B1 with its reference arc
`B1 when !A1&!A2&B2`, Liberty slew 1.5 ns, loads 0.5 to 20 fF; SIS: B1 alone, MIS: all four inputs aligned), on
2026-12-19 with ngspice-45 at tt. On the kit's plain netlist d_SIS is -30.8 ps at 0.5 fF and +6.8 ps at 2 fF, and
d_MIS +24.7 ps and +57.0 ps: d_SIS passes 10 ps near 2.2 fF, where R is about +6 and falls by about 0.6 per ps of
d_SIS (R = 1.93 at 4 fF, 1.30 at 10 fF). On the "c" extraction that the project characterises a22oi_2 on,
d_SIS is 19.8 ps at 0.5 fF (R = 3.46) and R falls to 1.02 at 20 fF; on the "rc" extraction d_SIS is 33.9 ps at
0.5 fF (R = 2.29). The negative d_MIS of the case (-73 ps) was not reproduced: here this mixed group is a slowdown
at slow slews, and R stays positive. What held: just inside d_SIS >= 10 ps, R is large and steep, so a fit gate of
0.03 there asks for delays good to a few hundredths of a picosecond. Outcome: not built yet. The rule for the fit
(R's domain also needs d_SIS of at least a set share of the input slew; outside it the early table takes direct
aligned MIS at every table point, and R > 1 of a mixed group never slows an early table) stands in the pending
row `plan:fit:r`.

**Case 2: no check covers the fast `when` tables that set hold arrivals** (Who checks what, parts 6 and 7). For
the SIS library the case does not hold: each sensitising side state is its own timing group with a full `when`,
and signoff `arcs` simulates every timing group at its own state (one grid point, one point between, and any sharp
bend). The `[[fault]]` "when_tables_swapped" in signoff/ward-stack.toml (build tests/faults/swap_when_tables.py)
swaps the cell_rise tables of a22oi_2's A1 between its fastest and slowest `when` states and must fail `arcs`; it
runs in every `signoff run`. For the early library the case holds: signoff does not read that library, so its
unscaled `when` tables need the project's own bench against direct SIS ngspice at unseen points (5% or 2 ps).
Outcome: not built yet; the rule stands in the pending row `plan:early-library`.
