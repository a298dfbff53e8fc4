# Charge bench

The charge bench drives each measured pin with an ideal voltage source and integrates that source's current. A current-controlled source (fN) copies the pin current into a 1 F capacitor with a gain of 1e15, so the voltage of the integrator node qN is the charge delivered to the pin in fC. The integrator is part of the circuit, so ngspice's own step control keeps the charge accurate with coarse steps. Only the pin voltage, the source current and the integrator are saved.

One ngspice process runs per cell and corner. Every measured pin and state is a probe of its own: a separate instance of the cell with its own source and integrator, all driven by the same pin waveform in one transient. The other inputs of a probe are tied to the supply or ground, and outputs are left open. No probe depends on how the states are split among jobs, because each probe carries its state in its own connections.

## Waveform

The ramp is taken from the shipped header of the corner: a configured slew (slew_ns, 0.1 ns by default) is the time between the header's slew thresholds, derated by slew_derate_from_library, so the full ramp is 0.1 ns / 0.6 = 0.167 ns at tt. Each edge is followed by a settle window of settle_ramps ramp times (40 by default).

| Segment | Purpose |
|---|---|
| settle, warm-up rise, settle, warm-up fall, settle | leaves floating internal nodes where the measured cycle leaves them |
| measured rise, settle | rising C, C1 and C2 |
| measured fall, settle | falling C, C1 and C2 |

The warm-up cycle is needed on three-state outputs. On sky130_fd_sc_hd__ebufn_2 Z with the driver off, the stack node between the two series pfets follows Z up but stays near the pfet threshold when Z falls. Without the warm-up, the first rise charged that node from its operating-point level and the measured rise and fall differed by 5% (run ci, before the warm-up was added).

Each ramp is cut into ramp_points equal pieces (32 by default), and ngspice takes every PWL point as a breakpoint. This holds the time step to a thirty-second of the ramp while the cell switches, and leaves it free to grow in the settle windows. One more point lies on the input threshold, so a time step falls exactly on the split between C1 and C2. The integrator keeps C accurate with coarse steps, but not the split. With ramp_points = 1 (the ramps as single pieces, the 0.1 ns maximum step), C1 and C2 of ebufn_2 Z differed from the 1 ps run step1ps (configs/step1ps.toml, outside CI) by up to 3.6%, while C agreed within 0.03%. With the default 32 points, run ci agrees with step1ps within 0.04% on C1 and C2 and 0.005% on C.

## Static current and settling

Before the transient, two operating points give each probe's static pin current with every pin low and with every pin high. The integrator carries a 1 Gohm resistor so that these operating points have a DC path; it leaks 1e-16 of the charge in 100 ns. The static current before the edge is removed up to the threshold crossing, and the static current after it from the crossing to the end of the window. A point whose correction exceeds 10% of its charge fails, because a DC path is not a capacitance.

The static current is taken from operating points rather than from the slope at the end of the window. A slow tail (subthreshold conduction into a floating node) is charge that is still arriving, and treating its slope as a DC current removed 1.2% from the falling C of ebufn_2 Z, so the two edges disagreed.

An edge has settled when the charge that still moves in the last quarter of its window, less the static current, is at most 0.5% of the edge's charge (settle_tolerance). This is checked for the window after the edge and for the window before it. When any probe has not settled, the whole job runs again with the window doubled, up to settle_doublings times (4 by default), and a job that has still not settled fails.

## Figures

For each probe and edge the bench gives:

| Figure | Definition |
|---|---|
| C | charge over the swing |
| C1 | charge up to the input threshold crossing, over the threshold's share of the swing |
| C2 | charge after the crossing, over the rest of the swing |

The rising and falling C of a probe must agree within 1% of the larger. A larger gap means a DC path or a run that has not settled, and fails the job. The swing is the voltage_map value of the cell's related power pin (VPWR).

## Measured values

Run ci (`imprint-pins run configs/ci.toml`) gives these values at tt, 25 C, 1.80 V. Each is the largest over the states, in fF.

| Pin | States | C rise | C fall | C1 rise | C2 rise | C1 fall | C2 fall |
|---|---|---|---|---|---|---|---|
| buf_8 A | 1 | 6.169 | 6.169 | 5.733 | 6.606 | 4.899 | 7.439 |
| ebufn_2 A | TE_B 0, 1 | 1.331 | 1.331 | 1.229 | 1.433 | 1.062 | 1.602 |
| ebufn_2 TE_B | A 0, 1 | 3.210 | 3.210 | 3.589 | 2.831 | 2.407 | 4.051 |
| ebufn_2 Z (driver off) | A 0, 1 with TE_B 1 | 3.051 | 3.052 | 3.237 | 5.024 | 4.116 | 4.079 |

The Z values depend on the settle window. With a window four times longer (run window4x, configs/window4x.toml, outside CI), both Z states rose by about 1% (3.051 to 3.087 fF with A high, 2.588 to 2.614 fF with A low), while A and TE_B moved by 0.2% or less. The difference is the subthreshold tail of the floating stack node, which stays under the settle limit.

## Checks of the bench

A 100 fF capacitor (tests/cases/cap100f.spice) gives C, C1 and C2 of 100 fF within 1% on both edges. A 100 fF capacitor that a switch enlarges to 200 fF above 0.9 V (tests/cases/capswitch.spice) gives the calculated C of 150 fF, C1 of 100 fF and C2 of 200 fF rising, and C1 of 200 fF and C2 of 100 fF falling, within 1%. A pin with 100 fF behind 100 kohm (tests/cases/slow_rc.spice) needs four doublings of the settle window and then gives 200 fF. A second simulation of ebufn_2 with a 1 ps maximum step gives Z's C, C1 and C2 in the A low state within 1% of the default run, with no floor.
