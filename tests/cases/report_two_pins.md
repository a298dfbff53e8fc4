# sky130_fd_io__top_gpiov2 at tt

This report comes from imprint-pins run configs/gpiov2_tt.toml (run gpiov2_tt).

## Written against shipped, CR beside C

### OUT

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| rise_capacitance | 37.42 | 11.23 | -69.98 | 11.23 (A=0,B=1, rise) | 11.23 | 11.23 (A=0,B=1, rise) | no | yes |
| fall_capacitance | 36.17 | 11.23 | -68.94 | 11.23 (A=0,B=1, fall) | 11.23 | 11.23 (A=0,B=1, fall) | no | yes |

| Edge | Largest gap | State | CR (fF) | Cpred (fF) | C (fF) | Settled (fF) | CR against C (%) | Gate |
|---|---|---|---|---|---|---|---|---|
| rise | CR against Cpred | A=0,B=1 | 10.94 | 11.45 | 11.23 | 11.23 | -2.576 | passed |

### PAD

| Figure | Shipped (fF) | Written (fF) | Error (%) | Smallest (fF) | Average (fF) | Largest (fF) | Optimistic for max | Optimistic for min |
|---|---|---|---|---|---|---|---|---|
| capacitance | 1117 | 608.3 | -45.55 | 571.6 (A=1,B=0,C@hold=1, fall) | 588.5 | 608.3 (A=0,B=0, rise) | no | yes |

## Pins and states left out

| Pin | State | Reason |
|---|---|---|
| OE_N | - | not in this run's pin set |
