.. ----------------------------------------------------------------------------
.. design_review.rst          findings and the test or run that covers each
.. ----------------------------------------------------------------------------

=========================
clampcap design review
=========================

1. Scope
========

The tables below hold one row per finding of the project's reviews and issues,
each with its fix and the test or run that covers it, or the signoff/pending
row under which it stands while it is not built. Figures are from ``make
library`` on typ_1p2V_3p3V_25C unless a row names another run.

2. Design review findings
=========================

The table below gives each finding of the design review with the project's fix
and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - R1
     - the kit's darea and dperim cards stall transients at zero bias
     - models/antenna_repair.lib sets tt = 0 with altermod; every ramp, path,
       .dc and operating point deck includes it and prints ``@darea[tt]`` and
       ``@dperim[tt]``, which the runner requires to be 0; the .ac deck keeps
       the kit's cards, and the runner requires its printed tt to be the kit's
       and every transient deck to carry the repair
     - test_runner: test_kit_cards_stall_at_the_count,
       test_repair_finishes_and_shows_tt, test_kit_cards_refused_before_running,
       test_kit_card_deck_showing_tt_zero_fails,
       test_kit_card_deck_that_prints_no_tt_fails,
       test_kit_card_deck_showing_another_tt_fails,
       test_kit_tt_is_read_from_the_cards;
       ac_check repair shift on the sg13g2_IOPadIn pad, -0.07 % to -0.42 %
       (report section 4)
   * - R2
     - a stalled run never ends and a truncated one is cached
     - ``stop after N`` before every tran, N five times the deck's nominal point
       count; the runner fails an interruption, a count at the limit, a last
       point short of tstop, and caches nothing
     - test_runner: test_raw_file_at_exactly_the_limit_fails,
       test_raw_file_cut_before_ninety_percent_fails, test_error_lines_fail
   * - R3
     - the plain netlist gives about half the shipped pad capacitance
     - the pad pin misses the kit median and its cell is left out of the
       written library; the project's pad-net extraction is not built
     - kit median, pad input class: median 58.3 % against the 25 % limit
       (report section 5); pending rows
       written:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/pad and
       plan:extraction:pad_net
   * - R4
     - .ac bias points on first-stage switching peaks
     - three points per pin off the 5 % knots and where the first stage's
       gain from a .dc sweep is below 0.5 in magnitude
     - test_ac_check: test_point_in_the_switching_band_misses (52.5 % on c2p
       misses by 35 to 41 fF), test_sample_points_are_off_knots_and_outside_the_band
   * - R5
     - the window value with its Miller charge overstates buffer delay
     - path check in OpenSTA's min and max analysis against ngspice, each within
       10 %; the pin's cell is left out where it misses
     - path check on sg13g2_IOPadOut4mA c2p: +6.3 % and +3.0 % in the min
       analysis, +27.5 % and +25.3 % in the max analysis (report section 6);
       pending row written:sg13g2_IOPadOut4mA/typ_1p2V_3p3V_25C/c2p
   * - R6
     - floating sub! makes every operating point singular
     - every deck and signoff's fixture tie sub! to iovss; the runner fails a
       singular matrix, failed gmin or source stepping and the transient
       operating point fallback
     - test_operating_points: test_every_state_converges_without_fallback (six
       cells, every state, six shipped conditions and -40, 125, 150 C; each
       state also holds the cell's logic, test_logic_check_catches_a_wrong_level);
       test_runner: test_deck_without_sub_path_refused,
       test_deck_without_sub_path_fails_in_ngspice
   * - R7
     - signoff decks that time out break the CI budget
     - the repair and the tie reach signoff through [spice] include and fixture;
       step_ns = 40 gives the pad's pull time to settle
     - .ci/run prints the time of the whole ``signoff run``, faults included
       (18 s in a run of .ci/run on a clean clone, 8 cores)
   * - R8
     - the gate length fault moved signoff's own netlist
     - signoff's schematic is the kit's netlist in place; the fault patches the
       staging step, the build re-characterises the sample
     - signoff fault gate_length_doubled fails rebuilt on the candidate library
   * - R9
     - no pin qualifies for the swap fault
     - the fault stays pending with the largest measured difference; make check
       fails when a pin qualifies and the fault still stands on the list
     - test_pending: test_swap_fault_must_run_once_a_pin_qualifies; pending row
       plan:fault:rise_fall_swap (0.51 fF on the sg13g2_IOPadIn pad)
   * - R10
     - leaving out a pin breaks the cell; header defaults hide missing loads
     - the whole cell is left out; the writer refuses an input pin without rise
       and fall capacitance and copies no default pin capacitance
     - test_gates: test_one_gate_miss_leaves_the_whole_cell_out,
       test_written_library_checked_against_the_gates (OpenSTA reads the rest with
       no warning); test_liberty_writer: test_cell_refuses_a_pin_missing_fall,
       test_header_items_present_and_defaults_absent
   * - R11
     - the Miller split goes negative or has no t50
     - split per run only where t50 lies inside the window, in time order;
       otherwise Miller is 0 and the record says why
     - test_charge: test_t50_just_after_window, test_held_stage_has_no_crossing,
       test_t50_well_after_window_on_falling_ramp,
       test_negative_miller_part_is_reported
   * - R12
     - the cache key misses model files and OSDI binaries
     - the key hashes the deck and every file it loads, nested includes,
       .spiceinit, the OSDI binaries, PDK_ROOT and the ngspice version
     - test_runner: test_model_parameter_change_misses_cache,
       test_key_covers_nested_includes_and_osdi,
       test_key_is_the_same_from_another_checkout
   * - R13
     - the .ac proof never checks a written value
     - .ac capacitance on a 1 % grid integrated over the window against the
       written value at the slowest slew
     - test_ac_check: test_full_swing_fault_fails_the_window_comparison (patch
       tests/faults/full_swing_delta_v.patch on a copy)
   * - R14
     - fast pad ramps are far from quasi-static
     - slews span the kit's own input_transition index for the pin's arcs; the
       .ac proof fails a pad pin whose slowest ramp is under twenty diode time
       constants, and a pad pin with no diode found is an error
     - test_liberty_reader: test_kit_index_of_input_pad, test_missing_index_raises;
       test_ac_check: test_ramp_just_under_twenty_time_constants_fails,
       test_ramp_of_twenty_time_constants_passes, test_pad_pin_without_diode_fails;
       ac_check: slowest pad ramp 4.375 ns, 21.3 diode time constants
   * - R15
     - the kit's buffer table alone is slower than ngspice
     - the report gives the driver's error on ideal loads beside the total; the
       project's own driver library is not built
     - path check driver error +3.9 % to +4.5 % (report section 6); pending row
       plan:driver_library:sg13g2_buf_1
   * - R16
     - a library emptied by the gates stops signoff
     - signoff judges the candidate library; the written library may be empty
     - this run: the written library holds no cell and signoff ends OPEN on the
       candidate

3. Second review of the plan
============================

The table below gives the five cases of the second review; each held for the
plan and is answered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - case
     - answer
     - covered by
   * - C1
     - the released library never goes through signoff
     - CI runs ``signoff run`` whole; ``make release`` refuses while
       signoff/pending holds a row and requires SIGNOFF PASS from
       ``signoff run --release``
     - .ci/run; Makefile target release
   * - C2
     - a kit median taken after the gates can never fail
     - the median is taken over every measured value of the class; a class that
       misses leaves all its cells out, and make check fails if a written pin
       misses any gate
     - test_kit_median: test_median_over_every_measured_value (10 to 50 % gives
       30 % and misses); test_gates: test_written_library_checked_against_the_gates
   * - C3
     - the cache returns old results after a model change
     - as R12
     - test_runner: test_model_parameter_change_misses_cache,
       test_altered_raw_file_is_set_aside_and_run_again
   * - C4
     - leaving out one pin writes a cell with a missing port
     - a miss on any pin leaves the whole cell out at that corner, listed with
       the pin and its error
     - test_gates: test_one_gate_miss_leaves_the_whole_cell_out
   * - C5
     - nothing independent would find rise and fall swapped
     - a hand-written deck, apart from the templates and the charge code, lets
       ngspice's .meas integrate the c2p current at 2.5 ns; the written range
       maxima must match it to within half their difference (40.27 fF rise,
       43.36 fF fall)
     - test_hand_edges: test_written_edges_match_the_hand_deck, on a library
       characterised and written by the test itself

4. Findings of the first sample
===============================

The table below gives what the build of the first sample found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix
     - covered by
   * - F1
     - a three-state pad with its driver off has no DC level: the operating
       point of sg13g2_IOPadTriOut16mA at both typical corners needed the
       transient fallback
     - a pad is held wherever no driver sets it; the pin table's states follow
       the same rule for the cells still to be built
     - test_operating_points: test_disabled_pad_is_held,
       test_every_state_converges_without_fallback
   * - F2
     - the path check's driver ramp must follow the slew thresholds of the
       library whose table OpenSTA reads (sg13g2_stdcell: 20 to 80 %); the
       design review's check run took 0.1 ns as 10 to 90 %, which gives
       145.6 ps and 140.5 ps and a driver error of 9 to 12 %
     - the ramp's thresholds are read from the stdcell Liberty header; with
       them ngspice gives 154.9 ps and 149.9 ps and the driver error is 3.9 to
       4.5 %
     - test_path_check: test_review_check_run_reproduced_with_its_ramp,
       test_real_sample_end_to_end
   * - F3
     - an operating point raw file repeats its scale when that vector is saved
     - the raw reader accepts a repeat of the first vector at the second place
       only
     - test_runner: test_model_parameter_change_misses_cache

5. Later reviews of the design
==============================

The table below gives the findings of the design review's review after the
first sample (R17 to R20) and of its review of issues 5 to 7 (R21 to R26).

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - state in the project
     - covered by
   * - R17
     - shipped pad loads lie between the plain and the fully extracted netlist
     - not built: the pad pins are still on the plain netlist and all four
       miss the kit median (pad input 58.3 %, pad bidirectional 41.5 %, pad
       three-state 41.8 %, limit 25 %)
     - pending row plan:extraction:pad_net and the written rows of the four
       pad cells at typ_1p2V_3p3V_25C
   * - R18
     - the window charge with its Miller part is not the load that delays the
       driver
     - the specification's definitions stay; the pin is a listed miss with
       its error and the report names the cause; the delay-effective
       capacitance per ramp is not built
     - the written rows of the eight core pins at typ_1p2V_3p3V_25C, each
       over 10 % in the max analysis only (+20.3 to +30.0 %); report
       sections 5 and 7
   * - R19
     - ``nproc`` returns 1 under OMP_NUM_THREADS=1, so CI ran one worker
     - workers are counted from os.sched_getaffinity; the Makefile passes
       --jobs only where JOBS is set
     - test_kit: test_workers_count_the_cores_not_nproc (taskset to two cores
       with OMP_NUM_THREADS=1 gives two workers while nproc gives one),
       test_makefile_does_not_ask_nproc
   * - R20
     - proofs that had nothing to judge printed PASS or nothing
     - the Yosys map prints NOT JUDGED with its reason and stands on
       signoff/pending as proof:yosys_map/CORNER; a path check with no core
       pin writes an empty record and stands there as proof:path_check/CORNER;
       make check fails where such a row is missing or stands after the proof
       judged something; the report fails on a missing record; a deck on the
       kit's diode cards must print the kit's tt
     - test_yosys_map: test_library_without_pads_is_not_judged;
       test_pending: test_proof_row_stands_while_the_proof_judges_nothing (Yosys
       map and path check);
       test_report: test_missing_proof_record_fails;
       test_runner: test_kit_card_deck_that_prints_no_tt_fails
   * - R21
     - a never-run deck has no point count
     - wrong for the code: decks.point_limit works N out of tstop and the step
     - test_runner: test_raw_file_at_exactly_the_limit_fails
   * - R22
     - the planted faults are judged on the empty written sample
     - wrong for the code: signoff's rebuilt compares the candidate sample too
     - signoff run, faults item (both faults caught)
   * - R23
     - the path check at six corners uses the kit's buffer tables
     - holds; the driver's own error stands beside each row; the project's
       driver library is not built
     - pending row plan:driver_library:sg13g2_buf_1
   * - R24
     - the sg13g2_IOPadTriOut16mA pad has no input arc, so no slew index
     - holds; the pin table names the source of its slews, slew_index =
       sg13g2_IOPadIn/pad, the pad input arcs (pad to p2c) of the same corner
     - test_sweep: test_three_state_pad_takes_the_pad_input_index (at each of
       the six corners, and the kit index of the pad itself fails)
   * - R25
     - a class median that misses should fail CI
     - not taken: the missing cell is left out and listed by name
     - test_kit_median: test_median_over_every_measured_value
   * - R26
     - the slowest pad ramp is only 5 % over twenty diode time constants; at
       125 C the darea card's cj0 rises 9.8 %, so the 4.375 ns index ramp is
       19.41 time constants (0.2254 ns)
     - the time constant is rs times cj0 of each card at the corner's
       temperature by ngspice's level-1 equations; where the slowest index
       ramp is under twenty, the point comparison fits a reference ramp of the
       same ramp deck, the index slew doubled until it reaches twenty (7 ns at
       both 125 C corners, 38.8 time constants, every pad pin and state);
       window rows and the stale-hash check stay on the index ramp; each row
       names its ramp in ramp_kind; its figures never reach the records
     - test_ac_check: test_darea_junction_against_ngspice (125 C, -40 C),
       test_index_ramp_of_twenty_time_constants_is_fitted,
       test_index_ramp_just_under_twenty_takes_the_reference,
       test_reference_slew_doubles_until_twenty, test_card_missing_a_value_fails,
       test_card_with_a_garbled_value_fails, test_short_pad_ramp_fails_the_pin,
       test_hot_pad_points_fit_the_reference_ramp; ac_check on
       slow_1p08V_3p0V_125C: worst pad point -3.36 fF on the reference ramp,
       -5.69 fF on the index ramp

6. Repairs of the first review
==============================

The table below gives each fault of the first review of the sample (issue 7)
with its fix and the test or run that covers it. Each test failed on the code
before its fix, except where the row says that the test only guards a rule
the code already kept.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - fault
     - fix
     - covered by
   * - I1
     - a cached raw file was used as it was: one flipped bit or a tripled
       current moved the written value, and a garbled entry was never evicted
     - the manifest holds the size and SHA-256 of every raw file; every read
       checks them; a mismatching or unreadable entry is moved to
       build/cache/rejected, named on stderr and run again; a second failure
       names the deck; a raw file that does not read names deck and file
     - test_runner: test_manifest_holds_size_and_hash,
       test_altered_raw_file_is_set_aside_and_run_again (one bit of the peak
       i(vpin) sample, and every i(vpin) sample tripled),
       test_damaged_entry_is_set_aside_and_run_again,
       test_second_failure_names_the_deck
   * - I2
     - deck text held the checkout's path, so every checkout had other keys
       and rewrote the committed report
     - decks name the staged netlist and the antenna repair by bare names; the
       runner copies them into the run folder; the key hashes the names as
       written and the contents; .ci/run fails when ``make library`` leaves
       ``git status --porcelain`` non-empty
     - test_runner: test_deck_text_and_key_do_not_name_the_checkout,
       test_key_is_the_same_from_another_checkout; .ci/run step git status
   * - I3
     - a deleted summary row dropped its cell with exit 0; the report printed
       text where a number stands
     - characterise writes selection.csv; records.check_records checks the
       summary against the selection and recomputes it from ramps.csv; the
       writer, the gates, the Makefile's cell list and the report use it; the
       report fails on text or a blank where a number stands
     - test_records (ten cases, among them
       test_deleted_summary_row_fails_naming_the_pin in both orders);
       test_command_line: test_writer_checks_the_records_beside_the_summary;
       test_report: test_text_where_a_number_stands_fails,
       test_summary_row_deleted_fails_the_report
   * - I4
     - make check accepted a pending row with no reason and a row reading
       garbled
     - every row needs a key in signoff's form and a reason; a written row is
       keyed by cell, corner and pin and gives each missed gate, its measured
       figure and its limit
     - test_pending: test_bad_pending_line_fails_naming_the_line,
       test_pending_rows_must_carry_every_miss,
       test_pending_list_that_does_not_read_fails
   * - I5
     - missing tools, --jobs 0 or -1, a bad --corner, an unknown cell, an
       unreadable --written, an --out that is a folder ended in tracebacks or
       defaults
     - one parser for every module (kit.Parser) whose usage errors are one
       line; --jobs below 1 is refused; each cause is named in one line; every
       flag has a help text; yosys_map refuses unknown --cells before it
       writes
     - test_command_line (all cases); test_runner:
       test_ngspice_missing_from_path_is_one_line; test_path_check:
       test_sta_missing_from_path, test_bad_command_lines_end_in_one_line;
       test_yosys_map: test_refused_cells_leave_the_report_unchanged,
       test_yosys_missing_from_path; test_ac_check and test_kit_median:
       test_every_flag_has_a_help_text, test_cli_bad_corner
   * - I6
     - CI characterised with one worker (R19)
     - as R19
     - test_kit: test_workers_count_the_cores_not_nproc
   * - I7
     - proofs that judged nothing (R20); the ramp length rule stood in the
       text only
     - as R20; the .ac proof fails a pad pin under twenty diode time
       constants, and the runner requires the kit's own tt on every deck that
       keeps the kit's cards
     - as R20 and R14
   * - I8a
     - gates reused ``where``; a pin whose comparisons never ran raised a
       pandas error
     - errors name the pin; a pin with no comparison that ran misses with the
       proof's note
     - test_gates: test_gate_errors_name_the_pin,
       test_pin_whose_comparisons_never_ran_misses
   * - I8b
     - the pin table kept unknown keys, so ``sampel`` dropped both pins
     - unknown and missing keys, unknown cells, classes and domains, and state
       levels other than 0 and 1 fail naming the row
     - test_kit: test_misspelt_key_fails, test_missing_key_fails,
       test_bad_value_fails, test_garbled_or_missing_table_fails
   * - I8c
     - the Makefile asked gates for the cells and path_check failed with no
       core pin
     - the cell list comes from the checked records; path_check writes a
       record with no row when no core pin is measured, the report says so and
       the proof stands on signoff/pending as proof:path_check/CORNER
     - test_path_check: test_records_without_a_core_pin_give_no_row,
       test_command_line_without_a_core_pin_writes_the_header; test_report:
       test_empty_path_record_with_core_pins_fails
   * - I8d
     - tests wrote into the checkout's build/
     - tests/conftest.py points CLAMPCAP_BUILD at a temporary folder before
       any module reads it
     - .ci/run step git status, after ``make test`` and ``make library``
   * - I8e
     - test_operating_points checked v(sub!), which the 1 ohm tie holds at 0 V
     - the check is now the cell's logic at each state: p2c follows the pad,
       and a driven pad follows c2p, within 10 % of a rail
     - test_operating_points: test_every_state_converges_without_fallback,
       test_logic_check_catches_a_wrong_level
   * - I8f
     - test_hand_edges read the committed sample
     - the test characterises c2p and writes its own library
     - test_hand_edges: test_written_edges_match_the_hand_deck
   * - I8g
     - test_ac_check expected 36.6 fF within 10 % while the run measures 35.47 fF
     - each expected figure names its source; the window is checked against
       the recorded run of ``make library`` at typ_1p2V_3p3V_25C
     - test_ac_check: test_sample_window_of_c2p,
       test_sample_repair_shift_on_the_pad
   * - I8h
     - three netlist readers and five deck preambles
     - clampcap/netlist.py serves staging, decks, runner and ac_check;
       decks/preamble.sp.in holds models, the sub! tie with its reason and the
       supplies of every deck
     - the whole suite; test_runner: test_key_covers_nested_includes_and_osdi
   * - I9
     - a newcomer could not tell why the written library is empty, nor read
       the report
     - README sections 3 to 6; report section 8 (misses) and a sentence for
       gain, the repair columns, miller_note, points and the deck hashes; one
       progress line per finished deck in characterise, ac_check and
       path_check
     - test_ac_check: test_progress_lines, test_cli_prints_one_line_a_deck;
       test_path_check: test_progress_of_a_run; test_report:
       test_whole_report_builds
   * - I10
     - the Python packages went into the system's interpreter
     - the Makefile makes build/venv and installs requirements.txt into it;
       .ci/run installs nothing with pip
     - .ci/run on a clean clone with an empty HOME
   * - I11a
     - kit_median's guard on the shipped value (``or`` to ``and`` survived)
     - tests only; the guard was right
     - test_kit_median: test_shipped_value_not_positive_or_not_finite_fails
       (0, -1, NaN), test_measured_value_not_finite_fails
   * - I11b
     - two rows at the slowest slew passed when ``raise`` became ``pass``
     - the record reader refuses a repeated ramp too, naming both rows
     - test_ac_check: test_written_value_refuses_two_rows_at_the_slowest_slew
       (guards a rule the code kept), test_records_refuse_a_repeated_ramp
   * - I11c
     - a .dc sweep that missed one rail was accepted by a mutant
     - one pure coverage check serves the .dc sweep and the charge fit
     - test_ac_check: test_sweep_short_of_either_rail_fails (10 to 100 % and
       0 to 90 %), test_sweep_over_the_full_swing_passes
   * - I11d
     - window rows lost slew, ramp hash and diode time constant unseen
     - rows without slew_ns, ramp_ns or ramp_hash, and pad rows without
       diode_tau_ns and ramp_over_tau, fail before the table is written
     - test_ac_check: test_window_row_without_ramp_figures_fails,
       test_pad_row_without_diode_figures_fails


7. Bidirectional and three-state cells
======================================

The table below gives what the build of the four remaining cells at
typ_1p2V_3p3V_25C found (issue 8): twelve measured pins, 21 pin-states.
Figures are from ``make library`` on typ_1p2V_3p3V_25C and from the runs that
each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix or state
     - covered by
   * - B1
     - the Liberty writer took pin and cell attributes (direction, function,
       three_state, pg_pin groups, define_cell_area) from the kit's Liberty;
       the specification allows only the header items of its Liberty step
     - the pin table holds every signal port of the six cells ([[pin]] rows
       for measured pins, [[output]] rows for p2c and the Out pads); pg_pin
       groups follow the header's voltage_map; define_cell_area is no longer
       written; a port without a row, or a row without a port, fails
     - test_liberty_writer: test_cell_groups_follow_the_pin_table,
       test_function_and_three_state_come_from_the_pin_table,
       test_three_state_output_carries_its_load,
       test_cell_refuses_a_port_without_a_pin_table_row; test_kit:
       test_groups_cover_every_signal_port, test_bad_pin_group_fails; signoff
       logic and liberty items of the six cells
   * - B2
     - with c2p_en low the pad of a three-state cell floats in the ramp, .dc,
       .ac and path decks of c2p and c2p_en
     - those decks pull the pad to iovss through 1 MOhm (rpadhold); the pad
       decks drive the pad themselves
     - test_operating_points: test_ramp_deck_pulls_a_pad_no_driver_may_set;
       test_path_check: test_path_deck_holds_the_other_pin_and_the_pad,
       test_a_held_pin_that_moves_or_is_missing_fails
   * - B3
     - the pad of sg13g2_IOPadTriOut16mA has no receiver, so no first stage,
       no .dc transfer and no switching band
     - stage is optional on a pad row (required on a core row); its .ac points
       stay at 12.5, 47.5 and 82.5 % with a blank gain and a note, and no .dc
       deck runs
     - test_ac_check: test_chooser_without_a_stage_keeps_the_starting_points,
       test_pin_without_a_stage_runs_no_dc_deck,
       test_pin_without_a_stage_rows_carry_the_note (with ngspice);
       test_operating_points: test_stage_vector_only_where_a_stage_exists
   * - B4
     - signoff's logic check fails the z state of the three-state and
       bidirectional pads: its pull has the same charge at every step_ns, so
       the pad ends at 0.180 and 2.807 V on sg13g2_IOPadInOut4mA at step_ns
       40, 200 and 1000 alike; levels pad = [0, vddio] made every step differ
     - 'tool:' rows on signoff/pending, one per cell; the project's
       three-state check stands in: c2p_en low, c2p at 0 and 1, the pad pulled
       to each rail through 100 kOhm draws at most 1.4 nA against the
       project's limit of 1 uA; the same deck with c2p_en high draws 33 uA
       against the opposite rail
     - test_three_state_check:
       test_just_below_the_limit_passes_and_just_above_fails,
       test_standin_current_is_the_hand_calculation (V/(R1+R2)),
       test_operating_point_through_the_fallback_fails_naming_the_deck;
       report section 10
   * - B5
     - the .ac point beside the switching band misses on c2p with c2p_en high
       (+65.8 fF at 57.5 %, rise) and on c2p_en (+49.5 fF at 37.5 %, fall):
       the kit's slowest core ramp, 2.5 ns, is not quasi-static for the first
       stage; a probe with a 25 ns ramp on sg13g2_IOPadInOut4mA gives 28 to
       31 fF at the same points against .ac 30 to 31 fF, where 2.5 ns gives
       83 to 97 fF
     - the points and limits stay; a core pin's points now fit a reference
       ramp found by doubling (section 10, row Q1)
     - row Q1
   * - B6
     - with c2p_en low, c2p switches no stage (the nor and nand of
       sg13g2_GateDecode are held), so its window value is 25.5 to 26.0 fF
       against 30.7 to 32.2 fF with c2p_en high; the ranges hold both
     - as the specification defines them: the written mean is over both
       states
     - report section 2 (miller_note "no crossing"); test_sweep:
       test_mean_over_states_and_slews
   * - B7
     - the swap row named the largest absolute rise-fall difference, not the
       one nearest its tolerance of 5 % or 10 fF
     - the pick weighs each difference by its own tolerance; the largest is
       now 1.02 fF (3.5 %) on c2p of sg13g2_IOPadInOut4mA
     - test_pending: test_swap_row_weighs_the_difference_by_its_tolerance (both
       orders); pending row plan:fault:rise_fall_swap
   * - B8
     - the gates picked the worst .ac and path row by index label; rows of
       two states that share labels made the pick fail
     - the worst row is taken by position
     - test_gates: test_worst_path_state_in_both_orders
   * - B9
     - the path check misses on all eight core pins in the max analysis only
       (+20.3 to +30.0 %), the enable pins too; every min row passes
     - as design review R18 expects; listed misses
     - test_path_check: test_two_state_enable_pin_gives_rows_per_state,
       test_rows_in_a_fixed_order_for_two_completion_orders; report section 6;
       pending rows of the eight pins
   * - B10
     - signoff's arcs check compares pin capacitance only within a factor of
       1.35 and did not simulate c2p_en of the two InOut cells nor any pad of
       the Tri and InOut cells ("no allowed input sequence shows them")
     - those figures are the project's to prove: the .ac window integral is a
       second simulation of every written value (a factor of 2 misses by far
       more than 5 % or 10 fF), and hand decks, written apart from the deck
       templates and the charge code, check one ramp's rise and fall where
       they differ most: c2p of sg13g2_IOPadInOut4mA with c2p_en high (34.82
       and 31.64 fF by hand, 34.81 and 31.64 fF in the records) and the pad
       of sg13g2_IOPadInOut30mA (231.78 and 229.61 fF, 231.79 and 229.62 fF)
     - test_hand_edges: test_three_state_cell_edges_match_the_hand_deck (to
       half the rise-fall gap); .ac window rows of report section 4

8. Six shipped corners
======================

The table below gives the findings made while the six shipped corners were
built (issue 9). Figures are from ``make library`` at the corner each row
names, gathered by ``make corners`` in reports/clampcap_corners.txt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - K1
     - the .dc sweep step was written to six digits; 3.0/330 rounded up, so
       the sweep overshot the rail and dropped its last point at both slow
       corners (330 of 331 points)
     - the step is written at full precision
     - test_runner: test_dc_sweep_reaches_the_rail_at_every_corner (331
       points and both rails at each of the six corners)
   * - K2
     - the upward .dc sweep of c2p of sg13g2_IOPadOut4mA needed the transient
       fallback at its first point at typ_1p5V_3p3V_25C, though .op converges
       at the same bias
     - the sweep runs down from the high rail; the first stage has no
       hysteresis: up and down give the same transfer within 0.095 mV on all
       19 staged pin-states at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C,
       and all 114 downward sweeps at the six corners converge (a probe run
       outside the product)
     - test_runner: test_dc_sweep_down_matches_a_sweep_up; ac_check at each
       corner in ``make corners``
   * - K3
     - the .ac window decks (81 operating points on a 1 % grid) of five core
       pin-states do not reach the point at the first stage's trip point
       without ngspice's transient fallback: c2p of both Out cells at
       typ_1p5V_3p3V_25C and fast_1p32V_3p6V_m40C, and c2p of
       sg13g2_IOPadTriOut16mA with c2p_en high at fast_1p32V_3p6V_m40C; the
       proof stopped the whole corner
     - a deck whose log shows a convergence failure fails the comparisons it
       serves, with the deck and the failures in their note, and the proof
       goes on; any other failed run still stops it; such a deck's points
       now start from the .dc continuation (section 10, row Q2)
     - test_ac_check: test_unconverged_deck_fails_its_comparisons; test_runner:
       test_convergence_failures_are_told_apart; test_gates:
       test_worst_ac_row_skips_a_comparison_that_never_ran; row Q2
   * - K4
     - the kit's sg13g2_io Liberty gives input_voltage and output_voltage at
       3.3 and 1.2 V at every corner, while its voltage_map gives the corner's
       own supplies (3.0 and 1.08 V at slow_1p08V_3p0V_125C)
     - the header copies both as the specification's Liberty step asks; the
       kit file cannot be mended here, so the find stands on the pending list
     - test_liberty_writer: test_header_follows_the_kit_liberty_of_its_corner;
       pending row plan:kit:io_voltage_groups
   * - K5
     - signoff's logic deck cannot find the operating point of
       sg13g2_IOPadInOut4mA at typ_1p5V_3p3V_25C and slow_1p35V_3p0V_125C
       (gmin and source stepping fail, then the transient fallback, on a
       darea diode), so none of its items runs there
     - 'tool:' rows; every state of the cell at every corner, the pad held at
       each rail where the driver is off, converges without the fallback and
       holds its logic in the project's own operating point decks
     - test_operating_points: test_every_state_converges_without_fallback;
       pending rows clampcap:logic:sg13g2_IOPadInOut4mA/CORNER/run
   * - K6
     - signoff's z-state pull fails the three pads at every corner, as at
       typ_1p2V_3p3V_25C (project review B4)
     - one 'tool:' row per cell covers the six corners with the pad levels
       seen at each; the three-state check runs at every corner
     - pending rows ``clampcap:logic:CELL/*/liberty/pad``; report section 10 of
       each corner
   * - K7
     - the rise and fall swap fault row was judged per corner, so six corners
       would each ask for their own largest difference
     - the row is judged across every built corner and names the corner
     - test_pending: test_swap_row_is_judged_across_corners (both orders),
       test_present_row_of_a_built_corner_fails;
       test_corners: test_present_row_of_a_built_corner_fails
   * - K8
     - the path check misses on all eight core pins in the max analysis at
       every corner (+19.9 to +33.0 %), and on c2p of both Out cells in the
       min analysis at fast_1p65V_3p6V_m40C (+10.3 %); the kit buffer table's
       own error on an ideal load is +1.9 to +6.2 %
     - as design review R18 expects; listed misses by cell, corner and pin
     - report across corners, section 4; pending rows of each corner
   * - K9
     - the four pads miss the kit median at every corner (pad input 57.3 to
       59.2 %, pad bidirectional 40.6 to 42.3 %, pad three-state 41.0 to
       42.7 %); core data (3.8 to 7.1 %) and core enable (12.2 to 16.6 %)
       pass
     - as design review R17 expects on the plain netlist; listed misses
     - report across corners, section 3; pending rows of each corner


9. Four parts and one deck pool
===============================

The table below gives the findings of the change that split the package into
the method, the Liberty part, the proofs and the verdict (issue 14). The run
that shows that nothing moved is named in row L9.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - L1
     - the proofs imported characterise for its worker argument, progress
       printer, kit thresholds, pin slews and crossing check, and the
       benchmark did too; a proof leaned on the stage that it checks
     - four parts, an import only going down (README section 1): pin slews
       and thresholds come from sweep, the crossing check and the ramp
       vectors from ramp, the options from command_line
     - test_layout: test_imports_go_down_the_parts,
       test_a_climbing_import_is_found,
       test_the_benchmark_takes_nothing_of_characterise
   * - L2
     - five thread pools (characterise, ac_check, path_check,
       three_state_check, the benchmark) and the operating-point test each
       checked its own worker count and printed its own progress: seconds to
       0.1 s in characterise and 0.01 s in ac_check, nothing for a failed deck
       in three_state_check; after a failure characterise let every queued
       deck run, path_check cancelled them
     - runner.run_decks, the one pool, with one worker count, one progress
       line (``TOOL: K/N DECK`` and seconds to 0.01 s, cached, failed or not
       run) and the check made before a result is cached; stop_on_failure
       cancels the decks not started (path_check, characterise), without it
       every deck runs and a failure is its result (three_state_check, the
       .ac proof)
     - test_runner: test_results_keyed_by_deck_whatever_the_completion_order,
       test_first_failure_cancels_the_decks_not_started_and_raises,
       test_without_stop_every_deck_runs_and_a_failure_is_its_error,
       test_a_table_of_checks_reaches_each_deck_by_name,
       test_worker_counts_below_one_or_not_whole_are_refused,
       test_progress_refuses_a_count_past_its_total_and_a_close_short_of_it;
       test_layout: test_one_module_holds_a_thread_pool
   * - L3
     - the .ac proof ran its own pool with follow-up jobs: a point deck
       started as soon as its .dc sweep was in
     - the proof runs two waves on the pool: the fitted ramps, .dc sweeps and
       window decks, then the point decks at the bias the sweeps give; every
       deck is counted before the first run, a point deck that a failed sweep
       holds back prints ``not run``
     - test_ac_check: test_sample_rows_for_two_completion_orders,
       test_unconverged_deck_fails_its_comparisons, test_cli_prints_one_line_a_deck;
       ac_check times in the CI run of row L9
   * - L4
     - the kit's Liberty was read three ways: regular expressions for the
       thresholds (characterise, path_check) and the cell names (staging,
       yosys_map), sweep.read_library and liberty_writer.parse_file, with two
       caches of their own
     - liberty/reader.py reads every Liberty file once per file state, with
       liberty-parser: header, thresholds, slew index, cells, pins and pin
       loads; it imports no module of the package, so the method reads
       through it too
     - test_liberty_reader (all); test_layout: test_one_module_reads_liberty;
       test_sweep: test_slew_thresholds_refuse_a_changed_header; the whole
       file is parsed where a regular expression read a few lines: ``make
       library check`` on a warm cache took 52.1 s against 36.7 s before the
       split (8 cores), most of it staging's parse of the six shipped io
       files and the parse of the stdcell Liberty in path_check and yosys_map
   * - L5
     - ac_check repeated charge's segment and trapezoid (edge_charge, with
       np.interp at the ramp ends) and the vector reads of a ramp file
     - charge.ramp_charge builds Q(V) on the same trapezoid steps as the
       window charge, and ramp.read_vectors is the one reader of a ramp run;
       the window charge is the same to the bit, since the steps are halved
       before the pairwise sum where the sum was halved before
     - test_charge: test_ramp_charge_interpolates_the_ramp_ends,
       test_ramp_charge_takes_a_point_one_rounding_step_off_an_end,
       test_ramp_charge_refuses_a_flat_pin; the byte comparison of row L9
   * - L6
     - ``--records`` meant the records folder in ac_check, one corner's folder
       in records and a summary.csv file in path_check; kit_median took
       ``--summary`` and the proofs wrote to ``--out FOLDER``
     - command_line defines ``--corner``, ``--jobs``, ``--records`` and
       ``--proofs`` once, each with one help text; ``--records`` is the folder
       with one folder a corner inside in every command, ``--out`` names one
       file
     - test_command_line: test_every_flag_has_help,
       test_writer_checks_the_records_beside_the_summary; the flag tests of
       test_path_check, test_kit_median, test_three_state_check,
       test_yosys_map and test_ac_check; test_kit_median: test_cli_missing_summary
   * - L7
     - gates and corners each checked signoff/pending, and corners read it
       twice (itself, then through the swap row); report and corners each held
       a section rule and a record reader
     - verdict/pending.py reads the list once a check and holds every check
       of it; report.section and records.read_record serve both reports
     - test_pending (all), test_each_check_reads_the_list_once among them;
       test_report: test_section_gives_number_title_rule_sentences_and_body,
       test_missing_proof_record_fails_naming_the_file
   * - L8
     - the deck templates gave no reason for their surprising lines (the
       printed ``@darea[tt] @dperim[tt]``, ``set num_threads=1``, the
       placeholder ramp), and any comment in a deck's text moves its hash
     - a template line that opens with ``*#`` is a note that decks.template
       drops, so the notes change no deck text and no cache key
     - test_decks: test_template_notes_never_reach_a_deck,
       test_a_note_opens_its_line, test_ramp_decks_are_the_committed_ones
       (the 126 ramp decks of the six corners against the committed reports)
   * - L9
     - the split must move nothing: deck text, deck hashes, committed reports,
       samples and signoff/pending
     - deck text unchanged; with the cache of a clean run of the code before
       the split, ``make corners`` gave the same bytes in every record, proof
       file, candidate and written library of the six corners
     - ``.ci/run`` on a clean clone, reported in the closing note of issue 14
   * - L10
     - the committed files name the modules that wrote them
       (clampcap.liberty_writer, clampcap.report, clampcap.corners,
       clampcap.yosys_map, and clampcap.three_state_check in
       signoff/pending), names that the split changed
     - the names stayed as the committed files gave them, so that no byte of
       them moved; the reports and signoff/pending, written again with the
       .ac proof of section 10, now name clampcap.verdict.report,
       clampcap.verdict.corners, clampcap.proofs.yosys_map and
       clampcap.proofs.three_state_check; the Liberty samples keep
       clampcap.liberty_writer until they are written again (README section 1)
     - test_liberty_writer: test_header_items_present_and_defaults_absent
       (the stamp); test_decks: test_ramp_decks_are_the_committed_ones;
       README section 1
   * - L11
     - path_check ran OpenSTA inside its thread pool beside the ngspice decks
     - the pool runs decks only; OpenSTA runs after them, one run at a time
       (14 runs of a corner took 1.4 s together)
     - test_path_check: test_real_sample_end_to_end, test_progress_of_a_run


10. The .ac proof on core pins
==============================

The table below gives the findings of the repair of the .ac proof on core
pins, of the survivors of a mutation score and of the z-state rows. Figures
are from ``make corners`` on the six shipped corners (report section 4 of each
corner gives every core pin-state with its ramp, and its reference search in
the second table), unless a row names another run. The criteria of rows Q1
and Q3 were set before any comparison with .ac.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - Q1
     - the kit's slowest core ramp (2.5 ns) is not quasi-static for the first
       stage (row B5): beside the band its fitted dQ/dV reached 83 to 97 fF
       against .ac 30 to 31 fF
     - a core pin's points fit a reference ramp: the slowest index slew
       doubles until one more doubling moves the fitted dQ/dV at every bias
       point and edge by less than 2 %, at most five doublings (a count);
       the reference is the slew whose next doubling moved less than 2 %; a
       pin-state that does not settle misses, with each change in the note;
       the reference is never written, and each row names its ramp. Of the
       84 core pin-states of the six corners 69 settle, and every point of
       them lies within the specification's limit of .ac: the largest error
       is -3.57 fF (-12.8 %, inside the 10 fF floor) at 57.5 % rise on c2p_en
       of sg13g2_IOPadInOut4mA with c2p low at fast_1p32V_3p6V_m40C; 15 do
       not settle and miss: c2p of both Out cells at
       typ_1p2V_3p3V_25C (the fifth doubling moved 3.70 and 3.73 %), at
       slow_1p08V_3p0V_125C (5.90 %) and at slow_1p35V_3p0V_125C (2.56 and
       2.63 %); c2p with c2p_en high of the three enabled cells at
       typ_1p5V_3p3V_25C (6.30 to 6.52 %) and slow_1p35V_3p0V_125C (5.95 to
       6.00 %); c2p_en with c2p low of the three at slow_1p08V_3p0V_125C
       (2.45 to 2.61 %). On c2p of the Out cells at typ_1p2V_3p3V_25C the
       fitted dQ/dV at 82.5 % rise runs 34.8, 35.6, 36.9, 57.9, 114.4 and
       110.2 fF from 2.5 to 80 ns (the same probe): the output stage's
       switching charge reaches the point at 20 to 80 ns. With c2p_en high
       at typ_1p5V_3p3V_25C the value at 82.5 % fall grows with each
       doubling on sg13g2_IOPadTriOut16mA (24.18 fF at 2.5 ns, 25.74 fF at
       40 ns, 27.39 fF at 80 ns, .ac 26.16 fF; the same probe); the pin's DC
       current there, read from the raw file of the product's .dc
       continuation sweep, is 0.33 nA, under 0.03 fF at 80 ns, so the growth
       is not leakage, and its cause is not traced. Both fast corners now pass the .ac check on every
       pin
     - replaced by the tracked reference ramp (section 12, rows R34 to R39):
       the doubling rule is gone, and with it the tests that only held for it
       (test_ac_reference: the fifteen tests of doubling_slews, settle,
       largest_change and judge_search; test_ac_check:
       test_sample_misses_only_where_the_reference_does_not_settle,
       test_failed_doubling_past_the_settled_slew_is_not_judged, and
       test_sample_core_points_fit_the_last_doubling, now
       test_sample_core_points_fit_the_twelfth_doubling; test_report:
       test_reference_search_table_says_whether_it_settled)
   * - Q2
     - five .ac window decks reached the first stage's trip point only
       through ngspice's transient fallback (row K3)
     - on a pin with a first stage, every point of a window deck that needs
       the fallback starts from the .dc continuation (the pad of
       sg13g2_IOPadTriOut16mA has none, and its window decks converge at
       every corner): a .dc sweep of every node over the swing at 1 % of
       it, down from the rail, on the deck's own diode cards, gives the
       .nodeset lines of a one-point .ac deck at each window bias; a point
       that still needs the fallback fails its window. All 81 points of each
       of the five decks, on the kit's and on the repaired cards, converge so
       without the fallback; the report counts the points that started from
       the continuation (continued)
     - test_ac_check: test_listed_window_deck_converges_from_the_continuation
       (the deck of c2p of sg13g2_IOPadOut4mA at typ_1p5V_3p3V_25C),
       test_unconverged_window_deck_runs_its_points_from_the_continuation,
       test_continued_point_that_needs_the_fallback_fails_the_window,
       test_unconverged_continuation_sweep_fails_the_window,
       test_continuation_without_the_grid_point_fails; test_decks:
       test_continued_deck_starts_its_one_point_from_the_nodesets
   * - Q3
     - inside the first stage's band a plain .ac point can converge, with no
       flag in the log, off the .dc continuation: on c2p of
       sg13g2_IOPadOut4mA at typ_1p2V_3p3V_25C (repaired cards) the plain
       deck gave -10.27 fF at 49 % and 81.95 fF at 50 %, where the
       continuation gives 154.23 and 162.03 fF beside a .dc gain of -15.7
       and -17.0; the window was 35.47 fF against 38.81 fF (a probe run
       outside the product)
     - every window point where the .dc gain is 0.5 or more starts from the
       continuation too; the other points keep the plain search
     - test_ac_check: test_unconverged_window_deck_runs_its_points_from_the_continuation
       (a window continued at all 81 points equals the plain deck with its
       band continued within 0.1 %), test_sample_window_of_c2p (38.81 fF)
   * - Q4
     - a draw of 48 single-point mutants over 13 modules (seed 20261223)
       left 19 survivors among 759 passing tests; 15 change a record, a
       verdict or an error unseen
     - one test for each of the 15, each seen to pass on the code and to
       fail on its mutant applied to a copy; one fault fixed: a malformed X
       or D line met in the diode walk of the .ac proof ended in a
       traceback, and now fails naming the line
     - the rows Q4.1 to Q4.10 below
   * - Q4.1
     - charge: the guard on fewer than two points could read fewer than three
     - tests only; the guard of two was right
     - test_charge: test_crossing_of_two_points_the_fewest_allowed (0 and 1
       ns, 0 to 1.2 V, 0.6 V: 0.5 ns)
   * - Q4.2
     - Liberty reader: a pin whose only arc has a scalar table would fail as
       a bare ValueError
     - tests only
     - test_liberty_reader: test_pin_of_scalar_tables_only_raises
   * - Q4.3
     - kit median: a summary without a corner column would end in a KeyError
     - tests only
     - test_kit_median: test_cli_unreadable_summary (lacks column corner)
   * - Q4.4
     - gates: non-empty proof records beside an empty record folder would end
       in an UnboundLocalError
     - tests only
     - test_gates: test_empty_record_folder_beside_full_proofs_fails
   * - Q4.5
     - runner: "no convergence in transient" might not mark a convergence
       failure, and a cache entry set aside twice might leave one entry
     - tests only
     - test_runner: test_convergence_failures_are_told_apart,
       test_same_entry_set_aside_twice_leaves_two
   * - Q4.6
     - .ac capacitance: a complex plot at 0 Hz would be taken
     - tests only
     - test_ac_check: test_ac_refuses_a_plot_at_no_positive_frequency,
       test_ac_takes_the_least_positive_frequency
   * - Q4.7
     - path check: an OpenSTA report printed twice, a report in seconds and
       the scale of the recorded ngspice slew went unseen
     - tests only
     - test_path_check: test_parser_fails_a_section_printed_twice,
       test_parser_reads_a_report_in_seconds, test_real_sample_end_to_end
       (every recorded ngspice slew between 10 and 2000 ps)
   * - Q4.8
     - report across corners: an output path that is a folder was told only
       by the operating system's error
     - tests only
     - test_corners: test_out_that_is_a_folder_fails_naming_it
   * - Q4.9
     - netlist reader: no direct test; a subcircuit with no ports, an X line
       of one field and D lines of four and three fields went unjudged
     - tests only
     - test_netlist (11 tests): test_subcircuit_with_no_ports,
       test_instance_without_nets_fails, test_diode_model_of_four_fields,
       test_diode_line_of_three_fields_fails
   * - Q4.10
     - .ac proof: the diode walk turned the netlist reader's error into its
       own only for the file read; a malformed X or D line ended in a
       traceback
     - every reader error of the walk becomes the proof's own error, naming
       the line
     - test_ac_check: test_a_malformed_line_in_the_walk_fails_naming_it
   * - Q5
     - the z-state row of sg13g2_IOPadInOut4mA said both pad levels fall
       short of 10 % of the rail; the pulled-down level lies within it at
       typ_1p2V_3p3V_25C and both fast corners (0.180, 0.155 and 0.157 V
       against 0.33 and 0.36 V), and only the pulled-up level misses there
     - the row names the level that misses at each corner (signoff
       ``--only logic`` at the six corners gave the same figures); the rows
       of sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA were right, both
       levels missing at every corner
     - signoff/pending row ``clampcap:logic:sg13g2_IOPadInOut4mA/*/liberty/pad``;
       test_pending
   * - Q6
     - the two run rows of sg13g2_IOPadInOut4mA fail because the pad floats at
       signoff's time zero; a fixture of 1 GOhm from pad to iovss beside the
       sub! tie, the value fixed before the runs, was tried against the
       criterion that the runs converge and no judged level moves by more
       than 1 % of the swing
     - not kept: with it the run converges at typ_1p5V_3p3V_25C but still
       fails at slow_1p35V_3p0V_125C on the same diode, and the pulled-down
       pad level moves by up to 174 mV, 5.3 % of the swing, at
       typ_1p2V_3p3V_25C (144 and 147 mV at the fast corners), since the pad
       then starts at iovss; the three-state check's currents rise by about
       vddio / 1 GOhm (1.386 to 4.685 nA at typ), under its 1 uA limit. The
       run rows stay with what was seen
     - signoff ``--only logic`` at the six corners with and without the
       fixture, and the three-state deck with the same line, probe runs
       outside the product; signoff/pending run rows

11. Records, interruption and the report
========================================

The table below gives the findings of a misuse probe of 56 cases on a clean
clone, which found wrong results with exit status 0, and of the work on
interruption, refusals and the report that followed. Rows R16.1 to R16.5 are
the probe's cases; each is run by make in a copy of the checkout (one corner,
sg13g2_IOPadIn and sg13g2_IOPadOut4mA, built once by test_misuse), with the
stages before the reader held old by ``make -o``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - R16.1
     - a cell name added to the written-cell list, then ``make -o gates
       library``: sg13g2_IOPadIn landed in the written library and the Yosys
       map said PASS
     - the list is gone: the writer derives the written cells from the gates
       record under its manifest (``writer written``); a list left in the
       folder is not read, and the gates record edited by hand fails naming it
     - test_misuse: test_a_cell_passed_by_hand_in_the_gates_record_fails,
       test_a_written_cell_list_by_hand_is_not_read; test_written (9 tests)
   * - R16.2
     - the failing row of ac_check.csv deleted, then ``make -o proofs
       library``: the .ac gate of that pin turned to pass, ``make check``
       too
     - each stage writes its records, then a manifest with the size and
       SHA-256 of each record and of each manifest it read, last; every reader
       checks it first and stops with one line naming the file
     - test_misuse: test_the_worst_ac_row_deleted_fails; test_manifest
   * - R16.3
     - a kit_values.csv row deleted or a path_check.csv row doubled: the report
       lost or doubled the row and ``make check`` passed
     - the manifest, and the gates require exactly the rows of each proof's
       plan for the selected pins (ac_check.plan, kit_median.plan,
       path_check.plan): a missing, doubled or foreign row fails, naming the
       pin; a doubled row is counted by position, since it may carry a doubled
       index
     - test_misuse: test_a_kit_values_row_deleted_fails,
       test_a_path_check_row_doubled_fails; test_plans (15 tests); test_gates
       (plan rows)
   * - R16.4
     - static_ff or miller_ff edited in ramps.csv: the report showed a split
       that was never measured
     - the records' manifest
     - test_misuse: test_a_split_edited_in_the_ramps_fails
   * - R16.5
     - deck_hash edited in summary.csv: the report and the candidate Liberty
       named a deck that does not exist
     - the records' manifest; the report also fails on a summary deck_hash
       that its pin's ramps do not hold, and on one that is not 16 hex digits
     - test_misuse: test_a_deck_hash_edited_in_the_summary_fails;
       test_report: test_summary_deck_hash_off_the_ramps_fails,
       test_blank_or_short_deck_hash_fails
   * - R16.6
     - a stage target held old left stale records for the next stage
     - every stage target runs on each ``make library``, its runs from the
       checked cache, so a record that fails its manifest is written again by
       its own stage; a manifest names the manifests its stage read, so a
       record built from records since replaced fails too
     - test_misuse: test_make_library_rebuilds_an_edited_record;
       test_manifest (input manifest changed)
   * - R16.7
     - the cells stage was a shell loop over a list of cells printed by the
       records command, and ``rm -rf`` of a folder built from CORNER
     - ``writer cells`` writes the header and every measured cell under a
       manifest and removes only the cell files of cells no longer measured;
       ``writer candidate`` and ``writer written`` read that stage
     - test_misuse: test_the_cells_stage_removes_a_cell_no_longer_measured;
       test_written: test_a_cell_file_edited_after_its_stage_fails_naming_it,
       test_a_cells_stage_that_did_not_finish_fails
   * - R16.8
     - a cache entry was moved into place from build/runs by shutil.move, which
       copies file by file onto another filesystem, so a full disk or a killed
       run could leave a half-written entry at its key
     - the runner copies the run folder into build/cache/tmp/KEY.PID.N, writes
       the manifest last, reads the copy back against it and renames it onto
       the entry; a failed write removes the temporary folder and fails in one
       line naming the entry and the cause, the run folder kept with its log; a
       temporary folder is never read as an entry, and each pool removes those
       of ended processes
     - test_runner: test_write_failing_part_way_leaves_no_entry (no space left
       at the first file, the third file and the manifest; the next run writes
       the entry, the one after reads it),
       test_entry_is_renamed_into_place_from_the_cache_tmp,
       test_entry_run_again_by_force_is_replaced_whole,
       test_leftover_temporary_is_never_read_as_an_entry,
       test_pool_removes_temporaries_of_ended_processes_only
   * - R16.9
     - a second ``make library`` in the same checkout made both fail on a
       missing raw file
     - the Makefile takes build/build.lock at parse time
       (clampcap.method.build_lock, standard library only): the file names the
       make process and its start time, so the lock of a make that has ended
       is free, a reused process number is not the holder, and a make started
       under the holder shares it; a second build is refused in one line
       naming the lock; a garbled lock file fails
     - test_build_lock (10 tests); test_misuse:
       test_a_second_build_is_refused_naming_the_lock
   * - R16.10
     - SIGINT during characterisation waited for every running ngspice, ended
       in a traceback and left the run folders of the decks it cut
     - each pool notes its run folders and ngspice processes; an interrupt
       starts no process and stores no entry after it, kills the live runs,
       cancels the queued decks and removes the unfinished folders, a second
       SIGINT ignored meanwhile; a deck whose ngspice ends by SIGINT, as a
       terminal's Ctrl-C does, counts as unfinished; characterise, ac_check,
       path_check and three_state_check end in one line and status 130;
       SIGTERM takes the same way out, with status 143. No record is written,
       so no manifest stands over a half stage
     - test_interrupt: test_sigint_during_characterisation (to the command and
       to its process group, after 1 of 7 decks with 2 running: status 130, one
       line naming 2 folders, no run folder or process left, the finished entry
       valid under its key, no temporary),
       test_sigterm_during_characterisation_leaves_no_run,
       test_every_command_running_decks_ends_through_the_interrupt_wrapper,
       test_interrupt_is_one_line_and_status_130; test_runner:
       test_sigint_kills_the_live_runs_and_removes_their_folders,
       test_sigint_while_a_failed_pool_waits_for_its_runs,
       test_stopped_runs_start_no_process_and_lose_their_folders,
       test_stopped_run_stores_no_entry,
       test_run_stopped_after_ngspice_stores_no_entry,
       test_ngspice_ended_by_sigint_leaves_an_unfinished_run,
       test_interrupt_outside_a_pool_removes_the_run_folder
   * - R16.11
     - the kit Liberty header of the corner was read only by the writer, so a
       header without nom_voltage was found after 44 s of characterisation
     - clampcap.method.kit_header reads and checks the header (header items,
       load unit, thresholds, time unit, nominal items as numbers, a numeric
       voltage_map for vdd, vss, iovdd and iovss,
       default_operating_conditions, the typical header moved to a corner the
       kit does not ship); characterise and the three proofs that run decks
       read it first, and the writer formats the same reading
     - test_kit_header: test_kit_header_without_nom_voltage_stops_before_any_deck
       (characterise, ac_check, path_check, three_state_check: with the kit's
       header each reaches the deck pool; without nom_voltage one line names
       the file and nom_voltage and no pool is called),
       test_a_broken_header_is_refused_naming_its_file (six cases),
       test_every_shipped_corner_reads,
       test_a_corner_the_kit_does_not_ship_reads_the_typical_header,
       test_a_missing_kit_liberty_is_refused
   * - R16.12
     - an empty CORNER deleted build/lib/ of every corner; ``make signoff``
       without a corner's candidate library ran signoff into a failure that
       blamed the gate-length fault
     - the Makefile refuses an empty CORNER or one that is not a single name
       at parse time, before any recipe; ``make signoff`` names the first
       corner whose candidate library is not built and does not start
       signoff
     - test_misuse: test_an_empty_corner_is_refused_before_anything_is_removed,
       test_signoff_refuses_naming_the_corner_not_built
   * - R16.13
     - each report opened with the ramp table; the written cells, the shipped
       value, the misses and their causes stood in four separate sections
     - section 1 gives the written cells and one table per pin: written
       capacitance beside the shipped value with the error, whether its cell
       is written, each missed gate and its cause; the other sections follow
       the design as 2 to 10; the report fails where the miss record differs
       from the gates record or a measured pin has no gate row
     - test_report: test_summary_gives_each_pin_beside_the_shipped_value,
       test_pin_passing_the_kit_median_with_no_shipped_value_fails,
       test_miss_record_that_differs_from_the_gates_fails,
       test_measured_pin_without_a_gate_row_fails, test_whole_report_builds
   * - R16.14
     - the written library's header did not say why it held no cell
     - its comment names the written cells, each cell left out with the pins
       and gates it misses, and the report whose section 1 gives every pin
     - test_written: test_a_library_with_no_cell_says_why_and_names_the_report,
       test_the_passing_cell_is_written_and_the_other_left_out (both orders)
   * - R16.15
     - blank figures printed NaN (gain, bias_pct, ramp_over_tau on core pins)
     - report.table prints a blank blank, only in a column that may be blank,
       and the sentence before each table says when
     - test_report: test_blank_figures_print_blank, test_undeclared_blank_fails,
       test_committed_reports_hold_no_nan; test_corners:
       test_pin_whose_comparisons_never_ran_prints_no_nan
   * - R16.16
     - "moved from 47.5 %" in a .ac figure was not explained, and the figure
       gave the first failing note in alphabetical order, which could be
       another bias point's (c2p of both Out cells at typ_1p2V_3p3V_25C read
       "rise at 82.5 %; moved from 47.5 %", the move being the 37.5 % point's)
     - sections 4, 7 and 8 say what the move is; the figure gives the worst
       comparison's own note, and where that comparison passes or has no note,
       the failing comparison furthest from .ac follows with its own place
     - test_gates: test_ac_figure_note_is_the_worst_comparisons_own (both
       orders), test_ac_figure_of_a_passing_worst_names_the_failing_comparison
       (both orders), test_worst_ac_row_skips_a_comparison_that_never_ran
   * - R16.17
     - a long figure pushed the gates table out to 200 columns and broke the
       misses table
     - figures and causes wrap within their column, a figure never parted
       from its unit; sentences wrap at 78 columns
     - test_report: test_long_figure_stays_in_its_column,
       test_misses_keep_the_cause_beside_a_long_figure; test_corners:
       test_written_table_wraps_a_long_miss_list
   * - R16.18
     - Yosys's stat text was pasted into the Yosys section ("9. Printing
       statistics." broke the numbering) and its note ran as one line of
       about 470 characters, which a viewer cut at its width
     - the section gives yosys_map.read_summary: pad cells, result, problems,
       the whole note wrapped and the cell counts; Yosys's statistics stay in
       the proof's file
     - test_report: test_yosys_section_holds_the_proofs_summary_and_the_whole_note,
       test_yosys_report_without_its_problems_fails; test_yosys_map:
       test_summary_reads_the_proofs_own_lines_and_leaves_yosys_out,
       test_summary_of_a_report_without_a_block_fails
   * - R16.19
     - "no stage on a pad pin" read as if no pad had a first stage; the pin
       table gives one to the pads of sg13g2_IOPadIn and both InOut cells
     - the sentence is built from the pin table (a pad's charge is never
       split; its stage serves the .ac gain and bias points only); a record
       that disagrees fails
     - test_report: test_miller_note_sentence_agrees_with_the_pin_table,
       test_no_stage_on_a_core_pin_fails
   * - R16.20
     - the header listed bare deck hashes
     - the header lists each ramp deck with its hash
     - test_report: test_header_lists_each_deck_with_its_hash,
       test_ramp_record_without_deck_names_fails; test_decks:
       test_ramp_decks_are_the_committed_ones
   * - R16.21
     - progress lines printed seconds as .1f and .2f, and ``make library``
       printed whole tables (.ac, kit median, path check, three-state check,
       gates)
     - runner.duration, two decimals, in every command and the benchmark;
       each main ends in one or two lines of counts, misses and the file
       written; the tables stand in the report. The Makefile's ``corners``
       target and .ci/run still print whole seconds from ``date +%s``
     - test_runner: test_every_command_prints_seconds_in_one_format;
       test_gates: test_command_line_prints_a_short_verdict,
       test_command_line_counts_the_pins_missing_each_gate; test_kit_median:
       test_cli_writes_the_tables; test_ac_check: test_cli_writes_the_table;
       test_three_state_check: test_kit_cell_gives_its_record; test_yosys_map:
       test_command_line_not_judged_exits_zero,
       test_command_line_names_the_judged_cells
   * - R16.22
     - with pandas 3.1 ``astype(str)`` leaves a blank cell as NaN, so a blank
       corner, edge, pin_class, passes or plan key crashed where the values
       are sorted or joined, instead of failing in one line
     - the readers turn values to text with ``map(str)``: records,
       gates.passes_column and require_plan, ac_check and path_check records,
       sweep.summarise
     - seven tests in test_records, test_gates, test_ac_check, test_path_check
       and test_sweep, each failing without the fix
   * - R16.23
     - README: what the machine must have, what the first run downloads, how
       to hold ``make test`` to fewer cores, and that the Liberty holds pin
       loads only
     - README sections 2, 3 and 5: ngspice 45, OpenSTA, Yosys, signoff, make,
       patch, git, python3-venv and the kit; 21 wheels, 95 MB downloaded, 531
       MB in build/venv; ``taskset -c 0,1 make test``; used beside the kit's
       sg13g2_io Liberty, not as a drop-in
     - README


