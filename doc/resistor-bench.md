# Resistor bench

The resistor bench is the second, independent check of every charge-bench figure. In the same state and corner, a source steps from the pin's low level to its related power pin's voltage in 1 ps (step_ps) and drives the pin through a known resistor. The resistor is fixed before any charge run, so nothing passes from the first bench to the second. A core pin takes the configured resistor ([resistor] ohms, 20 kohm by default, or a "CELL PIN" entry under [resistor.pins]), and a pad pin takes the resistor that the pad rule below gives it. The bench runs as its own ngspice job per cell and corner (decks/resistor.sp), with the same probes, preambles and integrator as the charge bench.

From the pin's 50% crossing the bench gives CR = t50 / (R ln 2). t50 runs from the source's 50% point to the pin's, and the 50% level lies between the pin's own settled start and end levels, because a pin with a DC path to a supply does not rest at the rails (tests/test_resistor.py::test_leak_moves_levels). Cpred is still solved with the bench resistor alone. A pin beside a known resistor to a supply therefore needs that resistor in Cpred as a conductance to its supply, which is not built yet (imprint-pins:review:resistive_pins).

A pin with a declared known resistor (doc/charge-bench.md) is driven by the bench resistor and pulled toward its supply by that resistor, so it rests between the two and moves with their parallel resistance. CR is then t50 / (R_eff ln 2), with R_eff the bench resistor in parallel with the known resistor, so that a linear capacitor reads its own value. The known resistor's conductance comes from this bench's own operating points, where the pin rests at the source's level less the bench resistor's drop. With 5 kohm to 3.3 V and 1 kohm from the source, the pin rests at 0.55 V with the source at 0 and swings 2.75 V. The sense current is removed from the settled charge ahead of the integrator, as in the charge bench.

A t50 within ngspice's time resolution reads as no capacitance (CR of 0 fF). ngspice takes no step shorter than delmin, 1e-11 of its largest step, and treats a time within delmin of a breakpoint as the breakpoint. The bench's largest step is its window over 100 (100 ns), or a fiftieth of the run where that is shorter, so delmin is 1e-18 s. A pin that passes its 50% level more than delmin ahead of the source fails. A settled charge within the integrator's resolution (2 aC) reads as 0 fF, and its static correction must then lie within 2 aC plus abstol (1 pA) over the window, or the point fails as a DC path.

## Cpred

CR equals the full-swing C only for a linear capacitor, because the crossing weights C(v) by 1/(V - v) over the first half of the swing. For a single junction (grading coefficient 0.45, built-in potential 0.8 V) over 3.3 V, CR is 13.6% above Q/V rising and 15.7% below falling, with both benches correct (tests/test_resistor.py::test_junction_prediction, by quadrature of the closed form). Each edge's CR is therefore compared with Cpred, the charge bench's prediction of the resistor bench from that edge's own charge-voltage curve. The charge delivered over the charge bench's ramp, less the static current, is tabulated against the pin voltage, and dQ/dt = (Vs(t) - v(Q)) / R is solved for the same resistor and the same 1 ps step until the pin reaches 50% of its swing. For a pin with a known resistor of conductance G to a level Vk, dQ/dt = (Vs(t) - v) / R + G (Vk - v), the curve is taken from the level where the divider rests with the source at its start, and the 50% level lies between the divider's two settled levels.

A curve taken alone is quasi-static. Charge that sits behind a resistance comes partly after the charge bench's 0.17 ns ramp, while the resistor bench's slower edge lets much of it in before the crossing, so Cpred also models that charge. The charge that flows after the ramp, less the static current, is fitted by non-negative least squares as a sum of relaxations a_j tau_j (1 - exp(-t/tau_j)) on a fixed grid of time constants, 8 a decade from a tenth of the ramp to three times the settle window. Each point of the fit is weighted by the inverse of the charge come so far, because the first picoseconds after the ramp decide how much of the ramp's charge the fast relaxations took. Each relaxation is read as a branch, a linear capacitance C_j behind a resistance with time constant tau_j, which follows the measured ramp from rest, and C_j is the capacitance that leaves a_j tau_j still to come at the ramp's end. The near curve is the ramp's curve less the branches' own charge, and the resistor bench is solved with the near curve and the branches side by side. Late charge of no more than 0.05% of the edge's charge is read as none, and Cpred is then the quasi-static figure.

