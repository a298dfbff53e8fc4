# Charge bench

The charge bench drives each measured pin with an ideal voltage source and integrates that source's current. A current-controlled source (fN) copies the pin current into a 1 F capacitor with a gain of 1e12, so the voltage of the integrator node qN is the charge delivered to the pin in pC. The integrator is part of the circuit, so ngspice's own step control keeps the charge accurate with coarse steps. Only the pin voltage, the source current and the integrator are saved.

The integrator counts in pC and not in fC because of ngspice's absolute charge tolerance (chgtol, 1e-14). Counted in fC, the integrator's value before the first edge and after each falling edge sits at the level of that tolerance, its numerical noise sets the time step, and ngspice took steps of a few picoseconds through quiet settle windows. In run ci with the fC integrator (configs/ci.toml as committed now, before the change to pC), method=gear stopped with "Timestep too small" within the first 4 ps on a222oi_1 and sdfxtp_1, and both run in pC. The fC integrator also kept the resistor bench's 10 us windows from finishing in CI's time. In run ci all fourteen core-cell jobs end with method=gear.

One ngspice process runs per cell and corner, with at most job_size probes (64 by default), so a222oi_1's 192 probes run as three jobs. Every measured pin and state is a probe of its own: a separate instance of the cell with its own source and integrator, all driven by the same pin waveform in one transient. Each supply port of the cell has its own source at its voltage_map value. The other inputs of a probe are tied to their related power or ground pin, and outputs are left open. No probe depends on how the states are split among jobs, because each probe carries its state in its own connections.

A flip-flop's stored value is part of the state (sky130_fd_sc_hd__sdfxtp_1, IQ). Each probe of D, SCD or SCE sets it in its own preamble before the first settle window: the scan mux is set so that a path whose data is the wanted value is selected without touching the measured pin, CLK rises to load it, the other inputs take the state's levels, and CLK takes its own level. Each step lasts 2 ns. With CLK low the master follows D and the slave holds the value, and with CLK high the master holds it. The probes of CLK have no preamble, because the warm-up rise of CLK loads next_state at the state's levels; the other stored value is unreachable for them and is listed as such by states.unreachable().

A port of the netlist that is neither a supply of the header's voltage_map nor a pin of the cell view stops the run with its name, so a supply never floats. The related power and ground pin of each signal pin come from the cell view (imprint_pins/cells.toml, or the configuration for a test cell). Where the corner's shipped Liberty has the cell, its related_power_pin and related_ground_pin must agree with the view, or the run stops.

The header of the corner's shipped Liberty is read as the whole library group, because an attribute may follow the cells (the gpiov2 tt file gives default_operating_conditions at line 4752). A missing file, a missing or garbled attribute and a library name that disagrees with the corner each stop the run with the file and the attribute named (tests/test_corners.py, which also reads the gpiov2 tt header from a fixture cut to one pin, with default_operating_conditions after the cell, in test_pad_fixture_reads).

## Waveform

Each pin swings from 0 V to the voltage of its own related power pin at the corner, so a VDDIO pin of a pad swings 3.3 V at tt while a VCCD pin swings 1.8 V. The ramp is taken from the shipped header of the corner: a configured slew (slew_ns, 0.1 ns by default) is the time between the header's slew thresholds, derated by slew_derate_from_library, so the full ramp is 0.1 ns / 0.6 = 0.167 ns at tt. Each edge is followed by a settle window, settle_ramps ramp times long at first (40 by default).

| Segment | Purpose |
|---|---|
| settle, warm-up rise, settle, warm-up fall, settle | leaves floating internal nodes where the measured cycle leaves them |
| measured rise, settle | rising C, C1 and C2 |
| measured fall, settle | falling C, C1 and C2 |

The warm-up cycle is needed on three-state outputs. On sky130_fd_sc_hd__ebufn_2 Z with the driver off, the stack node between the two series pfets follows Z up but stays near the pfet threshold when Z falls. Without the warm-up, the first rise would charge that node from its operating-point level, and the measured rise and fall would move different charge.

