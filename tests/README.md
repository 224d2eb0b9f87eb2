# The gates' own cases

Issue 17, part 5: the gates' own cases, each checked once over every existing gate. The table
below lists each gate of `make test` with four kinds of case:

* **just past the limit** (`just_past`): a case a hair past the gate's limit that must fail,
  beside the same at (or just inside) the limit that must pass. A two-sided limit (a
  tolerance either way, an equality of a measured number) needs a case past it on each side;
  a one-sided limit (a DRC minimum, a budget, a count at most the kit's) has one side past it,
  and its control sits at the limit. Each term of the verdict (each tolerance, each rule a gate
  combines) needs its own.
* **single item** (`single_item`): for a gate that checks several corners, pins, ports,
  orientations, layers, keys or cells, a case in which one of them fails while the rest pass,
  and the gate fails (naming it, where the test says so).
* **min/max** (`min_max`): for every worst, least or greatest value the gate judges, reports
  or writes (to Liberty or a page), a test on unequal inputs in both orders that fails when
  min and max trade places (or when the first or the last is taken instead). A test on the
  committed data alone gives one order: it is named as present in part.
* **garbled or removed input** (`garbled`): a case that removes or garbles the gate's input
  (a missing or unreadable file, a row, a field or a line gone, an unknown name) and must fail
  with an error, never pass.

Each cell of the table is one of:

* the tests that hold the case, each as `tests/<file>.py::<function>`, its parameters or
  cases in brackets after it;
* `n/a: <why>` (single item and min/max only): the gate checks one figure, or judges no
  extreme;
* `missing` (no such case exists), or `missing: <what is absent>; present: <tests>` (a part
  of the case exists, the rest does not). Every cell that reads `missing` is a row of
  UNMET.md with the id `gatecase/<gate>/<column>` (column: `just_past`, `single_item`,
  `min_max`, `garbled`), measured `0 (missing)`; a case added later takes its row out.

tests/test_gate_table.py reads this table: every test it names must exist (a function of
that name in that module); every `missing` cell must have its UNMET.md row (each judged by
`unmet.check(..., met=False, measured=0, kind="count")`, so the orphan check of a whole run
sees it); no `gatecase/...` row of UNMET.md may name a cell the table does not mark missing;
and a garbled table (a row of another column count, an unknown test, an unknown gate key,
...) fails.

What the table does not list: `tools/pdkmaster_probe.py` and tests/test_pdkmaster.py (the
probe's docstring: "Documentation evidence, not a gate").

The table was made by reading the test modules, their case files under tests/cases/ and the
code they call, as they stood in the working tree when it was written; tests/test_lvs.py and
tests/test_damage.py changed in the working tree while it was being written and were read again.

| gate | just past the limit | single item | min/max | garbled or removed input |
|---|---|---|---|---|
| `drc_cell` (each cell in the tapped two-row context: Magic drc(full) and the kit's KLayout deck, per layer and rule; tests/test_drc.py) | `tests/test_drc.py::test_drc_cases` [li_rail_under: li1 rail 0.165 um (li.1 0.17); poly_space_under: 0.205 (poly.2 0.21); li_mirror_space_under: 0.16 from its mirror image (li.3 0.17): each fails in Magic and KLayout; nwell_edge_off: nwell edge 0.005 um up, Magic diff/tap.8 (the case expects no KLayout rule: none fires there); each *_exact twin at the rule passes both decks] | `tests/test_drc.py::test_drc_cases` [each *_under / *_off case breaks one rule on one layer of inv_1, the rest as drawn; its *_exact twin passes both decks, so the rest is clean; the named rule must be among the errors] | n/a: judges error counts (0 per deck), no extreme | `tests/test_drc.py::test_lone_cell_shows_tap_rules` [the context's taps taken away: nwell.4, LU.2, LU.3]; `tests/test_nokit.py::test_nokit_empty_folder` [drc: an empty kit folder, an error naming it, nothing written]; `tests/test_nokit.py::test_nokit_pdk_root_unset` [drc] |
| `drc_context` (the tapped two-row context itself, context.check_context) | `tests/test_drc.py::test_context_checker_rejects_shifted_instance` [one instance one grid step (0.005 um) off: the gap on one side and the overlap on the other both named]; `tests/test_drc.py::test_context_has_kit_neighbours` [as built: no gap, no overlap] | `tests/test_drc.py::test_context_checker_rejects_shifted_instance` [one of the context's instances moved, the rest in place] | n/a: judges placements and orientations, no extreme | `tests/test_drc.py::test_context_cases` [context_second_copy_unmirrored: a context built wrong, rejected naming the orientation] |
| `lvs_cell` (LVS of the FET PCell, nf 1..6, and of each cell against its hand CDL: netgen's verdict and the .SUBCKT port order; tests/test_lvs.py) | `tests/test_lvs.py::test_netgen_tolerance_is_relative_to_the_mean` [inv_1's nfet W, then its L, at netgen's edge 2 tol/(2 - tol) up and 2 tol/(2 + tol) down, 1e-4 of the change inside matches, past fails, both directions]; `tests/test_lvs.py::test_fet_lvs_cases_fail` [drawn W +0.005 um, drawn L +0.005 um, one finger fewer and one more]; `tests/test_damage.py::test_cdl_case` [cdl_l_past x1.0011 caught, cdl_l_inside x1.0009 not] | `tests/test_lvs.py::test_cell_lvs_cases_fail` [one pin pair traded (fa_1_a_cin_swapped, ha_1_a_b_swapped, ...), one internal net cut (fa_1_cobar_cut, ...), one device's W off (cell_cdl_w_off); the layout cases first check that the drawing without the edit matches]; `tests/test_lvs.py::test_ports_traded_fail_lvs_that_netgen_alone_matches` [inv_1's A and Y traded on the .SUBCKT line: one port problem, netgen alone matches] | n/a: a match verdict, no extreme | `tests/test_lvs.py::test_subckt_missing_or_twice_is_an_error` [no .SUBCKT line of the cell, or two: an error]; `tests/test_lvs.py::test_ports_over_continuation_lines_match` [a supply missing from the port list fails]; `tests/test_nokit.py::test_nokit_empty_folder` [lvs] |
| `lef` (each cell's LEF: the facts per pin, check_lef; tests/test_lef.py) | `tests/test_lef.py::test_case_fails_lef_check` [width_not_site_multiple: 0.005 um wider; width_one_step_narrower: 0.005 um narrower (1.375 um); each named and refused by the writer]; `tests/test_lef.py::test_lef_facts` [as drawn: passes] | `tests/test_lef.py::test_case_fails_lef_check` [pin_missing: Y alone dropped; label_without_pin_shape: A alone; signal_pin_on_met2: A alone moved to met2; the other pins as drawn; the problem names that pin]; `tests/test_lef.py::test_a_pins_met1_left_in_obs_fails` [one met1 RECT of fa_1's A moved from its PIN into OBS: A named]; `tests/test_lef.py::test_another_nets_met1_in_a_pin_fails` [an OBS met1 RECT of another net written into A: A named, also in OBS]; `tests/test_lef.py::test_pin_shapes_are_the_nets_li1_and_met1` [as drawn: every pin its net's li1 and met1] | n/a: judges pins, layers, sizes and symmetry, no extreme | `tests/test_lef.py::test_bad_input` [unknown cell; an absent GDS: an error, nothing written]; `tests/test_lef.py::test_case_fails_lef_check` [symmetry_without_x, symmetry_without_r90: the LEF text edited] |
| `liberty_repro` (the Liberty reproduced per corner: byte for byte, or the fixed list within 1 %; the values key; tests/test_liberty.py) | `tests/test_liberty.py::test_one_figure_off` [time, energy, cap, leak: x1.011 and x0.989 fail, x1.009 and x0.991 pass]; `tests/test_liberty.py::test_floor_of_half_a_picosecond` [+-0.49 ps pass, +-0.51 ps fail; energy 0.0099 fJ pass, 0.011 fJ fail]; `tests/test_liberty.py::test_max_capacitance_sides` [within: 1.5 pass, 1.5001 fail; past: 1.5001 pass, 1.5 fail]; `tests/test_liberty.py::test_reproduction_case` [one printed digit up, one down]; `tests/test_liberty.py::test_full_count_at_the_limit_and_past` [the count limit at ha_1's full transients: reproduced in full; one under: sampled] | `tests/test_liberty.py::test_one_cell_one_corner_off` [every cell at every corner exact but fa_1 at ss: x1.011 and x0.989 fail naming it alone, x1.009 and x0.991 pass]; `tests/test_liberty.py::test_one_figure_off` [one figure of ha_1 at tt alone, named] | `tests/test_liberty.py::test_worst_and_top_in_both_orders` [repro.worst and repro.top on four unequal values, in both orders] | `tests/test_liberty.py::test_reproduction_refuses_a_missing_or_garbled_liberty` [a missing file, garbage, the cell renamed]; `tests/test_liberty.py::test_a_figure_missing_or_extra_fails`; `tests/test_liberty.py::test_a_value_edited_five_percent_outside_both_lists` [the values key dropped, the comment line gone] |
| `liberty_bench` (the independent bench per corner and entry type; tests/test_liberty_bench.py) | `tests/test_liberty_bench.py::test_each_tolerance_just_past` [inv_1 at tt, every entry of TOL (delays and transitions 2 %, energies 3 %, pin capacitances and leakages 2 %), the Liberty above the simulation and below it: an error of tol x 0.99 passes, tol x 1.01 fails, that row alone]; `tests/test_liberty_bench.py::test_input_power_tolerance_just_past` [maj3_1 at tt, an input pin's internal_power above INPUT_ENERGY_FLOOR_PJ (A) and below it (C), the Liberty above the simulation and below it: tol x 0.99 passes, tol x 1.01 fails, that row alone]; `tests/test_liberty_bench.py::test_max_capacitance_limits_just_past` [the worst transition at the declared load default_max_transition x (1 + MAXCAP_TOL) passes, x (1 + 1.01 MAXCAP_TOL) fails; at MAXCAP_OVER x the load equal to default_max_transition fails, x (1 + 0.01 MAXCAP_TOL) passes]; `tests/test_liberty_bench.py::test_bench_rejects_case` [max_transition_input_1p4999 and _1p5001: both sides of default_max_transition; max_transition_output_0p996 and _1p004: both sides of MAXTR_TOL 0.3 %; max_transition_output_over_default: 1.5005 ns]; `tests/test_damage.py::test_liberty_case` [a worst-arc delay table x0.97 caught, x0.99 not: the 2 % delay tolerance, below only] | `tests/test_liberty_bench.py::test_bench_rejects_case` [each case edits one cell, one pin or arc and one entry type at one corner, the rest as committed (e.g. fa_cout_delay_half: fa_1 B->COUT cell_rise alone); a rejected row must be one the committed Liberty passes] | `tests/test_liberty_bench.py::test_worst_side_vector_in_both_orders` [inv_1's side vector beside a copy 10 % lower or higher, each first and last: the lower passes, the higher fails the group's delays and transitions]; `tests/test_liberty_bench.py::test_mean_side_vector_power_in_both_orders` [inv_1's side vector as two copies 20 % above and below it, in both orders: the power rows pass (the mean), both 20 % above: rise_power fails]; `tests/test_liberty_bench.py::test_bench_rejects_case` [fa_cout_power_whole_event: COUT's rise_power x 2, the whole event on each output; maj3_input_power_1p1: an input pin's power]; `tests/test_liberty_bench.py::test_worst_transition_at_max_capacitance_in_both_orders` [bench._collect on three runs of unequal rise and fall transitions in every order: the largest; past the limit it fails the declared-load row, within it passes]; `tests/test_liberty_bench.py::test_last_load_is_the_larger_max_capacitance_in_both_orders` [the last index_2 passes at max(corner, tt) with either one the larger, fails at the smaller]; `tests/test_liberty_bench.py::test_bench_rejects_case` [fa_sum_best_side: one group's tables from the best side vector, rejected]; `tests/test_liberty_bench.py::test_transition_at_max_capacitance` [last index_2 = max(corner, tt) max_capacitance on the committed Liberty: at ss tt's is the larger, at ff the corner's]; `tests/test_liberty_bench.py::test_bins_choice_in_both_orders` [the cell needing the most model bins] | `tests/test_liberty_bench.py::test_cut_library_missing_bin` [a bin removed, no library, no .option scale, no section of that corner]; `tests/test_liberty_bench.py::test_a_wrong_bin_is_caught`; `tests/test_liberty_bench.py::test_bench_rejects_case` [footprint_empty] |
| `liberty_contents` (what the characterizer writes: cells, pins, arcs, axes, max_capacitance on its grid, max_transition as the worst at max_capacitance; tests/test_liberty.py) | `tests/test_liberty.py::test_liberty_contents_just_past` [test_liberty_contents on an edited copy of one corner's Liberty, inv_1 Y: max_capacitance at ss off the step grid by 0.9e-6 of a step passes, by 1.1e-6 fails, up and down; max_transition at tt x (1 +- 0.9e-6) of the worst of the last column passes, x (1 +- 1.1e-6) fails; one table's last index_2 at ss one unit of its 7th significant digit up or down fails] | `tests/test_liberty.py::test_arc_structure_differs_without_one_group` [ha_1's SUM without its B negative_unate group: the structure differs from the kit cell's] | `tests/test_liberty.py::test_cell_data_worst_timing_mean_power_in_both_orders` [maj3_1 and fa_1: characterize.cell_data and combine on made-up figures whose largest side vector is a group's last or its first: every timing point the largest over the group's vectors; every internal_power point the mean over the pin's vectors of the output's share, strictly between their least and largest; maj3_1's input pin power the mean of its quiet vectors]; `tests/test_liberty.py::test_power_shares_add_up_to_the_event` [fa_1 A switching SUM and COUT at unequal loads: the two shares add up to the event]; `tests/test_liberty.py::test_search_takes_the_worst_combination_in_both_orders` [characterize.search on made-up transitions, the worst combination the last or the first input transition: max_capacitance and the max_transition it returns from the worst]; `tests/test_liberty.py::test_liberty_contents_larger_and_worst_in_both_orders` [inv_1 Y's tables ending at the smaller of (corner, tt) max_capacitance fail at ss and at ff; rise and fall transition tables traded pass; max_transition the least of the last column fails]; `tests/test_liberty.py::test_liberty_contents` [committed ss (tt's larger) and ff (the corner's larger)] | `tests/test_liberty.py::test_writer_refuses_a_cell_without_footprint_or_max_transition`; `tests/test_liberty.py::test_footprint_one_per_function` [names of another form, a drive other than the name's]; `tests/test_liberty.py::test_bad_input_writes_nothing` [unknown corner, unknown cell] |
| `power_e2e` (the Liberty's energy as OpenSTA sums it against a simulated sequence of 200 input changes, per cell at tt and ss, within 1 +- 10 %; tests/test_power_e2e.py, tests/power_bench) | `tests/test_power_e2e.py::test_figure_just_past_on_each_side` [inv_1 at tt and ss, its tables scaled to a prediction 1 + 0.99 x 10 % and 1 - 0.99 x 10 % (met), 1 +- 1.01 x 10 % (not met)]; `tests/test_power_e2e.py::test_case_halved_table_fails` [inv_1's rise_power x 0.5]; `tests/test_power_e2e.py::test_case_todays_convention_fails` [fa_1 as written before the convention, tests/fixtures/power]; `tests/test_power_e2e.py::test_case_shares_traded_fails` [fa_1, unequal shares traded between SUM and COUT] | `tests/test_power_e2e.py::test_case_halved_table_fails` [inv_1's table halved: inv_1 fails, every other cell's prediction as committed] | `tests/test_power_e2e.py::test_case_worst_for_mean_fails` [maj3_1's (X, C) tables the worst of its arcs: fails at tt and ss]; `tests/test_power_e2e.py::test_case_pair_order` [a simultaneous pair of unequal inputs, A's or B's arc the larger, both orders: the later pin's arc charged] | `tests/test_power_e2e.py::test_garbled_or_missing_liberty_is_an_error` [a cut Liberty, garbage, a missing file, an arc's related pin renamed]; `tests/test_power_e2e.py::test_missing_or_garbled_netlist_is_an_error` [a missing netlist, one without .ends]; `tests/test_power_e2e.py::test_figure_just_past_on_each_side` [a ratio NaN, infinite, 0 or negative: an error]; `tests/test_power_e2e.py::test_readme_table_cases` [the README's ratio table with a row gone, a figure not a number, a column missing, its head renamed: errors] |
| `liberty_inputs_key` (each Liberty cell block records the key of its inputs; tests/test_liberty_inputs.py) | `tests/test_liberty_inputs.py::test_one_capacitor_edited_is_stale` [one capacitor x1.001]; `tests/test_liberty_inputs.py::test_each_input_changes_the_key` [one byte of a model file, the area +0.0001, the drive, the footprint, one line of a source, one library value, the function; the same inputs give the same key] (a key is equal or not: the smallest change is the case past it) | `tests/test_liberty_inputs.py::test_one_capacitor_edited_is_stale` [inv_1 alone stale, every other cell passes]; `tests/test_liberty_inputs.py::test_changed_cells_one_corner_alone` [only ss records another key for one cell: that cell alone] | n/a: judges key equality, no extreme | `tests/test_liberty_inputs.py::test_missing_or_foreign_key_is_stale` [the key dropped, another cell's key]; `tests/test_liberty_inputs.py::test_changed_cells_one_corner_alone` [a key that is not hex]; `tests/test_liberty_inputs.py::test_missing_netlist_is_an_error`; `tests/test_liberty_inputs.py::test_startup_files_change_the_key` [spinit missing]; `tests/test_liberty_inputs.py::test_no_ngspice_is_an_error` |
| `report_bench` (reports/<cell>.md against the report's own bench per cell and corner; tests/test_report.py) | `tests/test_report.py::test_report_limits_just_past` [inv_1 at tt, one printed number at the bench's figure +- its tolerance x 0.99 passes, x 1.01 fails (that number alone), above and below: a delay (REL_TOL), an energy (REL_TOL + E_ABS), a ratio (RATIO_TOL), the max_capacitance aim (MAXCAP_TOL plus a step), the summary's largest delay difference (PCT_TOL)]; `tests/test_report.py::test_report_cases` [both_sides_inside_tolerance x1.008 passes, both_sides_past_tolerance x1.012 fails; ratio_inside_tolerance +0.0025 passes, ratio_past_tolerance +0.0035 fails; maxcap_inside_tolerance x0.9994 passes] | `tests/test_report.py::test_one_corner_judges_only_its_own` [inv_1's cell_rise @ 0.005 pF ours ss doubled: tt's check passes, ss's fails naming ours ss]; `tests/test_report.py::test_report_cases` [delay_doubled: one row of one corner, named] | `tests/test_report.py::test_group_worst_and_aggregates_in_both_orders` [groups() and aggregates() on two side vectors of unequal figures, in both orders and traded: the worst and the mean]; `tests/test_report.py::test_maxcap_crossing_least_in_both_orders` [bench.maxcap_cross in both orders: the least crossing, the largest transitions]; `tests/test_report.py::test_report_cases` [fa_sum_best_side_input: a figure from the best side vector; aim_worst_is_mean, fa_worst_delay_is_mean, fa_energy_worst_is_mean, fa_worst_leakage_is_mean: the worst replaced by the mean] | `tests/test_report.py::test_bad_input_writes_nothing` [unknown cell; the inputs missing: an error, nothing written]; `tests/test_report.py::test_report_cases` [row_dropped, aim_row_dropped, layout_one_site_less_missing, fa_met1_uses_dropped] |
| `report_inputs_key` (each report page records the key of its inputs; tests/test_report_inputs.py) | `tests/test_report_inputs.py::test_one_capacitor_edited_is_stale` [one capacitor x1.001]; `tests/test_report_inputs.py::test_each_input_changes_the_key` [one shape moved 0.005 um, one byte of the kit GDS, the models of one corner, the CellDef, the sweep file; the GDS written again keys alike]; `tests/test_report_inputs.py::test_each_source_changes_the_key` [one line more in each source] (a key is equal or not) | `tests/test_report_inputs.py::test_one_capacitor_edited_is_stale` [that page alone stale]; `tests/test_report_inputs.py::test_write_changed_selects_the_changed_pages` [one page's key edited, one picture missing: that cell alone] | n/a: judges key equality, no extreme | `tests/test_report_inputs.py::test_recorded_reads_exactly_one_line` [the inputs line missing, doubled, not hex]; `tests/test_report_inputs.py::test_missing_or_foreign_line_is_stale`; `tests/test_report_inputs.py::test_missing_input_is_an_error` [a netlist or the GDS missing] |
| `datasheet` (each cell's one-page PDF against the Liberty and the report; tests/test_datasheet.py) | `tests/test_datasheet.py::test_ink_fill_just_past` [fa_1's page, its render made up: 400 of 1600 pixels inked (INK_FILL 25 %) passes, 399 fails]; `tests/test_datasheet.py::test_region_edge_tolerance_just_past` [a word EDGE_TOL past each of the four edges of a region passes, 0.01 pt further fails]; `tests/test_datasheet.py::test_datasheet_cases` [one unit of the last printed digit (the limit is half a unit), up: delay_last_digit, energy_last_digit, load_last_digit, leakage_state_last_digit, pin_cap_last_digit, size_area_last_digit, size_width_last_digit, kit_ratio_last_digit; down: transition_last_digit, leakage_cell_last_digit, max_cap_last_digit, kit_energy_last_digit, size_sites_one_less; exact passes] | `tests/test_datasheet.py::test_datasheet_cases` [delay_last_digit: one figure at tt alone; transition_last_digit: ff alone; energy_last_digit: ss alone; each named] | `tests/test_datasheet.py::test_worst_arc_in_both_orders` [fa_1 at tt, ss and ff, its arcs in the Liberty's order and reversed: datasheet.worst_arc and the check's pick_arc name the largest delay, never the smallest; the best arc's delays x 10 make it the worst in both orders]; `tests/test_datasheet.py::test_datasheet_cases` [best_arc: every corner drawn with its best arc, rejected] | `tests/test_datasheet.py::test_datasheet_cases` [kit_row_dropped, function_term_dropped, two_pages, text_overflow] |
| `pin_access` (every pin of ours at least as many usable access points as the kit cell's worst pin, least over R0/MY and every offset; our counts from their record at today's key, else simulated now from today's LEF; tests/test_pinaccess.py) | `tests/test_pinaccess.py::test_pin_short_takes_the_kit_cells_worst_pin` [a pin at the kit's worst count (3) not short, one under (2) short]; `tests/test_pinaccess.py::test_a_pin_narrowed_to_one_access_point_is_short`; `tests/test_pinaccess.py::test_usable_counts_clashing_vias` [0.2 um apart: clash; the landing plus met1.space apart: both usable] | `tests/test_pinaccess.py::test_pin_short_takes_the_kit_cells_worst_pin` [B alone short of three pins]; `tests/test_pinaccess.py::test_fold_keeps_the_least_over_placements` [a pin's count lower at one placement is the count kept]; `tests/test_pinaccess.py::test_fa_1_with_its_a_bus_as_obs_fails_both` [fa_1 rebuilt in a copy with the deliberate test bug fa_1_a_bus_obs.patch, A's and B's buses written as OBS: A named] | `tests/test_pinaccess.py::test_pin_short_takes_the_kit_cells_worst_pin` [the kit's pins in both orders]; `tests/test_pinaccess.py::test_fold_keeps_the_least_over_placements` [two placements, both orders] | `tests/test_pinaccess.py::test_bad_input` [a LEF without the cell, a kit cell not in the LEF, a tech LEF without the via]; `tests/test_pinaccess.py::test_stale_record_of_ours_is_simulated_from_its_lef` [inv_1's LEF changed against its record: inv_1 simulated from that LEF, not taken from the record; the record missing: every cell simulated]; `tests/test_pinaccess.py::test_record_garbled_is_an_error` [our cells' record garbled: every cell of ours simulated] |
| `met1_taken` (met1 OBS area, router tracks blocked by OBS and taken by OBS and pins at most the kit cell's, no met1 shape crossing more than one track; tests/test_pinaccess.py) | `tests/test_pinaccess.py::test_met1_taken_at_half_the_width` [just over half the width blocks, exactly half does not]; `tests/test_pinaccess.py::test_met1_more_at_the_limit_and_past_it` [equal: nothing; 0.001 um2 more, one track more blocked, one more taken (4 against the kit fa_1's 3) or a shape crossing two tracks: that term alone]; `tests/test_pinaccess.py::test_met1_track_coverage_merges_rectangles` [unions 2.075 over, 2.07 not]; `tests/test_pinaccess.py::test_met1_taken_counts_the_kit_fa_1_as_the_issue_does` [the kit's fa_1: 0.61 um2, 1 blocked, 3 taken, crossing 1] | `tests/test_pinaccess.py::test_met1_more_at_the_limit_and_past_it` [one term past, the other at the limit: that term alone reported]; `tests/test_pinaccess.py::test_met1_taken_at_half_the_width` [one track of six covered]; `tests/test_pinaccess.py::test_a_met1_wire_from_rail_to_rail_fails_the_track_count` [one met1 wire from rail to rail on a copy of fa_1: crossing 6, named]; `tests/test_pinaccess.py::test_fa_1_with_its_a_bus_as_obs_fails_both` [fa_1's A and B buses written as OBS: 3 tracks blocked] | `tests/test_pinaccess.py::test_met1_crossing_takes_the_most_in_both_orders` [crossing, the greatest over shapes: shapes over one track and over three, OBS and pin alike, in both orders: 3] | `tests/test_pinaccess.py::test_met1_taken_garbled_lef_is_an_error` [fa_1's LEF without its macro's END line, its MACRO line, its SIZE, one field of an OBS RECT, the OBS's END line, its OBS line or its LAYER line, pin A's END line, its PIN line, its PORT's END line or its PORT line, or cut after the OBS's last RECT: each an error naming the file, the line and what is missing] |
| `routability` (the dense block with our cells routes to 0 violations within the cap, the twin's 4 iterations plus 4, and its later routing pass ends clean: a gate, tests/test_dense.py, routability.route_problems; beside it, ours after the twin's iterations plus 1: not 0 is a row of UNMET.md, dense/route_at_twin_plus_1) | `tests/test_dense.py::test_route_history_at_the_cap_and_one_past` [0 reached at the cap: converged; the cap run out: not]; `tests/test_dense.py::test_cap_bound_at_the_cap_and_one_past` [0 at the cap passes, 0 only at cap + 1 fails]; `tests/test_dense.py::test_route_gate_at_the_cap_and_one_past` [route_problems: 0 reached at the cap passes, violations left at the cap fails, 0 only at cap + 1 fails]; `tests/test_dense.py::test_violations_after_the_twin_plus_one_and_one_past` [0 reached at the twin's iterations plus 1: 0 (met); reached one iteration later: the count left then (not met)] | `tests/test_dense.py::test_route_gate_at_the_cap_and_one_past` [the first pass clean within the cap, a later routing pass alone ending with 2 violations: fails naming it] | n/a: judges the first iteration at 0 violations in the log's order and the last count, no extreme over unequal values | `tests/test_dense.py::test_route_history_refuses_a_garbled_log` [an empty log, a count without its iteration, iterations not from 0]; `tests/test_dense.py::test_route_history_without_a_log`; `tests/test_dense.py::test_generator_refuses_bad_input`; `tests/test_dense.py::test_violations_after_the_twin_plus_one_and_one_past` [a run stopped sooner with violations left, n = 0: errors]; `tests/test_dense.py::test_route_cost_garbled_is_an_error` [detailed routing's time line missing, twice, without its peak memory, no log: errors, never a figure]; `tests/test_dense.py::test_readme_route_histories_are_the_pages` [the README's per-iteration lists against the page's: one count changed, the page's row gone, a count garbled] |
| `amul_equiv` (the routability gate's array multiplier: the generator's netlist proved equal to a*b by Yosys, one SAT proof per value of a_r, and its twin in kit cells equal to it; tests/test_amul.py at small sizes, the 8 x 16 block in make routability) | `tests/test_amul.py::test_reference_one_minterm_off_fails_that_case_alone` [the reference's last bit flipped at a = b = 0, and at a and b all ones: that value of a_r alone fails, every other proved]; `tests/test_amul.py::test_generator_proved_equal_to_a_times_b` [the exact reference: every value proved, 2 x 2 to 5 x 8] | `tests/test_amul.py::test_planted_bug_fails` [one adder's carry from the wrong column, the deliberate test bug tests/cases/routability/amul_carry_from_the_wrong_column.patch applied to a copy of viafinger/]; `tests/test_amul.py::test_twin_with_one_net_changed_is_not_equal` [the twin with one adder's input on another net] | n/a: a proof's verdict over every case, no extreme | `tests/test_amul.py::test_garbled_source_is_an_error` [a source cut short, of an unknown cell, without its ports, missing]; `tests/test_amul.py::test_proof_without_yosys_is_an_error`; `tests/test_amul.py::test_a_proof_needs_every_case` [a case unreported, one failed, none asked: not a proof]; `tests/test_amul.py::test_generator_refuses_bad_input` [1 x 16, 8 x 1, 0 x 0, 2.5, true] |
| `block_flow` (the demonstration block's flow completed: router DRC empty, the spec's seed and iteration limit, the tools' threads; tests/test_block.py, tests/blockcheck.py) | `tests/test_block.py::test_flow_log_just_past` [a copy of this run's logs: the router's last iteration leaving 1 violation, its seed one more and one less, its iteration limit one more and one less, one line in its DRC report, one `[ERROR` line in flow.log, exit status 1: each fails; as_run passes]; `tests/test_block.py::test_flow_threads_one_tool_off` [global placement's or detailed routing's log one thread more or one fewer than the flow's cores fails; the copy as run passes] | `tests/test_block.py::test_flow_threads_one_tool_off` [one tool's log alone a thread off, every other log as run]; `tests/test_block.py::test_flow_log_just_past` [each case edits one file alone (the router's log, its DRC report, flow.log), the rest as run] | n/a: judges log lines and thread counts, no extreme | `tests/test_block.py::test_bad_input_writes_nothing` [unknown design or variant, cores 0 or 1.5]; `tests/test_block.py::test_bad_block_cores` [0, two, -1]; `tests/test_block_kit.py::test_garbled_fixture_fails` [route_log_missing, cores_missing: the kit run's recorded excerpts] |
| `block_timing` (timing met at the sign-off corners: setup at ss, hold at ff, both at tt, no slew, capacitance or fan-out violation; block.timing_met) | `tests/test_block.py::test_timing_term_just_past` [a copy of this run's STA output, each term alone: setup at ss, hold at ff, setup and hold at tt: a slack of exactly 0 passes, -0.0001 ns (one printed unit) fails; slew, capacitance and fan-out violations at each corner: 0 pass, 1 fails]; `tests/test_block.py::test_sta_violators_counted_per_corner` [one VIOLATED line in one limit's report of one corner, block_sta.tcl under tclsh: counted 1 there, named]; `tests/test_block.py::test_timing_hold_fails_at_the_hold_corner_alone` [OpenROAD's STA with the hold uncertainty raised: hold about -0.001 ns at ff fails]; `tests/test_block.py::test_timing_fails_just_past_slack` [the clock period 0.05 ns past the worst setup slack: setup fails at the setup corner] | `tests/test_block.py::test_timing_hold_fails_at_the_hold_corner_alone` [sign-off STA of this run with the SDC's hold uncertainty raised by ff's worst hold slack + 0.001 ns: hold fails at ff alone, tt's passes; one problem naming ff]; `tests/test_block.py::test_timing_term_just_past` [one term of one corner past, the rest as run: one problem naming it] | `tests/test_block.py::test_sta_worst_slack_over_path_groups_in_both_orders` [block_sta.tcl under tclsh (OpenROAD's commands stubbed) through sign_off_sta: two path groups of unequal slack per corner and check, the least last (this run's order) or first: this run's figures back; the other group at -0.0001 ns at ss, first or last: setup -0.0001 there, fails alone] | `tests/test_block.py::test_sta_output_garbled_is_an_error` [block_sta.tcl reading a setup report without a group line, a slack not a number, a hold report removed, the power's Total row gone, its total, internal, switching or leakage not a number, its leakage column gone; sta.json not written, written by a run exiting 1, cut short; a copy of this run's sta.json without a corner, a corner renamed, a hold slack, a slew count or the switching power gone, a slack quoted or null; a corner's OpenRCX rules missing: errors]; `tests/test_block.py::test_sta_figures_not_numbers_are_errors` [a copy of this run's sta.json with a slack NaN or Infinity, a violation count null or false, tt's leakage power NaN, its internal power null: errors of sign_off_sta naming the corner and figure]; `tests/test_block_kit.py::test_garbled_fixture_fails` [slew_violations_half: the kit run's record] |
| `block_drc` (Magic and KLayout DRC of every routed block at 0 errors: the demonstration block, tests/test_block.py, and the dense block, tests/test_dense.py, routability.signoff_problems; never a row of UNMET.md) | `tests/test_block.py::test_drc_fails_on_sliver` [a met1 sliver 0.135 um wide (met1.1 0.14): met1.1 in Magic, m1.1 in KLayout]; `tests/test_block.py::test_magic_drc_clean` [as routed: 0]; `tests/test_dense.py::test_drc_fails_on_sliver` [a copy of the dense block's merged GDS with a met1 sliver 0.135 um wide: met1.1 in Magic, m1.1 in KLayout, the gate fails naming both decks]; `tests/test_dense.py::test_signoff_gate_just_past_and_one_alone` [0 errors per deck passes, 1 on one deck fails]; `tests/test_dense.py::test_magic_drc_clean` [the dense block as routed: 0] | `tests/test_block.py::test_drc_fails_on_sliver` [one shape on one layer in the clean block]; `tests/test_dense.py::test_signoff_gate_just_past_and_one_alone` [one deck alone at 1 error, the other at 0: that deck named]; `tests/test_dense.py::test_drc_fails_on_sliver` [one shape on one layer in the clean dense block] | n/a: judges error counts, no extreme | `tests/test_block.py::test_drc_garbled_gds_is_an_error` [this run's merged GDS missing, cut at 95 % (inside the top cell), its top cell renamed: errors in Magic and KLayout]; `tests/test_block.py::test_magic_drc_garbled_report_is_an_error` [Magic's report not written, empty, the cell missing, another cell's, without TOTAL, without a rule line, a count or TOTAL not a number]; `tests/test_block.py::test_klayout_drc_garbled_report_is_an_error` [KLayout's report not written, written by a run exiting 1, cut short, not XML]; `tests/test_block.py::test_klayout_drc_report_without_items_or_of_another_cell_is_an_error` [the items element removed, the top-cell naming another cell or removed: errors]; `tests/test_block_kit.py::test_garbled_fixture_fails` [magic_count_half, klayout_count_text, magic_count_negative, magic_count_bool: the kit run's record]; `tests/test_dense.py::test_signoff_gate_garbled_is_a_failure` [a deck's count missing, true, negative or a string: the gate fails]; `tests/test_dense.py::test_drc_and_lvs_are_never_rows_of_unmet` [unmet.check refuses the dense block's DRC ids] |
| `block_lvs` (LVS of every routed block, our cells device by device: the demonstration block, tests/test_block.py, and the dense block, tests/test_dense.py, routability.signoff_problems; never a row of UNMET.md) | `tests/test_block.py::test_lvs_fails_on_changed_reference` [moved_input: one input of one instance on another net; removed_instance]; `tests/test_dense.py::test_lvs_fails_on_two_nets_swapped` [a copy of the dense block's reference with two nets swapped (two of our instances' first inputs traded): no match, the gate fails naming LVS]; `tests/test_dense.py::test_lvs_match` [the dense block as routed: match] | `tests/test_block.py::test_lvs_fails_on_changed_reference` [one instance changed, the rest as routed]; `tests/test_dense.py::test_signoff_gate_just_past_and_one_alone` [LVS alone not matching, both decks at 0: LVS named] | n/a: a match verdict, no extreme | `tests/test_block.py::test_lvs_garbled_netlist_fails` [this run's layout netlist or reference missing or cut to its first half; the layout's last instance without its subcircuit line; the reference's top module renamed, one of our instances of an unknown cell: an error or no match]; `tests/test_block_kit.py::test_garbled_fixture_fails` [lvs_missing: the kit run's record]; `tests/test_dense.py::test_signoff_gate_garbled_is_a_failure` [no LVS verdict: the gate fails] |
| `block_report` (reports/block.md: each figure of each column against its independent re-derivation, tests/blockfig.py, the total power at tt and its parts, internal, switching and leakage, among them; the ratios; the power paragraph; the sign-off STA's power parts adding up to its total) | `tests/test_block.py::test_report_case` and `tests/test_block_kit.py::test_report_case` [tests/cases/block_report, per column, each figure on both sides: just inside its tolerance passes (0.9 of it; cell_area 0.95), just past fails (1.1 of it; cell_area 1.05): *_inside and *_past on one side, *_inside_<side> and *_past_<side> on the other (e.g. ours_cell_area_past_below, ours_core_area_past_above, ours_power_tt_past_above, kit_power_leakage_tt_past_above, ours_power_switching_tt_past)]; `tests/test_block.py::test_report_cases_cover_every_figure` [every figure of FIGURES has, per column, both sides just inside and just past and doubled]; `tests/test_block.py::test_sta_power_parts_add_up_to_the_total` [tt's total 0.9 POWER_SUM_TOL above or below its parts' sum passes, 1.1 of it above or below fails naming tt alone]; `tests/test_block.py::test_report_power_note_follows_the_table` [the paragraph written again from the page's figures is in it; ours' internal power one written unit up, or ours' total before in place of today's, is not] | `tests/test_block.py::test_report_case` [one figure of the ours column edited, the rest as committed, the problem names that row and column]; `tests/test_block_kit.py::test_report_case` [the kit column]; `tests/test_block.py::test_sta_power_parts_add_up_to_the_total` [tt's total off its parts' sum, the other corners as run: tt named alone] | n/a: judges each figure against its re-derivation; the worst slacks it prints are block_timing's (that row) | `tests/test_block.py::test_report_page_garbled` [block_report.parse on reports/block.md edited: a row gone (the hold slack, the leakage power), a figure of ours, of kit or a ratio not a number (the internal power of ours, the switching power's ratio among them), a row a cell short, a label renamed, an empty page: errors naming the row]; `tests/test_block.py::test_report_problems_name_a_missing_figure` [the hold slack or the switching power gone from the column or from the re-derivation: that row, missing]; `tests/test_block.py::test_rederived_power_report_garbled_is_an_error` [the re-derivation's report_power: the Total row gone or twice, its total, internal, switching or leakage not a number, its leakage column gone: errors naming what]; `tests/test_block_kit.py::test_rederived_figure_missing_fails` [setup_ss, power_leakage_tt]; `tests/test_block_kit.py::test_garbled_fixture_fails` [figure_missing, split_figure_missing, power_part_missing, power_part_text] |
| `block_cells` (our instances kept, one count per cell, no kit equivalent of ours; every kit equivalent dont_use) | `tests/test_block.py::test_cell_count_fails` [one instance replaced by its kit equivalent, one lost, one extra]; `tests/test_block.py::test_dont_use_fails_with_one_kit_equivalent_usable` [each listed kit equivalent taken out alone]; `tests/test_block.py::test_equivalents_one_minterm_off` [one output one minterm off]; `tests/test_block.py::test_cell_count_of_the_source_passes` | `tests/test_block.py::test_dont_use_fails_with_one_kit_equivalent_usable` [exactly that cell named]; `tests/test_block.py::test_cell_count_fails` [one instance of many] | n/a: judges counts and sets, no extreme | `tests/test_block.py::test_cell_count_garbled_netlist_fails` [this run's final netlist missing, cut short, empty, one of our instances of an unknown cell; the source missing: an error or problems]; `tests/test_block.py::test_dont_use_garbled_input_is_an_error` [the config missing or not readable by make, an unknown design, the kit Liberty missing: errors] |
| `block_rtl` (the block's RTL accumulates, Icarus against a behavioural model) | `tests/test_block.py::test_rtl_check_fails` [an operand from the bit below, the registered carry from bit 2, the high half fed the next state, a parity input moved] | `tests/test_block.py::test_rtl_check_fails` [one bit or one input moved, the rest as written] | n/a: counts mismatching cycles, no extreme | `tests/test_block.py::test_rtl_check_garbled_is_an_error` [the RTL missing, without its endmodule, instantiating an unknown cell; our models missing, without inv_1's module: Icarus's error] |
| `block_cell_access` (every pin of every cell of ours reachable by the detailed router, and each cell routes alone; block.pin_access_problems, block.cell_array_problems) | `tests/test_block.py::test_pin_access_just_past_an_obstruction` [a met1 obstruction under inv_1's A ending 0.010 um below the pin: every placement keeps an access point; one grid step nearer, 0.005 um below: A named]; `tests/test_block.py::test_route_alone_verdict_just_past` [inv_1 routed alone, the run's output replayed: the router's last count 0 passes, 1 fails naming the violations left] | `tests/test_block.py::test_pin_access_fails_on_a_buried_pin` [the first input of each cell alone buried, named]; `tests/test_block.py::test_route_alone_fails_on_a_boxed_pin` [inv_1's A alone, named] | n/a: judges access and violations, no extreme | `tests/test_block.py::test_cell_access_garbled_lef_is_an_error` [inv_1's LEF missing, cut short, without SIZE, its MACRO renamed, a RECT field gone: errors in both checks]; `tests/test_block.py::test_route_alone_verdict_just_past` [the router's output without its pin-access or routing done line: an error]; `tests/test_block.py::test_cell_access_lef_without_a_pin_is_an_error` [PIN A gone, a PIN Z added: errors in both checks naming the pin] |
| `spec` (the project's files against ../shared/spec.yaml, key by key; tests/test_spec.py) | `tests/test_spec.py::test_library_numbers_just_past_the_comparison` [every number of the spec in the library's values moved 1.1 x the comparison's tolerance (1e-9 x max(1, abs(v))) up and down: reported under its key alone; 0.9 x: nothing]; `tests/test_spec.py::test_sdc_numbers_just_past_the_comparison` [every number of the block SDC, the same]; `tests/test_spec.py::test_config_numbers_just_past_the_comparison` [place density, OR_SEED]; `tests/test_spec.py::test_liberty_header_numbers_just_past_the_comparison` [tt, ss, ff: each header number compared; capacitive_load_unit is compared exactly]; `tests/test_spec.py::test_template_numbers_just_past_the_comparison` [the template's numbers; bulk_pins compared exactly]; `tests/test_spec.py::test_liberty_loads_just_past_each_rule` [one output pin: the first and the last index_2 load, the point count one less and one more, max_capacitance 1e-6 of a step off its grid, the worst transition at max_capacitance past NUMERIC_TOL above and past two slopes' worth of a step below, each side; each inside passes]; `tests/test_spec.py::test_case_fails` [tests/cases/spec: one value one step off per key] | `tests/test_spec.py::test_case_fails` [each case one key off in a copy of the real file, the rest as committed; that key must be reported] | `tests/test_spec.py::test_liberty_loads_worst_and_slope_in_both_orders` [one pin's transition tables and their rows unequal, each in both orders: the worst the largest, the slope the steepest]; `tests/test_spec.py::test_liberty_loads_match_spec` [the last load = max(corner, tt): ss (tt's larger) and ff (the corner's larger)]; `tests/test_spec.py::test_case_fails` [lib_max_capacitance_from: transitions x1.0066667, one order] | `tests/test_spec.py::test_case_fails` [sdc_variable: an SDC line not parsed; lib_index_2_points: a load dropped from every index_2]; `tests/test_spec.py::test_only_this_test_reads_the_shared_spec` [the spec not found: an error] |
| `area` (no cell wider than its kit cell; the adders narrower, fa_1's aim the library's 15 sites; tests/test_area.py) | `tests/test_area.py::test_narrower_at_the_kit_width_and_one_site_less` [fa_1, ha_1 with the outline redrawn: with narrower, the kit width fails naming the cell and one site less passes; without it the kit width passes and one site more fails]; `tests/test_area.py::test_area_cases` [inv_at_kit_width: 3 sites passes; inv_one_site_wider: 4 fails] | n/a: one figure per cell, each cell a test of its own | n/a: compares two site counts, no extreme | `tests/test_area.py::test_garbled_input_is_an_error` [the GDS missing, the cell not in it, the GDS without its outline layer, the outline layer on another cell only, a kit cell not in the kit LEF: errors] |
| `function` (every vector of every cell extracted and simulated at the functional corners, each output within 10 % of its rail; tests/test_function.py) | `tests/test_function.py::test_level_just_inside_and_just_past` [hand netlists whose sample sits LEVEL_FRAC x (1 - 1e-3) and x (1 + 1e-3) of the rail from its level, under and over each rail, tt: inside passes, past fails] | `tests/test_function.py::test_one_vector_of_one_output_wrong_alone` [ha_1 by hand: every sample passes; COUT wrong at A=1 B=0 alone: that one sample fails, named, the seven others pass] | n/a: judges each sample against its rail, no extreme | `tests/test_function.py::test_unknown_cell_is_bad_input` [unknown cell, unknown corner]; `tests/test_function.py::test_buffer_in_place_of_inverter_fails` [a buffer's netlist in place of the inverter's] |
| `verilog` (the Verilog models: current, specify delays = the tt Liberty per arc, Icarus over every vector; tests/test_verilog.py) | `tests/test_verilog.py::test_specify_delay_just_inside_and_just_past` [inv_1's A => Y rise, and fall, set to the Liberty interpolation +-0.9 x 0.0005 ns: passes; +-1.1 x: fails naming it] | `tests/test_verilog.py::test_icarus_catches_wrong_delays` [each mutation one path of one cell, the rest as written]; `tests/test_verilog.py::test_writer_rejects_liberty_sense_swapped` [one arc's sense at a time, named by cell] | n/a: each path against its own arc, no extreme | `tests/test_verilog.py::test_writer_rejects_liberty_sense_swapped` [the input Liberty with one arc's sense swapped: refused naming the cell, nothing written] |
| `folding` (drain AD/PD, second method, reports/folding.md and README figures; tests/test_folding.py) | `tests/test_folding.py::test_folding_cases` [layout AD and PD 1.5 % above and below pass, 2.5 % above and below fail (LAYOUT_TOL 2 %); second method 4.5 % above and below pass, 5.5 % fail (SECOND_TOL 5 %); report_last_digit and report_last_digit_down: a page figure one unit of its last printed digit up and down] | `tests/test_folding.py::test_folding_cases` [layout_ad_past_above: nfet nf 3 alone; second_past_below: nfet nf 1 alone; the rest as measured] | n/a: each nf against its own measurement, no extreme | `tests/test_folding.py::test_folding_cases` [report_kinds_swapped, report_rows_swapped_nf2_nf3, report_columns_wrong]; `tests/test_folding.py::test_readme_figures` [rows traded] |
| `damage` (every damage on every cell caught by its gate; tests/test_damage.py) | `tests/test_damage.py::test_liberty_delay_above` [inv_1's worst delay table x1.03 caught, x1.01 not]; `tests/test_damage.py::test_cdl_below` [cdl_w, cdl_l: inv_1's first FET x0.9989 caught, x0.9991 not]; `tests/test_damage.py::test_spacing_case` [at the rule clean, 0.005 um under flagged, li1 and met1]; `tests/test_damage.py::test_liberty_case` [x0.97 caught, x0.99 not]; `tests/test_damage.py::test_cdl_case` [cdl_w and cdl_l x1.0011 caught, x1.0009 not]; `tests/test_damage.py::test_lef_case` [one grid step caught, zero not applied] | `tests/test_damage.py::test_missing_damage_is_an_outcome_not_ok` [one (cell, damage) without an outcome among caught ones: it alone, MISSING, not ok] | `tests/test_damage.py::test_worst_arc_in_both_orders` [fa_1 with every delay 0.1 ns but 0.5 and 0.7 ns at the first and the last table read, traded, and the cell read in reverse order: the 0.7 ns table and point]; `tests/test_damage.py::test_worst_arc_is_the_largest_delay` [the committed Liberty] | `tests/test_damage.py::test_damage_bad_input` [unknown cell; the GDS missing]; `tests/test_damage.py::test_gap_search_refuses_a_layer_without_a_clean_pair` |
| `unmet` (UNMET.md, the list of figures not met; tests/unmet.py, tests/test_unmet.py) | `tests/test_unmet.py::test_tolerance_of_each_kind` [count 16 vs 15 and 17; printed half a unit of the last digit either side; simulated 1 % either side]; `tests/test_unmet.py::test_drc_and_lvs_are_never_rows` [an id naming DRC or LVS refused not met even with an agreeing row, passes met without one; a gatecase id of a DRC gate and another figure's id are not refused] | `tests/test_unmet.py::test_orphans` [one row unjudged among judged ones, named alone] | n/a: judges each row's value, no extreme | `tests/test_unmet.py::test_unknown_kind_and_met_rows` [an unknown kind, an id without a row] |
| `cost_budget` (each budget figure of reports/cost.md against its limit; tests/test_cost.py) | `tests/test_cost.py::test_budget_at_the_limit_and_past` [each key at its limit met, one printed unit past not] | `tests/test_cost.py::test_budget_one_row_past_the_rest_at_their_limits` [every budget row at its limit but one, one printed unit past: that one alone not within its budget, each in turn] | n/a: judges each figure against its limit, no extreme | `tests/test_cost.py::test_budget_table_garbled_is_an_error`; `tests/test_cost.py::test_budget_figure_never_measured_is_an_error`; `tests/test_cost.py::test_cpu_per_transient_never_a_silent_zero` |
| `cost_counts` (the counts of reports/cost.md from the engines' code and the model; tests/test_cost.py) | `tests/test_cost.py::test_page_count_one_off_fails_naming_that_cell` [a page of the counts derived now passes; one count one up, and one down, fails]; `tests/test_cost.py::test_code_count_one_off_fails_that_cell_alone` [xor2_1's bench count one up and one down in the code's counts] | `tests/test_cost.py::test_page_count_one_off_fails_naming_that_cell` [one count of one cell off (xor2_1, fa_1, ha_1, a planned cell), the other rows as derived: that cell named]; `tests/test_cost.py::test_code_count_one_off_fails_that_cell_alone` [xor2_1 fails, every other registered cell passes] | n/a: judges counts, no extreme | `tests/test_cost.py::test_missing_netlist_is_an_error_not_a_zero`; `tests/test_cost.py::test_planned_cell_with_unknown_function_is_refused`; `tests/test_cost.py::test_bad_plan_writes_nothing`; `tests/test_cost.py::test_kit_cell_of_another_function_or_unknown_kit_is_refused` |
| `kit_fixture_report` (the report bench's kit-cell fixtures: keys current, the fixed sample simulated again; tests/test_report.py, tests/report_bench/kit_fixtures.py) | `tests/test_report.py::test_kit_sample_below_and_energy_just_past` [a delay 1.1 x REL_TOL below fails, 0.9 x passes; an energy off by (REL_TOL of it + E_ABS) x 1.1 fails, x 0.9 passes, above and below; the crossing 1.1 x MAXCAP_TOL down fails, 0.9 x passes]; `tests/test_report.py::test_kit_sample_cases` [a delay 1.1 x REL_TOL above fails, 0.9 x passes; the crossing 1.1 x MAXCAP_TOL up fails, 0.9 x passes]; `tests/test_report.py::test_kit_fixture_stale_cases` [one byte of a model file, one capacitor x1.001, one line of bench.py] | `tests/test_report.py::test_one_kit_cell_stale_among_current` [one kit cell stale among current ones, named alone] | `tests/test_report.py::test_sample_maxcap_side_vector_in_both_orders` [xor2_1's kit fixture with made-up transitions: the side vector crossing first is sampled whichever vector holds it, in either order of the vectors]; `tests/test_report.py::test_maxcap_crossing_least_in_both_orders` [bench.maxcap_cross: the least crossing]; `tests/test_report.py::test_the_sample_is_fixed_and_covers_every_kit_cell` [the committed fixtures] | `tests/test_report.py::test_missing_or_garbled_fixture_is_an_error` [missing, not JSON, cut short, empty, a corner, a side vector, a load, a max_capacitance side vector gone, another kit cell's] |
| `kit_fixture_pinaccess` (the pin access kit fixture: each kit cell's key today's, a stale one named with the parts that changed; the fixed sample simulated again; tests/test_pinaccess.py) | `tests/test_pinaccess.py::test_kit_fixture_sample_catches_an_edit` [one count one more, one less, doubled, the pin gone]; `tests/test_pinaccess.py::test_stale_kit_fixture_fails_naming_the_cell_and_what_changed` [the kit fa_1's RECT 0.005 um up: stale naming its LEF; another OpenROAD version: stale naming both versions]; `tests/test_pinaccess.py::test_each_part_changes_the_key` [one change in each part (a RECT 0.005 um, one byte of the tech LEF, a comment in the kit LEF's header or the Tcl, OpenROAD's version, met1.space +0.005 um, one orientation less) changes that part alone; the same inputs, the same key] (a key is equal or not) | `tests/test_pinaccess.py::test_kit_fixture_sample_catches_an_edit` [one kit cell's pin at one placement, named alone]; `tests/test_pinaccess.py::test_kit_fixture_stale_missing_or_garbled` [one kit cell's key, named alone]; `tests/test_pinaccess.py::test_stale_kit_fixture_fails_naming_the_cell_and_what_changed` [the kit fa_1's LEF changed: fa_1 alone named, the other four current] | n/a: judges recorded counts and keys for equality, no extreme | `tests/test_pinaccess.py::test_kit_fixture_stale_missing_or_garbled` [missing, not JSON, a placement gone, a count not whole]; `tests/test_pinaccess.py::test_record_garbled_is_an_error` [not an object, the parts gone, one part gone or not hex, a key not hex, a cell's run gone or without its tree, a pin gone at one placement, usable over access points, a cell without a key, a count negative]; `tests/test_pinaccess.py::test_key_needs_its_inputs` [a LEF, the tech LEF or the kit LEF missing, a kit cell not in the kit LEF: errors] |
| `pinaccess_ours_record` (our cells' pin-access record, tests/fixtures/pinaccess_ours.json: each cell's key today's, a stale one named with the parts that changed and `make lib`, and simulated from its LEF for the gate meanwhile; tests/test_pinaccess.py::test_ours_record_current) | `tests/test_pinaccess.py::test_each_part_changes_the_key` [a RECT of our inv_1 0.005 um up: its LEF part alone; the same inputs, the same key] (a key is equal or not); `tests/test_pinaccess.py::test_stale_record_of_ours_is_simulated_from_its_lef` [inv_1's A narrowed: stale, naming its LEF] | `tests/test_pinaccess.py::test_stale_record_of_ours_is_simulated_from_its_lef` [inv_1 alone stale and simulated, xor2_1 beside it from the record]; `tests/test_pinaccess.py::test_ours_counts_recorded_or_simulated_now` [each cell recorded or simulated with its reason] | n/a: judges key equality, no extreme | `tests/test_pinaccess.py::test_record_garbled_is_an_error` [the parts gone, usable over access points: every cell of ours to be simulated, the reason naming the file and `make lib`]; `tests/test_pinaccess.py::test_stale_record_of_ours_is_simulated_from_its_lef` [the record missing]; `tests/test_pinaccess.py::test_key_needs_its_inputs` [our LEF missing] |
| `pinaccess_canary` (inv_1 and the kit's inv_1 simulated at all 34 placements on every run, equal to both records at every placement and pin; tests/test_pinaccess.py::test_canary_in_full) | `tests/test_pinaccess.py::test_canary_one_count_off_is_named_alone` [one recorded count one more and one less, access points and usable, ours and the kit's]; `tests/test_pinaccess.py::test_canary_in_full` [as recorded: passes] | `tests/test_pinaccess.py::test_canary_one_count_off_is_named_alone` [one pin of one cell at one of 34 placements, named alone]; `tests/test_pinaccess.py::test_canary_placement_or_pin_not_run_fails` [one placement of 34 not run, one pin gone at one placement] | n/a: judges equality per placement and pin, no extreme | `tests/test_pinaccess.py::test_canary_catches_a_broken_openroad` [an OpenROAD of the same version that loses the kit inv_1's Y access points: Y named; no OpenROAD on PATH: an error from the run and from the key]; `tests/test_pinaccess.py::test_canary_placement_or_pin_not_run_fails`; `tests/test_pinaccess.py::test_stale_kit_fixture_fails_naming_the_cell_and_what_changed` [the records stale: the canary an error] |
| `kit_fixture_block` (the two kit flows' fixtures, tests/fixtures/block_kit/; tests/test_block_kit.py) | `tests/test_block_kit.py::test_stale_recorded_key_fails_naming_its_fixture_alone` [one digit of the key]; `tests/test_block_kit.py::test_changed_input_makes_its_fixture_alone_stale` [a comment appended to the kit Verilog]; `tests/test_block_kit.py::test_key_follows_each_part` (a key is equal or not) | `tests/test_block_kit.py::test_stale_recorded_key_fails_naming_its_fixture_alone` [one of the two fixtures, the other loads]; `tests/test_block_kit.py::test_changed_input_makes_its_fixture_alone_stale` | n/a: judges key equality and the record's kinds, no extreme | `tests/test_block_kit.py::test_garbled_fixture_fails`; `tests/test_block_kit.py::test_fixture_not_json_fails`; `tests/test_block_kit.py::test_missing_fixture_fails`; `tests/test_block_kit.py::test_rederived_figure_missing_fails` |
| `ports` (every view of every cell in the declared port order; tests/test_ports.py) | `tests/test_ports.py::test_one_view_of_one_cell_swapped` [two neighbouring ports (COUT, SUM) traded: the least change of an order]; `tests/test_ports.py::test_swapped_in_the_committed_text_is_read` | `tests/test_ports.py::test_one_view_of_one_cell_swapped` [one view of fa_1, every other view and cell as committed: that one named alone] | n/a: judges order equality, no extreme | `tests/test_ports.py::test_garbled_views_are_errors` [no .SUBCKT, no module, an unexpected directive, no cell, no MACRO] |
| `plan` (viafinger/plan.yaml against the registry, block/ and UNMET.md; tests/test_plan.py) | `tests/test_plan.py::test_block_fault_and_family_built` [a block folder without config.mk is not built, with it built; a fault file; a family cell] | `tests/test_plan.py::test_a_planned_cell_neither_registered_nor_listed` [one row removed, named alone]; `tests/test_plan.py::test_a_registered_cell_still_listed`; `tests/test_plan.py::test_a_cell_built_since_must_lose_its_row` | n/a: judges sets and rows, no extreme | `tests/test_plan.py::test_missing_or_garbled_plan` [missing, not YAML, a list gone, an item without a name, one planned twice] |
| `rules` (each rule override proven by the deck: the value passes, 0.005 um tighter fails; tests/test_rules.py) | `tests/test_rules.py::test_override_cases` [each override at its value passes, 0.005 um tighter fails]; `tests/test_rules.py::test_every_override_has_both_cases` | `tests/test_rules.py::test_override_cases` [each failing case moves one rule's geometry; the KLayout cases must fail on that rule and nothing else] | n/a: judges error counts, no extreme | `tests/test_rules.py::test_rule_sources_garbled` [an unknown rule asked for (rule, trial); an override stale against PDKMaster, equal to it, without its Magic rule or its reason, stating a PDKMaster value for a rule PDKMaster lacks, without its cases; PDKMaster not importable: each an error] |
| `layers` (the layer check: template edges, taps, diffusion, npc, site width; tests/test_rules.py) | `tests/test_rules.py::test_layer_check_cases` [met1_rail_over 0.485 beside met1_rail_under 0.475; nwell_overhang_long 0.195 beside nwell_overhang_short 0.185; width_one_step_narrower -0.005 beside width_not_site_multiple +0.005; clean as drawn passes]; `tests/test_rules.py::test_layer_check_cases` [npc_enclosure_exact 0.10 passes, npc_enclosure_under 0.095 fails; met1_rail_under 0.475; nwell_overhang_short 0.185; width_not_site_multiple +0.005] | `tests/test_rules.py::test_layer_check_cases` [each case one layer off in the inverter, clean.yaml as drawn passes] | n/a: judges shapes against the template, no extreme | `tests/test_rules.py::test_layer_check_garbled_gds` [the outline taken away, the cell not in the GDS: named problems; a file that is not a GDS, no file: errors] |
| `primitives` (the PCells and their gallery through Magic and KLayout; tests/test_primitives.py, tests/test_primitive_signoff.py) | `tests/test_primitive_signoff.py::test_primitive_case` [tap gaps, ring corner gap, stack enclosures: at the rule pass, 0.005 um under fail in both decks]; `tests/test_primitive_signoff.py::test_case_at_the_rule_is_at_the_rule`; `tests/test_primitives.py::test_min_pitch_is_the_limit` [at the minimum pitch clean, 0.005 um closer breaks]; `tests/test_primitives.py::test_ring_refuses_too_small_an_opening` [at nwell.space drawn, one grid step under refused; each side one grid step in] | `tests/test_primitives.py::test_ring_refuses_too_small_an_opening` [each of the four sides alone one grid step in]; `tests/test_primitive_signoff.py::test_primitive_case` [each case's errors attributed to its own box] | `tests/test_primitives.py::test_min_pitch_takes_the_largest_in_both_orders` [li1 and met1 of unequal extents, each the larger on one axis, in both orders: the larger per axis]; `tests/test_primitives.py::test_min_pitch_is_the_limit` [every primitive, both axes: one order] | `tests/test_primitives.py::test_tie_refuses_bad_counts`; `tests/test_primitives.py::test_pen_rejects_diagonal_and_unknown_layer`; `tests/test_primitive_signoff.py::test_fa_1_ring_lvs_cases_fail` [a reference without the ring net] |
| `array` (every cell beside every cell and the kit neighbours, two tapped rows, both decks; tests/test_array.py) | `tests/test_array.py::test_array_cell_a_grid_step_from_its_neighbour` [our inv_1 and the rest of both rows 0.005 um right of kit inv_1: the gap named in each row; Magic met1.2 and li.3, KLayout m1.2, li.3, nsdm.1, psdm.1 and hvtp.2, nothing else]; `tests/test_array.py::test_array_cases` [cell_shifted_into_neighbour 0.005 um: overlap, li.3, met1.2; lu_reach_exact passes, lu_reach_past 0.005 um fails LU.2 and LU.3 and nothing else] | `tests/test_array.py::test_array_cases` [cell_shifted_into_neighbour: one instance of the array]; `tests/test_array.py::test_coverage_check_sees_a_missing_pair` [one cell turned per row: the pair lost is named] | n/a: judges placements and error counts, no extreme | `tests/test_array.py::test_array_bad_input`; `tests/test_array.py::test_empty_registry`; `tests/test_array.py::test_lu_reach_bad_tech` |
| `nocopy` (no cell a copy of a kit cell: diff and poly XOR, aligned on the device extent, against every kit cell within one site of its width and every kit cell of its device extent in four orientations; tests/test_nocopy.py) | `tests/test_nocopy.py::test_nocopy_cases` [kit_inv_1_diff_moved, kit_inv_1_poly_moved: kit inv_1 renamed with its n diffusion, or its poly, moved one grid step: no copy, passes; kit_inv_1_renamed: caught]; `tests/test_nocopy.py::test_nocopy_cases` [kit_inv_1_li1_edit: li1 changed, diff and poly identical: still caught; inv_1_small_edit: ours passes] | `tests/test_nocopy.py::test_nocopy_cases` [kit_fa_1_mirrored_renamed: caught in MY alone; kit_ha_1_flipped_renamed: MX alone; kit_xor2_1_rotated_renamed: R180 alone] | `tests/test_nocopy.py::test_summary_names_the_least_diff_and_poly_xor_in_both_orders` [three matches of unequal XOR in four orders: the least diff + poly named, li1 and met1 not counted] | `tests/test_nocopy.py::test_garbled_input_is_an_error` [the GDS missing, the cell not in it, no cell box, no diff and no poly, a box within one site of no kit cell and a device extent of none (compared with nothing), an unknown kit cell: errors; kit inv_1 with its box one grid step wider (no kit cell's width), and mirrored with its box one site wider on the left: compared and caught] |
| `sweep` (the committed sizing sweep is consistent and chooses by the rule; tests/test_sweep.py) | `tests/test_sweep.py::test_sweep_cases` [each figure at its limit passes (cap_exact 1.1, delay_exact 1.0, ...), 1.0001 past fails (cap_past 1.1001, delay_past, ...); output_w_exact passes, output_w_past -0.005 fails; beaten x0.9999 fails, unmet_equal_slower x1.0001 passes] | `tests/test_sweep.py::test_sweep_cases` [one constraint of the chosen row past, the rest as recorded] | `tests/test_sweep.py::test_sweep_cases` [the chosen row the least by (unmet, objective): another row x0.9999 below it fails (beaten), x1.0001 above passes (unmet_equal_slower); fewer_unmet] | `tests/test_sweep.py::test_sweep_cases` [figure_dropped, reason_dropped, two_chosen, chosen_unfit, unfit_with_figures]; `tests/test_sweep.py::test_bad_input_writes_nothing` |
| `generator` (the stick-level generator's refusals and the cell layouts' own checks; tests/test_generator.py) | `tests/test_generator.py::test_pin_access_check_fails_just_past_the_space` [met1.space keeps the pin's places, 0.005 um nearer none]; `tests/test_generator.py::test_npc_edge_check_cases` [touching and at npc.space pass, 0.005 um nearer fails]; `tests/test_generator.py::test_gap_extra_refused` [off the grid, zero, negative] | `tests/test_generator.py::test_break_end_check_fails_on_the_old_contact` [one break end named, the signal node beside it passes]; `tests/test_generator.py::test_pad_side_refused_naming_the_column`; `tests/test_generator.py::test_bus_check_fails_off_the_track` [fa_1's A bus alone moved 0.005 um off its track: no bus] | n/a: judges placements and spacings, no extreme | `tests/test_generator.py::test_bad_orders_are_refused_naming_the_culprit` [a device dropped, an unknown device, a p device in the n row, gate nets that differ]; `tests/test_generator.py::test_order_search_refuses_unpaired_gates` |
| `orfs_recipe` (views/orfs/viafinger_hd.mk and the recipe through the flow; tests/test_orfs_recipe.py) | `tests/test_orfs_recipe.py::test_fragment_without_one_kit_equivalent_fails_naming_it` [one kit equivalent left out of DONT_USE_CELLS]; `tests/test_orfs_recipe.py::test_fragment_with_one_kit_cell_more_fails_naming_it` [xnor2_1, no function of ours, added]; `tests/test_orfs_recipe.py::test_fragment_without_one_cell_fails_naming_its_lef` [one LEF missing]; `tests/test_orfs_recipe.py::test_fragment_with_one_cell_more_fails` [the LEF of an unregistered fa_2 added]; `tests/test_orfs_recipe.py::test_fragment_dont_use_is_every_kit_equivalent` and `tests/test_orfs_recipe.py::test_fragment_sets_the_library_views` [as committed: pass] | `tests/test_orfs_recipe.py::test_fragment_without_one_kit_equivalent_fails_naming_it` [fa_2, ha_4, maj3_1, xor2_2, clkinv_8 each left out alone: that cell alone named]; `tests/test_orfs_recipe.py::test_fragment_without_one_cell_fails_naming_its_lef` [each of our cells left out alone: its LEF alone missing] | n/a: judges file lists, sets and the flow's results, no extreme | `tests/test_orfs_recipe.py::test_fragment_refuses_bad_input` [VIAFINGER_HD unset, not a clone, another platform, no GDS]; `tests/test_orfs_recipe.py::test_flow_stops_before_make_lib`; `tests/test_orfs_recipe.py::test_fragment_stops_when_the_design_sets_its_own_adder_map` |
| `cli_bad_input` (the command line refuses bad input: exit 2, nothing written; tests/test_badinput.py, tests/test_nokit.py) | `tests/test_badinput.py::test_bad_input` [W 0.355 (nfet minimum 0.36), 0.415 (pfet 0.42), 0.652 off the 0.005 um grid, nf 0 and 7 (1..6)]; `tests/test_badinput.py::test_fet_api_rejects_finger_count` [0, 7, -1] | `tests/test_badinput.py::test_bad_input` [each case one argument wrong, the rest valid] | n/a: judges arguments, no extreme | `tests/test_nokit.py::test_nokit_pdk_root_unset`; `tests/test_nokit.py::test_nokit_empty_folder`; `tests/test_nokit.py::test_nokit_incomplete_kit` |
