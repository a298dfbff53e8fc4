# Runs

A configuration is resolved into ngspice jobs, one per bench, cell or pad, corner and part, and the jobs run in a pool of worker processes. Each job is one ngspice process at a time, with one thread, in its own folder under build/RUN/jobs/.

| Key | Default | Meaning |
|---|---|---|
| workers | the cores of the process's affinity mask | workers of the pool, at most that many |
| [charge] max_points | 73,000 (CHARGE_MAX_POINTS) | time points that one charge-bench transient may take |
| [resistor] max_points | 23,000 (RESISTOR_MAX_POINTS) | time points that one resistor-bench transient may take |

## Pool

The pool takes as many workers as the cores that the process may use, which is its affinity mask (as set by `taskset` or a batch scheduler) and not the machine's count. A configuration may ask for fewer with `workers`. One that asks for more is capped to the mask, and the run prints a line that says so. The search for a pad's switch-level state groups uses a pool of the same size.

## Count limit

Every ngspice transient has a limit on its count of time points. The deck's control block gives it to ngspice as `stop after N` ahead of `tran`, and ngspice then ends the transient after N time points and still writes the raw file. A transient whose last time point falls short of its stop time fails its job, and the message gives the count and the time reached against the stop time. A transient that reaches its stop time passes, even at exactly N points. Each growth of the charge bench's settle window is a transient of its own with the same limit.

Each default is four times the largest count of a clean job of its bench, rounded up to the next thousand. The counts were read from the headers of the raw files that the clean jobs kept, in run ci of the code before the limit (at commit 4bebef2, the CI sample with xres4v2 whole and gpiov2's OUT, OE_N and PAD at the held levels) and in run gpiov2_tt repeated at that commit:

| Bench | Run ci | Run gpiov2_tt | Default |
|---|---|---|---|
| charge | 2,565 (xres4v2 PAD, one probe) | 18,165 (ENABLE_H with ENABLE_INP_H high, one probe) | 73,000 |
| resistor | 5,703 (a222oi_1, 64 probes in one job) | 5,254 (the same ENABLE_H state) | 23,000 |

The margin of four covers a job of the same kind whose states take more steps, while a transient that has gone wrong, such as the resistor-bench runs of gpiov2 ENABLE_INP_H and ENABLE_H with ENABLE_H low, which ran 35 minutes of CPU without an end in the first run gpiov2_tt and were stopped again after 20 minutes of CPU in the repeated one, stops after a few times the longest clean job. A configuration may set its own limit, as configs/step1ps.toml does (50,000 for the 1 ps steps of its second simulation, which take about 34,400 points).

A failed job of a core cell stops the run. A failed job of a pad is a listed miss of that pin and state, which keeps the pad out of the written library.

## Solver

The pads run with ngspice's default sparse solver. KLU (`.options klu`) ran gpiov2 OUT's charge job in 56 s of CPU against 82 s, but it stalled pad transients that the default solver ends in under a minute: ten of the first 45 xres4v2 charge jobs of a two-core CI run reached 11,000 time points by about 30 ns of their 167 ns (design review Q16), and gpiov2 PAD under hold with ENABLE_H low reached 11 ns of 173 ns in 4 minutes of CPU, where the default solver took 55 s for the whole transient (run diag of the same deck, outside the repository; design review H6). Run gpiov2_tt therefore runs without it.

## Progress

Each finished job prints one line, `measured` or `FAILED` with the job's name and figures, followed by the jobs done of those planned, the failed count, the wall time so far and an estimate of the time still to go. The estimate is the mean ngspice CPU time of the finished jobs, failed ones included, times the jobs left, over the workers, and never over more workers than there are jobs left. A job whose simulations were kept from before counts with almost no CPU time, so the first estimates of a resumed run are low.

## CI

tests/run.sh runs these stages in turn, and CI fails when any of them fails:

| Stage | Command | Checks |
|---|---|---|
| unit tests | `python -m pytest -n CORES` | the package's tests, in one process a core of the affinity mask |
| CI sample | `imprint-pins run configs/ci.toml` | the five core cells, xres4v2 whole and the listed gpiov2 states at tt, the read-back of every library, and the pending rows of every withheld pad |
| gpiov2 against its report | `imprint-pins recheck` | each figure of the gpiov2 report's largest and smallest states within 0.5% of the rerun |
| pool sizes | `imprint-pins run configs/pool1.toml`, `imprint-pins agree` | buf_8, ebufn_2 and mux2i_1 with a pool of one, within 0.5% of the sample's pool |
| signoff ring_core_ci | `signoff run signoff/ring_core_ci.toml` | the core library, with the faults |
| signoff pads_ci, pads_ci_alias | `signoff run signoff/pads_ci.toml` and `pads_ci_alias.toml` | the xres4v2 candidate, each member of PAD's alias group in one of them |
| pending list | `imprint-pins pending` | no accuracy-gate row stands |

Each fault of ring_core_ci runs a cut of the sample in run ci's folder (configs/ci_core.toml for the rebuilt library of the gate-length fault, configs/ci_fault_pins.toml for the patched core faults, and the sample cut to one xres4v2 pin by tests/faults/pad_fault.py), so in signoff's copy of the build no simulation runs again except the one the fault changes.

