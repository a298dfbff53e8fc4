# sky130_fd_io__top_xres4v2 at tt

This report comes from imprint-pins run configs/ci.toml (run ci).

Verdict: withheld (AMUXBUS_A not measured: joined to no device in the netlist; AMUXBUS_B not measured: joined to no device in the netlist; TIE_WEAK_HI_H resistive: tied to VDDIO through the weak pull-up's resistor in every state, so its DC current flows through the whole window; 4 states of PAD fail the benches' own checks, the first: sky130_fd_io__top_xres4v2 PAD [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0] at tt: rise C 236.9 fF and fall C 234.2 fF differ by 1.15% (limit 1%): a DC path or an unsettled run; 4 states of PAD_A_ESD_H fail the benches' own checks, the first: sky130_fd_io__top_xres4v2 PAD_A_ESD_H [ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0] at tt: rise C 236.8 fF and fall C 234.1 fF differ by 1.11% (limit 1%): a DC path or an unsettled run; kit median error 73.3% at tt, over the specification's 25% for plain netlists), median error 73.34% against the specification's 25%.

## Written against shipped

A shipped value below the largest measured one is optimistic for max analysis, and one above the smallest is optimistic for min analysis.

| Pin | Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|---|
| DISABLE_PULLUP_H | rise_capacitance | 18.73 | 10.25 | -45.29 | 10.25 (no side input, rise) | 10.25 | 10.25 (no side input, rise) | no | yes |
| DISABLE_PULLUP_H | fall_capacitance | 17.92 | 10.25 | -42.82 | 10.25 (no side input, fall) | 10.25 | 10.25 (no side input, fall) | no | yes |
| ENABLE_H | rise_capacitance | 28.83 | 18.62 | -35.43 | 17.28 (ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1,PAD=0, rise) | 17.95 | 18.62 (ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1,PAD=0, rise) | no | yes |
| ENABLE_H | fall_capacitance | 28.03 | 18.62 | -33.59 | 17.28 (ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1,PAD=0, fall) | 17.95 | 18.62 (ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1,PAD=1, fall) | no | yes |
| ENABLE_VDDIO | rise_capacitance | 17.49 | 2.35 | -86.56 | 2.35 (ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0,PAD=1, rise) | 2.35 | 2.35 (ENABLE_H=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1,PAD=0, rise) | no | yes |
| ENABLE_VDDIO | fall_capacitance | 17.37 | 2.35 | -86.47 | 2.35 (ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1,PAD=0, fall) | 2.35 | 2.35 (ENABLE_H=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0,PAD=1, fall) | no | yes |
| EN_VDDIO_SIG_H | rise_capacitance | 32.96 | 16.9 | -48.74 | 16.89 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=1,INP_SEL_H=0,PAD=0, rise) | 16.89 | 16.9 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=1,INP_SEL_H=1,PAD=1, rise) | no | yes |
| EN_VDDIO_SIG_H | fall_capacitance | 31.46 | 16.9 | -46.28 | 16.89 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=0,INP_SEL_H=0,PAD=0, fall) | 16.89 | 16.9 (ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=1,INP_SEL_H=0,PAD=1, fall) | no | yes |
| FILT_IN_H | rise_capacitance | 9.441 | 1732 | 18240 | 1.891 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,INP_SEL_H=0,PAD=1, rise) | 866.8 | 1732 (ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,INP_SEL_H=1,PAD=1, rise) | yes | yes |
| FILT_IN_H | fall_capacitance | 9.463 | 1732 | 18200 | 1.891 (ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,INP_SEL_H=0,PAD=1, fall) | 866.8 | 1732 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,INP_SEL_H=1,PAD=0, fall) | yes | yes |
| INP_SEL_H | rise_capacitance | 24.9 | 20.55 | -17.46 | 13.36 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,PAD=0, rise) | 16.96 | 20.55 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,PAD=1, rise) | no | yes |
| INP_SEL_H | fall_capacitance | 24.52 | 20.54 | -16.24 | 13.37 (ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,PAD=0, fall) | 16.96 | 20.54 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,PAD=1, fall) | no | yes |
| PAD | rise_capacitance | 930.3 | 248.6 | -73.28 | 239.8 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0, rise) | 246.6 | 248.6 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1, rise) | no | yes |
| PAD | fall_capacitance | 934.5 | 248.5 | -73.41 | 239.7 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1, fall) | 246.5 | 248.5 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=0, fall) | no | yes |
| PAD_A_ESD_H | rise_capacitance | 1782 | 248.6 | -86.05 | 239.7 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0, rise) | 246.6 | 248.6 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1, rise) | no | yes |
| PAD_A_ESD_H | fall_capacitance | 2417 | 248.5 | -89.72 | 239.7 (ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1, fall) | 246.5 | 248.5 (ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=0, fall) | no | yes |
| PULLUP_H | rise_capacitance | 109.5 | 6.335 | -94.21 | 6.335 (DISABLE_PULLUP_H=1, rise) | 6.335 | 6.335 (DISABLE_PULLUP_H=1, rise) | no | yes |
| PULLUP_H | fall_capacitance | 136.2 | 6.341 | -95.34 | 6.341 (DISABLE_PULLUP_H=1, fall) | 6.341 | 6.341 (DISABLE_PULLUP_H=1, fall) | no | yes |

