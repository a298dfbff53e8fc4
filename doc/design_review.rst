Design review
=============

The table below holds the findings of the reviews of the plan, of the first landed code and of the plan for the first pad (P1 to P5), three found while the first landed code was repaired and the resistor bench was built (T1 to T3), four found while the first pad was built (X1 to X4), the review of the plan for gpiov2 (V1 to V8), six found while gpiov2 was built (G1 to G6), and ten from a read of the gpiov2 code (C1 to C10). Each row gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it.

A critical finding lets a wrong figure ship or a fault go uncaught, a major one stops a run or keeps a part from being built, and a minor one concerns the documents. Run ci is ``imprint-pins run configs/ci.toml`` followed by ``signoff run signoff/ring_core_ci.toml``, as ``tests/run.sh`` runs them, and a part that is not built yet is cited by its row key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - O1 resistor bench gated against Q/V
     - On gpiov2 PAD, which is dominated by junctions and swings 3.3 V at tt, a single junction puts the resistor result 14% above Q/V rising and 16% below it falling, so a correct pin fails the 5% gate.
     - major
     - Each edge's resistor result is compared with Cpred, the charge bench's own prediction from that edge's charge-voltage curve, and Q/V against CR becomes a report column.
     - ``tests/test_resistor.py::test_junction_prediction`` (Cpred within 0.5% of the closed form, 13.6% above Q/V rising and 15.7% below falling), ``tests/test_bench.py::test_one_picofarad_in_both_benches``, and run ci, where every core pin passes the gate (``doc/resistor-bench.md``). The CI run on PAD is in finding P1.
   * - O2 rise and fall C equal, so the swap fault had no pin
     - The rise and fall swap planted on gpiov2 OUT leaves 11.2 fF on both edges, and signoff reports the fault as not caught.
     - critical
     - Rise and fall C must agree within 1% as a self-check, and C1 and C2 carry the edge dependence. The swap fault goes on receiver_capacitance1_rise and _fall of a core pin whose C1 differs between edges by more than 5% or 5 fF.
     - The 1% agreement gates every probe, in ``tests/test_charge_limits.py::test_agreement_inside`` and ``test_agreement_past`` with the rise larger and with the fall larger, and in run ci on every pin. The swap fault is planted on buf_8 A, whose C1 is 5.733 fF rising against 4.899 fF falling in run ci, by ``tests/faults/rise_fall_swap.patch``, and signoff's faults check finds the read-back refusing that pin. ``tests/test_faults.py::test_rise_fall_swap`` asserts the precondition on its own table.
   * - O3 worst and best exchange could not fail
     - With selection.py patched, rise_capacitance becomes the smallest state value together with its own state, and the resistor bench at that state agrees.
     - critical
     - The read-back check takes a plain max and min over the results table, and the fault names a pin with two or more state groups whose spread exceeds 5% or 5 fF.
     - The selection is tested on unequal states in every order by ``tests/test_selection.py::test_unequal_states``, ``test_reversed_frame``, ``test_tied_ends`` and ``test_tied_average``. The read-back check takes its own plain max and min (``tests/test_readback.py::test_three_states_in_any_order``, ``test_worst_best_exchange``), and the exchange fault is planted on ebufn_2 Z (2.601 and 3.071 fF in run ci) by ``tests/faults/worst_best_exchange.patch``, which signoff's faults check finds refused on that pin.
   * - O4 alias pins held by sources
     - gpiov2 PAD ramps against PAD_A_NOESD_H held by a source, the DC correction exceeds 10% in every state, and PAD is never written.
     - major
     - Alias groups are found from the device graph, the members not measured are left open, and the report names the series resistance.
     - ``tests/test_graph.py::test_xres4v2`` finds exactly {PAD, PAD_A_ESD_H} at 249.7 ohm, and ``test_resistor_pair`` and ``test_parallel_resistors`` check the series resistance. ``tests/test_pads.py::test_pad_decks_leave_alias_members_open`` renders every deck of the xres4v2 jobs and finds no source on an open member, and ``test_case_table_holding_both_alias_members`` refuses a table that holds two. In run ci no PAD state fails the DC rule (results.csv gives each correction_pct).
   * - O5 measured and shipped values paired wrongly
     - gpiov2 PAD at tt ships only ``capacitance`` (1.117215 pF) and no rise or fall value, so the comparison crashes or drops the pin from the median.
     - critical
     - The written figures are compared with the shipped ones, with ``capacitance`` where that is all the shipped pin has and the header's default, labelled as such, where it has none.
     - ``tests/test_shipped.py``: a fixture cut to xres4v2 DISABLE_PULLUP_H (rise and fall) and one cut to gpiov2 PAD (only ``capacitance``) both give error rows, the PAD fixture without its value falls back to the labelled header default, and ``test_error_by_hand`` checks one error (6.7863%). In run ci the kit median of xres4v2 is taken over every measured pin, and one row of the report is compared with a hand calculation in ``tests/test_report.py``.
   * - L1 CI built a sample but signed off everything
     - On every landing Yosys cannot map the wrapper with two cells, signoff finds no Liberty for three cells and seven corners, and a gpiov2 Liberty with only sample pins fails the pin check.
     - major
     - CI characterises all five core cells and xres4v2 whole at tt, the CI signoff configurations name exactly that, a pad cell is written with every pin or not at all, and the release configurations name everything.
     - ``tests/test_configs.py::test_signoff_libs_are_what_ci_writes``, and run ci, where signoff finds all five core cells that CI writes. xres4v2, the wrapper mapping and the release configurations are not built yet (``imprint-pins:pad:sky130_fd_io__top_xres4v2``, ``imprint-pins:wrapper:mapping``, ``imprint-pins:signoff:release``).
   * - L2 the 5 fF floor hid faults on core pins
     - A pF value written under a fF unit turns ebufn_2 A from 1.82 fF into 0.0018 fF, an error under the 5 fF floor, and nothing fails.
     - critical
     - The read-back check compares every written figure with the results table within 1%, and a second simulation at one core pin checks C, C1 and C2 within 1% with no floor.
     - ``tests/test_bench.py::test_second_simulation_at_one_picosecond`` holds ebufn_2 Z's C, C1 and C2 within 1% with no floor. ``tests/test_readback.py::test_rise_and_fall_exchanged`` (a pin 1.5% apart) and ``test_femtofarads_labelled_picofarads`` fail as they must, and the unit-slip faults in both directions (``tests/faults/unit_slip_ff_as_pf.patch``, ``unit_slip_pf_as_ff.patch``) are refused on buf_8 A in signoff's faults check.
   * - L3 skipping a job whose deck text is unchanged
     - The buf_8 gate-length fault writes a new netlist, every buf_8 deck reads as before, the jobs are skipped, and the fault is not caught.
     - critical
     - The skip key hashes the deck, every included file and the ngspice version, only clean jobs are skipped, and a missing planned row stops the run. Since C3 the key skips only the simulation.
     - ``tests/test_rerun.py::test_changed_length_runs_again`` and ``test_unclean_simulation_is_not_kept``, ``tests/test_selection.py::test_missing_row`` and ``test_duplicated_row``, and the buf_8_long_gate fault in run ci, caught by signoff's rebuilt check on buf_8 A. ``tests/test_rerun.py::test_stopped_and_resumed_run`` kills a run after its first job and resumes it, and the table equals an uninterrupted one.
   * - L4 missing shipped data removed figures
     - gpio_ovtv2 has no shipped Liberty and got no corners, no jobs and no cell, while its report read like a clean result.
     - critical
     - ovtv2 takes its corners from the configuration, its units and thresholds from the gpiov2 header of the same corner and its uncovered pins' supplies from the pad mode table, and a pad, pin or corner with no measured row fails the run.
     - For the core library a missing or garbled header stops the run naming the file and the attribute, in ``tests/test_corners.py::test_missing_attribute``, ``test_garbled_header``, ``test_missing_file`` and ``test_library_name_disagrees``. A pad with no shipped Liberty for a configured corner stops naming the pad (``tests/test_pads.py::test_pad_liberty_missing_corner``), and a shipped file missing a pin that the netlist has stops naming the pin (``test_shipped_file_missing_a_netlist_pin``). ovtv2 is not built yet (``imprint-pins:pad:sky130_fd_io__top_gpio_ovtv2``).
   * - L5 side-input rule missed pass gates and latches
     - gpiov2 AMUXBUS_A was measured with the analog switch open (shipped 0.149 pF), while with ANALOG_EN high the bus also carries PAD, about 1.1 pF more, so the reported worst was optimistic by a factor of about 8.
     - critical
     - The region includes devices channel-connected through pass devices and resistors, latched controls are stored state, and each job sets them in its own preamble.
     - Core cells are measured in every combination of their other inputs, each probe carrying its state in its own connections, and sdfxtp_1's stored value is set in each probe's own preamble (``tests/test_states.py::test_preamble_loads_stored_value``). ``tests/test_graph.py::test_transmission_gate_enable`` finds a transmission gate's enable as a side input, and ``test_latch_clock_and_data`` a latch's clock. On pads the groups are not built yet (``imprint-pins:states:groups``).
   * - B1 one ngspice process per point
     - At about 9 s of model loading a process, about 4,600 processes per corner take 17.9 CPU-hours per corner and 18 hours on 8 cores for the release.
     - major
     - One process per cell and corner sweeps the grid points inside it, and setup and hold are searched with many flop copies in one transient.
     - ``tests/test_configs.py::test_ci_processes_by_bench_and_job_size`` counts one process per bench and cell, with a222oi_1's 192 probes in three jobs of 64, and ``tests/run.sh`` prints each stage's wall time. The NLDM sweep is not built yet (``imprint-pins:nldm:tables``).
   * - B2 every reachable state of PAD one by one
     - gpiov2 PAD has 19 side inputs and 2^18 combinations with OE_N high, about 2,184 CPU-hours per corner at 30 s a state, so a capped run can never release.
     - major
     - A switch-level evaluation groups the combinations that leave the pin's region at the same levels and runs one per group, undecided combinations run alone, and only the pin, its source current and the integrator are saved.
     - State groups are not built yet (``imprint-pins:states:groups``).
   * - B3 signoff's pad simulations did not fit CI
     - signoff's logic check walks up to 600 vectors per pad, about 18 minutes for gpiov2 and 25 for ovtv2 at one corner.
     - major
     - CI signs off xres4v2 whole at tt (6 signal inputs, 152 transistors), and gpiov2 and ovtv2 are signed off in the release run.
     - CI measures xres4v2 whole at tt, but the pad is withheld, so there is no pad file for signoff to judge (``imprint-pins:signoff:pads``).
   * - B4 the speed ratio ran a 10 ps reference beside every point
     - Each reference point costs 243 s against 29 s, which adds 5.4 CPU-hours to the CI sample and about 8 times the pad cost to the release.
     - major
     - The ratio is measured once, on gpiov2 OUT at tt in one state, in configs/speed.toml outside CI and the release.
     - ``tests/test_configs.py::test_ci_has_no_ten_picosecond_job`` holds the CI configuration to no 10 ps job. configs/speed.toml and the release configuration are not built yet (``imprint-pins:speed:ratio``, ``imprint-pins:signoff:release``).
   * - R1 charge after the 50% crossing
     - A 100 fF pad input whose Schmitt buffer switches at 60% rising and 40% falling takes its 40 fF of Miller charge after the crossing, so CR and Cpred are 100 fF on both edges whether C is reported as 100, 140 or 200 fF.
     - critical
     - The resistor bench also runs each edge until it settles, integrates its own pin current less the static current, and compares that charge over the swing with C within 5% or 5 fF.
     - ``tests/test_bench.py::test_late_charge_seen_by_settled_charge`` on ``tests/cases/schmitt_miller.spice``: C and the settled charge read 140 fF, CR under 125 fF, and a charge bench patched to leave out the late charge fails the gate.
   * - R2 sampled state groups
     - A gpiov2 pin has 90 groups with its largest C in group 80, only the first 64 run, and the planned-row and read-back checks both pass on the same sampled table.
     - critical
     - The group limit is a job size, further jobs run the rest, and a pad with a sampled pin is kept out of the written Liberty.
     - Group jobs are not built yet (``imprint-pins:review:sampled_groups``).
   * - R3 resistive pins of xres4v2
     - The DC current of xres4v2 TIE_WEAK_HI_H flows through the whole window, its correction exceeds 10% at every point, and since a pad is written with every pin or none, xres4v2 is never written.
     - major
     - A zero-volt source in series with the known resistor in the netlist copy senses its current, which both benches remove before integration, and PULLUP_H is measured only with DISABLE_PULLUP_H high.
     - The resistor sense is not built yet (``imprint-pins:review:resistive_pins``). PULLUP_H is measured only with DISABLE_PULLUP_H high, and TIE_WEAK_HI_H is listed as resistive and not measured (``tests/test_pads.py::test_xres4v2_plan``).
   * - C1 receiver parts paired across states
     - ebufn_2 Z rising at tt has C1 3.237 fF and C2 1.939 fF with A low and C1 1.079 fF and C2 5.024 fF with A high, so the written pair of 3.237 and 5.024 fF implies 4.13 fF over the swing, 35% above any real state.
     - critical
     - C1 and C2 come from one state, the one with the edge's largest C1 (as D5), and the threshold-weighted sum of the written pair must equal that state's own C within 1% on every pin.
     - ``tests/test_liberty.py::test_receiver_pair_from_largest_c1_state``, and ``tests/test_readback.py``, where a written file with the mixed pair fails the weighted-sum check on its pin. Run ci rewrites the committed core sample.
   * - C2 settle check did not bound the charge to come
     - 100 fF at the pin plus 100 fF behind 10 MOhm reads 100.67 fF rising and 100.00 fF falling at the first 6.67 ns window against 200 fF settled, because only 0.2% of the charge moves in the window's last quarter.
     - critical
     - The remaining tail is estimated from the ratio of the last two quarter flows, and while the estimate exceeds the settle limit the window grows to the length that the estimated time constant needs, at least doubling, with the largest time step in proportion.
     - ``tests/test_charge_limits.py`` has a tail just inside and just past the limit. ``tests/test_bench.py::test_one_microsecond_tail`` reads ``tests/cases/tail_1us.spice`` at 200 fF within 1% (199.5 fF after the window grew to 5987 ns). A tail slower than an exponential still passes the estimate (finding T1).
   * - C3 run cache masked changes to the measuring code
     - A copy with C1 and C2 exchanged in charge.py, run on the same build, skips both jobs and writes the clean values, and a tightened agreement limit passes on the stored build but fails on a fresh one.
     - critical
     - Only the simulation is skipped, and every raw file is measured afresh on every run.
     - ``tests/test_rerun.py::test_patched_measure_on_stored_build`` and ``test_tightened_agreement_on_stored_build``.
   * - C4 one supply and a header before the cells
     - read_header stopped at the first cell, so gpiov2, whose tt file gives default_operating_conditions at line 4752 after its cells, failed with the attribute missing, and a port outside VPWR, VPB, VGND and VNB such as xres4v2's VDDIO was left floating without an error.
     - critical
     - The whole library group is read, each probe swings to its related power pin, and a port that is neither a mapped supply nor a pin of the cell view stops the run with its name.
     - ``tests/test_corners.py`` reads the gpiov2 tt header from a fixture cut to one pin, with default_operating_conditions after the cell. ``tests/test_decks.py::test_unknown_port_fails``, ``test_deck_sources_every_supply``, ``test_probe_swings_to_related_power`` and ``test_related_pin_disagrees_with_shipped_cell``.
   * - C5 charge-bench figures named no run
     - The ramp_points = 1 comparison, the 5% rise and fall gap before the warm-up and the 1.2% tail removal named no configuration or commit, and the window4x paragraph left out a C2 shift of up to 3.6%.
     - minor
     - Every figure names a committed configuration and run, or is removed.
     - ``doc/charge-bench.md``, every figure naming its configuration and run.
   * - D1 no pad could be written from the plain netlists
     - xres4v2 at tt on the plain netlist misses the 25% median, with TIE_WEAK_HI_H and PULLUP_H near 0 fF against about 100 fF, so it is withheld while pads_ci.toml names a file that CI never writes.
     - major
     - Every pad file is written as a candidate and read back before the gate decides, pads_ci.toml names only the pads that CI writes, the swap and exchange faults act on core pins, and the extraction built for ovtv2 is run on gpiov2 and xres4v2 too and judged at the 10% bound.
     - ``tests/test_candidates.py::test_library_copied_after_check`` and ``test_failed_check_leaves_library_out``. No pad is built, so signoff/pads_ci.toml is not written, as ``imprint-pins:signoff:pads`` says. The extraction is not built yet (``imprint-pins:next:extraction``).
   * - D2 tail estimate could not tell a slow tail from a leak
     - xres4v2 PULLUP_H at ff 100 C with the pull-up disabled leaks through the off pfet, so the ratio of the last two quarters is 1 and the run stops unsettled although the DC rule passes, while removing the leak from an in-window reading takes the 1 us tail of C2 as static and reads 100 fF again.
     - critical
     - The ratio test runs on flows less the operating-point current at the new levels, and only while the last quarter's flow is above a tenth of the settle limit.
     - ``tests/test_charge_limits.py`` has a flow under and over a tenth of the limit and a capacitor beside a constant leak. ``tests/test_bench.py::test_capacitor_beside_leak`` settles on ``tests/cases/cap_leak.spice``, and ``test_one_microsecond_tail`` reads 200 fF within 1%.
   * - D3 two time constants settled on the faster one
     - 100 fF at the pin, 50 fF behind 20 kOhm and 20 fF behind 50 MOhm read 150 fF against 170 fF settled, with rise and fall in agreement and a resistor bench that settled by the same rule.
     - critical
     - The resistor bench integrates over its own fixed long window, so the two benches disagree on late charge.
     - ``tests/test_bench.py::test_two_time_constants`` on ``tests/cases/two_tails.spice``: the settled charge reads 170 fF and the gate fails while the charge bench reads 150 fF.
   * - D4 known resistor changes the resistor bench's drive
     - 100 fF beside 5 kOhm to VDDIO with a 1 kOhm bench resistor at 3.3 V rests at 0.55 V, so CR is 61 fF rising and 110 fF falling while Cpred, solved with the bench resistor alone, is 100 fF.
     - major
     - Cpred is solved with the known resistor as a conductance to its supply, and the bench's swing comes from its own settled levels.
     - The resistor bench takes its swing and 50% level from its own settled levels (``tests/test_resistor.py::test_leak_moves_levels``). The known resistor as a conductance in Cpred waits for the resistive pins of xres4v2 (``imprint-pins:review:resistive_pins``).
   * - D5 receiver pair left out the state that loads the driver most
     - On ebufn_2 Z rising at tt, A high sets the largest C (3.051 fF) with C1 1.079 fF, while A low has C1 3.237 fF.
     - critical
     - The pair comes from the state with the largest C1, and the report gives the smallest-C1 pair for min analysis.
     - ``tests/test_liberty.py::test_receiver_pair_from_largest_c1_state`` and ``tests/test_readback.py``, as for C1, with the committed core sample rewritten by run ci. The smallest-C1 pair is printed by every run and written to build/RUN/receiver.csv, and report.md is not built yet (``imprint-pins:report:report_md``).
   * - T1 tail slower than an exponential passes the estimate
     - On ebufn_2 Z at tt the subthreshold tail of the floating stack node is estimated at 0.49% at a 13.3 ns window (run ci) and 0.47% at 26.7 ns (run window4x), while the longer window adds 0.54% to C (3.071 to 3.087 fF with A high, falling). A tail that grows as the logarithm of time for a thousand windows is estimated at 0.43% with 4.5% still to come.
     - critical
     - None yet. The geometric series of the last two quarters assumes one time constant. A bound that holds for slower tails, such as a ratio that must not rise over three quarters, is open.
     - ``tests/test_charge_limits.py::test_logarithmic_tail``, a listed miss (``imprint-pins:review:scale_free_tail``), runs ci and window4x in ``doc/charge-bench.md``, and the resistor bench's settled charge of Z, 3.4% to 3.8% above C in run ci.
   * - T2 Cpred assumes a quasi-static charge curve
     - 100 fF with 20 fF of Miller charge to a node on 10 kohm (``tests/cases/schmitt_miller_slow.spice``): on the charge bench's 0.17 ns ramp the node follows the pin, through the resistor it does not, and CR lies about 14% above Cpred rising with both benches correct. On the core pins of run ci the two differ by up to 15% (sdfxtp_1 D), inside the gate only through its 5 fF floor.
     - major
     - In part. Charge that comes after the ramp is modelled as branches behind resistances (P1), and a pin may get its own bench resistor so its time constant is near the ramp, as PAD does. A node that follows the pin on the ramp and is clamped before the ramp ends leaves nothing to fit, so schmitt_miller_slow still misses, and the branch model misreads the switching tails of core pins, which keep the quasi-static curve.
     - ``tests/test_bench.py::test_prediction_of_a_pin_with_an_internal_time_constant``, a listed miss (``imprint-pins:review:slew_dependent_curve``).
   * - T3 integrator noise set the time step
     - With the integrator counting in fC, its value before the first edge and after every falling edge sat at ngspice's absolute charge tolerance, so quiet settle windows ran in steps of a few picoseconds, the 10 us windows of the resistor bench did not finish in CI's time, and method=gear stopped with "Timestep too small" within 4 ps on the a222oi_1 and sdfxtp_1 decks.
     - major
     - The integrator counts in pC (gain 1e12 into 1 F), where its noise lies far below that tolerance.
     - Run ci, where all fourteen jobs end with method=gear, and the second simulation at 1 ps in ``tests/test_bench.py::test_second_simulation_at_one_picosecond``.
   * - P1 CR against Cpred behind series resistance
     - On xres4v2 the pad pins sit in front of series resistance (250 ohm from PAD_A_ESD_H to PAD, about 200 kohm of filter behind FILT_IN_H with INP_SEL_H high), so part of their charge arrives after the charge bench's ramp. Cpred, taken from the ramp's charge-voltage curve as quasi-static, then parts from CR with both benches right, and the bench gate fails on PAD, PAD_A_ESD_H and FILT_IN_H.
     - critical
     - Cpred models the charge that flows after the ramp as linear branches behind resistances, fitted by non-negative least squares on a grid of time constants, beside the ramp's near curve (``doc/resistor-bench.md``). Pads take this model and core cells keep the quasi-static curve, whose late charge comes from switching transistors. PAD and PAD_A_ESD_H get a bench resistor of 700 ohm, so the resistor bench's time constant is near the charge bench's ramp, because at 20 kohm the input stage switches before the crossing in the states with EN_VDDIO_SIG_H high, which no linear branch carries.
     - ``tests/test_resistor.py::test_branch_prediction`` (closed form within 0.5%), ``tests/test_bench.py::test_rc_ladder`` (both benches within 1% where the quasi-static model misses the 20 kohm ladder by more than 5%), and run ci, where every xres4v2 row passes the bench gate. schmitt_miller_slow stays a listed miss (T2).
   * - P2 AMUXBUS pins joined to nothing
     - AMUXBUS_A and AMUXBUS_B of xres4v2 reach no device in the kit's netlist, while the shipped file gives them 50.1 and 45.9 fF. Leaving them out of the kit median removes four figures whose error would be -100%.
     - minor
     - None. A pin joined to no device has no charge to measure on the plain netlist, so it is listed with that reason, kept out of the median and keeps the pad out of the written library. The median of run ci already misses its bound without them, and counting them would only raise it. The extraction of the next release gives these pins their wiring.
     - ``tests/test_pads.py::test_xres4v2_plan`` (the two pins listed), the report of run ci and ``imprint-pins:pad:sky130_fd_io__top_xres4v2``.
   * - P3 read-back of pins with no figures
     - The candidate of a withheld pad carries TIE_WEAK_HI_H, AMUXBUS_A and AMUXBUS_B with no capacitance and no results rows, which a one-to-one pin check would refuse before any value is judged.
     - minor
     - None needed. The read-back check refuses a pin with figures and no results rows, and a pin in the results with no figures, and passes a pin with neither, as it does for the core cells' outputs.
     - ``tests/test_readback.py`` (both refusals), and run ci, where the xres4v2 candidate is read back.
   * - P4 run key and the section library
     - models.lib names the kit's model files by absolute path, so a key that hashed models.lib alone would not change when a kit file changes.
     - minor
     - None needed. The key follows every include of the deck, models.lib's included, into the kit's files.
     - ``tests/test_section.py::test_run_key_follows_the_copy_into_the_kit``.
   * - P5 CI budget of the pad
     - FILT_IN_H with INP_SEL_H high settles near 1 us, about eight doublings of a 7 ns window, and the budget left out those windows.
     - major
     - The window grows straight to the length that the estimated time constant needs, at least twice the last, so FILT_IN_H's states settle in two growths from the pad's first window of 200 ramps. The two-core CI run gives the wall time of the whole.
     - Run ci, where every FILT_IN_H state settles, and the two-core CI run quoted in the closing note.
   * - X1 section library
     - A deck naming the kit's combined library with ``.lib`` spends most of a short process's time reading every section's includes before it keeps the one asked for, as single-deck probes outside the repository showed for a pad probe.
     - major
     - Each job folder gets models.lib, the selected section's own lines with absolute paths (``doc/models.md``).
     - ``tests/test_section.py`` and ``tests/test_padnet.py::test_esd_copy_effect_on_pad``, which gives the same figures as before to 0.02%.
   * - X2 pad probes batched in one deck
     - Eight xres4v2 probes in one deck made every probe take every other probe's time steps in a matrix eight times as large, which cost far more than the model loading it saved.
     - major
     - A pad job holds one probe (``job_size = 1`` of a ``[[pad]]``).
     - ``tests/test_configs.py::test_ci_processes_by_bench_and_job_size`` (452 pad jobs of one probe).
   * - X3 Newton iterations at the kit's gmin
     - In the resistor bench's INP_SEL_H states with PAD high, ngspice needed many Newton iterations a time point at gmin 1e-12 over the 10 us windows (single-deck probes outside the repository), and such a job took minutes where the others took seconds.
     - major
     - The pad runs at gmin 1e-10. The static current that gmin adds is removed as every static current is.
     - ``tests/test_padnet.py::test_pad_gmin_leaves_charge``: C, C1 and C2 of PAD at both gmin values agree within 0.1% (within 0.004% in its printout).
   * - X4 pad states unsettled past the estimate
     - PAD_A_ESD_H carries a tail far longer than a 6.7 ns first window, which the estimate from that window missed, and in the eight states of PAD and PAD_A_ESD_H with ENABLE_H high and ENABLE_VDDIO low, rise and fall C differ by 1.1% with a 33 ns first window. This is T1 on a pad.
     - major
     - The pad's first window is 200 ramps (33 ns), which settles PAD_A_ESD_H. The eight states stay failed: a failing pad state is a listed miss that keeps the pad out of the written library, and no default stands in for it.
     - Run ci (the eight states in the report and in ``imprint-pins:pad:sky130_fd_io__top_xres4v2``), and ``tests/test_misses.py`` for the rows left out.
   * - V1 bench resistor picked after a run
     - On gpiov2 PAD at the held levels, 700 ohm put CR 8.3% below Cpred on the rising edge, over the gate; 280 ohm, the 0.17 ns ramp over PAD's 610 fF, was then chosen and passes. A bench whose result depends on R this way is either wrong or mispredicted.
     - critical
     - Not met. The rule (ramp over C) is written in configs/ci.toml, but it was applied after the miss, and the branch model of Cpred is not shown to hold over a range of resistors on a pad pin (``imprint-pins:review:resistor_rule``). A linear 1 pF gives CR within 1% of 1 pF at 280, 700 and 1400 ohm (``tests/test_bench.py::test_linear_capacitor_at_the_pad_resistors``), so the gap on PAD comes from its nonlinear and late charge, which Cpred's branch model predicts at 280 ohm and not at 700 ohm.
     - Run ci (gpiov2 PAD at 280 ohm passes the gate), and the closing note of issue 9 for the 700 ohm run, which was made outside the repository.
   * - V2 drive summed wrongly
     - Three on nfets in series against one pfet, or one nfet against three parallel pfet fingers, read as decided where ngspice puts the node between the rails.
     - critical
     - Devices in series now add their resistances. Parallel fingers on the other side of a fight still count as their strongest path only (``imprint-pins:review:stack_and_fingers``).
     - ``tests/test_grouping.py`` (the series stack, added with this table).
   * - V3 group members checked on the largest groups only
     - A far input that moves PAD's C by 3% inside a small group (the analog switch on) passes the check of the three largest groups, and the reported worst is optimistic for max.
     - major
     - Not built (``imprint-pins:review:group_members``).
     - Run gpiov2_tt, for the three largest groups of PAD.
   * - V4 driven decided at switch level only
     - A state the evaluation cannot decide runs, and if the driver or a pull resistor is on in it, its DC current enters the charge.
     - major
     - A representative that the evaluation, with the preamble, finds driven is listed and not measured. An undecided one runs, and the charge bench's own checks (the static currents and the 1% agreement of rise and fall) then fail it, which lists it as failed and keeps the pad out.
     - Run gpiov2_tt (its failed states are in the report).
   * - V5 key of logic levels only
     - A near node at a full 1 and one at a 1 passed through an nfet share a key, though the charge the pin sees differs by about Cgd times Vt.
     - major
     - Not built (``imprint-pins:review:voltage_levels``).
     - None yet.
   * - V6 average not weighted by combinations
     - A group of 1000 combinations at 600 fF and one of 8 at 900 fF average to 750 fF where the reachable states average near 602 fF.
     - major
     - Not built (``imprint-pins:review:weighted_average``). The report gives each group's combination count.
     - None yet.
   * - V7 CI runs none of the grouping
     - OUT, OE_N and PAD run at the held levels only in CI, so the cubes, the hold preamble and the driven listing never run in ngspice there.
     - major
     - The grouping runs in the unit tests on tests/cases netlists and on gpiov2's own netlist (``tests/test_split.py`` plans ENABLE_H's groups), and whole in run gpiov2_tt. No CI pin runs a hold preamble in ngspice.
     - ``tests/test_grouping.py``, ``tests/test_split.py``, run gpiov2_tt.
   * - V8 states left out
     - The measured pin's own latched level under hold is always 0, and PAD was left open for the other pins, so the input path floated.
     - minor
     - PAD is now a side input of the other pins, driven at 0 or 1, with its alias members and the analog buses left open. The pin's own latched level stays 0 (``imprint-pins:review:own_latched_level``).
     - ``imprint_pins/pads.toml`` and run gpiov2_tt.
   * - G1 latch written by the data it should hold
     - With HOLD and D changing in one step, the inverter of HOLD was read at its old level while the pass gate was settled, so the current D overwrote D@hold, and the result depended on the order of the netlist.
     - critical
     - The evaluation, and the deck's preamble, set the hold one step before the latched inputs move. A single step that moves both still races, as a real latch would.
     - ``tests/test_grouping.py::test_latch_groups_by_the_level_before_the_hold`` (six cases), and ``test_latch_steps_keep_the_level_before_the_hold[group_latch_reordered]`` as strict xfails for the one-step race.
   * - G2 the region as key merges nothing
     - The region of a gpiov2 pin, everything driven from it transitively, holds most of the pad, so nearly every combination had a key of its own.
     - major
     - The key is the pin's near nodes: its own component with the gates of the devices on it, and the stages it drives to the table's depth (1 on gpiov2).
     - ``tests/test_grouping.py::test_near_nodes_along_a_chain`` and ``test_side_input_past_the_near_nodes``; the members of PAD's largest groups in run gpiov2_tt.
   * - G3 ratioed level shifters undecided
     - In three strength classes, a level shifter's pull-down against its cross-coupled pull-up is a fight, so 483 of gpiov2's 733 nodes stayed undecided at the held levels (a probe outside the repository).
     - major
     - Drives in siemens from W/L, with a margin of two, which left 83 undecided in the same probe.
     - ``tests/test_grouping.py::test_ratio_between_pull_up_and_pull_down``, ``test_pseudo_nmos_decided_by_size``.
   * - G4 undecided subtrees split to every combination
     - With 19 side inputs and 12 latched levels, a branch that no input decides (HLD_H_N low with ENABLE_VDDIO low) was split to full combinations, and PAD's split ran for over ten minutes without an end (probes outside the repository).
     - major
     - Only inputs that reach an undecided node are split, a cube that two splits in a row did not help runs as one, the split goes breadth first, and a pin has a budget of 3000 evaluations. A pin with a cube run as one is sampled, and its pad is kept out of the written library.
     - ``tests/test_split.py::test_sampled_pad_is_kept_out``, ``tests/test_grouping.py``.
   * - G5 driven states split apart
     - Cubes where the pad's driver holds PAD were split on every input that reaches the driver's nodes.
     - major
     - A cube in which the pad holds the pin with the pin left open ends there, one group for each level, and is listed as driven.
     - ``tests/test_grouping.py`` (the tristate case, added with this table) and run gpiov2_tt.
   * - G6 four probes a pad job
     - On gpiov2 a job of four probes had not finished after 315 s of CPU, where one probe takes about 50 s, as X2 found on xres4v2.
     - major
     - Run gpiov2_tt holds one probe a job.
     - Run gpiov2_tt.
   * - C1 member of a group driven or repeated
     - A second member taken from an undecided cube could be a combination the pad drives, or the group's own sample, whose two rows would stop the run after every simulation.
     - critical
     - The second member is the first of the group's other combinations that is neither the sample nor driven; a group with none is refused when the plan is made. Run gpiov2_tt was planned before this, and its three members of PAD were checked afterwards to be distinct from their samples (a probe outside the repository).
     - ``tests/test_pads.py::test_grouped_plan_twin_refused``, ``test_grouped_plan_twins_more_than_measured_groups``.
   * - C2 static currents under hold
     - The operating points of the static currents use each source's dc value, the final level with the hold set, so the latches in them hold whatever the solver finds, while the transient starts from the written latches.
     - major
     - Not built (``imprint-pins:review:hold_operating_point``).
     - None yet.
   * - C3 hold input held at its holding level
     - A preamble step that releases a hold input tied to a supply never reaches the deck, so two latched levels would be one circuit under two names.
     - major
     - Refused when the plan is made.
     - ``imprint_pins/pads.py`` (representative); gpiov2 keeps HLD_H_N a side input.
   * - C4 agreement with rows missing
     - ``imprint-pins agree`` passed when the second run had lost rows, or with a limit of NaN.
     - critical
     - Both runs must hold the same rows of the compared cells, and the limit must be a finite percentage.
     - ``tests/test_agree.py::test_row_missing_from_the_second_run_fails``, ``test_garbled_limit_fails``.
   * - C5 fewer members than asked
     - A pad with fewer measured groups than the members asked for planned fewer, and a pin run at the held levels got none, without an error.
     - major
     - Both are refused when the plan is made.
     - ``tests/test_pads.py::test_grouped_plan_twins_more_than_measured_groups``, ``test_grouped_plan_twin_refused``.
   * - C6 rules with levels on a grouped pad
     - A resistive or unreachable rule with levels was skipped on a pad with switch-level groups.
     - major
     - Refused in the pad mode table of such a pad.
     - ``tests/test_pads.py::test_grouped_table_refuses_a_rule_with_levels``.
   * - C7 driven groups counted as run alone
     - The report's count of groups run alone included the driven ones.
     - minor
     - Only undecided groups count.
     - ``imprint_pins/report.py`` (group_lines).
   * - C8 members counted as states
     - The second members of the largest groups are rows like any state, so those groups count twice in the average and the state count.
     - minor
     - None yet; with V6 (``imprint-pins:review:weighted_average``).
     - None yet.
   * - C9 CPU of failed jobs
     - A job that failed a bench check returned no CPU time, so a run's ngspice CPU was understated.
     - minor
     - Failed jobs count too. Run gpiov2_tt ran before this, and its CPU time leaves out its failed jobs.
     - ``imprint_pins/runner.py`` (_worker).
   * - C10 unknown held_only pin
     - A misspelled held_only name was ignored.
     - minor
     - Refused when the plan is made.
     - ``tests/test_pads.py::test_grouped_plan_refuses_an_unknown_held_only_pin``.