The model assumes that the late charge comes from linear branches that follow the pin from the start of the edge. For a capacitor with a second one behind a resistor, at 37.5 ps and at 3 ns, Cpred is within 0.03% of the closed form where the quasi-static curve misses by 4% to 38% (tests/test_resistor.py::test_branch_prediction, which allows 0.5%), and a pin with no late charge keeps the quasi-static figure (test_branch_removed, test_late_floor). A series resistance that changes with the pin voltage (a pass transistor) can give a tail that asks more of the ramp's charge than reached the pin. The fit is then held so that the near curve keeps at least 1% of every rise of the measured curve over the first half of the swing (test_near_curve_held_rising).

Two kinds of pin still break the assumption. Charge set off by a switching event late in the ramp, such as the Miller charge of a stage that switches or a node that a switch lets go, is read as a branch that followed the pin from the start of the edge, so Cpred puts too much of it into the first half of the swing. A node that follows the pin on the ramp but is clamped before the ramp ends leaves no late charge to fit, so its Cpred stays quasi-static. The Miller node of schmitt_miller_slow shows both (tests/test_bench.py::test_prediction_of_a_pin_with_an_internal_time_constant). The largest |CR - Cpred| of a core cell is 0.19 fF in run ci with the quasi-static curve, and a recomputation of run ci's kept simulations with the branches, by a script outside the repository, put it at 0.70 fF (ebufn_2 Z), because the late charge of a core pin comes from its transistors switching. A `[[cell]]` therefore keeps the quasi-static curve unless its entry sets `cpred = "branches"`, and a `[[pad]]`, whose late charge sits behind poly and filter resistors, takes the branches unless it sets `cpred = "curve"`. On xres4v2 these are the 250 ohm of poly between PAD and PAD_A_ESD_H and about 200 kohm of filter behind FILT_IN_H with INP_SEL_H high, and with the quasi-static curve the gate failed on PAD, PAD_A_ESD_H and FILT_IN_H with both benches right (design review P1). The table under Measured values was taken with the quasi-static Cpred. The miss remains listed as imprint-pins:review:slew_dependent_curve.

## Pad pin resistor