## CR beside C

For each pin and edge, the table gives the state with the largest gap between CR and Cpred, and the state with the largest gap between the settled charge and C.

| Pin | Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|---|
| DISABLE_PULLUP_H | rise | CR against Cpred | no side input | 9.972 | 10.09 | 10.25 | 10.25 | -2.679 | passed |
| DISABLE_PULLUP_H | rise | settled against C | no side input | 9.972 | 10.09 | 10.25 | 10.25 | -2.679 | passed |
| DISABLE_PULLUP_H | fall | CR against Cpred | no side input | 7.867 | 8.636 | 10.25 | 10.24 | -23.21 | passed |
| DISABLE_PULLUP_H | fall | settled against C | no side input | 7.867 | 8.636 | 10.25 | 10.24 | -23.21 | passed |
| ENABLE_H | rise | CR against Cpred | ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1,PAD=1 | 19.71 | 17.02 | 17.28 | 17.24 | 14.07 | passed |
| ENABLE_H | rise | settled against C | ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 19.71 | 17.02 | 17.28 | 17.24 | 14.06 | passed |
| ENABLE_H | fall | CR against Cpred | ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 15.32 | 15.68 | 18.62 | 18.62 | -17.73 | passed |
| ENABLE_H | fall | settled against C | ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 14.56 | 14.37 | 17.28 | 17.24 | -15.72 | passed |
| ENABLE_VDDIO | rise | CR against Cpred | ENABLE_H=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1,PAD=1 | 2.142 | 1.963 | 2.35 | 2.35 | -8.872 | passed |
| ENABLE_VDDIO | rise | settled against C | ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=0,PAD=1 | 2.145 | 1.984 | 2.35 | 2.35 | -8.744 | passed |
| ENABLE_VDDIO | fall | CR against Cpred | ENABLE_H=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1,PAD=0 | 1.915 | 1.847 | 2.35 | 2.35 | -18.52 | passed |
| ENABLE_VDDIO | fall | settled against C | ENABLE_H=1,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 1.915 | 1.851 | 2.35 | 2.35 | -18.53 | passed |
| EN_VDDIO_SIG_H | rise | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=0,FILT_IN_H=1,INP_SEL_H=0,PAD=1 | 17.86 | 17.64 | 16.9 | 17.52 | 5.725 | passed |
| EN_VDDIO_SIG_H | rise | settled against C | ENABLE_H=1,ENABLE_VDDIO=1,FILT_IN_H=0,INP_SEL_H=0,PAD=1 | 17.87 | 17.73 | 16.9 | 17.52 | 5.778 | passed |
| EN_VDDIO_SIG_H | fall | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=0,FILT_IN_H=1,INP_SEL_H=1,PAD=0 | 14.62 | 13.69 | 16.89 | 17.34 | -13.45 | passed |
| EN_VDDIO_SIG_H | fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=1,FILT_IN_H=0,INP_SEL_H=1,PAD=1 | 14.3 | 13.7 | 16.9 | 17.52 | -15.35 | passed |
| FILT_IN_H | rise | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,INP_SEL_H=1,PAD=0 | 66.89 | 66.34 | 1732 | 1736 | -96.14 | passed |
| FILT_IN_H | rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,INP_SEL_H=1,PAD=1 | 66.89 | 66.34 | 1732 | 1736 | -96.14 | passed |
| FILT_IN_H | fall | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,INP_SEL_H=1,PAD=0 | 56.1 | 58.14 | 1732 | 1736 | -96.76 | passed |
| FILT_IN_H | fall | settled against C | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,INP_SEL_H=1,PAD=0 | 56.1 | 58.14 | 1732 | 1736 | -96.76 | passed |
| INP_SEL_H | rise | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,PAD=0 | 15.47 | 14.71 | 13.36 | 13.33 | 15.78 | passed |
| INP_SEL_H | rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,PAD=1 | 20.58 | 20.37 | 20.55 | 20.6 | 0.1614 | passed |
| INP_SEL_H | fall | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,PAD=1 | 16.53 | 18.75 | 20.54 | 20.6 | -19.49 | passed |
| INP_SEL_H | fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,PAD=1 | 16.53 | 18.75 | 20.54 | 20.6 | -19.49 | passed |
| PAD | rise | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1 | 187.3 | 191.3 | 248.6 | 249.1 | -24.66 | passed |
| PAD | rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=0 | 187.3 | 191.3 | 248.6 | 249.1 | -24.66 | passed |
| PAD | fall | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=1 | 204.4 | 202.6 | 246 | 246.4 | -16.9 | passed |
| PAD | fall | settled against C | ENABLE_H=0,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=1 | 205.5 | 204.7 | 248.5 | 249.1 | -17.33 | passed |
| PAD_A_ESD_H | rise | CR against Cpred | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1 | 139.3 | 136.2 | 246 | 246.4 | -43.36 | passed |
| PAD_A_ESD_H | rise | settled against C | ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=0 | 138.6 | 136.6 | 248.6 | 249.1 | -44.25 | passed |
| PAD_A_ESD_H | fall | CR against Cpred | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=0,FILT_IN_H=1,INP_SEL_H=1 | 151.4 | 147.5 | 239.7 | 239.6 | -36.82 | passed |
| PAD_A_ESD_H | fall | settled against C | ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=1,INP_SEL_H=1 | 151.7 | 149.4 | 248.5 | 249.1 | -38.94 | passed |
| PULLUP_H | rise | CR against Cpred | DISABLE_PULLUP_H=1 | 4.875 | 5.089 | 6.335 | 6.335 | -23.04 | passed |
| PULLUP_H | rise | settled against C | DISABLE_PULLUP_H=1 | 4.875 | 5.089 | 6.335 | 6.335 | -23.04 | passed |
| PULLUP_H | fall | CR against Cpred | DISABLE_PULLUP_H=1 | 5.567 | 5.422 | 6.341 | 6.34 | -12.21 | passed |
| PULLUP_H | fall | settled against C | DISABLE_PULLUP_H=1 | 5.567 | 5.422 | 6.341 | 6.34 | -12.21 | passed |

