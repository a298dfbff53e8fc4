# sky130_fd_io__top_xres4v2 at tt

This report comes from imprint-pins run configs/ci.toml (run ci).

Run ci took 2,039 s of wall time and 3,889 s of ngspice CPU time.

Verdict: withheld (bench gate missed: PAD [ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0] rise at tt: cr off by 13.714 fF (8.73%), allowed 7.859 fF; AMUXBUS_A not measured: joined to no device in the netlist; AMUXBUS_B not measured: joined to no device in the netlist; 4 states of PAD fail the benches' own checks, the first: sky130_fd_io__top_xres4v2 PAD [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0] at tt: rise C 236.9 fF and fall C 234.2 fF differ by 1.15% (limit 1%): a DC path or an unsettled run; 4 states of PAD_A_ESD_H fail the benches' own checks, the first: sky130_fd_io__top_xres4v2 PAD_A_ESD_H [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0] at tt: rise C 236.8 fF and fall C 234.1 fF differ by 1.11% (limit 1%): a DC path or an unsettled run; kit median error 79.7% at tt, over the specification's 25% for plain netlists), median error 79.73% against the specification's 25%.

## Written against shipped, CR beside C

A shipped value below the largest measured one is optimistic for max analysis, and one above the smallest is optimistic for min analysis.

Beneath the figures of each pin, a second table gives for each edge the state with the largest gap between CR and Cpred, and the state with the largest gap between the settled charge and C.

### DISABLE_PULLUP_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 18.73 | 10.25 | -45.29 | 10.25 (no side input, rise) | 10.25 | 10.25 (no side input, rise) | no | yes |
| fall_capacitance | 17.92 | 10.25 | -42.82 | 10.25 (no side input, fall) | 10.25 | 10.25 (no side input, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | no side input | 9.303 | 9.216 | 10.25 | 10.25 | -9.205 | passed |
| rise | settled against C | no side input | 9.303 | 9.216 | 10.25 | 10.25 | -9.205 | passed |
| fall | CR against Cpred | no side input | 7.608 | 7.317 | 10.25 | 10.24 | -25.74 | passed |
| fall | settled against C | no side input | 7.608 | 7.317 | 10.25 | 10.24 | -25.74 | passed |

### ENABLE_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 28.83 | 18.62 | -35.43 | 17.28 (ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1,PAD=0, rise) | 17.95 | 18.62 (ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1,PAD=0, rise) | no | yes |
| fall_capacitance | 28.03 | 18.62 | -33.59 | 17.28 (ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1,PAD=0, fall) | 17.95 | 18.62 (ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1,PAD=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=0,PAD=1 | 17.51 | 16.95 | 17.28 | 17.24 | 1.327 | passed |
| rise | settled against C | ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=0,PAD=0 | 17.51 | 16.95 | 17.28 | 17.24 | 1.318 | passed |
| fall | CR against Cpred | ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1,PAD=1 | 14.62 | 14.65 | 18.62 | 18.61 | -21.48 | passed |
| fall | settled against C | ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 14.05 | 14.04 | 17.28 | 17.24 | -18.67 | passed |

### ENABLE_VDDIO

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 17.49 | 2.35 | -86.56 | 2.35 (ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0,PAD=1, rise) | 2.35 | 2.35 (ENABLE_H=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1,PAD=0, rise) | no | yes |
| fall_capacitance | 17.37 | 2.35 | -86.47 | 2.35 (ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1,PAD=0, fall) | 2.35 | 2.35 (ENABLE_H=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0,PAD=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_H=0,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1,PAD=1 | 2.123 | 1.805 | 2.35 | 2.35 | -9.688 | passed |
| rise | settled against C | ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0,PAD=1 | 2.126 | 1.863 | 2.35 | 2.35 | -9.546 | passed |
| fall | CR against Cpred | ENABLE_H=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1,PAD=1 | 1.905 | 1.819 | 2.35 | 2.35 | -18.94 | passed |
| fall | settled against C | ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0,PAD=0 | 1.906 | 1.825 | 2.35 | 2.35 | -18.91 | passed |

### EN_VDDIO_SIG_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 32.96 | 16.9 | -48.74 | 16.89 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=1,INP_SEL_H=0,PAD=0, rise) | 16.89 | 16.9 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=1,INP_SEL_H=1,PAD=1, rise) | no | yes |
| fall_capacitance | 31.46 | 16.9 | -46.28 | 16.89 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=0,INP_SEL_H=0,PAD=0, fall) | 16.89 | 16.9 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=1,INP_SEL_H=0,PAD=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=0,INP_SEL_H=0,PAD=0 | 16.85 | 16.7 | 16.89 | 17.34 | -0.2623 | passed |
| rise | settled against C | ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=1,INP_SEL_H=0,PAD=1 | 16.85 | 16.71 | 16.9 | 17.52 | -0.2841 | passed |
| fall | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=1,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 13.11 | 12.53 | 16.9 | 17.52 | -22.42 | passed |
| fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=1,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 13.11 | 12.53 | 16.9 | 17.52 | -22.42 | passed |

### FILT_IN_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 9.441 | 1732 | 18240 | 1.891 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,INP_SEL_H=0,PAD=1, rise) | 866.8 | 1732 (ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,INP_SEL_H=1,PAD=1, rise) | yes | yes |
| fall_capacitance | 9.463 | 1732 | 18200 | 1.891 (ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,INP_SEL_H=0,PAD=1, fall) | 866.8 | 1732 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,INP_SEL_H=1,PAD=0, fall) | yes | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,INP_SEL_H=1,PAD=1 | 59.86 | 59.88 | 1732 | 1736 | -96.54 | passed |
| rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,INP_SEL_H=1,PAD=0 | 59.86 | 59.87 | 1732 | 1736 | -96.54 | passed |
| fall | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,INP_SEL_H=1,PAD=0 | 50.48 | 54.31 | 1732 | 1736 | -97.08 | passed |
| fall | settled against C | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,INP_SEL_H=1,PAD=0 | 50.48 | 54.31 | 1732 | 1736 | -97.08 | passed |

### INP_SEL_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 24.9 | 20.55 | -17.46 | 13.36 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,PAD=0, rise) | 16.96 | 20.55 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,PAD=1, rise) | no | yes |
| fall_capacitance | 24.52 | 20.54 | -16.24 | 13.37 (ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,PAD=0, fall) | 16.96 | 20.54 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,PAD=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,PAD=1 | 19.07 | 19.46 | 20.55 | 20.6 | -7.189 | passed |
| rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,PAD=1 | 19.07 | 19.46 | 20.55 | 20.6 | -7.189 | passed |
| fall | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,PAD=1 | 15.98 | 16.63 | 20.54 | 20.6 | -22.19 | passed |
| fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,PAD=1 | 15.98 | 16.63 | 20.54 | 20.6 | -22.19 | passed |

### PAD

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 930.3 | 248.6 | -73.28 | 239.8 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0, rise) | 246.6 | 248.6 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1, rise) | no | yes |
| fall_capacitance | 934.5 | 248.5 | -73.41 | 239.7 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1, fall) | 246.5 | 248.5 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0 | 170.9 | 157.2 | 246.1 | 246.4 | -30.55 | failed |
| rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=0 | 170.4 | 158.5 | 248.6 | 249.1 | -31.45 | failed |
| fall | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1 | 178.9 | 181.2 | 246 | 246.3 | -27.25 | passed |
| fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1 | 179.3 | 180.5 | 248.5 | 249 | -27.86 | passed |

