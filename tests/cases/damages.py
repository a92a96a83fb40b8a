"""Every damage and bad input the test suite tries, and what catches it.

The README's table is generated from this list (`make README.md`);
tests/test_damage_table.py checks that the README holds it, that every test
named here exists, and that every damage test of the suite is named here.
Rows: (what is damaged or given, what catches it, test file::function)."""

ROWS = [
    # layout and views
    ("li1 shape 0.10 um from a rail (li.3) in a generated cell", "Magic drc(full), kit KLayout deck, rule checker",
     "test_damaged::test_spacing_cut_below_rule_is_caught"),
    ("li.3 violation added to the shipped .gds and .mag", "Magic DRC of the .mag arrays, KLayout deck on the .gds arrays (tapped and abutment)",
     "test_integrity::test_li3_added_to_both_files_fails_both_decks"),
    ("li.3 violation in the shipped .mag only", "Magic DRC of the .mag, .mag/GDS fidelity XOR",
     "test_integrity::test_li3_in_the_mag_alone_fails_magic_and_fidelity"),
    ("li.3 violation in the shipped .gds only", "KLayout deck on the .gds, .mag/GDS fidelity XOR",
     "test_integrity::test_li3_in_the_gds_alone_fails_klayout_and_fidelity"),
    ("port label A renamed Q in the .mag", "fidelity check of labels (Magic's GDS of the .mag) and ports (.mag vs LEF)",
     "test_integrity::test_port_label_renamed_in_the_mag_is_caught"),
    ("one li1 shape dropped from the .mag writing", "fidelity XOR", "test_damaged::test_mag_xor_catches_a_dropped_shape"),
    ("the only contact of a node removed", "netgen LVS", "test_damaged::test_only_contact_of_a_node_removed_is_caught"),
    ("A and X swapped in a CDL", "netgen LVS", "test_damaged::test_swapped_pin_in_cdl_is_caught"),
    ("A1 and A2 of an AO21 swapped in the schematic", "netgen LVS",
     "test_damaged::test_swapped_inputs_of_an_asymmetric_cell_are_caught"),
    ("LEF pin moved off its shape", "LEF pin check", "test_damaged::test_lef_pin_moved_off_its_shape_is_caught"),
    ("a kit cell passed off as ours", "kit XOR", "test_damaged::test_kit_xor_finds_a_copied_kit_cell"),
    # simulation
    ("wrong expected output", "logic compare after extraction", "test_damaged::test_logic_compare_flags_a_wrong_output"),
    ("OR16 without keeper", "noise margin at the leakage-worst corner", "test_domino::test_undersized_keeper_fails_the_noise_margin"),
    ("HS OR8 x24 with a one-finger minimum precharge", "precharge time at ss (the node not at 90% VDD within the phase)",
     "test_domino::test_undersized_precharge_is_caught"),
    ("HS keeper-gate link cut", "netgen LVS and the logic simulation", "test_domino::test_cut_keeper_gate_is_caught_by_lvs_and_simulation"),
    ("the domino node's resistors in the shipped HS OR8 R+C netlist made 1 Mohm", "logic simulation after extraction (X)",
     "test_rc::test_domino_node_resistor_of_1_megohm_fails_the_logic_check"),
    ("the domino node's label node renamed in the R+C netlist", "probe-node check of the R+C netlist (sign-off)",
     "test_rc::test_probe_node_renamed_away_is_caught"),
    ("model library copy missing a device", "ngspice refuses the deck", "test_models::test_a_device_left_out_is_refused"),
    ("a DLYCLK of two stages", "CLKD-after-X cover check", "test_clkd::test_a_short_dlyclk_is_caught"),
    # Liberty
    ("a table row with a value missing", "OpenSTA read_liberty warning", "test_liberty::test_opensta_flags_a_broken_table"),
    ("+30% at a sampled point of a delay or transition table, any corner", "sampled arc re-simulation",
     "test_liberty::test_30_percent_change_at_a_sampled_point_is_caught"),
    ("+30% at any one table point", "sampled arc re-simulation, at the rate the sampler states (tested)",
     "test_liberty::test_sampling_catches_a_single_point_at_the_stated_rate"),
    ("the data BUF used as a clock buffer", "rise/fall balance check", "test_liberty::test_balance_check_flags_a_skewed_buffer"),
    ("a domino input arriving just before CLK falls", "OpenSTA setup_falling", "test_liberty::test_late_domino_input_is_flagged"),
    # comparison with the kit
    ("the kit's Liberty with the worst-edge tables of a kit composite's last cell removed",
     "docs/vs_kit.md: the composite is flagged (edge missing) and no longer chosen; the chosen worst edge or ratio moves",
     "test_vs_kit::test_missing_worst_edge_of_a_kit_composite_is_flagged_and_changes_the_choice"),
    ("a matched kit composite's X fall not measured in the OR8 chain", "the chain's ratios refuse to be computed",
     "test_vs_kit::test_chain_refuses_an_unmeasured_kit_edge"),
    # routed block
    ("a domino cell flipped onto the wrong rails", "rail check", "test_flow::test_damaged_vgnd_on_vdd_rail"),
    ("rows not alternating", "row check", "test_flow::test_damaged_rows_not_alternating"),
    ("a supply pin unconnected", "rail check", "test_flow::test_damaged_supply_pin_unconnected"),
    ("a cell missing from the netlist", "cell presence check", "test_flow::test_damaged_netlist_missing_a_cell"),
    ("a route log or report with violations", "DRT check", "test_flow::test_damaged_drt_report"),
    ("a 0.1 um met1 sliver in the final GDS", "Magic DRC of the block", "test_flow::test_damaged_magic_drc"),
    ("the same sliver", "kit deck on the block (m1.6)", "test_flow::test_damaged_kit_drc"),
    ("a foreign cell and a changed cell in the final GDS", "GDS provenance XOR", "test_flow::test_damaged_gds_provenance"),
    ("two rail buffers' inputs swapped in the reference netlist", "block LVS", "test_flow::test_damaged_lvs_swapped_inputs"),
    ("a Liberty with a bad related_pin", "block STA (read_liberty warning)", "test_flow::test_damaged_liberty_warns"),
    ("a wrong key in the simulation", "gate-level simulation of the block", "test_flow::test_damaged_simulation_wrong_key"),
    ("every HS CLKD tied to its CLK net", "CLK->CLKD order check with SPEF", "test_flow::test_damaged_clkd_on_the_clk_net"),
    # stages, interrupts, bad input
    ("a shipped file changed after the build passed", "sign-off refuses (build digest)", "test_integrity::test_a_file_changed_after_the_build_is_refused"),
    ("a build killed midway", "no build verdict: sign-off refuses", "test_integrity::test_a_killed_build_leaves_no_verdict"),
    ("a sign-off or characterize killed midway", "no verdict: the next stage refuses; watchdog kills the tools",
     "test_integrity::test_a_stage_killed_midway_leaves_no_verdict_and_no_tools"),
    ("the flow killed midway", "no flow verdict, no report; watchdog kills ORFS", "test_integrity::test_flow_killed_midway_leaves_no_verdict"),
    ("a failed sign-off", "characterize refuses", "test_integrity::test_li3_added_to_both_files_fails_both_decks"),
    ("SIGINT or SIGTERM during a sign-off", "one line, exit 130/143 within 5 s, no tool left",
     "test_integrity::test_interrupt_stops_within_5_s_with_one_line"),
    ("--out empty, a file, unwritable; --all with --cell; --drive without --cell; --jobs -3 or 'two'; an unknown corner; a folder never built",
     "one-line error naming the parameter, exit 2, nothing written", "test_integrity::test_bad_input_is_one_line_exit_2_nothing_written"),
    ("PDK_ROOT or PDK missing or wrong", "one-line error naming it, exit 2", "test_integrity::test_missing_or_wrong_pdk_is_named"),
    ("a second run in a folder in use", "folder lock: refused with a one-line error", "test_integrity::test_a_second_run_in_the_same_folder_is_refused"),
    ("two builds into one folder at once", "folder lock: one builds, the other is refused or waits its turn",
     "test_integrity::test_two_builds_at_once_leave_one_whole_build"),
    ("an unknown cell, drive 0, -2, 1000, a TAP of drive 2", "build refuses", "test_views::test_bad_input_names_the_parameter_and_writes_nothing"),
    ("a bad fan-in", "build refuses", "test_domino::test_bad_fanin_is_refused"),
    ("a block library without a cell", "the block generator refuses", "test_flow::test_block_without_a_cell_is_refused"),
    ("an unknown corner", "sign-off refuses", "test_views::test_unknown_corner_is_refused"),
    ("a release without a passing flow stage, or while a figure is listed, or of a version already tagged, or with a stale lib/",
     "the release stage refuses", "test_release::test_release_is_refused_while_figures_are_listed"),
    ("a release version that is not MAJOR.MINOR.PATCH", "the release stage refuses", "test_release::test_bad_version_is_refused"),
    ("a target figure met while listed, or missed while not listed", "the list of figures not yet met (docs/targets.md)",
     "test_targets::test_a_changed_figure_changes_the_list"),
]

# test names that mark a damage or bad-input test: each must be in ROWS
DAMAGE_TEST = r"(?<!un)damaged|caught|flag|refused|killed|interrupt|bad_input|wrong|_fails_|changed|second_run|at_once"