12. The tracked reference ramp
==============================

The table below gives the findings of the review of the .ac proof on core
pins (the design review's section 6, rows R34 to R39) and how the project
takes them. The rule is the architecture's section 7: one reference ramp per
core pin-state, the kit's slowest slew doubled twelve times (10.24 us at every
corner, whose slowest core slew is 2.5 ns), with the pin's .dc current taken
off the ramp's current; an all-node .dc sweep in each edge's own direction; a
mid-knot is a candidate where every node of the cell stays within 50 mV of its
.dc value over the point's stencil (the point and the knots 7.5 % either side)
on the reference ramp, and the gain of every CMOS stage whose input is the pin
stays under 0.5 over it; each edge takes the candidates nearest 12.5, 47.5 and
82.5 %, one below and one above the first stage's band, and compares each with
a one-point .ac deck started from the same branch. Figures are from ``make
library`` at each of the six shipped corners on this change (report section 4
of each corner, second table), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - R34
     - a test of one more doubling's change accepts a false plateau (c2p of
       sg13g2_IOPadOut4mA at typ_1p2V_3p3V_25C, where the level shifter's
       latch flips inside the 82.5 % stencil) and never settles where a node
       is held only by leakage (the gate decoder's NAND2 stack node)
     - the doubling rule is replaced by the twelfth doubling and the tracking
       test: ac_reference.reference_slew, departure, candidates; the pin's .dc
       current is subtracted before Q is integrated
       (ac_reference.subtracted_charge). Of the 84 core pin-states of the six
       corners 56 now have three tracked points on both edges, and every one
       of their 381 point comparisons lies within the specification's limit of
       .ac, the largest -1.17 fF (-5.2 %, inside the 10 fF floor) at 27.5 %
       rise on c2p_en of sg13g2_IOPadInOut30mA with c2p low at
       slow_1p08V_3p0V_125C. All 15 pin-states that the doubling rule left
       unsettled now pass. The study's figures are met: c2p of
       sg13g2_IOPadOut4mA at typ_1p2V_3p3V_25C gives 29.60 fF from .ac and
       29.60 fF from the tracked ramp at 82.5 % rise (study 29.60 and 29.60);
       c2p of sg13g2_IOPadTriOut16mA with c2p_en high at typ_1p5V_3p3V_25C
       gives 25.90 fF from .ac at 12.5 % rise (study 25.90), the ramp 25.85 fF
     - test_ac_reference: a node 49 and 51 mV off, a departure just inside and
       outside the stencil, the latch with two branches, the subtraction
       against a resistor beside a capacitor in ngspice, a missing or garbled
       sweep; test_ac_check: test_sample_core_point_agrees_with_the_study,
       test_sample_core_points_track_their_branch,
       test_sample_passes_at_the_chosen_points (a listed miss until now)
   * - R35
     - the bias points tested the first stage's gain at the point alone,
       while the fitted slope reads the knots 7.5 % either side
     - the gain of every CMOS stage whose input is the pin is tested over the
       whole stencil (ac_reference.stencil_gain); the stages are found in the
       kit netlist (netlist.stage_outputs: a channel net of a MOS gated by the
       pin that joins an NMOS and a PMOS channel), so the gate decoder's
       inverter, NAND2 and NOR2 count on the Tri and InOut cells and both
       level shifters' input inverters and latch nodes on the Out cells; a
       stack node between two devices of one type is not a stage output, and
       the tracking test holds it instead. The pads keep their rule (one set
       of points for both edges, the first stage's gain at the point): the
       issue names core pins, and it is listed below as not built
     - test_ac_reference: a band touching the stencil's outer knot;
       test_netlist: the stage outputs of c2p of sg13g2_IOPadTriOut16mA and
       sg13g2_IOPadOut4mA
   * - R36
     - the upward .dc sweep that a rising edge must track reached its first
       point only through ngspice's transient fallback (row K2)
     - the upward all-node sweep starts from .nodeset lines of the downward
       sweep's point at the low rail, where the cell has one state, on the
       same diode cards (decks.sweep_deck with direction up); the fallback
       stays a failure and fails the points of the pin-state. A probe run
       outside the product found row K2's cause elsewhere than K2 says: the
       101-point all-node sweep up converges without the start at all 84
       core pin-states on both cards, and the 331-point sweep up of c2p of
       sg13g2_IOPadOut4mA at typ_1p5V_3p3V_25C falls back mid-sweep at the
       first stage's trip (one ending at 0.75 V converges, one ending at
       0.7773 V falls back), with or without the start; the start is kept as
       the architecture states it, for the branch it fixes at the low rail. 83 of the 84 core pin-states
       at the six corners ran both upward sweeps and all converged so; the
       84th, c2p of sg13g2_IOPadOut30mA at fast_1p32V_3p6V_m40C, ran none,
       since its reference ramp stopped (row R37)
     - test_ac_reference: the upward sweep of c2p of sg13g2_IOPadOut4mA at
       typ_1p5V_3p3V_25C; test_ac_check:
       test_unconverged_tracking_deck_fails_the_points
   * - R37
     - points chosen by gain alone may never track, so a pin-state misses
       where .ac and a tracked ramp agree
     - the tracking test chooses the candidates: the three nearest 12.5, 47.5
       and 82.5 %, with one below and one above the first stage's band, per
       edge (ac_reference.choose); an edge with fewer misses, its note naming
       the node and its largest departure, with no error figure. 28 core
       pin-states miss so: on c2p_en of the three enabled cells, with c2p low
       at typ_1p2V_3p3V_25C, typ_1p5V_3p3V_25C and both fast corners, and
       with c2p high on the falling edge at every corner but
       slow_1p08V_3p0V_125C (no tracked mid-knot below the band). Their notes
       name a level shifter's latch node, ngate, padres or the pad at the
       first stage's trip (2.7 to 3.8 V off) as the largest departure; below
       the band the NAND2 stack node xcell.xgatedec.xpgate_nand._net0, held
       only by leakage, departs 64 mV at 12.5 % rise and 382 mV at 12.5 %
       fall on c2p_en of sg13g2_IOPadInOut4mA with c2p low at
       typ_1p2V_3p3V_25C (a probe with the project's own decks); and c2p of sg13g2_IOPadOut30mA at
       fast_1p32V_3p6V_m40C, whose reference ramp stops at timestep too small
       on the clamp gate's darea antenna diode d.xcell.xnclamp.xdgate.d1 (the
       hazard of row R1, with the repair in place). Each stands on
       signoff/pending with its note
     - test_ac_reference: candidates on one side of the band only, the first
       and last start giving way; test_gates: the tracked cause; pending rows
   * - R39
     - the nine-corner sample with thirteen ramps a core pin-state does not
       fit 60 minutes on 2 cores
     - one reference ramp replaces the index ramp and five doublings in the
       proof; the change adds an upward all-node sweep on each card and up to
       three one-point .ac decks an edge on each card. On clean clones held
       to 2 cores and run side by side, the whole .ci/run took 2116 s on this
       change against 2071 s on cfff369 (make corners 1627 against 1601 s,
       ac_check over the six corners 1010 against 992 s); the earlier 1977 s
       of cfff369 ran alone. On 8 cores it took 937 s. The README, section 3,
       gives each stage
     - .ci/run on a clean clone, 8 cores and 2 cores (README, section 3)

The table below gives a fault that the clean-clone run of this change
found outside the proof.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - S1
     - test_sigint_while_a_failed_pool_waits_for_its_runs failed in .ci/run on
       8 cores: after SIGINT the killed ngspice stand-in had no return code
       yet, because a KeyboardInterrupt inside Thread.join can mark the worker
       stopped while it still waits on its process, so the pool returned and
       removed the run folder before the process was reaped; under load 2 of
       25 runs of the test failed (a probe run outside the product)
     - the runner waits for every killed process (LiveRuns.reap) after the
       pool's shutdown has cancelled the decks not started, and before the
       folders go; 0 of 25 runs failed under the same load
     - test_runner: test_sigint_while_a_failed_pool_waits_for_its_runs,
       test_sigint_kills_the_live_runs_and_removes_their_folders

The table below lists what this change leaves unbuilt.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - state
   * - the stencil gain rule on pad pins
     - the architecture's section 7 states the stencil rule for every pin; the
       pads keep the point-gain rule, because this change was scoped to core
       pins. On the sg13g2_IOPadIn pad the first stage's band lies near 17.5 %
       of the swing (design review R4), so no mid-knot's stencil lies below it
       and the one-below-one-above rule could not be met on a pad. Pending row
       plan:ac_check:pad_stencil



13. The window along the branch
===============================

The table below gives the finding R38 of the design review (section 6) and how
the project takes it. The rule is the architecture's section 7, the paragraph
on the window comparison: the .ac capacitance integrated over the 10 to 90 %
window on a 1 % grid along the all-node .dc sweep of each edge's direction,
the charge of each jump of that sweep measured by a transient and added, and
every written value of the pin-state compared. Figures are from ``make
library`` at each of the six shipped corners on this change (report section
4, the window table), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - R38
     - the .ac window along the .dc branch leaves out the charge of a latch's
       jump (38.81 fF on c2p of sg13g2_IOPadOut4mA at typ_1p2V_3p3V_25C
       against 43.36 fF from every ramp of 20 to 10240 ns), and only the
       written value at the slowest slew was compared
     - ac_window and the window path of ac_check. Every pin, pads included,
       gets all-node sweeps down and up. A window deck a card set writes each
       point's own operating point, and a point serves an edge where every
       node lies within ngspice's tolerance of the edge's sweep
       (ac_window.on_branch); every other point is one copy of the cell in a
       copies deck started from the sweep by .nodeset (decks.copies_deck, up
       to five copies), one copy for both edges where the sweeps agree. A jump
       is a node stepping by more than half its supply between neighbouring
       1 % points; the run of jumps, from the point before it to the first
       point where the sweeps up and down agree within 50 mV, is measured by
       a transient on the repaired cards (decks.jump_deck) and its charge,
       less the pin's .dc current, replaces the trapezoid over the run. The
       points next to a jump lie where the .ac capacitance diverges at a
       latch's fold (178 fF above the rising sweep's at 48 % on the falling
       sweep of c2p of sg13g2_IOPadOut4mA at slow_1p35V_3p0V_125C, at 1 kHz
       as at 1 MHz) or spikes at a steep stage (214 fF at the 18 % point of
       the sg13g2_IOPadIn pad at typ_1p2V_3p3V_25C, where a 0.1 % grid
       integrates 18 to 19 % to 4.00 fC against the 1 % trapezoid's 5.32
       fC), so a run is one point wider than its jumps on either side
       (ac_window.FOLD_POINTS). With runs of the jumps alone the rising and
       falling windows of the first pin-state differed by 1.02 fF, with one
       point early on the opening side by 0.07 fF (probes outside the
       product). A
       transient at fixed bias was measured first and does not serve: with
       the pin held at 55 % of the swing, one step past the sweep's jump, the
       latch of c2p of sg13g2_IOPadOut4mA at typ_1p2V_3p3V_25C had not
       flipped after 10 ms, because one latch node is held by leakage alone.
       The pin therefore runs from the point before the jump, at the
       reference ramp's pace, to the rail its edge ends at and back, then
       holds for one reference ramp; the pin charge between two .dc states
       does not depend on the path (at slow_1p35V_3p0V_125C the same jump
       at the pace of the 2.5 ns ramp gives a window 0.02 fF off, a probe
       outside the product). Results: c2p of sg13g2_IOPadOut4mA at
       typ_1p2V_3p3V_25C gives 43.32 fF rising (38.84 fF without the jump,
       jump 4.48 fF, 10.3 %) and 43.39 fF falling, against the study's 43.36
       fF; nothing was tuned to it. Runs of jumps stand on 177 of the 252
       pin-state edges of the six corners, their share -0.51 to 11.0 % of
       the window, the largest node offset at a transient's end 35 mV. The
       rising and falling windows of one pin-state, two paths between the
       same .dc states, differ by at most 0.09 fF (0.32 %) on a core pin and
       0.02 fF on a pad
     - test_ac_window (jumps just above and below half the supply; runs and
       where they close; the path; the charge with the .dc current taken
       off; the window with runs; a small latch's jump charge in ngspice
       against a slow ramp's charge step); test_decks (copies and jump
       decks); .ac record of each corner
   * - R38
     - every written value compared
     - a window row for each edge at every slew of the range
       (ac_check.written_values refuses a missing range end, a slew that the
       index does not give and a stale record); each miss names what its
       ramp measured: a pad ramp under twenty diode time constants, or a core
       ramp on which the first stage crosses 50 % after the window closes
       (the records' miller_note). Of the 1260 window rows of the six
       corners 1185 ran and 263 of them miss: every pad row at the two
       fastest slews (0.73 and 1.7 time constants at typ_1p2V_3p3V_25C) and
       29 of 84 at the third; 62 of 153 core rows at the fastest slew and 4
       at the second; none at the slowest. c2p of sg13g2_IOPadOut4mA at
       fast_1p65V_3p6V_m40C writes 37.18 fF at the 0.02 ns range end
       against a 46.45 fF window (-9.27 fF, -20.0 %, inside the 10 fF
       floor). The 75 rows that did not run are those of c2p_en of the three
       enabled cells on the rising window with c2p low at typ_1p5V_3p3V_25C
       and both fast corners, and on the falling window with c2p high at both
       fast corners, whose jump transients end 61 to 282 mV off the sweep on
       the NAND2 or NOR2 stack node held only by leakage (row R37). 64 of
       the 72 pins of the six corners miss the .ac gate and stand on
       signoff/pending with their worst figure and cause
     - test_ac_check (a missing range end, a value 5 % and 10 fF past the
       limit and just inside, written values in both orders, the CI
       sample's windows on both edges); test_gates (the plan's slew rows, a
       garbled window row, the window causes); test_report (the window
       table); signoff/pending
   * - R38.1
     - README section 5 left out the .ac window misses and called 56 core
       pin-states passing
     - its table gives the pads' and core pins' window misses, unsettled
       c2p_en windows and untracked edges
     - the committed reports of make corners at 7c015b3

The table below gives a fault that a clean-clone run found outside the proof.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding
     - fix in the project
     - covered by
   * - S2
     - test_sigint_during_characterisation (Ctrl-C to the process group)
       failed in a clean-clone .ci/run of 795b32e held to 2 cores: three
       unfinished run folders removed where two runs were live. SIGINT
       reaches ngspice before the pool's handler; the worker whose ngspice
       ended took the next deck and made its run folder before the pool
       stopped. Held to one core, 1 of 12 runs of the test failed at
       795b32e (a probe outside the product)
     - an ngspice ended by SIGINT stops the pool (runner.execute), and a
       stopped pool makes no run folder (LiveRuns.add, before the folder is
       made); 0 of 16 runs failed held to one core
     - test_interrupt: test_sigint_during_characterisation; test_runner:
       test_ngspice_ended_by_sigint_stops_the_pool,
       test_stopped_run_stores_no_entry