Each ramp is cut into ramp_points equal pieces (32 by default), and ngspice takes every PWL point as a breakpoint. This holds the time step to a thirty-second of the ramp while the cell switches, and leaves it free to grow in the settle windows. One more point lies on the input threshold, so a time step falls exactly on the split between C1 and C2. The integrator keeps C accurate with coarse steps, but not the split. The effect was measured on sky130_fd_sc_hd__ebufn_2 at tt against run step1ps (configs/step1ps.toml, a 1 ps maximum step):

| Run | Configuration | Largest difference from step1ps |
|---|---|---|
| ci | configs/ci.toml (32 points a ramp) | C 0.009%, C1 0.019%, C2 0.024% |
| ramp1 | configs/ramp1.toml (ramps as single pieces) | C 0.012%, C1 3.6% (Z, A=0, fall), C2 3.0% (Z, A=1, fall) |

## Static current and settling

Before the transient, two operating points give each probe's static pin current with every pin low and with every pin high. The integrator carries a 1 Gohm resistor so that these operating points have a DC path; it leaks 1e-16 of the charge in 100 ns. The static current before the edge is removed up to the threshold crossing, and the static current after it from the crossing to the end of the window. A point whose correction exceeds 10% of its charge fails, because a DC path is not a capacitance. The static current is taken from operating points rather than from the slope at the end of the window, because a slow tail is charge that is still arriving and not a DC current. Taken from the slope, the 1 us tail of tail_1us.spice would be removed as static and the pin would read 100 fF again.

A probe with a preamble is the exception. Its operating points take every source at its final level with the latches closed, so a latch holds whatever the solver finds there and not what the preamble wrote. Such a probe therefore takes its static currents from the transient, as the pin current at the end of the settle window ahead of the measured rise (pin low) and ahead of the measured fall (pin high), less any sense current from the operating points. In hold_leak.spice the operating point finds the storage node low and gives 2 pA at 1.8 V, while the preamble writes it high and the transient gives 180 nA, which is 1.8 V over the case's 10 Mohm within 1%, with C at 100 fF in both benches (tests/test_hold.py::test_static_currents_from_the_preamble_state). Note that a tail still flowing at the window's end is then taken as static current, so on these probes the settle check sees only the part of a tail that changes within the window. results.csv names the source of each row's static currents in static_source (op or transient) and gives them in static_low_na and static_high_na.

The settle check bounds the charge still to come after each window, for the window after the edge and for the window ahead of it. The flows of the window's last two quarters, each less the static current, give a ratio. While the ratio lies between 0 and 1, the charge beyond the window is estimated as a geometric series, and its time constant as the quarter over the logarithm of the ratio. The edge has settled when that estimate is at most settle_tolerance (0.5%) of the edge's charge. A last-quarter flow of at most a tenth of that limit counts as settled without a ratio, because such flows are noise, and a leak that the operating point sees is removed as a static current. A flow that does not shrink, or that turns round, cannot be bounded.

The geometric series assumes a single time constant, so a tail that decays more slowly than an exponential can pass it. A tail that grows as the logarithm of time over a thousand windows is estimated at 0.43% with 4.5% still to come (tests/test_charge_limits.py::test_logarithmic_tail, a listed miss), and ebufn_2 Z shows such a tail in run ci (see Measured values). A bound that holds for slower tails, such as a ratio that must not rise over three quarters, is still open.

When any probe has not settled, the job runs again with a longer window. The new window is the one that would bring the estimated tail to half the limit, and at least twice the old one, or exactly twice the old one where the flow could not be bounded. The largest time step grows in proportion. The window grows at most settle_doublings times (4 by default), and a job that has still not settled fails.