A pad pin's resistor is the charge bench's ramp time over the capacitance in the pin's own group of the shipped Liberty at the corner, so that the bench's time constant lies near the ramp, where Cpred holds best. The ramp is the full 0-100% ramp of the charge bench (slew_ns between the header's slew thresholds, derated by slew_derate_from_library), 0.1667 ns at tt. The pin's `capacitance` is taken where its group has one, and otherwise the larger of its rise_capacitance and fall_capacitance, so that neither edge's time constant is longer than the ramp. At 20 kohm a pad pin would take some nanoseconds to its crossing, the input stage of xres4v2 PAD switches on the way in the states with EN_VDDIO_SIG_H high, and CR falls below a Cpred that the fast ramp cannot tell of (design review P1).

A pin whose group states no capacitance of its own has only the library default, which is 0 in the sky130_fd_io headers (default_inout_pin_cap) and would give an infinite resistor. Such a pin takes the resistor of the PAD of its alias group, the ports joined to each other by resistors only. A resistor that comes out zero, negative, infinite or not a number stops the run with the pin and the value, and so does a pin without a capacitance of its own whose alias group has no PAD, or whose PAD states none either. The configuration cannot set a pad pin's resistor, and a [resistor.pins] entry that names a pad is refused. sky130_fd_io__top_gpio_ovtv2 is not built yet, and its pins are to take the resistor of the gpiov2 pin of the same name.

The rule gives these resistors at tt, from the kit's tt headers and netlist (tests/test_pad_resistor.py::test_kit_tt_resistors):

| Pad | Pin | Shipped capacitance | Resistor |
|---|---|---|---|
| sky130_fd_io__top_xres4v2 | PAD | 932.414 fF | 178.75 ohm |
| sky130_fd_io__top_xres4v2 | PAD_A_ESD_H | 2099.243 fF | 79.39 ohm |
| sky130_fd_io__top_gpiov2 | PAD | 1117.215 fF | 149.18 ohm |
| sky130_fd_io__top_gpiov2 | PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H | none, library default 0 | 149.18 ohm, from PAD |

The other input and inout pins of the two pads take 1.1 kohm (gpiov2 AMUXBUS_A) to 35.7 kohm (gpiov2 DM[1]) at tt, and xres4v2 FILT_IN_H takes the largest of its pad, 17.6 kohm.

Run pad_rule_tt (`imprint-pins run configs/pad_rule_tt.toml`) measured xres4v2 PAD and PAD_A_ESD_H in every state and gpiov2 PAD and PAD_A_ESD_0_H at the held levels with these resistors. Four states of each xres4v2 pin fail the charge bench's edge agreement (1.15% and 1.11%), so each of its edges has 28 gate rows.

| Pin | Resistor | t50 | Rising edges passed | CR - Cpred rising | Falling edges passed | CR - Cpred falling |
|---|---|---|---|---|---|---|
| xres4v2 PAD | 178.75 ohm | 20.9 to 22.2 ps | 0 of 28 | +11.9 to +13.7 fF (+7.5% to +8.7%) | 28 of 28 | -2.3 to -0.3 fF |
| xres4v2 PAD_A_ESD_H | 79.39 ohm | 0.158 ps | 0 of 28 | -8.1 to -6.5 fF | 28 of 28 | -4.3 to -4.0 fF |
| gpiov2 PAD | 149.18 ohm | 38.1 to 41.0 ps | 1 of 1 | +11.6 fF (+3.2%) | 1 of 1 | -14.0 fF (-3.4%) |
| gpiov2 PAD_A_ESD_0_H | 149.18 ohm | 0.469 ps | 0 of 1 | -20.7 fF | 0 of 1 | -5.3 fF |

Two things break the rule. The shipped capacitance of xres4v2 PAD (932 fF) and PAD_A_ESD_H (2099 fF) is about four and nine times the 240 to 249 fF that the charge bench measures on the plain netlist, so the bench's time constant is about 43 ps and 19 ps instead of the ramp's 167 ps. An alias member sits behind its alias resistor (250 ohm on xres4v2, 156 ohm on gpiov2), which is as large as the bench resistor or larger, so the step lifts the member past 50% through that divider within a picosecond, and CR is the few fF at the member's own node (2.9 fF and 4.5 fF) against a C of 240 to 608 fF. Both misses are kept as strict expected failures (tests/test_pad_resistor.py::test_xres_pin_passes_the_gate_at_the_rule_resistor).

Before the rule, configs/ci.toml gave xres4v2 PAD and PAD_A_ESD_H 700 ohm and gpiov2 PAD 280 ohm, and configs/gpiov2_tt.toml gave 280 ohm to every member of PAD's alias group, each set after a run had been seen (design review V1). A linear 1 pF gives CR within 1% of 1 pF at 280, 700 and 1400 ohm (tests/test_bench.py::test_linear_capacitor_at_the_pad_resistors), so the gap on PAD comes from its nonlinear and late charge, which the branch model of Cpred carries near the ramp and not at a time constant a quarter of it. Run pad_ramp_quarter (`imprint-pins run configs/pad_ramp_quarter.toml`, the charge bench alone on xres4v2 PAD in every state with the ramp a quarter of the usual) shows that charge: against the PAD rows of run ci, over the 28 states that both measure, C moves by -0.56% to +0.08% while C1 falls by 8.6% to 9.2% rising and 12.1% to 12.5% falling, so about a tenth of the charge that reaches PAD by its threshold on the usual ramp arrives after it on the faster one. The branch model is not yet shown to hold over a range of resistors on a pad pin, and the rule's miss stands as imprint-pins:review:resistor_rule.

A pad that misses the bench gate is kept out of the written library, and its pending row must give the measured error, as for its kit median; a core cell that misses it ends the run with an error.

## Settled charge

The 50% crossing cannot see charge that arrives after it. For a 100 fF pad input whose Schmitt buffer switches at 60% rising and 40% falling and takes its 40 fF of Miller charge after the crossing, CR and Cpred would both read 100 fF on both edges whether C were reported as 100, 140 or 200 fF (schmitt_miller.spice under Checks of the bench is such a pin). The bench therefore also integrates its own pin current, less the static current of an operating point at each level, over a fixed window of its own (window_us, 10 us), and divides it by its own settled swing. A probe with a preamble takes its static currents from the end of the windows ahead of its rise and fall instead, as in the charge bench, while its known resistor is still solved from the operating points. No settle rule applies to this window, so a tail that the charge bench cut short shows as a disagreement between the benches.

## Gate

For every state, corner and edge, CR must agree with Cpred and the settled charge with C, each within 5% or 5 fF, whichever is larger. A cell that misses is left out of the written library, the run prints the miss and exits with an error, and the miss stands on signoff/pending under imprint-pins:gate: until it passes. The run writes every comparison to build/RUN/gates.csv, with CR against the full-swing C as a column of its own, and prints the worst comparison of each cell.

## Measured values

Run ci (`imprint-pins run configs/ci.toml`, tt, 25 C, 1.80 V, 20 kohm on every pin) passes the gate on all five cells. The core pins are 1 to 6 fF, so the 5 fF floor of the gate is the larger allowance on every pin, and the relative errors below are given for information.

| Cell | Edges | Largest CR - Cpred | where | Largest settled - C | where | CR against C |
|---|---|---|---|---|---|---|
| buf_8 | 2 | 0.08 fF (1.3%) | A, rise | 0.0007% | A, rise | -19% to -5% |
| ebufn_2 | 12 | 0.10 fF (6.9%) | Z, A=0, fall | 3.8% | Z, A=0, fall | -65% to +29% |
| mux2i_1 | 24 | 0.18 fF (11%) | A0, A1=0 S=1, rise | 1.2% | A1, A0=1 S=0, fall | -28% to +9% |
| a222oi_1 | 384 | 0.19 fF (10%) | C1, A1=0 A2=0 B1=1 B2=0 C2=1, rise | 4.2% | B2, all others 1, rise | -27% to +19% |
| sdfxtp_1 | 112 | 0.18 fF (15%) | D, CLK=1 SCD=1 SCE=0 IQ=0, rise | 1.8% | SCD, all others 0, rise | -28% to +10% |

The settled charge of ebufn_2 Z lies 3.4% to 3.8% above the charge bench's C in both states. This is the subthreshold tail of the floating stack node, which the charge bench's settle estimate lets pass (imprint-pins:review:scale_free_tail).

## Checks of the bench

| Case | Test | Result |
|---|---|---|
| tabulated junction curve, 3.3 V | tests/test_resistor.py::test_junction_prediction | Cpred within 0.5% of the closed form, 13.6% above Q/V rising and 15.7% below falling |
| 1 pF capacitor (cap1p.spice), 1 kohm | tests/test_bench.py::test_one_picofarad_in_both_benches | C, C1, C2, Cpred, CR and the settled charge within 1% of 1 pF |
| 1 pF capacitor (cap1p.spice) at 280, 700 and 1400 ohm | tests/test_bench.py::test_linear_capacitor_at_the_pad_resistors | CR within 1% of 1 pF at each resistor |
| tabulated 1 pF beside 100 Mohm to ground, 3.3 V, 20 kohm | tests/test_resistor.py::test_leak_moves_levels | the levels follow the leak, CR and the settled charge within 1% of 1 pF |
| 100 fF with 2 x 20 fF of Miller charge after the crossing on both edges (schmitt_miller.spice) | tests/test_bench.py::test_late_charge_seen_by_settled_charge | C and the settled charge 140 fF, CR under 125 fF; a charge bench patched to leave out the late charge (tests/faults/charge_drops_late_charge.patch) fails the gate |
| 100 fF, 50 fF behind 20 kohm and 20 fF behind 50 Mohm (two_tails.spice) | tests/test_bench.py::test_two_time_constants | the settled charge reads 170 fF, and the gate fails while the charge bench reads less |
| the Miller node of schmitt_miller on 10 kohm (schmitt_miller_slow.spice) | tests/test_bench.py::test_prediction_of_a_pin_with_an_internal_time_constant | a listed miss: CR is 14% above the quasi-static Cpred rising, and with the branches also 16% below it falling |
| 100 fF at the pin and 150 fF behind 250 ohm or 20 kohm (rc_ladder.spice, rc_ladder_slow.spice) | tests/test_bench.py::test_rc_ladder | CR and Cpred within 1% or 0.05 fF, and the quasi-static Cpred misses the 20 kohm ladder by more than 5% |
| a capacitor with a second one behind a resistor, 37.5 ps and 3 ns, closed form | tests/test_resistor.py::test_branch_prediction | Cpred within 0.5% of the closed form |
| gate limits | tests/test_gate.py::test_gate_limit | just inside and just past 5% on a 200 fF reference and 5 fF on a 20 fF one, both signs |
| 100 fF beside a declared 5 kohm to VDDIO, 1 kohm from the bench (cap_known.spice) | tests/test_known.py::test_capacitor_beside_known_resistor | CR, Cpred and the settled charge within 1% of 100 fF, the pin swinging 2.75 V |
| the declared 5 kohm alone (known_only) | tests/test_known.py::test_resistor_alone_reads_no_capacitance | CR and the settled charge 0 fF, the gate passed |
| a pin that follows the source 0.99 or 1.01 delmin ahead of it | tests/test_resistor.py::test_follower_reads_zero, test_follower_just_ahead_of_the_floor | 0 fF, and a failure |
