Design review
=============

The table below holds the findings of the reviews of the plan, of the first landed code and of the plan for the first pad (P1 to P5), three found while the first landed code was repaired and the resistor bench was built (T1 to T3), four found while the first pad was built (X1 to X4), the review of the plan for gpiov2 (V1 to V8), six found while gpiov2 was built (G1 to G6), ten from a read of the gpiov2 code (C1 to C10, listed after G6, whose first five names are also used by the earlier C1 to C5), the review of the plan after the pad landings (E1 to E7), seventeen from the review of the pad landings and the repairs that followed it (Q1 to Q17), twelve from a review of the plan for gpiov2's state groups given only the specification and the plan (W1 to W12), and eight found while those groups were built (H1 to H8). Each row gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. The figures and reasoning behind the rows are given in the manual pages Charge bench, Resistor bench, Pads and ESD nfet model copy.

A critical finding lets a wrong figure ship or a fault go uncaught, a major one stops a run or keeps a part from being built, and a minor one concerns the documents. Run ci is ``imprint-pins run configs/ci.toml`` followed by ``signoff run signoff/ring_core_ci.toml``, as ``tests/run.sh`` runs them, and a part that is not built yet is cited by its row key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - O1 resistor bench gated against Q/V
     - On a junction-dominated pin (gpiov2 PAD, 3.3 V) a correct CR lies 14% above Q/V rising and 16% below falling, failing the 5% gate.
     - major
     - CR is gated against Cpred from each edge's own charge-voltage curve, and CR against Q/V is a report column.
     - tests/test_resistor.py::test_junction_prediction, tests/test_bench.py::test_one_picofarad_in_both_benches, run ci (pads under P1)
   * - O2 rise and fall C equal, so the swap fault had no pin
     - The swap planted on gpiov2 OUT leaves 11.2 fF on both edges, and signoff reports it as not caught.
     - critical
     - Rise and fall C must agree within 1%, and the swap acts on a core pin whose C1 differs between edges (buf_8 A).
     - tests/test_charge_limits.py::test_agreement_inside, test_agreement_past, tests/test_faults.py::test_rise_fall_swap, tests/faults/rise_fall_swap.patch in run ci
   * - O3 worst and best exchange could not fail
     - With selection.py patched, rise_capacitance becomes the smallest state value with its own state, and the resistor bench at that state agrees.
     - critical
     - The read-back takes its own plain max and min, and the fault acts on a pin whose states spread widely (ebufn_2 Z).
     - tests/test_selection.py::test_unequal_states, test_reversed_frame, test_tied_ends, test_tied_average, tests/test_readback.py::test_three_states_in_any_order, test_worst_best_exchange, tests/faults/worst_best_exchange.patch in run ci
   * - O4 alias pins held by sources
     - gpiov2 PAD ramps against a source on PAD_A_NOESD_H, the DC correction exceeds 10% in every state, and PAD is never written.
     - major
     - Alias groups come from the device graph, members not measured are left open, and the report names the series resistance.
     - tests/test_graph.py::test_xres4v2, test_resistor_pair, test_parallel_resistors, tests/test_pads.py::test_pad_decks_leave_alias_members_open, test_case_table_holding_both_alias_members, run ci
   * - O5 measured and shipped values paired wrongly
     - gpiov2 PAD at tt ships only capacitance (1.117215 pF), so the comparison crashes or drops the pin from the median.
     - critical
     - Figures are compared with the shipped rise and fall, else with capacitance, else with the header's default, labelled as such.
     - tests/test_shipped.py (test_error_by_hand), tests/test_report.py, run ci
   * - L1 CI built a sample but signed off everything
     - On every landing Yosys could not map the wrapper with two cells, signoff found no Liberty for three cells and seven corners, and a gpiov2 Liberty of sample pins failed the pin check.
     - major
     - CI writes the core cells and xres4v2 whole at tt and signs off exactly that, a pad is written whole or not at all, and the wrapper and release configurations are not built.
     - tests/test_configs.py::test_signoff_libs_are_what_ci_writes, run ci, imprint-pins:pad:sky130_fd_io__top_xres4v2, imprint-pins:wrapper:mapping, imprint-pins:signoff:release
   * - L2 the 5 fF floor hid faults on core pins
     - A pF value written under a fF unit turns ebufn_2 A from 1.82 fF into 0.0018 fF, an error under the 5 fF floor, and nothing fails.
     - critical
     - Read-back holds every figure to the results within 1%, and a 1 ps second simulation of one core pin holds C, C1 and C2 within 1%.
     - tests/test_bench.py::test_second_simulation_at_one_picosecond, tests/test_readback.py::test_rise_and_fall_exchanged, test_femtofarads_labelled_picofarads, tests/faults/unit_slip_ff_as_pf.patch and unit_slip_pf_as_ff.patch in run ci
   * - L3 skipping a job whose deck text is unchanged
     - The buf_8 gate-length fault writes a new netlist, every buf_8 deck reads as before, the jobs are skipped and the fault is missed.
     - critical
     - The key hashes the deck, its includes and the ngspice version, only clean simulations are kept, and a missing planned row stops the run.
     - tests/test_rerun.py::test_changed_length_runs_again, test_unclean_simulation_is_not_kept, test_stopped_and_resumed_run, tests/test_selection.py::test_missing_row, test_duplicated_row, fault buf_8_long_gate in run ci
   * - L4 missing shipped data removed figures
     - gpio_ovtv2 has no shipped Liberty and got no corners, jobs or cell, while its report read like a clean result.
     - critical
     - A pad, pin or corner with no measured row fails the run, and ovtv2 is to borrow gpiov2's header (not built).
     - tests/test_corners.py::test_missing_attribute, test_garbled_header, test_missing_file, test_library_name_disagrees, tests/test_pads.py::test_pad_liberty_missing_corner, test_shipped_file_missing_a_netlist_pin, imprint-pins:pad:sky130_fd_io__top_gpio_ovtv2
   * - L5 side-input rule missed pass gates and latches
     - gpiov2 AMUXBUS_A was measured with its switch open (0.149 pF shipped), though with ANALOG_EN high it also carries PAD, about 1.1 pF more, so the worst was 8 times optimistic.
     - critical
     - The region takes in channel connections through pass devices and resistors, and latched controls are stored state set in each probe's preamble.
     - tests/test_states.py::test_preamble_loads_stored_value, tests/test_graph.py::test_transmission_gate_enable, test_latch_clock_and_data, pad groups not built (imprint-pins:states:groups)
   * - B1 one ngspice process per point
     - At about 9 s of model loading a process, about 4,600 processes per corner cost 17.9 CPU-hours per corner and 18 hours on 8 cores for the release.
     - major
     - One process per cell and corner runs all its points, and setup and hold are to be searched with many flop copies in one transient (not built).
     - tests/test_configs.py::test_ci_processes_by_bench_and_job_size, tests/run.sh (wall time of each stage), imprint-pins:nldm:tables
   * - B2 every reachable state of PAD one by one
     - gpiov2 PAD has 19 side inputs and 2^18 combinations with OE_N high, about 2,184 CPU-hours per corner at 30 s a state, so a capped run can never release.
     - major
     - One probe per switch-level group of combinations, undecided ones alone, saving only the pin, its source current and the integrator.
     - State groups not built (imprint-pins:states:groups)
   * - B3 signoff's pad simulations did not fit CI
     - signoff's logic check walks up to 600 vectors per pad, about 18 minutes for gpiov2 and 25 for ovtv2 at one corner.
     - major
     - CI signs off xres4v2 whole at tt (6 signal inputs, 152 transistors), and gpiov2 and ovtv2 are signed off in the release run.
     - No pad file while xres4v2 is withheld (imprint-pins:signoff:pads)
   * - B4 the speed ratio ran a 10 ps reference beside every point
     - Each reference point costs 243 s against 29 s, adding 5.4 CPU-hours to the CI sample and about 8 times the pad cost to the release.
     - major
     - The ratio is measured once, on gpiov2 OUT at tt in one state, in configs/speed.toml outside CI and the release (not built).
     - tests/test_configs.py::test_ci_has_no_ten_picosecond_job, imprint-pins:speed:ratio, imprint-pins:signoff:release
   * - R1 charge after the 50% crossing
     - A 100 fF input whose Schmitt buffer switches at 60% rising and 40% falling takes 40 fF of Miller charge after the crossing, unseen by CR and Cpred.
     - critical
     - The resistor bench also integrates its pin current, less the static current, over a long window, and that charge must match C within 5% or 5 fF.
     - tests/test_bench.py::test_late_charge_seen_by_settled_charge
   * - R2 sampled state groups
     - A gpiov2 pin has 90 groups with its largest C in group 80, only the first 64 run, and the planned-row and read-back checks both pass on the sampled table.
     - critical
     - The group limit is a job size, further jobs run the rest, and a pad with a sampled pin is kept out of the written Liberty.
     - tests/test_split.py::test_one_group_more_than_a_job_holds, test_sampled_pad_is_kept_out
   * - R3 resistive pins of xres4v2
     - xres4v2 TIE_WEAK_HI_H carries DC current through the whole window, over the 10% correction at every point, so the pad is never written whole.
     - major
     - A zero-volt source in series with the declared resistor senses its current, which both benches remove before integration, and PULLUP_H is measured only with DISABLE_PULLUP_H high.
     - tests/test_known.py::test_capacitor_beside_known_resistor, test_undeclared_resistor_is_a_dc_path, test_leak_beside_known_resistor, test_tie_weak_decks, tests/test_pads.py::test_xres4v2_plan, run tie_weak, run ci
   * - C1 receiver parts paired across states
     - ebufn_2 Z rising at tt has C1 and C2 of 3.237 and 1.939 fF with A low and 1.079 and 5.024 fF with A high, so the written 3.237 and 5.024 fF imply 4.13 fF, 35% above any real state.
     - critical
     - C1 and C2 come from the state with the edge's largest C1 (as D5), and their weighted sum must equal that state's C within 1%.
     - tests/test_liberty.py::test_receiver_pair_from_largest_c1_state, tests/test_readback.py::test_mixed_pair_fails, run ci
   * - C2 settle check did not bound the charge to come
     - 100 fF at the pin plus 100 fF behind 10 Mohm read 100.67 fF rising and 100.00 fF falling in the first 6.67 ns window against 200 fF settled, as only 0.2% moves in its last quarter.
     - critical
     - The tail is estimated from the ratio of the last two quarter flows, and the window grows to the length that the estimated time constant needs, at least doubling.
     - tests/test_charge_limits.py::test_settled_inside, test_settled_past, tests/test_bench.py::test_one_microsecond_tail, slower tails under T1
   * - C3 run cache masked changes to the measuring code
     - A copy with C1 and C2 exchanged in charge.py skips both jobs on the same build and writes the clean values, and a tightened agreement limit passes on the stored build but fails on a fresh one.
     - critical
     - Only the simulation is skipped, and every raw file is measured afresh on every run.
     - tests/test_rerun.py::test_patched_measure_on_stored_build, test_tightened_agreement_on_stored_build
   * - C4 one supply and a header before the cells
     - read_header stopped at the first cell, missing gpiov2's default_operating_conditions after its cells, and a port outside VPWR, VPB, VGND and VNB such as xres4v2's VDDIO floated without an error.
     - critical
     - The whole library group is read, each probe swings to its related power pin, and a port that is neither a mapped supply nor a cell pin stops the run.
     - tests/test_corners.py, tests/test_decks.py::test_unknown_port_fails, test_deck_sources_every_supply, test_probe_swings_to_related_power, test_related_pin_disagrees_with_shipped_cell
   * - C5 charge-bench figures named no run
     - The ramp_points = 1 comparison, the 5% rise and fall gap before the warm-up and the 1.2% tail removal named no configuration or commit, and the window4x paragraph left out a C2 shift of up to 3.6%.
     - minor
     - Every figure names a committed configuration and run, or is removed.
     - The manual page Charge bench
   * - D1 no pad could be written from the plain netlists
     - xres4v2 at tt misses the 25% median on the plain netlist, with TIE_WEAK_HI_H and PULLUP_H near 0 fF against about 100 fF, and is withheld while pads_ci.toml names a file CI never writes.
     - major
     - Pads are written as candidates and read back, pads_ci.toml names only what CI writes, the swap and exchange faults act on core pins, and extraction is to meet the 10% bound (not built).
     - tests/test_candidates.py::test_library_copied_after_check, test_failed_check_leaves_library_out, imprint-pins:signoff:pads, imprint-pins:next:extraction
   * - D2 tail estimate could not tell a slow tail from a leak
     - xres4v2 PULLUP_H at ff 100 C leaks through its disabled pull-up, so the quarter ratio is 1 and the run stops unsettled though the DC rule passes.
     - critical
     - The ratio test uses flows less the operating-point current at the new levels, and only while the last quarter's flow exceeds a tenth of the settle limit.
     - tests/test_charge_limits.py::test_steady_flow_under_floor, test_steady_flow_over_floor, test_leak_settles, tests/test_bench.py::test_capacitor_beside_leak, test_one_microsecond_tail
   * - D3 two time constants settled on the faster one
     - 100 fF at the pin, 50 fF behind 20 kohm and 20 fF behind 50 Mohm read 150 fF against 170 fF settled, with rise and fall in agreement and a resistor bench settled by the same rule.
     - critical
     - The resistor bench integrates over its own fixed long window, so the benches disagree on late charge.
     - tests/test_bench.py::test_two_time_constants
   * - D4 known resistor changes the resistor bench's drive
     - 100 fF beside 5 kohm to VDDIO rests at 0.55 V with a 1 kohm bench resistor at 3.3 V, so CR is 61 fF rising and 110 fF falling against a Cpred of 100 fF from the bench resistor alone.
     - major
     - The bench takes its swing from its own settled levels, Cpred is solved with the known resistor as a conductance to its supply, and CR divides t50 by the two resistors in parallel.
     - tests/test_known.py::test_capacitor_beside_known_resistor, test_prediction_with_known_resistor, test_resistor_bench_in_parallel, tests/test_resistor.py::test_leak_moves_levels
   * - D5 receiver pair left out the state that loads the driver most
     - On ebufn_2 Z rising at tt, A high sets the largest C (3.051 fF) with C1 1.079 fF, while A low has C1 3.237 fF.
     - critical
     - The pair comes from the largest-C1 state, and the smallest-C1 pair for min analysis is printed and written to receiver.csv (report.md not built).
     - tests/test_liberty.py::test_receiver_pair_from_largest_c1_state, tests/test_readback.py::test_mixed_pair_fails, run ci, imprint-pins:report:receiver_min_pair
   * - T1 tail slower than an exponential passes the estimate
     - The subthreshold tail of ebufn_2 Z is estimated at 0.49% to come at 13.3 ns (run ci) and 0.47% at 26.7 ns (run window4x), while the longer window adds 0.54% to C.
     - critical
     - None yet, because the geometric series assumes one time constant and a bound for slower tails is open.
     - tests/test_charge_limits.py::test_logarithmic_tail (listed miss), runs ci and window4x, imprint-pins:review:scale_free_tail
   * - T2 Cpred assumes a quasi-static charge curve
     - On schmitt_miller_slow.spice a Miller node on 10 kohm follows the fast ramp but not the resistor bench, so CR lies about 14% above Cpred rising with both benches right.
     - major
     - In part, by the branch model (P1) and a bench resistor per pin, but a node clamped before the ramp ends leaves nothing to fit and core pins keep the quasi-static curve.
     - tests/test_bench.py::test_prediction_of_a_pin_with_an_internal_time_constant (listed miss), imprint-pins:review:slew_dependent_curve
   * - T3 integrator noise set the time step
     - With the integrator in fC, its value sat at ngspice's charge tolerance, so steps shrank to a few ps and method=gear stopped with "Timestep too small" within 4 ps on a222oi_1 and sdfxtp_1.
     - major
     - The integrator counts in pC (gain 1e12 into 1 F), where its noise lies far below that tolerance.
     - run ci, tests/test_bench.py::test_second_simulation_at_one_picosecond
   * - P1 CR against Cpred behind series resistance
     - The xres4v2 pad pins sit in front of series resistance, so part of their charge comes after the ramp and a quasi-static Cpred fails the gate on PAD, PAD_A_ESD_H and FILT_IN_H with both benches right.
     - critical
     - Pads take a Cpred with linear branches for the late charge, and PAD and PAD_A_ESD_H a 700 ohm bench resistor so the input stage does not switch before the crossing.
     - tests/test_resistor.py::test_branch_prediction, tests/test_bench.py::test_rc_ladder, run ci
   * - P2 AMUXBUS pins joined to nothing
     - AMUXBUS_A and AMUXBUS_B of xres4v2 reach no device in the kit's netlist, while the shipped file gives them 50.1 and 45.9 fF.
     - minor
     - None, as such a pin has no charge on the plain netlist, so it is listed, left out of the median and keeps the pad unwritten.
     - tests/test_pads.py::test_xres4v2_plan, the report of run ci, imprint-pins:pad:sky130_fd_io__top_xres4v2
   * - P3 read-back of pins with no figures
     - A withheld pad's candidate carries TIE_WEAK_HI_H, AMUXBUS_A and AMUXBUS_B with no capacitance and no results rows, which a one-to-one pin check would refuse.
     - minor
     - None needed, as the read-back refuses figures without rows and rows without figures, and passes a pin with neither.
     - tests/test_readback.py, run ci
   * - P4 run key and the section library
     - models.lib names the kit's model files by absolute path, so a key that hashed models.lib alone would miss a change in a kit file.
     - minor
     - None needed, as the key follows every include of the deck, models.lib's included, into the kit's files.
     - tests/test_section.py::test_run_key_follows_the_copy_into_the_kit
   * - P5 CI budget of the pad
     - FILT_IN_H with INP_SEL_H high settles near 1 us, about eight doublings of a 7 ns window, and the budget left out those windows.
     - major
     - The window grows straight to the length the estimated time constant needs, so FILT_IN_H settles in two growths from 200 ramps.
     - run ci, the two-core CI run quoted in the closing note
   * - X1 section library
     - A deck naming the kit's combined library with .lib spends most of a short process's time reading every section's includes (single-deck probes outside the repository).
     - major
     - Each job folder gets models.lib, the selected section's own lines with absolute paths.
     - tests/test_section.py, tests/test_padnet.py::test_esd_copy_effect_on_pad
   * - X2 pad probes batched in one deck
     - Eight xres4v2 probes in one deck each took every other's time steps in a matrix eight times as large, costing far more than the model loading saved.
     - major
     - A pad job holds one probe (job_size = 1 of a [[pad]]).
     - tests/test_configs.py::test_ci_processes_by_bench_and_job_size
   * - X3 Newton iterations at the kit's gmin
     - In INP_SEL_H states with PAD high, the resistor bench at gmin 1e-12 took many Newton iterations a time point and minutes a job (single-deck probes outside the repository).
     - major
     - The pad runs at gmin 1e-10, and the static current that gmin adds is removed like any other.
     - tests/test_padnet.py::test_pad_gmin_leaves_charge
   * - X4 pad states unsettled past the estimate
     - PAD_A_ESD_H has a tail far longer than a 6.7 ns first window, and even at 33 ns rise and fall C differ by 1.1% in eight states (T1 on a pad).
     - major
     - The pad's first window is 200 ramps (33 ns), and the eight states stay listed misses that keep the pad out, with no default.
     - run ci, tests/test_misses.py, imprint-pins:pad:sky130_fd_io__top_xres4v2
   * - V1 bench resistor picked after a run
     - On gpiov2 PAD at the held levels 700 ohm put CR 8.3% below Cpred rising, over the gate, and 280 ohm (0.17 ns over PAD's 610 fF), chosen afterwards, passes.
     - critical
     - Not met, as the rule of ramp over C was applied after the miss and the branch model is not shown to hold over a range of resistors on a pad pin.
     - run ci, tests/test_bench.py::test_linear_capacitor_at_the_pad_resistors, the closing note of issue 9 (700 ohm), imprint-pins:review:resistor_rule
   * - V2 drive summed wrongly
     - Three on nfets in series against one pfet, or one nfet against three parallel pfet fingers, read as decided where ngspice puts the node between the rails.
     - critical
     - Series devices now add their resistances, but parallel fingers on the other side of a fight still count as their strongest path only.
     - tests/test_grouping.py::test_series_devices_add_resistances, test_series_stack_against_a_pull_up, imprint-pins:review:stack_and_fingers
   * - V3 group members checked on the largest groups only
     - A far input that moves PAD's C by 3% inside a small group (the analog switch on) passes the check of the three largest groups, and the reported worst is optimistic for max.
     - major
     - After the groups run, a second member of each group that sets a pin's largest or smallest C or C1, and of its three largest groups, runs, and a gap over 0.5% in C, C1 or C2 on either edge withholds the pad naming the pair.
     - tests/test_members.py::test_pair_just_past_the_limit_withholds, test_pair_inside_the_limit_passes, test_extreme_and_largest_groups_are_checked, run gpiov2_tt
   * - V4 driven decided at switch level only
     - A state the evaluation cannot decide runs, and if the driver or a pull resistor is on in it, its DC current enters the charge.
     - major
     - A representative found driven is listed, not measured, and an undecided one that runs is failed by the bench's own checks, keeping the pad out.
     - run gpiov2_tt (failed states in its report)
   * - V5 key of logic levels only
     - A near node at a full 1 and one at a 1 passed through an nfet share a key, though the charge the pin sees differs by about Cgd times Vt.
     - major
     - A near node's key is its level, the supply voltage its strongest drive comes from and whether a transistor of the other polarity passed it.
     - tests/test_key.py::test_passed_level_is_a_voltage_class_of_its_own, test_supply_of_a_level_splits_a_group
   * - V6 average not weighted by combinations
     - A group of 1000 combinations at 600 fF and one of 8 at 900 fF average to 750 fF where the reachable states average near 602 fF.
     - major
     - The average weights each group by the combinations it stands for, and a measured pad state without a count stops the selection.
     - tests/test_members.py::test_average_weighted_by_combinations, test_weighted_average_state_is_the_closest, test_missing_or_garbled_count_fails
   * - V7 CI runs none of the grouping
     - CI runs OUT, OE_N and PAD at the held levels only, so the cubes, the hold preamble and the driven listing never run in ngspice there.
     - major
     - The grouping runs in unit tests on tests/cases and gpiov2 netlists and whole in run gpiov2_tt, while no CI pin runs a hold preamble in ngspice.
     - tests/test_grouping.py, tests/test_split.py, run gpiov2_tt
   * - V8 states left out
     - The measured pin's own latched level under hold is always 0, and PAD was left open for the other pins, so the input path floated.
     - minor
     - PAD is a side input of the other pins, driven at 0 or 1, and a latched pin takes its own level from before the hold both ways (PIN@hold), the preamble driving the pin's source to it.
     - tests/test_hold.py::test_own_latched_level_both_ways, test_own_latched_level_in_the_latch, test_own_latched_level_in_the_deck, test_own_latched_level_counted
   * - G1 latch written by the data it should hold
     - With HOLD and D changing in one step, HOLD's inverter was read at its old level after the pass gate settled, so D overwrote D@hold and the result followed the netlist order.
     - critical
     - The evaluation and the preamble set the hold a step before the latched inputs move, and one step moving both still races, as in a real latch.
     - tests/test_grouping.py::test_latch_groups_by_the_level_before_the_hold, test_latch_steps_keep_the_level_before_the_hold[group_latch_reordered] (strict xfail)
   * - G2 the region as key merges nothing
     - The region of a gpiov2 pin, everything driven from it transitively, holds most of the pad, so nearly every combination had a key of its own.
     - major
     - The key is the pin's near nodes, its own component with the gates on it and the stages it drives to the table's depth (1 on gpiov2).
     - tests/test_grouping.py::test_near_nodes_along_a_chain, test_side_input_past_the_near_nodes, run gpiov2_tt
   * - G3 ratioed level shifters undecided
     - With three strength classes a level shifter's pull-down fights its cross-coupled pull-up, leaving 483 of gpiov2's 733 nodes undecided at the held levels (a probe outside the repository).
     - major
     - Drives are in siemens from W/L with a margin of two, which left 83 undecided in the same probe.
     - tests/test_grouping.py::test_ratio_between_pull_up_and_pull_down, test_pseudo_nmos_decided_by_size
   * - G4 undecided subtrees split to every combination
     - A branch no input decides (HLD_H_N low, ENABLE_VDDIO low) was split to every combination, and PAD's split ran over ten minutes without an end (probes outside the repository).
     - major
     - Only inputs that reach an undecided node are split, breadth first, within 3000 evaluations, and a stuck cube runs as one, leaving the pin sampled and the pad unwritten.
     - tests/test_split.py::test_sampled_pad_is_kept_out, tests/test_grouping.py
   * - G5 driven states split apart
     - Cubes where the pad's driver holds PAD were split on every input that reaches the driver's nodes.
     - major
     - A cube in which the pad holds the open pin ends there, one group for each level, and is listed as driven.
     - tests/test_grouping.py (the tristate case), run gpiov2_tt
   * - G6 four probes a pad job
     - On gpiov2 a job of four probes had not finished after 315 s of CPU, where one probe takes about 50 s, as X2 found on xres4v2.
     - major
     - Run gpiov2_tt holds one probe a job.
     - run gpiov2_tt
   * - C1 member of a group driven or repeated
     - A second member from an undecided cube could be driven by the pad, or be the group's own sample, whose two rows would stop the run after every simulation.
     - critical
     - The member is the group's first other combination that is neither its sample nor driven, and a group with none is refused when the plan is made.
     - tests/test_pads.py::test_grouped_plan_member_refused, test_grouped_plan_member_of_one_combination
   * - C2 static currents under hold
     - The static-current operating points take each source's final level with the hold set, so their latches hold whatever the solver finds while the transient starts from the written ones.
     - major
     - A probe with a preamble takes its static currents from its own transient, at the ends of the settle windows ahead of the measured rise (pin low) and fall (pin high), in both benches, and results name the source.
     - tests/test_hold.py::test_static_currents_from_the_preamble_state, test_static_currents_without_a_preamble
   * - C3 hold input held at its holding level
     - A preamble step that releases a hold input tied to a supply never reaches the deck, so two latched levels would be one circuit under two names.
     - major
     - Refused when the plan is made, and gpiov2 keeps HLD_H_N a side input.
     - imprint_pins/pads.py (representative)
   * - C4 agreement with rows missing
     - imprint-pins agree passed when the second run had lost rows, or with a limit of NaN.
     - critical
     - Both runs must hold the same rows of the compared cells, and the limit must be a finite percentage.
     - tests/test_agree.py::test_row_missing_from_the_second_run_fails, test_garbled_limit_fails
   * - C5 fewer members than asked
     - A pad with fewer measured groups than the members asked for planned fewer, and a pin run at the held levels got none, without an error.
     - major
     - The members are no longer asked for by count: the member check picks its groups after the groups run, and a group of one combination is named as not checked.
     - tests/test_members.py::test_group_of_one_combination_is_named_not_checked, tests/test_pads.py::test_grouped_plan_member_refused
   * - C6 rules with levels on a grouped pad
     - A resistive or unreachable rule with levels was skipped on a pad with switch-level groups.
     - major
     - Refused in the pad mode table of such a pad.
     - tests/test_pads.py::test_grouped_table_refuses_a_rule_with_levels
   * - C7 driven groups counted as run alone
     - The report's count of groups run alone included the driven ones.
     - minor
     - Only undecided groups count.
     - imprint_pins/report.py (group_lines)
   * - C8 members counted as states
     - The second members of the largest groups are rows like any state, so those groups count twice in the average and the state count.
     - minor
     - None yet, with V6.
     - None yet (imprint-pins:review:weighted_average)
   * - C9 CPU of failed jobs
     - A job that failed a bench check returned no CPU time, so a run's ngspice CPU was understated.
     - minor
     - Failed jobs count too, but run gpiov2_tt ran before this and its CPU time leaves out its failed jobs.
     - imprint_pins/runner.py (_worker)
   * - C10 unknown held_only pin
     - A misspelled held_only name was ignored.
     - minor
     - The key is gone: the analog buses plan like any pin, and a configuration that still names held_only is refused as an unknown key.
     - tests/test_configs.py::test_held_only_is_an_unknown_key
   * - E1 extraction's device check could never pass
     - esd_nfet_g5v0d10v5 at L 0.6 is drawn 5.57 um where the kit's netlist says 5.4 um in all three pads, and the layout merges the kit's metal resistors.
     - major
     - Devices compared by model and L with summed W, metal resistors checked as joined nets, and a committed table of widths drawn otherwise (next release).
     - Not built (imprint-pins:next:extraction)
   * - E2 ovtv2 excused from the device check
     - sky130_fd_io.spice defines sky130_fd_io__top_gpio_ovtv2 whole (126 subcircuits), so only a pin check would have run on it.
     - major
     - ovtv2 is measured on the kit's netlist like its siblings, and its extraction gets the full device check.
     - Not built (imprint-pins:pad:sky130_fd_io__top_gpio_ovtv2, imprint-pins:next:extraction)
   * - E3 pad bench resistor divided by a zero default
     - gpiov2 PAD_A_ESD_0_H, _1_H and PAD_A_NOESD_H state no capacitance and the default is 0, so R = 0.17 ns / 0 is infinite and the run ends at its count limit.
     - major
     - Only a pin's own shipped capacitance sets R, a pin with none takes its alias group's PAD resistor, and a zero or infinite R is an error.
     - tests/test_pad_resistor.py::test_kit_tt_resistors, test_zero_default_and_silent_pad_fail
   * - E4 CI wrote no pad file for the pad faults
     - With whole pads out of CI, a patched liberty.py or selection.py writes no xres4v2 file, so the PAD and FILT_IN_H faults fail for the wrong reason.
     - critical
     - xres4v2 stays whole in CI and its candidate is read back, faulted and signed off, and the gpiov2 sample is held against its committed report.
     - faults rise_fall_swap_pad and worst_best_exchange_pad in signoff/ring_core_ci.toml, tests/test_pad_fault.py, the CI stage gpiov2 against its report
   * - E5 CI budget had no margin
     - A two-core CI took 3,112 s beside other load and 3,970 s on a clean clone, over the specification's 60 minutes.
     - major
     - gpiov2 runs a fixed list of states ahead of xres4v2, the pool-size check runs on three core cells, each fault runs a cut of the sample, and the unit tests run one process a core (KLU stalled pad transients, Q16).
     - tests/test_configs.py::test_ci_processes_by_bench_and_job_size, test_core_cuts_of_the_ci_sample, tests/test_pad_fault.py, two-core CI with its stage times
   * - E6 ovtv2 and -55 C had no gate to pass
     - ovtv2 is written only where gpiov2 is, and gpiov2 has no shipped value at -55 C, so ovtv2 could never be written there.
     - major
     - ovtv2 follows gpiov2 at its corner, and a -55 C corner follows the coldest shipped corner of its process (compare.written_pads, used by publish_pads).
     - tests/test_writing_rule.py, tests/test_publish_pads.py
   * - E7 tool row on pad capacitance not true
     - With the kit's Verilog, a written sequence, step_ns = 1000 and open tie outputs, signoff simulates every pad pin's capacitance within its factor of 1.35.
     - major
     - signoff/pads_ci.toml and pads_ci_alias.toml run in CI on the xres4v2 candidate, one alias member each, and the tool row is removed.
     - CI stages signoff pads_ci and signoff pads_ci_alias, tests/test_configs.py::test_signoff_configs_name_what_ci_writes, test_pad_configurations_step_every_measured_pin
   * - Q1 transient without end
     - Two resistor-bench runs of gpiov2 with ENABLE_H low ran 35 minutes of CPU each with no end and had to be stopped from outside the run.
     - major
     - Every transient carries `stop after max_points`, set per bench, and a run that reaches it is a failed state with its count.
     - tests/test_transient_limit.py::test_transient_just_past_its_limit_fails, test_every_settle_window_carries_the_limit
   * - Q2 pool larger than the cores allowed
     - configs/ci.toml asked for eight workers on any machine, so two-core CI ran eight ngspice processes, and a six-core mask announced eight.
     - major
     - The pool takes the cores of the affinity mask, and a larger request is capped with a printed line.
     - tests/test_pool_size.py
   * - Q3 no progress on a long run
     - A job's line gave neither the count done nor the time still to go, so a stopped run could not be told from a slow one.
     - minor
     - Each line gives jobs done of planned, the failed count, the wall time and the time to go from the mean CPU of finished jobs.
     - tests/test_progress.py
   * - Q4 bench resistor of a pad from an earlier run
     - 700 and 280 ohm were set after seeing runs, and the rule that replaces them (the ramp over the shipped C) puts the time constant of xres4v2 PAD near 43 ps, where Cpred misses CR rising.
     - critical
     - Not met: the rule is built and fixed before any run, and a pad that misses the bench gate with it is withheld and listed with its error.
     - run pad_rule_tt, run ci, tests/test_pad_resistor.py::test_xres_pin_passes_the_gate_at_the_rule_resistor (strict xfail), imprint-pins:review:resistor_rule
   * - Q5 import loop between the benches
     - charge.py imported Cpred from resistor.py inside a function, and resistor.py imported its helpers from charge.py.
     - minor
     - The charge-curve model and the shared waveform helpers are in curve.py, which both benches import.
     - every test module importing imprint_pins.curve
   * - Q6 review table too long
     - The table held 64 findings in 39 KB with paragraphs in each cell.
     - minor
     - One line a cell, the reasoning moved into the manual pages.
     - this page
   * - Q7 survivors of a mutation draw
     - The nom_temperature tolerance doubled, the static current before the crossing divided in the resistor bench and in the late-charge curve, and a cell twice in a file each passed the unit tests.
     - critical
     - A case just past each limit, hand-calculated static currents in both orders, and a file with a cell twice.
     - tests/test_corners.py::test_nominal_temperature_tolerance, tests/test_resistor.py::test_static_current_removed, test_near_curve_static_current, test_branch_static_current, tests/test_readback.py::test_cell_twice_in_file
   * - Q8 pytest.approx held farads to a picofarad
     - approx(2e-13, rel=0.005) passes anything from -0.8 to 1.2 pF through its default absolute tolerance of 1e-12.
     - major
     - tests/conftest.py sets that default to zero, so every figure in farads holds to its own tolerance.
     - the whole unit suite
   * - Q9 a pin with no capacitance failed every check
     - TIE_WEAK_HI_H is resistors only, and with its resistor's current removed each edge carries about 1e-26 C, so the sign, agreement, correction and t50 checks fail a correct pin.
     - major
     - An edge within the integrator's 2 aC reads 0 fF, the resistor bench reads a t50 within delmin as 0, and no negative figure is written.
     - tests/test_charge_limits.py::test_no_charge_reads_zero, test_agreement_with_one_edge_past_the_floor, tests/test_resistor.py::test_follower_reads_zero, test_follower_just_ahead_of_the_floor, tests/test_known.py::test_resistor_alone_reads_no_capacitance
   * - Q10 operating-point rounding on a resistor chain
     - The resistor bench's operating points leave 2.6e-13 A on TIE_WEAK_HI_H, 2.6 aC over the 10 us window, past the integrator's 2 aC.
     - major
     - An empty edge's correction is held to 2 aC plus abstol over its span.
     - tests/test_charge_limits.py::test_correction_floor_of_an_empty_edge, tests/test_resistor.py::test_correction_floor_of_an_empty_edge, run tie_weak
   * - Q11 pad candidate held the gpiov2 sample
     - The candidate that CI writes also held gpiov2, run on 3 of its 25 inputs, so signoff failed liberty tt/listed.
     - major
     - A pad run on part of its pins is read back from a file of its own under candidates/samples/.
     - tests/test_configs.py::test_pad_candidate_holds_the_pads_run_whole, tests/test_split.py::test_a_pad_run_on_part_of_its_pins
   * - Q12 a pin held open by bias judged by nothing
     - signoff drops a pin left open by bias from its arcs check with no note, so PAD_A_ESD_H (248.5 fF) got no item.
     - major
     - Each alias member has a signoff configuration of its own, and a test requires every pin with a capacitance to be stepped in one.
     - tests/test_configs.py::test_pad_configurations_step_every_measured_pin, test_unstepped_pin_named
   * - Q13 both alias members driven
     - Driven beside PAD, PAD_A_ESD_H read 113,700 fF in signoff and XRES_H_N was never known, where the plan expected it to read 0.
     - minor
     - One member is stepped at a time, the other left open.
     - signoff/pads_ci.toml, pads_ci_alias.toml
   * - Q14 signoff counts a known resistor's current as charge
     - Stepped in signoff, TIE_WEAK_HI_H reads 2,672 fF of charge over swing from its 4.65 kohm pull-up, against the 0 fF that the benches give with that current removed.
     - major
     - None in signoff: the item stands on signoff/pending as a tool row, and the benches' known-resistor hand checks stand in.
     - tests/test_known.py::test_capacitor_beside_known_resistor, test_resistor_alone_reads_no_capacitance, CI stage signoff pads_ci_alias
   * - Q15 the CI sample's gpiov2 figures drifted unseen
     - A code change that moved gpiov2 figures left the committed report standing, because CI ran other states than the report's ends.
     - major
     - CI runs the states that set the report's largest and smallest figures of OUT, OE_N and PAD and holds each within 0.5%.
     - tests/test_agree.py::test_figure_changed_by_six_tenths_fails, test_figure_changed_by_four_tenths_passes, tests/test_configs.py::test_ci_states_are_the_committed_report_ends
   * - Q16 KLU stalled pad transients
     - With `.options klu` ten of the first 45 xres4v2 charge jobs of a two-core CI run reached 11,000 time points by about 30 ns of their 167 ns or stopped on a timestep too small, where the default solver ends the same deck in 2,511 points, and the charge job of the gpiov2 PAD state under hold had run 800 s without finishing where it takes 72 s of CPU without it (single decks of that CI run, rerun outside the repository).
     - major
     - KLU is left out of every pad, although gpiov2 OUT's charge job of the CI sample, rendered and run outside the repository, took 56 s of CPU with it against 82 s at the same point count.
     - the count limit (tests/test_transient_limit.py), two-core CI, configs/ci.toml
   * - Q17 a withheld sample kept the whole pads out
     - Once samples were read back on their own, the gpiov2 sample still stood among the pads kept out at the corner, so a xres4v2 that passed every gate would not have been copied.
     - major
     - Only the pads run whole decide whether the corner's candidate is copied.
     - tests/test_publish_pads.py::test_withheld_sample_leaves_the_whole_pad_written
   * - W1 joint inputs missed by a single flip
     - An operating-point split flips one free input at a time at the cube's sample, so a switch that closes only when two inputs both change (the analog switch needs ANALOG_EN and the enables) shows no move, and the cube is keyed as one.
     - critical
     - Not met for the operating points: the switch-level split leaves the inputs not yet split unknown, which sees joint conditions, but a cube the switch level leaves to the operating points is split on single flips only.
     - tests/test_operating.py::test_joint_inputs_need_both_flips (strict xfail), imprint-pins:review:joint_inputs
   * - W2 groups of tt reused at other corners
     - A ratioed level shifter or a node a threshold short can resolve otherwise at ss or at -55 C, so groups found at tt can merge states that differ there.
     - major
     - Not built: the groups are found at each run's corner, and only tt has run; reusing them at other corners waits for the member check to run at every corner.
     - None yet (imprint-pins:review:corner_groups)
   * - W3 pin at a rail taken as driven
     - A pin that only leakage or stored charge holds near a rail could be called driven and left out.
     - critical
     - The switch level calls a pin driven only through a path from a rail or an input, never by charge on its own channel, and the operating points only when the pin held at the other level takes more than its swing over 100 kohm.
     - tests/test_key.py::test_charge_from_the_preamble_does_not_drive_the_pin, tests/test_operating.py
   * - W4 operating point invents latch levels
     - A .nodeset is only a starting guess and a closed latch in an op follows its data through the off gate's leakage, so a cube under hold could be keyed from the wrong latch state, and a failed op could leave the previous vectors.
     - critical
     - Cubes under hold are decided by a short transient of the preamble, every analysis writes its own raw file, and a missing, garbled or failed analysis fails naming the cube.
     - tests/test_operating.py (latch written 1 and 0, garbled and missing raw, failed analysis), test_split_on_the_input_that_moves_the_key (strict xfail)
   * - W5 member check misses wrong groups
     - A group that hides the true extreme is never an extreme group, so it is not checked, and a second member near the sample passes a group where few combinations differ.
     - major
     - Not met in full: the groups that set each pin's largest and smallest C and C1 and its three largest are checked; the other groups are not, for cost.
     - tests/test_members.py::test_extreme_and_largest_groups_are_checked, imprint-pins:review:group_members
   * - W6 analog bus pins at one state
     - AMUXBUS_A and AMUXBUS_B ran at the held levels only, whose capacitance jumps when a switch joins them to PAD.
     - critical
     - They plan like any pin, 74 groups each in run gpiov2_tt, but neither the switch level nor the 40 operating points decide any of their cubes, so each group runs once for its undecided combinations and the pad is sampled.
     - run gpiov2_tt
   * - W7 static current at one level only
     - A pin with a resistive path has a different static current at each level, so one current would leave (I_high - I_low) times the window in the charge.
     - major
     - The transient gives each level its own static current, read before the rise (pin low) and before the fall (pin high).
     - tests/test_hold.py::test_static_currents_from_the_preamble_state
   * - W8 driver enable from the live OE_N
     - Under hold the latched OE_N sets the driver, so planning from the live OE_N plans driven states and misses undriven ones.
     - major
     - The latched levels are variables of their own (OE_N@hold), and the 14 PAD states that failed with the wrong sign came from the static-current operating points, which took the latch the solver found; those now come from the transient.
     - tests/test_hold.py, tests/test_operating.py, run gpiov2_tt
   * - W9 key widened to fit one pair
     - Naming the nodes of one pair proves nothing for other groups or pads, and two supplies are too coarse for gpiov2's six.
     - major
     - The pair was split by a rule for every pad (charge on the pin's own channel does not drive it), and a level's class carries the voltage of the rail or input it comes from.
     - tests/test_key.py
   * - W10 operating points and groups unbudgeted
     - Splitting on operating points and a wider key can multiply groups and evaluations past any run time.
     - major
     - Evaluations and operating points are limited by count per pin, and what stays undecided is listed with its count and keeps the pad sampled; the run gives the counts and times per pin.
     - run gpiov2_tt
   * - W11 member limit not the specification's
     - 0.5% of a 3 fF C1 is below the step noise of ngspice's charge tolerance, so identical states could be withheld.
     - minor
     - The 0.5% is the architecture's; no pair of one state run twice has been compared to it yet.
     - None yet
   * - W12 average and named states unclear
     - Latched copies weigh in the average, and a state naming only what differs from the held levels hides don't-care inputs.
     - minor
     - The report gives each group's combination count and cubes in the groups file, and full state names stay in results.csv and the groups file.
     - tests/test_report.py, tests/test_members.py
   * - H1 preamble charge read as a drive
     - Every cube of PAD under hold was keyed as driven at 0 by the charge the preamble left on PAD's own resistor network, so 13 cubes of 905,969,664 combinations ran as one group whose members read 571.8 and 608.3 fF.
     - critical
     - Charge on the pin's own channel does not drive it, in the key and in the plan's driven check.
     - tests/test_key.py::test_charge_from_the_preamble_does_not_drive_the_pin, test_gpiov2_members_that_read_571_and_608_ff_fall_apart
   * - H2 latch in an operating point follows its data
     - With no preamble, an op's closed latch follows its data input through the off gate's leakage.
     - major
     - Cubes under hold are decided by a preamble transient.
     - tests/test_operating.py::test_split_on_the_input_that_moves_the_key (strict xfail)
   * - H3 driven read through a probe resistor
     - A pin read through 100 kohm in a transient is still charging its own capacitance at the read.
     - major
     - The pin is held through 1 ohm and is driven if it takes more than its swing over 100 kohm at the other level.
     - tests/test_operating.py
   * - H4 slow tail taken as static under hold
     - A tail still flowing at the end of a settle window of a probe with a preamble is taken as static current, so the settle check sees only the part that changes within the window.
     - major
     - Not built.
     - None yet (imprint-pins:review:preamble_static_tail)
   * - H5 empty member batch
     - When every member job failed, the results lost their columns and the run stopped.
     - minor
     - Rows are masked, keeping the columns.
     - tests/test_members.py::test_second_phase_failed_member_withholds
   * - H6 KLU on a hold state
     - With .options klu the gpiov2 PAD state under hold with ENABLE_H low reached 11 ns of 173 ns in 4 minutes of CPU, where the default solver finishes in 55 s.
     - major
     - KLU is not used on the pads.
     - run diag (outside the repository, doc/runs.md)
   * - H7 session CPU read as zero
     - A running ngspice's CPU time never reached the usage totals, so every operating-point session reported 0 s.
     - minor
     - The CPU is read from the ngspice process when it is reaped.
     - tests/test_operating.py::test_plan_decides_an_undecided_cube_by_operating_points
   * - H8 cost of operating points on gpiov2
     - A transient under hold takes about 4 s of CPU on gpiov2 and a cube needs one a free input, so the 400 combinations a pin first set would cost about 2 h of CPU a pin.
     - major
     - Not met: the count is 40 a pin, which decides few of the cubes the switch level leaves, and what stays undecided is listed with its count and keeps the pad sampled.
     - run gpiov2_tt, imprint-pins:states:groups
   * - M1 drive-mode table shifted
     - DM 011, 100, 101 and 110 named another code's mode than the pad and the kit's Verilog model give.
     - minor
     - The four rows follow the kit's decode.
     - Kit's Verilog model read; not simulated here