Only the simulation is kept between runs. A repeated run skips ngspice for a deck whose key (the deck, every file it includes and the ngspice version) matches a simulation that ended cleanly, and measures every kept raw file afresh, so a change in the measuring code, a limit or a header threshold always reaches the results. Each growth of the window is a deck of its own, so a repeated run walks the same windows as a fresh one. A simulation that did not end cleanly is not kept (tests/test_rerun.py::test_unclean_simulation_is_not_kept). A planned row that is missing from the results, or repeated, stops the run (tests/test_selection.py::test_missing_row, test_duplicated_row). A run stopped after its first job and resumed gives the same table as one run without a stop (tests/test_rerun.py::test_stopped_and_resumed_run).

## Pins with a known resistor

A pin that reaches a supply through a resistor of the cell (xres4v2 TIE_WEAK_HI_H through its weak pull-up) would carry that resistor's DC current through every window and fail the 10% correction limit at every point. Such a resistor is declared with the pin, the instance and the instance's terminal on the supply side, in the pad mode table or in a `[[cell]]` entry (`known_resistor`). The netlist copy of each job that measures the pin gets a 0 V source in series with the resistor on that terminal (vimprint_INSTANCE in the top subcircuit, the terminal moved to the node imprint_INSTANCE), and a declaration whose instance, terminal or pin the netlist lacks stops the run with its name. A second current-controlled source (fkN) feeds the same integrator with the sense source's current, so v(qN) is the pin's charge less the resistor's. The two currents are summed ahead of the integrator because each is about 0.7 mA on TIE_WEAK_HI_H, and two integrals subtracted afterwards would differ by far less than the integrator's relative error. A separate integrator (kN) counts the charge removed, for the report only.

The operating points echo the pin current less the sense current as the static current, and the sense current on its own. The known resistor's conductance and Thevenin level are the line through its two sense currents, at the pin low and high, and Cpred is solved with that conductance beside the bench resistor (doc/resistor-bench.md).

## Resolution

ngspice holds every node to vntol (1 uV unless the options set it), so each reading of the integrator is good to vntol times 1 pC/V, and an edge's charge, the difference of two readings, is resolved to 2 aC. An edge whose charge lies within that resolution reads as no capacitance, and its C, C1, C2 and Cpred are 0 fF. Its settle check takes the resolution as both the noise floor and the limit on the charge still to come. Its static correction must lie within the resolution of the correction itself, the 2 aC plus ngspice's current tolerance (abstol, 1 pA) over the edge's span, or the point fails as a DC path. The rise and fall agree only when both edges lie within the resolution or neither does, and a negative capacitance is never written.

## Figures

For each probe and edge the bench gives:

| Figure | Definition |
|---|---|
| C | charge over the swing |
| C1 | charge up to the input threshold crossing, over the threshold's share of the swing |
| C2 | charge after the crossing, over the rest of the swing |

The rising and falling C of a probe must agree within 1% of the larger. A larger gap means a DC path or a run that has not settled, and fails the job. The check runs on every probe, with either edge the larger (tests/test_charge_limits.py::test_agreement_inside, test_agreement_past), so the edge dependence of a pin lies in C1 and C2 alone. For a rising edge with input threshold t, C = t C1 + (1 - t) C2, and for a falling edge C = (1 - t) C1 + t C2.

The Liberty receiver_capacitance1 and receiver_capacitance2 of an edge are both taken from the state with the largest C1 on that edge, so the pair is one receiver that exists. Each library is first written under build/RUN/candidates/ and read back, and the threshold-weighted sum of every written pair must equal the C of that state within 1%, or the write stops with the pin's name and the library is not copied to its place. The pair of the smallest-C1 state, for min analysis, is printed by the run and written to build/RUN/receiver.csv.

## Measured values

Run ci (`imprint-pins run configs/ci.toml`) gives these values at tt, 25 C, 1.80 V, in fF. C rise and C fall are the largest over the states, and C smallest the smallest on either edge. C1 and C2 are the pair of the state with the largest C1 on each edge; build/ci/receiver.csv names that state and gives the smallest-C1 pair as well.