## Pins and states left out

These pins have no measured state.

| Pin | Reason |
|---|---|
| TIE_WEAK_HI_H | resistive: tied to VDDIO through the weak pull-up's resistor in every state, so its DC current flows through the whole window |
| AMUXBUS_A | not measured: joined to no device in the netlist |
| AMUXBUS_B | not measured: joined to no device in the netlist |

These states are left out of the measurement.

| Pin | State | Reason |
|---|---|---|
| PULLUP_H | DISABLE_PULLUP_H=0 | resistive: the enabled pull-up joins it to VDDIO, so its DC current flows through the whole window |
| TIE_WEAK_HI_H | every state | resistive: tied to VDDIO through the weak pull-up's resistor in every state, so its DC current flows through the whole window |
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

Ports joined by resistors only form an alias group. While one member of a group is measured, the members not measured are left open.

| Group | Port | From | Series resistance (ohm) | Measured |
|---|---|---|---|---|
| 1 | PAD | PAD | 0 | yes |
| 1 | PAD_A_ESD_H | PAD | 249.7 | yes |

## Error histogram

The histogram plots the error of 18 figures in bins of 10%, and leaves out 0 figures whose shipped value is 0. 2 figures above 100% are drawn in the bin just above 100%.

![error histogram of sky130_fd_io__top_xres4v2 at tt](sky130_fd_io__top_xres4v2__tt_histogram.png)
