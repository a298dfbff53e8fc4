# Resistor bench

The resistor bench is the second, independent check of every charge-bench figure. In the same state and corner, a source steps from the pin's low level to its related power pin's voltage in 1 ps (step_ps) and drives the pin through a known resistor. The resistor is fixed per pin in the configuration before any charge run ([resistor] ohms, 20 kohm by default, or a "CELL PIN" entry under [resistor.pins]), so nothing passes from the first bench to the second. The bench runs as its own ngspice job per cell and corner (decks/resistor.sp), with the same probes, preambles and integrator as the charge bench.

From the pin's 50% crossing the bench gives CR = t50 / (R ln 2). t50 runs from the source's 50% point to the pin's, and the 50% level lies between the pin's own settled start and end levels, because a pin with a DC path to a supply does not rest at the rails.

## Cpred

CR equals the full-swing C only for a linear capacitor, because the crossing weights C(v) by 1/(V - v) over the first half of the swing. For a single junction (grading coefficient 0.45, built-in potential 0.8 V) over 3.3 V, CR is 13.6% above Q/V rising and 15.7% below falling, with both benches correct (tests/test_resistor.py::test_junction_prediction, by quadrature of the closed form). Each edge's CR is therefore compared with Cpred, the charge bench's prediction of the resistor bench from that edge's own charge-voltage curve. The charge delivered over the charge bench's ramp, less the static current, is tabulated against the pin voltage, and dQ/dt = (Vs(t) - v(Q)) / R is solved for the same resistor and the same 1 ps step until the pin reaches 50% of its swing.

Cpred treats the curve as quasi-static. A pin whose internal nodes follow it on the charge bench's 0.17 ns ramp but not through the resistor (or the reverse) gives a CR that differs from Cpred with both benches correct. This is listed as imprint-pins:review:slew_dependent_curve.

## Settled charge

The 50% crossing cannot see charge that arrives after it. The bench therefore also integrates its own pin current, less the static current of an operating point at each level, over a fixed window of its own (window_us, 10 us), and divides it by its own settled swing. No settle rule applies to this window, so a tail that the charge bench cut short shows as a disagreement between the benches.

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
| 100 fF with 2 x 20 fF of Miller charge after the crossing on both edges (schmitt_miller.spice) | tests/test_bench.py::test_late_charge_seen_by_settled_charge | C and the settled charge 140 fF, CR under 125 fF; a charge bench patched to leave out the late charge (tests/faults/charge_drops_late_charge.patch) fails the gate |
| 100 fF, 50 fF behind 20 kohm and 20 fF behind 50 Mohm (two_tails.spice) | tests/test_bench.py::test_two_time_constants | the settled charge reads 170 fF, and the gate fails while the charge bench reads less |
| the Miller node of schmitt_miller on 10 kohm (schmitt_miller_slow.spice) | tests/test_bench.py::test_prediction_of_a_pin_with_an_internal_time_constant | a listed miss: CR and Cpred disagree by 14% rising |
| gate limits | tests/test_gate.py::test_gate_limit | just inside and just past 5% on a 200 fF reference and 5 fF on a 20 fF one, both signs |