| Pin | States | C smallest | C rise | C fall | C1 rise | C2 rise | C1 fall | C2 fall |
|---|---|---|---|---|---|---|---|---|
| buf_8 A | 1 | 6.169 | 6.169 | 6.169 | 5.733 | 6.606 | 4.899 | 7.439 |
| ebufn_2 A | 2 | 1.331 | 1.331 | 1.331 | 1.229 | 1.433 | 1.062 | 1.601 |
| ebufn_2 TE_B | 2 | 3.188 | 3.211 | 3.211 | 3.589 | 2.832 | 2.405 | 4.016 |
| ebufn_2 Z (driver off) | 2 | 2.601 | 3.071 | 3.071 | 3.237 | 1.966 | 4.116 | 2.025 |
| mux2i_1 A0 | 4 | 1.263 | 2.056 | 2.056 | 1.853 | 2.259 | 1.600 | 2.513 |
| mux2i_1 A1 | 4 | 1.263 | 2.056 | 2.056 | 1.854 | 2.259 | 1.600 | 2.513 |
| mux2i_1 S | 4 | 3.831 | 4.032 | 4.032 | 3.822 | 4.242 | 3.278 | 4.427 |
| a222oi_1 A1 | 32 | 1.452 | 2.010 | 2.010 | 1.915 | 1.694 | 1.668 | 1.942 |
| a222oi_1 A2 | 32 | 1.783 | 1.958 | 1.958 | 1.917 | 1.693 | 1.672 | 1.938 |
| a222oi_1 B1 | 32 | 1.253 | 2.013 | 2.013 | 1.870 | 1.719 | 1.785 | 1.645 |
| a222oi_1 B2 | 32 | 1.254 | 1.961 | 1.961 | 1.881 | 2.042 | 1.797 | 1.635 |
| a222oi_1 C1 | 32 | 1.257 | 2.041 | 2.041 | 1.836 | 2.247 | 1.588 | 2.495 |
| a222oi_1 C2 | 32 | 1.258 | 1.990 | 1.990 | 1.830 | 2.150 | 1.622 | 1.946 |
| sdfxtp_1 CLK | 8 | 1.331 | 1.331 | 1.331 | 1.229 | 1.433 | 1.061 | 1.601 |
| sdfxtp_1 D | 16 | 0.809 | 1.331 | 1.331 | 1.194 | 1.469 | 1.040 | 1.622 |
| sdfxtp_1 SCD | 16 | 1.150 | 1.278 | 1.278 | 1.228 | 1.328 | 1.053 | 1.248 |
| sdfxtp_1 SCE | 16 | 2.163 | 2.645 | 2.645 | 2.456 | 2.541 | 2.108 | 2.889 |

In run ci the ebufn_2 job grew its window once, from 6.67 ns to 13.3 ns, because the tail of Z was estimated at 0.51% rising with A low and 0.56% falling with A high. Its probes then gave 0.49% and 0.48%.

The Z values still depend on the settle window. With a first window four times longer (run window4x, configs/window4x.toml, 26.7 ns), C of Z rose by up to 0.54% (3.071 to 3.087 fF with A high, falling), C2 by up to 1.6% (2.025 to 2.059 fF, the same state and edge) and C1 by up to 0.23%, while C of A and TE_B moved by 0.09% or less. The tail estimate of Z was 0.47% and 0.43% there, so each doubling of the window still adds about as much as the estimate allows. This is the subthreshold tail of the floating stack node, which decays more slowly than an exponential, and it is listed as imprint-pins:review:scale_free_tail.

## Read-back

The read-back check holds every figure of a written library to results.csv within 1%, with no floor, so a slip of units or an exchange of edges fails however small the pin. It takes its own plain maximum and minimum over the states rather than the selection's, and checks the weighted sum of each receiver pair (see Figures). A pin with figures and no results rows is refused, and so is a pin in the results with no figures. A pin with neither passes, as a core cell's output or a pad pin left out with its reason does.

