# Design review findings

Each finding of the design review of the first plan is listed with the test or run that shows it is gone. Where the part it concerns is not built yet, the row says so, and signoff/pending holds that part by name. The CI run named below is `imprint-pins run configs/ci.toml` (run ci) followed by `signoff run signoff/ring_core_ci.toml`, as `tests/run.sh` does it.

| Finding | Status | Test or run |
|---|---|---|
| O1 resistor bench gated against Q/V | not built yet: there is no resistor bench and no Cpred (pending: imprint-pins:bench:resistor) | none yet |
| O2 full-swing rise and fall C equal, swap fault had no pin | the 1% rise and fall agreement is built and gates every probe; the swap fault on receiver_capacitance1 is not planted yet (pending: imprint-pins:fault:rise_fall_swap) | tests/test_charge_limits.py: test_agreement_inside, test_agreement_past (rise larger and fall larger); run ci, where every pin's rise and fall C agree within 1% |
| O3 worst and best exchange could not fail | the selection is one function, tested on unequal states in every order; the read-back check and the fault are not built yet (pending: imprint-pins:check:read_back, imprint-pins:fault:worst_best_exchange) | tests/test_selection.py: test_unequal_states, test_reversed_frame, test_tied_ends, test_tied_average |
| O4 alias pins held by sources | not built yet: no pad is measured (pending: imprint-pins:netlists:device_graph) | none yet |
| O5 measured and shipped values paired wrongly | not built yet: no comparison with shipped Liberty (pending: imprint-pins:compare:shipped) | none yet |
| L1 CI built a sample but signed off everything | the CI signoff configuration names exactly the two cells that CI writes; the wrapper and xres4v2 are not built yet | tests/test_configs.py: test_signoff_libs_are_what_ci_writes; run ci, where signoff finds every listed cell |
| L2 the 5 fF floor hid faults on core pins | the 1 ps second simulation at one core pin is built; the read-back check and the unit-slip faults are not built yet (pending: imprint-pins:check:read_back, imprint-pins:fault:unit_slip) | tests/test_bench.py: test_second_simulation_at_one_picosecond (ebufn_2 Z, C, C1 and C2 within 1%, no floor) |
| L3 skipping a job whose deck text is unchanged | built: the key hashes the deck, every included file and the ngspice version, failed jobs run again, and a missing planned row stops selection with its name; a stopped and resumed run is not compared yet | tests/test_rerun.py: test_changed_length_runs_again, test_failed_job_is_not_skipped; tests/test_selection.py: test_missing_row, test_duplicated_row; the buf_8_long_gate fault in run ci, caught by signoff's rebuilt check on buf_8 A |
| L4 missing shipped data removed figures | for the core library, a missing or garbled header stops the run naming the file and the attribute; the pad part (ovtv2 corners, a pad with no Liberty and no corners) is not built yet | tests/test_corners.py: test_missing_attribute, test_garbled_header, test_missing_file, test_library_name_disagrees |
| L5 side-input rule missed pass gates and latches | not built yet for pads; core cells are measured in every combination of their other inputs | tests/test_states.py |
| B1 one ngspice process per point | built for the charge bench: one process per cell and corner with every pin and state inside it; CI prints each stage's wall time | tests/test_configs.py: test_ci_runs_one_process_per_cell_at_tt (two processes for the two cells built so far) |
| B2 every reachable state of PAD one by one | not built yet (pending: imprint-pins:states:groups) | none yet |
| B3 signoff's pad simulations did not fit CI | not built yet (pending: imprint-pins:signoff:pads) | none yet |
| B4 the speed ratio ran a 10 ps reference beside every point | configs/speed.toml is not built yet (pending: imprint-pins:speed:ratio); the CI configuration holds no 10 ps job | tests/test_configs.py: test_ci_has_no_ten_picosecond_job |
