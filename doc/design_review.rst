.. ----------------------------------------------------------------------------
.. design_review.rst          findings and the test or run that covers each
.. ----------------------------------------------------------------------------

=========================
clampcap design review
=========================

1. Scope
========

This is the project's own review table. It holds one row per finding: the
sixteen findings of the clampcap design review (R1 to R16), the five cases of
the second review of the plan (C1 to C5) and the findings made while the first
sample was built (F1, F2). Each row names the test or run that covers it, or the
signoff/pending row under which it stands while it is not built. Figures are
from ``make library`` on typ_1p2V_3p3V_25C unless a row names another run.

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
       test_kit_card_deck_showing_tt_zero_fails;
       ac_check repair shift on the sg13g2_IOPadIn pad, -0.07 % to -0.42 %
       (report section 3)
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
       (report section 4); pending rows
       written:kit_median:sg13g2_IOPadIn/typ_1p2V_3p3V_25C/pad and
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
       analysis, +27.5 % and +25.3 % in the max analysis (report section 5);
       pending row written:path_check:sg13g2_IOPadOut4mA/typ_1p2V_3p3V_25C/c2p
   * - R6
     - floating sub! makes every operating point singular
     - every deck and signoff's fixture tie sub! to iovss; the runner fails a
       singular matrix, failed gmin or source stepping and the transient
       operating point fallback
     - test_operating_points: test_every_state_converges_without_fallback (six
       cells, every state, six shipped conditions and -40, 125, 150 C);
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
     - test_gates: test_swap_fault_must_run_once_a_pin_qualifies; pending row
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
       test_key_covers_nested_includes_and_osdi
   * - R13
     - the .ac proof never checks a written value
     - .ac capacitance on a 1 % grid integrated over the window against the
       written value at the slowest slew
     - test_ac_check: test_full_swing_fault_fails_the_window_comparison (patch
       tests/faults/full_swing_delta_v.patch on a copy)
   * - R14
     - fast pad ramps are far from quasi-static
     - slews span the kit's own input_transition index for the pin's arcs
     - test_sweep: test_kit_index_of_input_pad, test_missing_index_raises;
       ac_check: slowest pad ramp 4.375 ns, 21.3 diode time constants
   * - R15
     - the kit's buffer table alone is slower than ngspice
     - the report gives the driver's error on ideal loads beside the total; the
       project's own driver library is not built
     - path check driver error +3.9 % to +4.5 % (report section 5); pending row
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
     - test_runner: test_model_parameter_change_misses_cache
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
     - test_hand_edges: test_written_edges_match_the_hand_deck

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