| Case | Test in tests/test_readback.py | Result |
|---|---|---|
| rise and fall of a pin 1.5% apart, exchanged in the file | test_rise_and_fall_exchanged | refused |
| figures in fF under a pF unit | test_femtofarads_labelled_picofarads | refused |
| three states of Z holding the largest C, the smallest C and the largest C1, in every order | test_three_states_in_any_order | the plain maximum and minimum |
| largest and smallest C exchanged | test_worst_best_exchange | refused |
| receiver pair taken from two states | test_mixed_pair_fails | refused on the weighted sum |

The selection that the writer uses is tested on unequal states in every order and on ties (tests/test_selection.py::test_unequal_states, test_reversed_frame, test_tied_ends, test_tied_average).

## Fault builds

signoff's faults check, part of run ci, builds the project again with one deliberate bug at a time and must see each build refused. Each fault is placed on a pin whose written figure it changes by more than the bench gate's 5% or 5 fF. The rise and fall swap needs a pin whose C1 differs between edges by that much, and the exchange a pin with two or more state groups that far apart.

| Fault | Build | Pin (run ci) | Refused by |
|---|---|---|---|
| buf_8_long_gate | tests/faults/buf_8_long_gate.py doubles the length of an nfet gated by A in a copy of buf_8's netlist | buf_8 A | signoff's rebuilt check |
| unit_slip_ff_as_pf | tests/faults/unit_slip_ff_as_pf.patch writes fF figures under a pF unit | buf_8 A | read-back |
| unit_slip_pf_as_ff | tests/faults/unit_slip_pf_as_ff.patch writes pF figures under an fF unit | buf_8 A | read-back |
| rise_fall_swap | tests/faults/rise_fall_swap.patch exchanges receiver_capacitance1_rise and _fall | buf_8 A, C1 5.733 fF rising and 4.899 fF falling | read-back |
| worst_best_exchange | tests/faults/worst_best_exchange.patch makes selection.py exchange the largest and smallest C with their states | ebufn_2 Z, 2.601 fF and 3.071 fF | read-back |
| rise_fall_swap_pad, worst_best_exchange_pad | the same two patches | xres4v2 PAD and FILT_IN_H on the candidate | read-back |

The long gate writes a new netlist while every buf_8 deck reads as before, so it is caught only because the run key follows the deck's includes. tests/test_faults.py runs the patches on a table of its own and asserts each precondition there (test_rise_fall_swap, test_worst_best_exchange), and tests/faults/pad_fault.py does the same on the pad's measured rows.

## Checks of the bench

These cases are run by the unit tests (tests/test_bench.py) on netlists in tests/cases.

| Case | Netlist | Result |
|---|---|---|
| 100 fF capacitor | cap100f.spice | C, C1 and C2 of 100 fF within 1% on both edges |
| 100 fF that a switch enlarges to 200 fF above 0.9 V | capswitch.spice | C 150 fF, C1 100 fF and C2 200 fF rising, C1 200 fF and C2 100 fF falling, within 1% |
| 100 fF behind 100 kohm beside 100 fF | slow_rc.spice | the window grows, then 200 fF within 1% |
| 100 fF behind 10 Mohm beside 100 fF (a 1 us tail) | tail_1us.spice | the window grows to 5987 ns, then 199.5 fF |
| 100 fF beside 20 Mohm to ground | cap_leak.spice | 100 fF within 1% in the first window, the leak removed as a static current |
| 100 fF on a core pin, 50 fF on a VDDIO pin | two_supplies.spice (tests/test_decks.py) | each within 1% at its own swing of 1.8 V and 3.3 V |
| 100 fF beside a declared 5 kohm to VDDIO | cap_known.spice (tests/test_known.py) | C, C1, C2 and Cpred within 1% of 100 fF, the resistor 5 kohm from the operating points |
| the same, not declared | cap_known_flat | fails the 10% correction limit |
| the same with an undeclared leak of 660 kohm or 690 kohm | cap_known_leak_over, cap_known_leak_under | a 10.2% correction fails, 9.78% passes with 100 fF |
| the declared 5 kohm alone | known_only | 0 fF on both edges |

A second simulation of ebufn_2 with a 1 ps maximum step gives Z's C, C1 and C2 in the A low state within 1% of the default run, with no floor.
