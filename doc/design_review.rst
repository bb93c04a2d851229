Design review
=============

This table holds every finding against ward-stack's design and what was built, one row each: the failing case,
its severity, the fix (or the reason there is none), and the test or run that covers it. A finding whose part is
not built yet names its row on signoff/pending, where it stays until that part is built and tested.

Severity is high where a library could be wrong, or a fault could pass unseen, without any check failing. It is
medium where a run fails, costs too much or loses work, and low where only a message or a document misleads you.

Findings against the design
---------------------------

These come from two rounds of reading the design beside the requirements, with ngspice-45 runs at tt on the kit's
plain netlists and on the "c" and "rc" extractions.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1 / L1
     - R = d_MIS / d_SIS has a pole where d_SIS nears zero. a22oi_2 Y-fall, victim B1, slew 1.5 ns: R = +3.51 at
       0.5 fF and -1.57 at 3.5 fF; nand2_8 Y-fall at 1.5 ns and 6.2 fF gives R = -9.1.
     - high
     - R is formed only where d_SIS >= 10 ps (the TAU 2015 slides, page 10, "Exception"); the early table takes the
       direct MIS delay below that, and tags are confirmed by the sign of d_MIS - d_SIS, a speedup or mixed group at
       the primary-region point and a slowdown at the slowest slew of the MIS grid (row M1).
     - The confirmation is built: ``ward-stack discover --confirm`` in ``make flow``, tests/test_confirm.py
       ``test_sign_just_past_the_floor`` and ``test_levels_just_past_ten_percent``, and the second simulation in
       tests/test_figures.py. M1 below gives what the confirmation found. R and its domain: ``ward-stack fit``,
       tests/test_fit.py, and the spec row ``unseen_r`` with its bench ``unseen``.
   * - O2 / L5
     - The SIS reference arc of a victim was chosen from the group's tag, so a wrong tag or a mixed group has none.
       With nand2_8's Y-fall {A, B} tagged parallel, A's arc with B = 0 does not sensitise Y and the fit crashes.
     - high
     - The reference arc comes from the netlist: the first minimal toggling subset that holds the victim, its
       partners at final values, the rest at the start vector (a22oi_2's mixed Y-fall from 0000 gives victim A1 the
       arc ``when A2&!B1&!B2``).
     - tests/test_groups.py ``test_a22oi_2_mixed_fall_from_0000_gives_a1_its_arc_from_the_netlist`` and
       ``test_first_minimal_subset_holding_the_victim_sets_its_arc``; ``[[fault]]`` ``series_as_parallel`` runs the
       confirmation with nand2_8's Y-fall tagged a speedup, which reuses the same victim decks and fails on the
       measured d_MIS - d_SIS rather than crashing
   * - O3 / L2
     - The least-speedup fault sat in code that the default early library never reads, and scalar Rwc puts
       nand2_8's stage 20% to 27% fast at the hold path's 9 fF (R is 0.51 at 930 fF, about 0.70 at 9 fF).
     - high
     - One worst-R selector serves Rwc, Rtr and the table mode. A spec row holds Rwc and Rtr within 0.03 of the
       least direct R, and the fault must fail that row. Scalar mode is reported, not signed off.
     - The selector ``worst_r`` in fit.py with tests/test_fit.py (unequal values in both orders); the spec row
       ``rwc`` with its bench ``rwc``, and ``[[fault]]`` ``least_speedup``, which turns the selector to the greatest R
       and must fail that row (it gave 3.608 against the bound of 0.03 in a ``signoff run`` of the working tree of
       6112065 on the build of 54ddbcf). The table mode's choice per point: not built yet, pending row
       ``plan:early-library``
   * - O4 / L3
     - One doubled PMOS finger moves nand2_8's A->Y rise by +1.6 ps at 20 ps and 9 fF and by +3.7% to +6.6%
       elsewhere, about the bound of signoff ``arcs`` (5% or 2 ps on one grid and one between point).
     - medium
     - The fault is caught by signoff ``rebuilt`` (1% or 0.5 ps) against nand2_8's committed SIS sample.
     - ``[[fault]]`` ``pmos_length_doubled`` in signoff/ward-stack.toml (build tests/faults/double_pmos_length.py),
       run by ``signoff run`` in CI
   * - O5
     - The early library was never held against direct runs at unseen points. nand2_8 Y-rise at 12 ps and 930 fF:
       an R error of 0.029 passes the R gate and moves the early ``cell_rise`` by 25 ps (5.7%).
     - high
     - A spec row holds every early delay and transition at every unseen point within 5% or 2 ps of direct aligned
       MIS, beside the 0.03 R gate.
     - not built yet: pending row ``plan:early-library``
   * - O6 / L4
     - Discovery read terminal order and assumed MOSFETs only. Kit pull-ups are written both ways (``Y A VPWR`` and
       ``VPWR A Y``), extracted nand2_8 holds ``Cw2 A VNB`` and ``Cw18 VNB VPB``, and its "rc" extraction splits
       every net into ``NET__`` pieces joined by resistors.
     - high
     - The switch graph holds MOSFETs only, source and drain unordered, resistor-joined pieces merged and capacitors
       ignored.
     - tests/test_discover.py ``test_nand3_both_orders_equals_plain``,
       ``test_extracted_style_inverter_equals_plain`` and ``test_plain_and_extracted_discovery_are_identical``
       (kit netlists against the "c" and "rc" extractions of nand2_8 and a22oi_2, which now compares the MIS groups
       too)
   * - B1
     - The skew experiment over every group and victim costs 31,284 transients (about 43 CPU-minutes) for a study
       that gates nothing.
     - medium
     - One victim per group (the slides' i0), and only groups with d_MIS < d_SIS at the primary point: about 8,500
       transients on the same grid. The sweep ran 8,907 skew transients on the six cells, 55 tables of 80 groups.
     - tests/test_mis.py ``test_the_skew_experiment_takes_only_groups_that_speed_up`` and
       ``test_speeds_up_compares_the_first_victim_at_the_primary_region_point``; the skew part's count limit
       (``test_a_mis_limit_just_past_the_plan_fails_naming_the_part``)
   * - B2
     - One deck per edge, and separate capacitance and energy decks, cost as many model loads as all SIS transients
       (225 to 300 sessions, 13 to 18 CPU-minutes).
     - medium
     - One deck per conditional arc, with both edges in one transient, and capacitance and energy from the same
       transients.
     - decks/sis.sp; tests/test_sweep.py ``test_sis_deck_measures_every_expected_name_once_per_point`` and
       ``test_read_sis_negative_unate_edges_energy_and_capacitance``; the set's ``capacitance`` part plans no deck
       (``test_plan_of_the_flow_set_is_within_its_limits``)
   * - B3
     - A cap on transients can't hold CI's time, because a transient costs 0.06 s (o211ai_1) to 1.17 s (nand2_8 at
       8 ns), and refinement was unbounded.
     - high
     - The set bounds decks and total time steps per part and refinement rounds per table. ``sweep --plan`` prints
       the totals, and a plan over a limit fails naming the part.
     - tests/test_sweep.py ``test_plan_of_the_flow_set_is_within_its_limits`` and
       ``test_a_limit_one_below_the_plan_fails_naming_the_part``; tests/test_stages.py
       ``test_pool_fails_just_past_a_limit_and_runs_nothing``
   * - B4
     - The PMOS fault's build re-ran all of nand2_8 (about 5 CPU-minutes).
     - low
     - The build re-ran only nand2_8's A-arc SIS points (``sweep --arcs A``) and ``lib``. Since row I3 every later
       stage refuses a result made from another netlist, so the build now runs discovery, the whole sweep of nand2_8
       and ``lib`` again, as a user who edits a netlist must. signoff's three faults took 329 s in the two-core CI
       run of 364ccc4, against 111 s with the A arcs alone. The sweep in the build is ``--sis-only``, because the
       library reads no MIS run and the MIS parts of nand2_8's "rc" netlist cost about 5 CPU-minutes more.
     - ``[[fault]]`` ``pmos_length_doubled``; tests/test_stages.py ``test_arcs_mode_rebuilds_only_the_listed_pin``
       for ``--arcs`` itself
   * - B5
     - ``make check`` was both the README's test command and all of CI: over 60 minutes on two cores.
     - medium
     - ``make check`` is pytest with sets/smoke.toml (under 3 minutes); .ci/run runs it, then ``make flow``, then
       ``signoff run``.
     - Makefile and .ci/run
   * - R1
     - ``alterparam`` with ``reset`` reloads the circuit at every point, about 0.1 s a point against a transient of
       0.078 s (a22oi_2 plain, 41 points: 17.86 s with ``reset``, 13.36 s with ``alter``).
     - medium
     - Move load, PWL vectors and side levels with ``alter`` and pack each cell's arcs into few decks, with a
       benchmark per sweep part.
     - decks/sis.sp, decks/maxload.sp and decks/leakage.sp; tests/test_figures.py
       ``test_packed_decks_match_one_deck_per_arc_within_a_thousandth``; ``make bench`` (reports/performance.md)
   * - R2
     - Outside R's domain the early table took the least direct MIS delay, which can be slower than SIS. o211ai_1
       ``B1 when A1&!A2&C1`` Y-fall at 1.5 ns and 2 fF: d_SIS 149.9 ps, least d_MIS 163.0 ps (+8.7%).
     - high
     - Outside the domain take min(SIS, least confirmed direct MIS), so that no early table is ever slower than its
       SIS table; the o211ai_1 table becomes a test.
     - not built yet: pending row ``plan:early-library``
   * - R3
     - Victim-alone runs were repeated per group and victim: 188 victims share 62 (arc, edge) pairs, about 6,580
       transients (19 CPU-minutes) a group at 35 points where about 3 CPU-minutes would do.
     - medium
     - One victim run per (cell, arc, point), shared by every group that needs it: 142 runs a point on the six
       cells (80 groups and 62 victim runs).
     - tests/test_mis.py ``test_the_six_cells_have_80_groups_188_victims_and_62_victim_runs``,
       ``test_a_victim_run_shared_by_two_groups_runs_once_per_point`` and
       ``test_sweep_files_every_value_at_its_point``
   * - R4
     - CI's fixed sample and ``make flow`` contradicted each other, and a sample would scale only part of a cell's
       early library (a22oi_2: 6 of 24 hold-relevant tables, leaving Y-fall at 10 ps and 200 fF at 557.6 ps
       against aligned MIS 290.0 ps).
     - high
     - CI runs its own set through ``make flow SET=ci`` where the whole set does not fit, and an early library is
       written only for a cell whose groups were all simulated. With the MIS parts built, the whole set fits two
       cores in CI, so CI runs ``make flow`` on it and no sample exists.
     - .ci/run and its two-core run (reports/performance.md); the early library's part: pending row
       ``plan:early-library``

Cases from the second reading of the design
-------------------------------------------

Both cases were found by reading, with nothing simulated. Case 1 was then run with the deck
tests/cases/r_pole_a22oi_2.sp (a22oi_2, Y falling from 0000, victim B1 on its reference arc
``B1 when !A1&!A2&B2``, Liberty slew 1.5 ns, loads 0.5 fF to 20 fF), with ngspice-45 at tt on 2026-12-20:

.. list-table:: Case 1 run
   :header-rows: 1

   * - netlist
     - load
     - d_SIS
     - d_MIS
     - R
   * - plain
     - 0.5 fF
     - -30.8 ps
     - +24.7 ps
     - (no R: d_SIS < 10 ps)
   * - plain
     - 4 fF
     - 47.4 ps
     - 91.6 ps
     - 1.93
   * - plain
     - 10 fF
     - 139.1 ps
     - 168.4 ps
     - 1.21
   * - "c"
     - 0.5 fF
     - 19.8 ps
     - 68.5 ps
     - 3.46
   * - "c"
     - 20 fF
     - 269.3 ps
     - 273.8 ps
     - 1.02
   * - "rc"
     - 0.5 fF
     - 33.9 ps
     - 77.6 ps
     - 2.29

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - case 1
     - Just inside d_SIS >= 10 ps, R is large and steep: on the plain netlist d_SIS passes 10 ps near 2.2 fF, where
       R is about +6 and falls by about 0.5 per ps of d_SIS, so a fit gate of 0.03 would ask for delays good to a
       few hundredths of a picosecond. The case's negative d_MIS (-73 ps) was not reproduced: this mixed group is a
       slowdown at slow slews, and R stays positive on every netlist run.
     - high
     - R's domain also needs d_SIS of at least a set share of the input slew (5%, ``[fit] share``). Outside it the
       early table takes direct aligned MIS at every table point, and a mixed group's R > 1 never slows an early
       table.
     - The domain: tests/test_fit.py ``test_domain_just_past_the_floor_and_the_share``. The early
       table outside it: not built yet, pending rows ``plan:mis:table`` and ``plan:early-library``
   * - case 2
     - a21oi_1 B1->Y rise has three ``when`` states, and ``!A1&!A2`` is the fastest. A fast table filed under
       another state is caught by nothing that compares only the slowest state, and the early library has no
       aligned-MIS run on that arc.
     - high
     - In the SIS library every sensitising state is its own timing group with a full ``when``, and signoff
       ``arcs`` simulates each group at its own state. The early library needs a bench that compares every ``when``
       table, unscaled ones included, with direct SIS ngspice at unseen points within 5% or 2 ps.
     - SIS library: ``[[fault]]`` ``when_tables_swapped`` in signoff/ward-stack.toml (swaps the ``cell_rise``
       tables of a22oi_2's A1 between its fastest and slowest states; must fail ``arcs``). Early library: not built
       yet, pending row ``plan:early-library``

The resolution of the two cases, by number:

1. The steep R just inside the domain held; the negative d_MIS that the case assumes was wrong for this group. The
   fit forms R only where d_SIS is at least 10 ps and 5% of the input slew, and lists the grid points outside.
2. Already handled for the SIS library (the ``when_tables_swapped`` fault), and not built yet for the early
   library, whose bench and spec row stand in the pending row ``plan:early-library``.

Findings against the method spine
---------------------------------

These were found by running the first landed build on bad inputs, as a new user would, and by running the xor3
cells through ``discover``. In each row that names tests, the first one failed before its fix, and the others guard
the cases beside it.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A cell list with a duplicate name, an empty or missing list file, or ``--cells ''`` gave a traceback and exit
       1 in every stage, because the list was read inside argparse's ``type=`` callback.
     - low
     - The list is read inside the command's error handling, so every stage ends with exit 2 and one line.
     - tests/test_inputs.py ``test_a_bad_cell_list_fails_in_every_stage``
   * - S2
     - The skew experiment takes every group whose aligned d_MIS is below the first victim's d_SIS at the
       primary-region point, whatever its tag and with no floor. Six slowdown groups pass: four of a22oi_2 (Y rise
       {A1, B1}, {A1, B2}, {A2, B1}, {A2, B2}, victim faster by 4.50 to 9.13 ps) and two of o211ai_1 (Y fall
       {A1, C1} and {A2, C1}, by 1.30 and 1.41 ps, inside the 2 ps floor of the tag confirmation). All 49 speedup
       and mixed groups pass.
     - low
     - None: the rule is the specification's, and the six tables cost 6 x 39 transients at most. Each skew table
       keeps its group's tag, so the Reff study can tell them apart.
     - tests/test_mis.py ``test_speeds_up_compares_the_first_victim_at_the_primary_region_point``; the sweep of
       the six cells with 6 workers (55 tables)
   * - S3
     - In a set file, ``steps = 0`` divided by zero, ``steps = "200"`` raised a ValueError, and ``steps = -200`` or
       ``reltol = -1e-3`` printed negative plan totals and passed until ngspice failed. A limit message named
       sets/NAME.toml for a set given by path.
     - medium
     - Every key of every table is checked for its type and range, an unknown key or table is an error, and the
       messages name the file that was read.
     - tests/test_inputs.py ``test_load_set_rejects_a_bad_value``, ``test_load_set_takes_a_value_at_its_bound``,
       ``test_load_set_rejects_an_unknown_key_or_table`` and
       ``test_the_limit_message_names_the_set_file_that_was_read``
   * - S4
     - ``--jobs -1`` gave a ValueError traceback.
     - low
     - ``--jobs`` must be a whole number of 0 or more (0 is the machine's core count).
     - tests/test_inputs.py ``test_jobs_must_be_a_whole_number``
   * - S5
     - A read-only build folder or a full disk gave an OSError traceback, and ``--cache`` naming a file simulated a
       whole deck before losing it.
     - medium
     - Every folder that the sweep writes is made and tried before the first ngspice run, and any file-system error
       is reported in one line with nothing left half written.
     - tests/test_inputs.py ``test_a_cache_that_is_no_folder_fails_before_any_run``,
       ``test_a_read_only_folder_fails_before_any_run``,
       ``test_a_full_disk_fails_the_sweep_result_and_leaves_no_part`` and
       ``test_a_full_disk_fails_the_netlists_stage_and_keeps_the_old_copy``
   * - S6
     - A SIGKILL of the sweep left its running ngspice as an orphan.
     - medium
     - ngspice runs under ``setpriv --pdeathsig KILL``, so the kernel ends it when the sweep dies.
     - tests/test_inputs.py ``test_a_killed_sweep_leaves_no_ngspice``
   * - S7
     - Two sweeps on one build folder shared its run folders and fixed ``CELL.tmp`` names.
     - medium
     - A sweep holds a lock on BUILD/sweep.lock, so a second one fails at once and names the holder. Every write
       goes through a temporary name of its own process.
     - tests/test_inputs.py ``test_a_second_sweep_on_one_build_fails_at_once``,
       ``test_temporary_names_belong_to_one_process`` and ``test_sweeps_on_two_builds_share_one_cache``
   * - S8
     - The sweep's summary counted the time steps of decks answered from the cache as simulated.
     - low
     - The summary gives decks and time steps run in ngspice apart from those answered from the cache.
     - tests/test_inputs.py ``test_the_summary_counts_cached_decks_apart``
   * - S9
     - A kit netlist without ``.ends`` was reported at a line of a temporary copy that had already been deleted.
     - low
     - The kit's ``.subckt`` is read in the kit file, so the error names that file and its line.
     - tests/test_inputs.py ``test_a_garbled_kit_subckt_is_named_at_the_kit_line``
   * - S10
     - ``discover`` refused xor3_1, xor3_2, xor3_4, xnor3_1, xnor3_2 and xnor3_4 as "a loop through stages", yet
       their inverters only join the pass network's own channel-connected component.
     - medium
     - A stage whose own nodes gate its switches is relaxed to a fixed point with 0, 1 and X values. A node left at
       X or driven both ways is an error, and a loop between stages (every latch and flop) stays one.
     - tests/test_discover.py ``test_xor3_and_xnor3_agree_with_shipped_liberty``, ``test_loop_is_an_error`` and
       ``test_stage_holding_state_is_an_error``
   * - S11
     - ebufn_1 was refused because a node "is not 0 or 1", which hides that its output is three-state.
     - low
     - An output that floats is refused as a three-state output, which is not built yet.
     - tests/test_discover.py ``test_kit_three_state_output_is_refused``
   * - S12
     - The fault script that swaps a22oi_2's ``when`` tables skipped every second adjacent timing group, so it
       swapped the middle and slowest states of A1 rather than the fastest and slowest.
     - medium
     - Each timing group is found without taking the next one's first newline.
     - ``[[fault]]`` ``when_tables_swapped`` in ``signoff run``, whose build prints the two states it swapped
   * - S13
     - After the first deck of a round failed, the pool still ran every queued deck of that round, whose results
       were then thrown away.
     - low
     - The first failure cancels every deck that has not started.
     - tests/test_stages.py ``test_pool_starts_no_deck_after_a_failure``
   * - S14
     - Comments and documents sent the reader to the design notes instead of giving the reason in place, and
       short names (``ml``, ``ns``, ``tol``, ``p`` for parser, pin, port and point) hid their meaning.
     - low
     - Every module, deck, set and document was rewritten in the project's style.
     - no test, because style is not checked in CI
   * - S15
     - A discovery record whose parts were of the wrong kind, with its netlist digest intact, gave a traceback in
       the sweep (an arc ``{}``: KeyError 'pin'; ``outputs: null``: TypeError; ``bodies`` a list: AttributeError)
       and in ``lib`` (``supply: {}``: TypeError). ``lib`` wrote a library with exit 0 from a record with no
       inputs, and over a record of ``{}`` with no sweep it named the missing sweep instead of the record. A
       truncated, empty or non-UTF-8 record already failed in one line.
     - medium
     - One check of the parts that the sweep, the bench and ``lib`` read (ports, supply, ground, bodies, a function
       per output, each arc's pin, related_pin, when, sdf_cond, side and timing_sense, from an input to an output)
       names the record and ``ward-stack discover``. ``lib`` checks the record before it reads the sweep.
     - tests/test_inputs.py ``test_a_garbled_discovery_record_fails_the_sweep`` and
       ``test_a_garbled_discovery_record_fails_lib`` (a truncated, empty or non-UTF-8 record among them)
   * - S16
     - ``sweep --arcs A`` over a previous result that kept its digests gave KeyError 'max_load', or KeyError
       'slews' for an arc without slews. Slews out of order or a MIS section that was a list went on to run the
       SIS decks, and a non-UTF-8 result named no stage to run.
     - medium
     - The previous result is read like every other result, and the parts that ``--arcs`` keeps are checked (max
       load of the output, leakage, each arc's keys and ascending grid, a MIS section that is an object) before any
       deck runs. The error names the file and the whole sweep to run, and the file is left as it was.
     - tests/test_inputs.py ``test_arcs_mode_over_a_garbled_previous_sweep_fails_and_keeps_it``
   * - S17
     - ``discover --confirm --pending FILE`` and ``fit --pending FILE`` gave a UnicodeDecodeError traceback for a
       binary file, and said "is missing" for a folder.
     - low
     - Cell lists and pending lists are read by one reader, which says that a folder is a folder and that a binary
       file is not text.
     - tests/test_inputs.py ``test_a_pending_list_that_is_no_text_file_fails_the_confirmation`` and
       ``test_a_pending_list_that_is_no_text_file_fails_the_fit``
   * - S18
     - A cell list saved with a UTF-8 byte order mark kept the mark on its first name, so ``netlists`` refused
       "sky130_fd_sc_hd__inv_1", a name that looks valid.
     - low
     - The list reader drops the mark.
     - tests/test_inputs.py ``test_a_cell_list_with_a_byte_order_mark_reads_the_same_names`` and
       ``test_a_cell_list_with_a_byte_order_mark_serves_netlists_and_discover``

Findings against the MIS groups
-------------------------------

These were found by running ``ward-stack discover --confirm`` on the six cells (the flow's netlists: "rc" for
nand2_8, "c" for a22oi_2, plain for the rest) with ngspice-45 at tt, and by running the Yosys mapping test.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - At the primary-region point (10 ps, the cell's maximum load) 8 of the 188 group victims contradicted their
       slowdown tag. nand2_8's Y-fall {A, B} gave victim A +11.20 ps but victim B -5.22 ps; a22oi_2's four Y-rise
       pairs {A, B} gave -4.50 ps to -9.13 ps for the A victim; o211ai_1 and and3_4 gave -1.03 ps to -1.41 ps. A
       series stack slows only while both of its devices are partly on, which a 10 ps ramp leaves no time for.
     - medium
     - A slowdown group and its victims are confirmed at the slowest slew of the MIS grid (1.5 ns) and the cell's
       maximum load, every other group at the primary-region point. In the flow of 1e130a4 all 65 slowdown victims
       of the six cells hold: the 53 of nand2_8, a22oi_2, o211ai_1 and and3_4 give +95.78 ps to +341.75 ps, and
       maj3_1's 12 give +113.66 ps to +207.98 ps. The eight tag rows are gone from the pending list.
     - tests/test_confirm.py
       ``test_a_slowdown_victim_that_holds_at_the_slow_point_and_fails_at_the_fast_one_is_confirmed``,
       ``test_a_slowdown_victim_that_contradicts_at_the_slow_point_fails_unless_listed``,
       ``test_a_speedup_victim_is_still_judged_at_the_fast_point``, ``test_a_slowdown_just_past_the_floor_on_each_side``
       and ``test_sort_outcomes_listed_unlisted_and_stale``; tests/test_figures.py
       ``test_confirm_delays_match_six_instances_in_one_transient`` (a second simulation at both points) and
       ``test_confirm_fails_on_a_listed_row_whose_tag_now_holds``; ``make flow`` in CI; ``[[fault]]``
       ``series_as_parallel`` still fails on nand2_8's Y-fall at the primary-region point
   * - M2
     - A set holding a non_unate pin (mux2i_1's S) moves the output both ways, depending on the data pins.
     - medium
     - Such sets are not grouped, and discovery prints the pin as not grouped.
     - tests/test_groups.py ``test_mux2i_1_select_is_not_grouped``; pending row ``plan:mis:opposite-directions``
   * - M3
     - ABC refused the written nand2_8 library ("Library with only 1 cell classes cannot be used"), so Yosys mapped
       nothing with it. ABC needs three cell classes. A probe with throwaway libraries that put nand2_8's tables
       under other functions crashed ABC with nand2, nor2 and an inverter or a buffer, and mapped only with both.
     - low
     - sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1 join the six cells in lists/library.txt, which ``make
       flow`` builds and signoff judges, and Yosys maps with the merged library of the eight (row Y1).
     - tests/test_yosys.py ``test_yosys_maps_the_design`` (a 4-bit ripple-carry adder and the hold path's two
       stages, each proved equal to its design) and ``test_a_wrong_mapping_fails_the_proof``
   * - M4
     - In CI the Yosys mapping test waited until its 120 s time-out. With TERM dumb or unset, yosys-abc waits
       forever on its command pipe once TMPDIR reaches about 40 characters, and the test pointed TMPDIR at its
       pytest folder (57 characters in CI).
     - medium
     - The test gives yosys a short folder of its own under /tmp as TMPDIR and removes it afterwards.
     - tests/test_yosys.py ``test_yosys_maps_the_design``, run in CI with TERM dumb

Findings against the packed decks
---------------------------------

These were found while packing the SIS decks, by timing ngspice-45 sessions on the kit's combined models and by
comparing packed decks with one deck per arc.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Packing alone could not bring a deck near its transient time, because nearly all of a model load is spent
       outside the corner in use. ``.lib sky130.lib.spice tt`` makes ngspice read every section of the file with
       its includes: 8.7 s of CPU for an empty circuit, against 0.33 s for the tt section's own include lines.
     - medium
     - Each deck writes the tt section's ``.param`` and ``.include`` lines in place of ``.lib``, with absolute
       paths; any other line in the section is an error. a22oi_2's "c" deck at three points gave the same
       measurements to the last printed digit either way.
     - tests/test_sweep.py ``test_model_section_writes_the_tt_lines_with_absolute_includes`` and
       ``test_model_section_fails_on_what_it_cannot_expand``; tests/test_figures.py
       ``test_packed_decks_match_one_deck_per_arc_within_a_thousandth``, whose reference decks load the models
       with ``.lib``
   * - P2
     - A side input moved by ``alter`` from point to point needs a PWL source, whose corner times become
       breakpoints that can move the time steps; and a packed point could read the side level of the point before.
     - high
     - A side input's vector has exactly the related pin's corner times. Each point measures every input at t1,
       and the sweep fails where an input is more than 1% of the supply off the level its arc gives it.
     - tests/test_packing.py ``test_each_packed_point_reads_its_own_side_state`` (both orders) and
       ``test_a_wrong_side_level_fails``; tests/test_figures.py
       ``test_packed_decks_match_one_deck_per_arc_within_a_thousandth``
   * - P3
     - Decks are split until each worker has one, so the planned deck count grows with ``--jobs``, and a set's
       deck limit holds only up to some number of workers.
     - low
     - The plan packs for the run's own worker count, and sets/hold-signoff.toml names the count its limits hold
       (55). A plan for more workers fails naming the part.
     - tests/test_sweep.py ``test_plan_counts_the_decks_that_more_workers_split``
   * - P4
     - Both edges of an arc shared one transient, so the second edge started from nodes that the first left
       floating, not from the steady state of its start vector. Steady-state runs gave mux2i_1 ``A0 when !A1&!S``
       rise_transition 62.85 ps at 10 ps and 0.5 fF where the table held 57.78 ps (8.1% low), maj3_1
       ``C when A&!B`` cell_fall 4.9% low and o211ai_1 ``B1`` and ``C1 when A1&!A2`` rise_transition 4.4% low.
       Signoff's arcs check passed only because its draw fell on other points. A longer window does not help:
       maj3_1's fall delay read 188.3, 189.7 and 192.6 ps with 0.3, 1 and 30 ns of settling, against 196.0 ps.
     - high
     - Each edge is a transient of its own from the DC operating point of its start vector, in the SIS and
       max-load decks alike. The packed deck now gives 62.86 ps for the mux2i_1 case.
     - decks/sis.sp and decks/maxload.sp; tests/test_sweep.py
       ``test_sis_deck_measures_every_expected_name_once_per_point``; tests/test_figures.py
       ``test_packed_decks_match_one_deck_per_arc_within_a_thousandth``, whose reference runs each edge from its
       own operating point too
   * - P5
     - The energy window closed 300 ps after the input ramp at small loads, before an inner stage stopped drawing
       supply current. maj3_1's rise plus fall energy came out 1.33 times low, which passed signoff's factor of
       1.35 on its default draw and failed it (1.39 to 1.40) on 11 of 20 other draws.
     - high
     - The window holds 1 ns after the ramp (``settle_fixed``). maj3_1's B fall energy when A&!C at 10 ps and
       0.5 fF reads 10.87 fJ, against 10.92 fJ with 8 ns and 6.13 fJ with 300 ps; its delay did not move.
     - sets/hold-signoff.toml, whose comment gives the three values; signoff's ``arcs`` energy items in CI
   * - P6
     - maj3_1's leakage deck on its "c" and "rc" extractions did not converge at state A&B&C with reltol 1e-6: gmin
       and source stepping failed, ngspice fell back to a transient op, and the sources delivered -9.1e-8 W and
       -5.6e-8 W. A positive wrong value would have passed as leakage.
     - high
     - A deck whose log says that ngspice fell back to a transient op fails and names the point. The leakage deck
       runs at reltol 1e-5, where both extractions converge; on the six cells' flow netlists and on two other
       extractions no converged leakage moved by more than 2.4e-5 of itself.
     - tests/test_inputs.py ``test_an_operating_point_that_fell_back_to_a_transient_op_fails``; the extraction
       study (reports/extraction.md)

Findings against the MIS sweep
------------------------------

These were found while building the MIS sweep, from a sweep of the six cells with 6 workers and from the NAND
report run on its results.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A result recorded the source state at its end, not at its start. A sweep started with the tree at acaabbe and
       uncommitted changes wrote commit f48f4cb, made while it ran, so the NAND report named code that the sweep
       never ran.
     - low
     - The sweep and the confirmation read the source state once, before any deck runs.
     - tests/test_stages.py ``test_the_sweep_records_the_source_state_it_started_from`` for the sweep; the
       confirmation takes it the same way, and no test covers that
   * - S2
     - The skew experiment takes every group whose aligned d_MIS is below the first victim's d_SIS at the
       primary-region point, with no floor. Two slowdown groups of o211ai_1 (Y fall {A1, C1} and {A2, C1}) pass by
       1.30 and 1.41 ps, inside the 2 ps floor of the tag confirmation.
     - low
     - None: the rule is the specification's, and the two tables cost 66 transients. Each skew table keeps its
       group's tag, so the Reff study can tell them apart.
     - tests/test_mis.py ``test_speeds_up_compares_the_first_victim_at_the_primary_region_point``
   * - S3
     - ``make extraction-study`` and the PMOS fault's build run the whole sweep, which now holds the MIS parts: about
       5 CPU-minutes more on nand2_8's "rc" netlist in the fault alone, for libraries that read no MIS run.
     - medium
     - Both sweep with ``--sis-only``, which writes no MIS section.
     - Makefile (``extraction-study``) and tests/faults/double_pmos_length.py; ``[[fault]]``
       ``pmos_length_doubled`` in CI

Findings against the fit and the Reff study
-------------------------------------------

These were found while building ``ward-stack fit`` and ``ward-stack report reff``, from the fit and the study run
on the sweep of the CI build of 54ddbcf (the six cells, set hold-signoff), and by writing the fit's tests (F6, F7).

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The plan's refinement of the aligned grid simulates the middle of a grid cell in log axes and adds its slew
       and load to the grid where R's interpolation misses there by more than 0.015. The set's unseen points were
       such middles, so refinement would have turned an unseen point into a training point. On 7x7, 11 of 188
       group victims missed the unseen-point gate, every one at 988 ps in the last slew interval and 0.75 or
       0.80 fF (a22oi_2 {A1,B1} victim A1 by 0.0343, ten o211ai_1 Y-fall victims by 0.0322 to 0.0635).
     - medium
     - The unseen points lie at one third of a sub-cell of their starting cell (fourth round, U1), and the probes at
       halvings, so no probe is ever an unseen point. After one round of R's refinement all 11 pass (worst 0.0144,
       o211ai_1 Y fall {A1,B1,C1} victim C1), and their pending rows are gone.
     - tests/test_mis.py ``test_unseen_points_lie_off_every_line_and_probe_of_a_grid_refined_in_both_axes``; the
       fit of the eight cells (``make flow``) and the bench ``unseen`` in CI
   * - F2
     - R's domain is not a rectangle of the grid. At a 5% share, 81 of the 9,212 points of the 188 group victims
       lie outside it (a22oi_2 45, o211ai_1 30, nand2_8 6), all at slow slews into small loads, so a bicubic
       spline has no rectangle to run through. A further 30 unseen points pass the d_SIS rule in a grid cell with
       a corner outside.
     - medium
     - The spline runs along each row's run of domain points that holds the wanted load, then across the rows that
       reached it (reports/fit.md). A point lies in the domain only where the four corners of its grid cell do.
     - tests/test_fit.py ``test_surface_leaves_out_a_cell_with_a_corner_outside_the_domain`` and
       ``test_surface_matches_scipy_bicubic_on_a_rectangle``
   * - F3
     - In the skew experiment a mixed group's victim does not move the output alone from the group's start
       vector, while its lone reference arc has its partners at their final values. With its aggressors late, the
       output waits for them: a22oi_2 {A1,A2,B2}, victim A1, 10 fF, both aggressors 250 ps late gives R_ngspice
       4.67 against Reff 1.0. The slides' pseudo-current (page 24) takes each input to switch the output alone.
     - low
     - None: the study is compared, not gated. reports/reff.md gives the error per cell and tag, so the speedup
       groups stand apart from the mixed ones.
     - reports/reff.md, table per cell and tag
   * - F4
     - The pseudo-current centres each pulse on its input's lone output crossing, so aligned inputs whose lone
       delays differ give offset pulses and Neff below N_MIS at zero skew: nand2_8 {A,B}, 10 fF, gives Neff 1.567,
       Reff 0.758 and R_ngspice 0.671 (an optimistic +0.086).
     - low
     - None: this is the slides' metric. The study lists every optimistic point.
     - reports/reff.md, optimistic points
   * - F5
     - In a cell with an inner stage the speedup happens at the inner node, while the pulses take the output's
       transition, which the output inverter keeps short: and3_4 {A,B,C}, victim A, 10 fF, aggressors 25 ps late
       gives Neff 1.0 and Reff 1.0 against R_ngspice 0.632. The slides aim the metric at single-stage gates
       (page 23).
     - low
     - None: reported per cell in the study.
     - reports/reff.md, table per cell and tag
   * - F6
     - The fit took a sweep result whose aligned axis held zero or a negative value, or whose group start vector was
       not a table. A load of 0.0 on a three-point axis stopped in scipy with a traceback, on a two-point axis R
       came out NaN with only a warning, and a start of ``[1, 1]`` ended ``ward-stack fit`` in an AttributeError.
     - low
     - The fit refuses such a sweep result, and a transition of zero or below, with one line naming the group.
     - tests/test_fit.py ``test_axis_value_of_zero_or_below_fails`` and ``test_group_start_of_the_wrong_type_fails``
       (both failed before the fix)
   * - F7
     - A point on an inner grid line was given the cell on its upper side only. Where that cell had a corner
       outside the domain, the point got no R although the whole cell on its other side held it.
     - low
     - A point on a grid line takes the first cell beside it whose four corners are in the domain.
     - tests/test_fit.py ``test_a_point_on_an_inner_grid_line_takes_the_whole_cell_beside_it``

   * - F8
     - A fit was made from, and read from, a sweep whose netlist, set file or discovery record had changed since.
       After a whole flow, ``ward-stack netlists --cells sky130_fd_sc_hd__nand2_8 --parasitics c`` rewrote the
       netlist, and ``ward-stack fit`` still exited 0 and wrote the fit, and ``report fit``, ``report reff`` and
       the benches read it, while ``lib`` refused the same sweep.
     - high
     - The fit, its report, the Reff study and the benches read the sweep through lib's check (the discovery record
       against the netlist, then the sweep against the netlist, set file and discovery record), and then the fit
       against the sweep. They end with one line that names the stage to run again.
     - tests/test_fit.py ``test_fit_refuses_a_sweep_whose_inputs_changed``,
       ``test_fit_report_refuses_a_fit_whose_sweep_inputs_changed`` and
       ``test_bench_refuses_a_fit_whose_sweep_was_made_from_another_netlist`` (each failed before the fix, except
       the fit's changed-set case, which was already refused)

Findings of the third review round
----------------------------------

These come from the third reading of the design and from probes of a clean-clone build of the six cells, later
of the eight. Each probe was run again on the code as it stood before the fix and on the fixed code.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T3
     - Confirming slowdowns at a second point broke the confirmation's count limits, which were sized for one
       point: a victim shared with an arc runs at both points, 195 runs of 200 steps (39,000 steps) on the six
       cells where one point gave 148, and the limit of 10 decks held only up to 10 workers. Adding inv_1 and buf_1
       broke the sweep's limits too: the eight cells plan 8 max-load decks against a limit of 6, and 1,326,000 SIS
       steps against 1,260,000.
     - low
     - The limits are reset from ``--plan`` on lists/library.txt, with the reason written in sets/hold-signoff.toml:
       8 max-load and leakage decks and 124,800 max-load steps, 59 SIS decks and 1,326,000 steps, 269 refinement
       decks and 6,177,600 steps, and for the confirmation 55 decks (the worker count that the set's other limits
       hold) and 39,400 steps (197 runs). The smoke set's 8 runs get 1,600 steps. ``ward-stack sweep --plan`` and
       ``ward-stack discover --confirm --plan`` print the plans and run nothing.
     - tests/test_sweep.py ``test_plan_of_the_flow_set_is_within_its_limits`` (the eight cells, worked out in its
       comment), ``test_plan_counts_the_decks_that_more_workers_split`` (over the SIS limit at 60 workers) and
       ``test_a_limit_one_below_the_plan_fails_naming_the_part``; tests/test_confirm.py
       ``test_plan_of_the_eight_cells_in_the_flow_set`` (exact at 2 and 55 workers, over the limit at 56 and one
       step below the plan) and ``test_plan_of_nand2_8_in_the_smoke_set``
   * - I1
     - The package's imports held a circle through five modules (confirm, sweep, report, discover, confirm), and
       shipped and discover imported each other. liberty.py's ``write_library`` was one function of 176 lines.
     - low
     - Tags and truth tables live in logic.py, ``source_state`` and the input digests in provenance.py, the pool in
       pool.py, the set reader in sets.py and the grid refinement in grid.py. cli.py calls the confirmation. The
       writer is split into its header, templates, pins and timing groups. The six libraries of ``make flow`` at
       1e130a4 are byte-identical to those of cf0093c.
     - tests/test_imports.py ``test_each_module_imports_alone``, ``test_the_package_has_no_import_circle`` and
       ``test_no_stage_imports_a_later_stage_or_the_front``; tests/test_liberty.py
       ``test_the_split_writer_gives_the_library_of_the_whole_one_byte_for_byte``
   * - I2
     - The deck cache key covered the deck text and the ngspice version, while a deck names its model files only by
       path. With ``sw_vth0`` of nfet_01v8 moved from 0.0 to 0.1 in place in a copy of the kit, the smoke sweep of
       the plain nand2_8 gave "0 decks run" and a byte-identical library (max_capacitance 1.12759 pF).
     - high
     - The key also covers the path and SHA-256 of every file that the deck includes, followed through the
       includes of the included files (118 files for the tt section); a ``.lib`` line counts only with a section
       after its path. On the same probe the fixed code ran all 5 decks and wrote max_capacitance 0.94035 pF.
     - tests/test_sweep.py ``test_an_included_file_changed_by_one_byte_misses_the_cache``,
       ``test_include_lines_take_a_lib_reference_and_skip_a_section_header`` and
       ``test_a_deck_that_includes_a_missing_or_relative_file_fails``
   * - I3
     - ``lib`` took a sweep made from other inputs. After ``netlists --parasitics c`` and ``discover --json`` on a
       build swept on the plain nand2_8 netlist, ``lib`` wrote the plain library again with exit 0 (max_capacitance
       1.12759 pF), and a set file of another reltol under the same name went unnoticed.
     - high
     - Each result records, under ``made_from``, the digests of its netlist (discovery), or of its netlist, set
       file and discovery record (sweep, confirmation). The sweep, ``sweep --arcs``, ``lib`` and ``report
       discovery`` refuse a result whose inputs have changed and name the stage to rerun; on the probe ``lib`` now
       exits 2 naming ``ward-stack sweep``. The PMOS fault's build follows (row B4).
     - tests/test_liberty.py ``test_lib_refuses_a_result_whose_inputs_changed`` (netlist, netlist after a new
       discovery, set file, discovery record, no digests); tests/test_stages.py
       ``test_arcs_mode_refuses_a_previous_sweep_made_from_other_inputs`` and
       ``test_the_sweep_refuses_a_discovery_made_from_another_netlist``; tests/test_confirm.py
       ``test_report_refuses_a_confirmation_whose_inputs_changed``
   * - I4
     - SIGINT did not stop a sweep. The pool cancelled queued decks only on a deck failure, so after SIGINT at 3.5 s
       the ten queued decks of the batch still ran and the sweep exited after 9.3 s with a traceback. A Ctrl-C at a
       terminal also reached ngspice, whose deck then failed.
     - medium
     - While a pool runs, SIGINT only wakes its loop: every queued deck is cancelled, the running decks end and
       enter the cache, no result is written, and the command exits 130 with one line. ngspice runs in a session of
       its own, so a terminal's Ctrl-C does not reach it; a second Ctrl-C is absorbed.
     - tests/test_interrupt.py ``test_an_interrupt_cancels_the_queued_decks_and_a_rerun_resumes`` and
       ``test_a_terminal_interrupt_twice_leaves_the_running_ngspice_to_finish`` (both failed on the pool as it was:
       exit -2 with a traceback, and the queued leakage deck ran)
   * - I5
     - A corrupt cache entry or an edited sweep result passed the sweep and ``lib``. inv_1 (smoke set) with one
       cached ``cell_rise`` negated gave exit 0 and a library row of -0.0146, 0.0514, 1.056 ns; two points swapped
       gave a ``cell_fall`` row that falls with load.
     - high
     - The sweep checks every arc's grid after each round, fresh or cached, and ``lib`` checks the sweep result. A
       value must be finite, a transition positive, a delay above minus the share of the full-swing ramp before the
       input crosses its threshold (half the ramp at 50%), and no row may fall as load grows. The line names the
       deck or decks. A negative delay above that floor is allowed (the TAU 2015 slides, page 10, "Exception"). In
       the eight-cell build of d8934d7 every row holds, with the least step 1.2% and the least margin to the floor
       0.95 of it. A delay negated at the smallest load of a slow row stays within physics and is not detected.
     - tests/test_measured.py ``test_a_corrupt_cache_entry_fails_the_sweep_naming_its_decks``,
       ``test_the_floor_just_past_and_just_inside_through_the_cache``, ``test_an_edited_sweep_result_is_refused_by_lib``
       and ``test_unequal_neighbours_in_both_orders``; the undetected case is
       ``test_a_negated_first_point_of_the_slowest_slew_is_not_detectable``, pending row
       ``plan:sis:negated-slow-delay``
   * - I6
     - The recorded commit depended on the folder a command ran from. It was ``unknown`` from a folder outside the
       project, and another clone's state (a dirty one's "with uncommitted changes") from inside it.
     - low
     - git runs in the folder of the imported package, so a result names the tree whose code ran, or ``unknown``
       where that code lies outside any git work tree.
     - tests/test_source_state.py ``test_from_a_folder_outside_any_git_tree``,
       ``test_from_inside_another_dirty_clone`` and ``test_a_copy_of_the_package_outside_any_git_tree_is_unknown``
   * - I7
     - ``--jobs 0`` counted the machine's cores, so under a 3-core ``taskset`` the sweep planned 8 workers, and a
       plan over a limit (o211ai_1 at ``--jobs 64`` over ``[limits.sis]``) did not say which count would fit.
     - medium
     - ``--jobs 0`` takes the affinity mask. A plan over a limit, of the sweep or of the confirmation, names the
       most workers, at most those asked for, whose plan fits every limit (55 for o211ai_1), or says that none does.
     - tests/test_workers.py ``test_the_default_is_the_affinity_not_the_machine``,
       ``test_too_many_sweep_workers_name_the_most_that_fit``,
       ``test_too_many_confirmation_workers_name_the_most_that_fit`` and
       ``test_a_sweep_plan_that_no_count_fits_says_so``
   * - Y1
     - signoff reads one library per cell, so an OpenSTA or Yosys user who reads one file per corner had none. A
       merged file stitched from the per-cell texts could drift from them, and a run with a22oi_2's sweep missing
       could leave a merged file without a22oi_2.
     - medium
     - ``ward-stack lib`` converts every cell of the list before it writes any library, then writes each cell's own
       library and build/lib/all/tt.lib from the same converted cell groups, with one header and the union of the
       table templates (two shapes of one name fail). A bad cell leaves every library of the earlier run as it was.
       OpenSTA must read the merged library through sta/read_library.tcl with no message, or ``lib`` exits 2 and
       keeps the file as tt.lib.rejected. It lies outside signoff's ``build/lib/tt/*.lib``, so no cell is judged
       twice.
     - tests/test_merged.py ``test_the_merged_library_holds_exactly_the_listed_cells``,
       ``test_the_cell_count_misses_a_dropped_or_doubled_cell``, ``test_each_cell_group_equals_its_own_library``,
       ``test_templates_are_the_union_of_the_cells``, ``test_two_shapes_of_one_template_name_fail``,
       ``test_a_missing_sweep_fails_lib_and_writes_no_library``, ``test_a_cell_named_twice_fails``,
       ``test_a_library_that_makes_opensta_warn_fails``, ``test_lib_fails_when_opensta_warns_on_the_merged_library``
       and ``test_a_missing_sta_fails``; ``make flow`` in CI
   * - A1
     - The specification asks for error histograms of the SIS tables, and none was printed, nor did
       signoff/pending list it.
     - medium
     - ``ward-stack report accuracy`` (``make accuracy-report``, which .ci/run calls after ``signoff run``) reads
       signoff's models/reference.tt.csv and the ``arcs`` items of its report.json, and prints per cell and table
       the signed error (own - kit) / |kit| and (table - ngspice) / |ngspice| as text histograms with their median
       and worst value. It writes reports/sis-accuracy.md and one PNG per cell, and names the run by signoff's
       version, configuration, verdict and library digests, which must match build/lib/tt. A missing file, column
       or key and a garbled row or item end it with exit 2.
     - tests/test_accuracy.py ``test_median_and_worst_printed_for_one_cell``, ``test_a_garbled_row_fails``,
       ``test_a_missing_column_fails``, ``test_a_missing_file_fails_in_one_line``,
       ``test_arcs_items_without_table_or_ngspice_values_fail``,
       ``test_a_value_just_past_a_bin_edge_lands_in_the_next_bin``,
       ``test_worst_is_the_greatest_magnitude_with_its_sign`` and
       ``test_signoff_files_are_read_as_signoff_writes_them``; CI's log
   * - T2
     - Outside R's domain the early table needs direct aligned MIS at its final refined grid, which no sweep part
       simulates. a22oi_2 ``B1 when !A1&A2&B2`` Y-fall has refinement slews 1075.4 and 1287.7 ps, where d_SIS is
       41.2 and 30.2 ps at 0.5 fF, and the aligned grid has no such slews.
     - high
     - A sweep part ``mis_table`` after refinement, counted like the others.
     - not built yet: pending row ``plan:mis:table``
   * - T5
     - A coarse aligned grid and a global fit can't hold R within 0.03. a22oi_2 Y-fall {A1, B1} on the "c"
       netlist: R falls from about 0.4 to -0.69 between 800 and 1500 ps at loads under 13 fF; trained on 7x7, the
       cubic spline missed by 0.043 at 304 unseen points, and by 0.0073 on 13x13.
     - high
     - The aligned grid starts at 7x7 and is refined per cell where a probe at a cell's log mid-point misses R's
       or Rtr's interpolation by more than 0.015, or the early bound in ps (fourth round, U2).
     - tests/test_mis_refine.py; the fit of the eight cells in CI (a22oi_2's worst unseen error 0.0107)

Findings of the fourth review round
-----------------------------------

These come from the fourth reading of the design, on R's refinement and the CI budget, with figures from a clean
clone of 1e2189a built with 6 workers. The covering runs are the flow of the eight cells with one round of R's
refinement (``make flow``, 4 workers, on the cache of an earlier flow) and CI.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - Unseen points counted on the final grid leave whole bands of it unjudged, and refinement per group gives
       each group points of its own: one round on a22oi_2 (lines at 988 ps and 0.797 fF) left no unseen point at
       651 to 988 ps or 20.9 to 53.2 fF.
     - high
     - The set's pattern counts cells of the starting 7x7 grid. Each point lies at one third, in log slew and log
       load, of the final sub-cell at its starting cell's lower corner (upper corner in an axis where the cell is
       the last interval), placed and simulated after refinement. The grid is refined per cell, so that every
       group of a cell shares one grid and one set of unseen points.
     - tests/test_mis.py ``test_unseen_points_lie_off_every_line_and_probe_of_a_grid_refined_in_both_axes``,
       ``test_an_unseen_point_lies_at_one_third_of_the_sub_cell_at_its_starting_cells_corner`` and
       ``test_an_unseen_cell_just_past_the_starting_grid_fails_naming_the_set``
   * - U2
     - A probe judged on R against 0.015 alone passes where the early table misses its bound, and Rtr was never
       probed: a22oi_2 A1 ``A2&!B1&!B2`` Y-fall at 988 ps and 0.797 fF misses R by 0.0142 but the delay by
       2.06 ps against 2.00; nand2_8 A ``when B`` rise at 988 ps and 504 fF misses Rtr by 0.0303.
     - high
     - A probe misses when R or Rtr of a group victim lies more than 0.015 from the fit, or when that difference
       times d_SIS (tr_SIS) passes max(2.5% of min(SIS, MIS), 1 ps), half the early table's bound. In the flow of
       the eight cells 76 of 180 probes missed, and every cell with groups took its cap of two lines on each axis.
       At 68 of the 76 the worst group victim missed by Rtr alone, 7 by R alone and 1 by the bound in ps.
     - tests/test_mis_refine.py ``test_a_probe_missing_by_0_0151_misses_and_one_by_0_0149_does_not`` and
       ``test_a_probe_just_past_half_the_early_bound_in_ps_misses``, each for R and Rtr
   * - U3
     - The 30-minute budget left out the refinement's own cost: 5,062 first-round probe transients on the six
       cells.
     - medium
     - The skew experiment runs in CI on the hold path's two groups only (78 transients against 8,907), the bench
       cache serves the copy of ``least_speedup``, and the refinement runs one round. A second round, probed on
       the cells that the first round's lines made, took every victim's worst unseen error under 0.015 but ran
       20,460 transients against one round's 9,088. CI still took 38 minutes on two cores (run of 3a178d6), because
       the refinement cost 539 CPU-seconds and took the bench ``rwc`` from 261 to 406 s.
     - CI's table of phases, benches and faults; reports/performance.md; pending row ``plan:ci:30-minutes``
   * - U4
     - Without a cap on the lines of a round the count limits could not bound the refinement: every probe missing
       gives 3.2, 15.4 and 63 times the aligned part for 1, 2 and 3 rounds.
     - medium
     - At most ``new_per_axis`` lines on each axis a round, worst first, ties broken by the lower slew, then the
       lower load. The plan's bound is every probe missing for ``rounds`` rounds, and the set's limits are that
       bound (110 decks and 1,931,200 steps for the six cells with 55 workers).
     - tests/test_mis_refine.py ``test_more_misses_than_the_cap_keep_the_worst_in_both_orders``,
       ``test_a_tie_goes_to_the_lower_slew_then_the_lower_load``, ``test_a_refinement_limit_just_past_the_plan_fails``
       and ``test_a_round_limit_bounds_the_plan``
   * - U5
     - Probing with the fit's interpolation from the sweep made an import circle (mis, fit, confirm, mis).
     - medium
     - The surface and R's domain live in surface.py, a bottom module that the sweep and the fit both import.
     - tests/test_imports.py ``test_the_package_has_no_import_circle``; ``farm-studio look``
   * - U6
     - "A probe trains nothing" was untrue for a probe that splits its cell, whose point lies on both new lines.
     - low
     - A probe whose slew and load are both lines of the new grid is a grid point with the values already
       simulated, and is not simulated again.
     - tests/test_mis_refine.py ``test_a_probe_on_both_new_lines_is_a_grid_point_and_is_not_simulated_again``
   * - V1
     - With the skew experiment sampled in hold-signoff, CI's ``make reff-report`` would rewrite the committed
       reports/reff.md (the tables of every group) from the two hold-path groups and still call it the study.
     - low
     - A set that names its ``[skew] groups`` writes its report to BUILD/reports, headed as the CI sample with its
       names. reports/reff.md comes from a set with every group, which ``make reff-study`` sweeps in
       build/study/reff.
     - tests/test_mis_skew.py ``test_the_ci_sample_report_stays_in_the_build_and_the_study_writes_reports``
   * - V2
     - The deck cache that ``make reff-study`` shares with the main build is keyed by deck text, and decks are
       packed for the count of workers, so a study run with another JOBS than the flow simulates again every part
       whose deck count is below the workers.
     - medium
     - None in code. The Makefile says that the study costs only the skew experiment after a current
       ``make flow`` with the same JOBS.
     - A reff-study run on inv_1: 11 of 11 decks answered from the cache at 1 and 2 workers
   * - V3
     - The pending keys take a group's start levels in the discovery record's order, and the skew names and the
       fit's group names in sorted-pin order, so a cell whose inputs are not listed sorted would give one group
       two names.
     - low
     - One function, ``mis.group_key``, names the skew sample, and a test holds it equal to the group part of both
       pending keys for every group of the kit's cells.
     - tests/test_mis_skew.py ``test_a_group_name_is_the_group_part_of_its_pending_keys``
   * - V4
     - signoff's fault ``least_speedup`` simulated the aligned grid a third time in its copy of the project (61
       decks, about 410 CPU-seconds), because each bench used a throw-away cache in signoff's run folder and the deck
       key held the paths of signoff's header and netlist, which lie in another run folder in the copy. In the
       recorded run, the main run's decks and the copy's differ only in those two .include lines.
     - medium
     - The benches keep their runs in build/bench-cache, named relative to the project, so that the copy carries its
       own copy. Its key is the deck text with each included path replaced by a digest of that file's contents and,
       in turn, of the files it includes, and the ngspice version. The deck holds no other path, because the run
       folder is only ngspice's working directory and the MIS deck writes no file. The sweep keeps its path-bearing
       key in build/cache, so that no existing entry is lost. Each bench prints the decks it simulated and those the
       bench cache answered, and a garbled entry fails the bench as it fails the sweep.
     - tests/test_bench_cache.py ``test_equal_contents_at_two_paths_give_one_key``,
       ``test_one_byte_of_an_included_file_changes_the_key``,
       ``test_a_copy_with_its_header_moved_is_answered_from_the_bench_cache``,
       ``test_a_byte_changed_in_a_file_the_header_includes_misses``,
       ``test_a_truncated_bench_cache_entry_fails_the_bench``, ``test_a_garbled_bench_cache_entry_is_an_error`` and
       ``test_two_benches_at_once_share_one_bench_cache``; the copy's ``bench mis_aligned`` line in CI's log