### PAD_A_ESD_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 1782 | 248.6 | -86.05 | 239.7 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0, rise) | 246.6 | 248.6 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1, rise) | no | yes |
| fall_capacitance | 2417 | 248.5 | -89.72 | 239.7 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1, fall) | 246.5 | 248.5 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=0, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0 | 2.865 | 10.96 | 239.7 | 239.7 | -98.8 | failed |
| rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=0 | 2.865 | 9.383 | 248.6 | 249.1 | -98.85 | failed |
| fall | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0 | 2.864 | 7.175 | 239.7 | 239.6 | -98.8 | passed |
| fall | settled against C | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1 | 2.864 | 6.927 | 248.5 | 249 | -98.85 | passed |

### PULLUP_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 109.5 | 6.335 | -94.21 | 6.335 (DISABLE_PULLUP_H=1, rise) | 6.335 | 6.335 (DISABLE_PULLUP_H=1, rise) | no | yes |
| fall_capacitance | 136.2 | 6.341 | -95.34 | 6.341 (DISABLE_PULLUP_H=1, fall) | 6.341 | 6.341 (DISABLE_PULLUP_H=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | DISABLE_PULLUP_H=1 | 0.161 | 0.3427 | 6.335 | 6.333 | -97.46 | passed |
| rise | settled against C | DISABLE_PULLUP_H=1 | 0.161 | 0.3427 | 6.335 | 6.333 | -97.46 | passed |
| fall | CR against Cpred | DISABLE_PULLUP_H=1 | 0.1616 | 0.7082 | 6.341 | 6.344 | -97.45 | passed |
| fall | settled against C | DISABLE_PULLUP_H=1 | 0.1616 | 0.7082 | 6.341 | 6.344 | -97.45 | passed |

### TIE_WEAK_HI_H

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 91.87 | 0 | -100 | 0 (no side input, rise) | 0 | 0 (no side input, rise) | no | yes |
| fall_capacitance | 171.8 | 0 | -100 | 0 (no side input, fall) | 0 | 0 (no side input, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | no side input | 0 | 0 | 0 | 0 | 0 | passed |
| rise | settled against C | no side input | 0 | 0 | 0 | 0 | 0 | passed |
| fall | CR against Cpred | no side input | 0 | 0 | 0 | 0 | 0 | passed |
| fall | settled against C | no side input | 0 | 0 | 0 | 0 | 0 | passed |

## Known resistors

A pin that reaches a supply through a resistor of the pad is measured with a 0 V source in series with that resistor on its supply side, in the netlist copy of the jobs that measure the pin. The source's current is taken off the pin current ahead of the integrator in both benches, so C, C1, C2 and the settled charge are the pin's own. The resistance comes from each bench's own operating points, and the resistor bench is solved with the bench resistor and this resistor in parallel.

| Pin | Instance | Supply | Reason |
|---|---|---|---|
| TIE_WEAK_HI_H | Xweakpullup_q0 | VDDIO | tied to VDDIO through the weak pull-up in every state, so its DC current flows through the whole window |

The charge removed runs from the start of each edge to the end of its window, and is negative where the resistor carried it from its supply into the pin. Each figure spans every measured state.

| Pin | Bench | Edge | States | Resistance (ohm) | Charge removed (fC) |
|---|---|---|---|---|---|
| TIE_WEAK_HI_H | charge | rise | 1 | 4647 | -59.15 |
| TIE_WEAK_HI_H | charge | fall | 1 | 4647 | -23730 |
| TIE_WEAK_HI_H | resistor | rise | 1 | 4647 | -0.2761 |
| TIE_WEAK_HI_H | resistor | fall | 1 | 4647 | -5583000 |

## Pins and states left out

PULLUP_H is measured only in states with DISABLE_PULLUP_H high, because the enabled pull-up joins it to VDDIO, so its DC current flows through the whole window.

These pins have no measured state.

| Pin | Reason |
|---|---|
| AMUXBUS_A | not measured: joined to no device in the netlist |
| AMUXBUS_B | not measured: joined to no device in the netlist |

These states are left out of the measurement.

| Pin | State | Reason |
|---|---|---|
| PULLUP_H | DISABLE_PULLUP_H=0 | resistive: the enabled pull-up joins it to VDDIO, so its DC current flows through the whole window |
| AMUXBUS_A | every state | not measured: joined to no device in the netlist |
| AMUXBUS_B | every state | not measured: joined to no device in the netlist |
| PAD | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0 | failed: sky130_fd_io__top_xres4v2 PAD [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0] at tt: rise C 236.9 fF and fall C 234.2 fF differ by 1.15% (limit 1%): a DC path or an unsettled run |
| PAD | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1 | failed: sky130_fd_io__top_xres4v2 PAD [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1] at tt: rise C 236.9 fF and fall C 234.2 fF differ by 1.15% (limit 1%): a DC path or an unsettled run |
| PAD | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0 | failed: sky130_fd_io__top_xres4v2 PAD [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0] at tt: rise C 236.9 fF and fall C 234.2 fF differ by 1.15% (limit 1%): a DC path or an unsettled run |
| PAD | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1 | failed: sky130_fd_io__top_xres4v2 PAD [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1] at tt: rise C 236.9 fF and fall C 234.2 fF differ by 1.15% (limit 1%): a DC path or an unsettled run |
| PAD_A_ESD_H | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0 | failed: sky130_fd_io__top_xres4v2 PAD_A_ESD_H [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0] at tt: rise C 236.8 fF and fall C 234.1 fF differ by 1.11% (limit 1%): a DC path or an unsettled run |
| PAD_A_ESD_H | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1 | failed: sky130_fd_io__top_xres4v2 PAD_A_ESD_H [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1] at tt: rise C 236.8 fF and fall C 234.1 fF differ by 1.11% (limit 1%): a DC path or an unsettled run |
| PAD_A_ESD_H | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0 | failed: sky130_fd_io__top_xres4v2 PAD_A_ESD_H [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0] at tt: rise C 236.8 fF and fall C 234.1 fF differ by 1.11% (limit 1%): a DC path or an unsettled run |
| PAD_A_ESD_H | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1 | failed: sky130_fd_io__top_xres4v2 PAD_A_ESD_H [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1] at tt: rise C 236.8 fF and fall C 234.1 fF differ by 1.11% (limit 1%): a DC path or an unsettled run |

## Side inputs and alias groups

| Pin | Side inputs | States measured |
|---|---|---|
| DISABLE_PULLUP_H | none | 1 |
| ENABLE_H | ENABLE_VDDIO, EN_VDDIO_SIG_H, FILT_IN_H, INP_SEL_H, PAD | 32 |
| ENABLE_VDDIO | ENABLE_H, EN_VDDIO_SIG_H, FILT_IN_H, INP_SEL_H, PAD | 32 |
| EN_VDDIO_SIG_H | ENABLE_H, ENABLE_VDDIO, FILT_IN_H, INP_SEL_H, PAD | 32 |
| FILT_IN_H | ENABLE_H, ENABLE_VDDIO, EN_VDDIO_SIG_H, INP_SEL_H, PAD | 32 |
| INP_SEL_H | ENABLE_H, ENABLE_VDDIO, EN_VDDIO_SIG_H, FILT_IN_H, PAD | 32 |
| PAD | ENABLE_H, ENABLE_VDDIO, EN_VDDIO_SIG_H, FILT_IN_H, INP_SEL_H | 28 |
| PAD_A_ESD_H | ENABLE_H, ENABLE_VDDIO, EN_VDDIO_SIG_H, FILT_IN_H, INP_SEL_H | 28 |
| PULLUP_H | DISABLE_PULLUP_H | 1 |
| TIE_WEAK_HI_H | none | 1 |

Ports joined by resistors only form an alias group. While one member of a group is measured, the members not measured are left open.

| Group | Port | From | Series resistance (ohm) | Measured |
|---|---|---|---|---|
| 1 | PAD | PAD | 0 | yes |
| 1 | PAD_A_ESD_H | PAD | 249.7 | yes |

## Error histogram

The histogram plots the error of 20 figures in bins of 10%, and leaves out 0 figures whose shipped value is 0. 2 figures above 100% are drawn in the bin just above 100%.

![error histogram of sky130_fd_io__top_xres4v2 at tt](sky130_fd_io__top_xres4v2__tt_histogram.png)
