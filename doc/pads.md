# Pads

A pad is measured from the kit's netlist, its shipped Liberty of each corner and its entry in the pad mode table (imprint_pins/pads.toml). The shipped Liberty gives the pad's pins, their directions and their related power and ground pins, and its header gives the units, thresholds and supply voltages. Every input and inout pin is measured by both benches in every combination of its side inputs, the other pins being held or left open as the table says.

## Netlist and models

The pad's whole hierarchy is copied from sky130_fd_io.spice into each job folder, with the ESD nfet copy and the corner's section library of doc/models.md beside it. The copy and the section library are written once a pad and corner and copied into the other job folders.

A pad job holds one probe. With several probes in one deck every probe takes the time steps of all the others in a matrix that many times larger, which in trials here with eight xres4v2 probes in one deck cost far more than the model loading it saves. The `job_size` of a `[[pad]]` entry sets this, and it is 1 unless given. A pin with more probes than one job holds runs in further jobs (tests/test_split.py::test_one_group_more_than_a_job_holds). Run ci plans xres4v2's 226 probes as 452 jobs of one probe, one in each bench (tests/test_configs.py::test_ci_processes_by_bench_and_job_size). On gpiov2 a first start of run gpiov2_tt with four probes a job had no job done after 315 s of CPU each, where a job of one probe takes about 50 s, so that run also holds one probe a job.

A `[[pad]]` entry may also set the charge bench's `options` and `settle_ramps` for that pad alone. configs/ci.toml runs xres4v2 at gmin 1e-10, because at the kit's 1e-12 ngspice needed many Newton iterations a time point in the resistor bench's 10 us windows of some INP_SEL_H states with PAD high, in single-deck probes outside the repository, and such a job took minutes where the others took seconds. The static current that gmin adds across the junctions is removed like any static current, and PAD's C, C1 and C2 at the two values agree within 0.1% (tests/test_padnet.py::test_pad_gmin_leaves_charge, which prints a difference of 0.004%). The first settle window is 200 ramps (33 ns), because PAD_A_ESD_H carries a tail far longer than a 6.7 ns window, which the estimate from that window misses (design review finding X4). From there the window grows as for any pin.

## Pad mode table

| Entry | Meaning |
|---|---|
| held | level of each input outside the measured pin's region, tied to its related power or ground pin |
| open | inout pins left unconnected while another pin is measured |
| modes | what each pin does, for the report |
| resistive | pins, or combinations of one pin, whose DC current flows through the whole window |
| known_resistor | a pin's resistor of the pad to a supply, by instance and supply-side terminal, whose current the benches sense and remove |
| unreachable | combinations that can't occur, each with its reason |
| depth | stages from the pin whose levels key a switch-level group; a table without it runs every combination |
| order | inputs in the order they are split, with PORT@hold for a latched level from before the hold |
| hold | the hold input, its holding level and the inputs it latches |
| budget | switch-level evaluations a pin may spend on its groups |
| operating_points | combinations a pin may measure by operating points on the cubes the switch level leaves undecided (400 where not given) |
| drive_modes | what each DM[2:0] code puts on PAD with OE_N low |

Every input of the shipped Liberty must be held, open, or a member of an alias group, and a pin that the table names must be a pin of the shipped Liberty and a port of the netlist. A pin of the netlist that the shipped file lacks stops the run with its name (tests/test_pads.py::test_shipped_file_missing_a_netlist_pin), and a pad with no shipped Liberty for a configured corner stops it with the pad's name (test_pad_liberty_missing_corner). A compared pin with no measured row stops the comparison. In the table of a pad with switch-level groups, a resistive or unreachable rule that gives levels is refused.

sky130_fd_io__top_gpio_ovtv2 has no shipped Liberty. It is to take its corners from the configuration, its units and thresholds from the gpiov2 header of the same corner and the supplies of its uncovered pins from the pad mode table, and it is not built yet (imprint-pins:pad:sky130_fd_io__top_gpio_ovtv2).

## States

The side inputs of a pin come from the device graph (imprint_pins/graph.py): the ports that drive a gate in the pin's region, traced back to the ports. The region takes in the devices channel-connected to the pin through pass devices and resistors, so a transmission gate's enable and a latch's clock are side inputs (tests/test_graph.py::test_transmission_gate_enable, test_latch_clock_and_data), and a latched control is stored state that each probe sets in its own preamble. Each combination of them is one probe, in Gray-code order, and the held inputs keep the table's levels. Only the side inputs name the state in the results.

A table that sets a depth (gpiov2) runs one probe per switch-level group instead (imprint_pins/switchlevel.py). Each transistor drives with its W/L times a conductance per square (1e-4 S for an nfet, 4e-5 S for a pfet), devices in series add their resistances, a level passed through the other polarity keeps a quarter, and a node takes a level only where the sure drive to it is at least twice the drive to the other level through devices that may be on. Three nfets in series against one pfet are therefore a fight (tests/test_grouping.py::test_series_stack_against_a_pull_up). The drive to the other level counts only its strongest path, not the sum of parallel fingers, so a node can still be called decided where ngspice puts it between the rails (imprint-pins:review:stack_and_fingers). A node cut off from every driver floats and keeps its charge. The key of a combination is the voltage class of each of the pin's near nodes: its own channel-connected component with the gates of the devices on it, and the components it drives to the table's depth (1 on gpiov2). A decided node's class is its level, the supply its strongest drive comes from (for a 1, the rail's or input's voltage from the header, so 1.8 V and 3.3 V differ) and whether a transistor of the other polarity passed it on the way, a threshold voltage short of the rail; an undecided node is undecided and a floating one Z (tests/test_key.py). The pin goes low, high and low again, so a latch the pin itself opens keeps what it saw.

The combinations are found as cubes, breadth first. An input is split only where it can reach an undecided near node, in the table's order, an input that decides or shrinks a child first, with the others left unknown. A cube decided with inputs still unknown stands for all their combinations, and cubes with one key form a group, measured at one representative combination (the held level where the cube leaves an input free). A cube in which the pad itself holds the pin with the pin left open is listed as driven and not measured, with one group for each level. Only a path to a rail or an input drives it: the charge that a preamble step left on the pin's own channel, where the pin was set to the bench's first level, does not. A representative that the evaluation cannot decide runs, and if the driver or a pull resistor is on in it, the bench's own checks (the static currents and the 1% agreement of rise and fall) fail it. A cube still undecided after two splits in a row that helped no child, or when the pin's evaluation budget is spent (2000 on gpiov2, 3000 in the earlier run gpiov2_tt), runs as one, and the pin is then sampled. A pad with a sampled pin is kept out of the written library.

The cubes that the switch level leaves undecided are then split by operating points in ngspice (imprint_pins/operating.py), one session a pin in the planning pool, with the pad's netlist copy, the ESD model copy and the corner's models in build/operating/ under the run's build folder. A combination is measured with the pin held low and then high through a 1 ohm source, each input at its related supply. Under hold a short transient first writes the latches in the preamble's order and is read at both pin levels, because a plain operating point lets a closed latch follow its data through the off gate's leakage (tests/test_operating.py::test_latch_written_by_the_preamble_does_not_drive). The pin is driven where, held at one level, it takes more current than its swing over 100 kohm and not at the other. Otherwise each near node is classed by its voltage: a rail, a rail passed through a device of the other polarity (read off reference devices in the same deck), or between. A cube whose sample keeps its classes when each free input that reaches a near node is flipped is decided, and the others are split on the input that moved them. A cube that leaves the hold free is split on it first. Decided cubes with equal classes form a group of their own, never merged with a switch-level group, and driven cubes are listed by level and not measured. A state that the operating points find driven is never planned as a probe. Once a pin has measured its operating_points combinations (two operating points, or one transient under hold, each), a cube still undecided runs as one and the pin is sampled. The report gives, for each pin, the cubes decided at switch level and by operating points, the driven and undecided ones, the operating points spent, the analyses run and their ngspice CPU, the groups file repeats them, and the run prints one line a pin. A listed sample plans no groups and starts no session (tests/test_operating.py::test_listed_sample_starts_no_session).

Under hold (HLD_H_N low on gpiov2) each latched side input X also takes the level it had before the hold, X@hold. The evaluation and the deck's preamble first set those levels with the hold released, then set the hold, and only then move the latched inputs to their own levels, so the latch never sees both move at once (tests/test_grouping.py::test_latch_groups_by_the_level_before_the_hold, six cases). A single step that moves both still races, as it would in a real latch, and the switch-level result then depends on the order of the netlist (tests/test_grouping.py::test_latch_steps_keep_the_level_before_the_hold[group_latch_reordered], a strict xfail). A table that holds the hold input at its holding level is refused when the plan is made, because the preamble step that releases it would never reach the deck, and gpiov2 keeps HLD_H_N a side input. A measured pin that is itself latched (OUT, OE_N, DM[n] and the other latched controls of gpiov2) takes its own level from before the hold as a further variable, PIN@hold. The preamble drives the pin's source to that level while the hold is released and brings it back to 0 V, the bench's first level, in the step where the latched inputs move to their own levels, and the evaluation follows the same steps (tests/test_hold.py, on hold_own.spice, where the two latched levels of OUT give two states and the latch reads each). Under hold the static currents come from the transient and not from operating points, because the latches of an operating point hold whatever the solver finds (doc/charge-bench.md). The report lists each group's cubes in PAD__CORNER_groups.md.

In the report, each state names only the side inputs and PORT@hold levels that differ from the pad mode table's held levels, which are given once above each pin's tables, and a state at every held level reads held levels. results.csv and the groups file keep the full state names, and `imprint-pins recheck` matches a short state against the run's states read the same way (tests/test_report.py::test_recheck_reads_the_short_states).

After the groups have run, a second member of some groups is run as a further batch of charge-bench jobs and compared with the group's own state. A pin's checked groups are those that set its largest or smallest C on either edge, those that set its largest or smallest C1 (the state of the largest C1 gives the written receiver pair, and that of the smallest C1 the pair for min analysis), and its three largest groups by combination count. The second member is the first of the group's other combinations that the pad does not drive. The two must agree within 0.5% in C, C1 and C2 on each edge, the gap being taken over their mean. A pair further apart, a second member that fails in ngspice or a bench check, a group whose own run failed and a group of several combinations with no other undriven one keep the pad out of the written library, and the reason names the pin, both states, the figure and the gap. A group of one combination has no second member and is named in the report as not checked. The second members are not states of the pin, so they take no part in the selection, the bench gate or the written figures. A pad run on every combination has no groups and needs no check. A run of held or listed states forms no groups, so the check is not run there, and the report and the pad's reasons say so (tests/test_members.py).

The average over a pin's states weights each state by the number of combinations it stands for, so a group of 905,969,664 combinations under hold counts for that many and a combination that runs alone counts once. Core cells and pads run over every combination count each state once. A state of a pad with no count stops the selection with its name. The smallest and largest are plain extremes over the states, and the average state is the one nearest the weighted mean (tests/test_members.py::test_average_weighted_by_combinations). The report gives each group's combination count.

Ports joined by resistors only form an alias group, and xres4v2 has one, PAD and PAD_A_ESD_H at 249.7 ohm of poly. While one member is measured the others are left open, and where the group is a side input only its first member is driven. A table that holds two members of one group is refused. gpiov2 has one too, {PAD, PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H}, with 156.2 ohm from PAD to each ESD member and an unknown resistance to PAD_A_NOESD_H. Ports on the measured pin's own channel (the alias members, and the analog buses behind their switches) are left open as well. A source on another member would face the measured pin through the group's resistors, and its DC current would enter the charge. The alias groups and their series resistance come from the device graph (tests/test_graph.py::test_xres4v2, test_resistor_pair, test_parallel_resistors), and every deck of the xres4v2 jobs leaves the other members open (tests/test_pads.py::test_pad_decks_leave_alias_members_open, test_case_table_holding_both_alias_members). On gpiov2, PAD is a side input of the other pins, driven at 0 or 1, because an open PAD leaves their input path floating.

## Pins left out

| Reason | xres4v2 |
|---|---|
| resistive in some states | PULLUP_H with DISABLE_PULLUP_H low, the pull-up being enabled |
| joined to no device in the netlist | AMUXBUS_A and AMUXBUS_B |

PULLUP_H is therefore measured only in states with DISABLE_PULLUP_H high, and the report says so in a sentence above its tables.

A state that fails one of the benches' own checks (the 1% agreement of rise and fall, the settle estimate, the 10% correction limit) is listed the same way, with the message of the check, and keeps the pad out of the written library. So is a pad state whose ngspice run fails or is stopped, while an ngspice failure on a core cell stops the run. A repeated run takes a clean simulation from any job folder of the run that holds its key, so a state that the plan has moved to another job is not simulated again.

A resistive combination is not a capacitance measurement, because its DC current flows through the integration window and fails the 10% correction limit. A pin joined to no device has no charge to measure on the plain netlist. Each of these is listed in the report with its reason, has no comparison row and does not enter the kit median. A pad with such a pin is not written. Its candidate file still carries the pin, with direction and related pins and a comment giving the reason in place of capacitance, and is read back.

PULLUP_H is measured only with DISABLE_PULLUP_H high (tests/test_pads.py::test_xres4v2_plan).

AMUXBUS_A and AMUXBUS_B of xres4v2 are given 50.1 and 45.9 fF in the shipped file, so counting them would add four figures with an error of -100% to the kit median. The median of run ci misses its bound without them, and counting them would only raise it. The extraction of the next release gives these pins their wiring (imprint-pins:next:extraction).

## Known resistors

TIE_WEAK_HI_H reaches VDDIO through the pad's weak pull-up (Xweakpullup_q0, sky130_fd_io__xres_wpu: 250 ohm of poly and then sky130_fd_io__com_res_weak) in every state. The table declares that instance and its VDDIO terminal, so the jobs that measure the pin put a 0 V source between VDDIO and the instance and both benches take its current off the pin current (doc/charge-bench.md). The copies of the other jobs of the pad are left as the kit has them. The report names the resistor, its supply, its resistance from each bench's operating points and the charge removed on each edge.

The path from TIE_WEAK_HI_H to VDDIO holds only resistors, and sky130_fd_pr__res_generic_po has no capacitance in the models, so on the plain netlist the pin has no charge past the integrator's resolution. Run tie_weak (`imprint-pins run configs/tie_weak.toml`, TIE_WEAK_HI_H and PULLUP_H at tt, as run ci runs the pad) gives:

| Figure | Charge bench | Resistor bench |
|---|---|---|
| C, C1, C2, Cpred (fF) | 0 on both edges | |
| CR and settled charge (fF) | | 0 on both edges |
| charge left after the resistor's is removed | -2.5e-26 C rising, 1.6e-26 C falling | |
| resistor from the operating points | 4647 ohm | 4647 ohm |
| charge removed, rise / fall | -59.15 fC / -23,730 fC | -0.064 fC / -1.339 nC |
| resistor-bench swing | | 0.622 V (20 kohm bench resistor) |

Both edges pass the bench gate, and the shipped 91.87 fF rising and 171.8 fF falling are optimistic for min analysis. The static currents of the resistor bench's operating points, less the sense current, are 2.1e-13 A and 2.6e-13 A. The charge bench's operating point at 3.3 V gave 3.6e-13 A alike at gmin 1e-10, at ngspice's default gmin, and with reltol 1e-6 and abstol 1e-15, in single decks outside the repository. A hand estimate puts the rounding of 3.3 V in double precision across the 2 mohm metal resistors of sky130_fd_io__com_res_weak (500 S) at 3.6e-13 A, so these currents are taken as the operating point's rounding. Over the 10 us window they carry 2.6 aC, more than the integrator's 2 aC and less than the 12 aC that the correction resolves there, which is why abstol enters that resolution.

A pad run on part of its pins (the gpiov2 sample of run ci) can never be written. It is read back from a file of its own under build/RUN/candidates/samples/, so the candidate file holds only the pads run on every pin, and signoff judges every cell in it.

## Comparison and kit gate

The written figures are compared with the shipped ones of the same corner, converted by the shipped file's unit. rise_capacitance and fall_capacitance are compared where the shipped pin has both, `capacitance` where that is all it has, and the header's default pin capacitance, labelled as such, where it has none. The kit gate is the median absolute error over these figures at one corner, at most 25% on the kit's plain netlists.

tests/test_shipped.py compares figures with fixtures cut from the kit to xres4v2 DISABLE_PULLUP_H, which ships rise and fall, and to gpiov2 PAD, which ships only `capacitance` (1.117215 pF). Both give error rows, and the PAD fixture without its value falls back to the labelled header default. One error is worked by hand (test_error_by_hand, 6.7863%), and so is one row of the report (tests/test_report.py::test_error_by_hand).

A pad is copied into the written pad library only when every pin is measured, the bench gate is met and the kit median is within its bound. A pad that is kept out must stand on signoff/pending under imprint-pins:pad:NAME, with the median as the run prints it when the median misses and with the count of failed states of each pin ("4 states of PAD"), and the run fails while that row is missing or gives other figures. The run does not fail on the kit median itself, because the plain netlists carry no junction areas or wiring. A bench-gate miss fails the run as for the core cells.

sky130_fd_io__top_gpio_ovtv2 has no shipped Liberty, and a -55 C corner has no shipped value, so neither has a kit gate of its own. ovtv2 is copied at a corner only where gpiov2 is copied at that corner, and a pad is copied at a corner without a shipped Liberty only where it is copied at every coldest shipped corner of the same process (several ss corners of the kit share -40 C). Both must still pass their own gates. A corner without a shipped Liberty whose process has no shipped corner for the pad, or that is not colder than every one of them, stops the run. No run configuration holds ovtv2 or a -55 C corner yet.

## Report

Each pad and corner gets build/RUN/reports/PAD__CORNER.md and an error histogram beside it. The report gives, for each compared figure, the shipped and written values, the error, the smallest, average and largest measured value with its state and edge, and whether the shipped value is optimistic for max or for min analysis. It also gives CR beside C at the largest bench disagreements, every pin and state left out with its reason, each pin's side inputs and state count, the alias groups with their series resistance, and, under Members of checked groups, each checked group with why it was checked, its combination count, both members' C, C1 and C2 on each edge, the largest gap and whether it is within 0.5%.

## xres4v2 at tt

Run ci (`imprint-pins run configs/ci.toml`) measures 219 of the 227 planned states of xres4v2 with both benches, TIE_WEAK_HI_H among them (Known resistors above), and its report is committed as reports/sky130_fd_io__top_xres4v2__tt.md with the histogram beside it. No PAD state fails the 10% limit of the static-current correction (results.csv gives each correction_pct). Eight states, those of PAD and PAD_A_ESD_H with ENABLE_H high and ENABLE_VDDIO low, fail the 1% agreement of rise and fall C by 1.1% with the 33 ns first window, a slow tail that the settle estimate misses (imprint-pins:review:scale_free_tail). They are listed misses that keep the pad out, and no default stands in for them (tests/test_misses.py). At the bench resistors of the pad rule (doc/resistor-bench.md) every rising edge of PAD and of PAD_A_ESD_H misses the bench gate, PAD by up to 13.714 fF (8.73%) against 7.859 fF allowed, and every other row passes. The kit median error over the 20 compared figures, those of every measured pin, is 79.7%, against the specification's 25% for plain netlists, so the pad is withheld and stands on signoff/pending with these figures.

| Pin | Shipped (fF, rise / fall) | Largest measured (fF, rise / fall) | Optimistic for |
|---|---|---|---|
| PAD | 930.3 / 934.5 | 248.6 / 248.5 | min |
| PAD_A_ESD_H | 1782 / 2417 | 248.6 / 248.5 | min |
| FILT_IN_H | 9.441 / 9.463 | 1732 / 1732 | max and min |
| INP_SEL_H | 24.90 / 24.52 | 20.55 / 20.54 | min |
| ENABLE_H | 28.83 / 28.03 | 18.62 / 18.62 | min |
| EN_VDDIO_SIG_H | 32.96 / 31.46 | 16.90 / 16.90 | min |
| DISABLE_PULLUP_H | 18.73 / 17.92 | 10.25 / 10.25 | min |
| PULLUP_H | 109.5 / 136.2 | 6.335 / 6.341 | min |
| ENABLE_VDDIO | 17.49 / 17.37 | 2.350 / 2.350 | min |
| TIE_WEAK_HI_H | 91.87 / 171.8 | 0 / 0 | min |

On the plain netlist every pin but FILT_IN_H reads below the shipped value, because the kit's pad netlists give the transistors no junction areas and hold no wiring. FILT_IN_H with INP_SEL_H high charges the reset filter's capacitance through its resistor of about 200 kohm, a tail of about a microsecond, so its full-swing C is 1.7 pF while its CR, the load a driver sees at its delay threshold, is under 70 fF. With INP_SEL_H low it is 1.9 fF. The shipped 9.4 fF lies inside that range, so it is optimistic for both analyses. Every FILT_IN_H state settles, those with INP_SEL_H high in two growths of the window from the pad's first window of 200 ramps, where doubling from a 7 ns window would take about eight.

## gpiov2 at tt

Run ci measures gpiov2 at a fixed list of states with both benches: those that set the largest and smallest figures of OUT, OE_N and PAD in the committed report of run gpiov2_tt (one state each of OUT and OE_N, and two of PAD, both under hold with ENABLE_H low). It is a sample, so no gpiov2 Liberty is written from it, the member check is not run on it, and the pad is read back from a file of its own under candidates/samples/. tests/run.sh holds each figure that the report gives for these states against the rerun within 0.5% (`imprint-pins recheck`), so a change in the code that moves them fails CI until run gpiov2_tt is repeated. tests/test_configs.py::test_ci_states_are_the_committed_report_ends keeps the list equal to the report's ends, read against the report's held levels. A cut of run ci to OUT, OE_N and the four states that set PAD's smallest and largest figure on each edge (run cigp, outside the repository) gives a kit median error of 64.8%. The check that results do not depend on the pool's size runs on three core cells (configs/pool1.toml).

Because CI runs these states only, the cubes, the operating points, the member check and the driven listing never run in ngspice there, while the hold preamble runs in both of PAD's states. The grouping is tested on the netlists of tests/cases and on gpiov2's own netlist (tests/test_grouping.py, tests/test_key.py, tests/test_split.py), the operating points on tests/cases (tests/test_operating.py), and all of it runs whole in run gpiov2_tt.

Run gpiov2_tt (`imprint-pins run configs/gpiov2_tt.toml`, eight workers, at commit 5fe43c8) measures every input and inout pin of gpiov2 with both benches, one probe a group, and its report is committed as reports/sky130_fd_io__top_gpiov2__tt.md with the groups file and the histogram beside it. It took 11,136 s of wall time and 80,167 s of ngspice CPU: 12.5 minutes of planning (the operating points took 1,895 s of CPU over seven pins), 830 jobs of the groups in about 2.6 hours, and 80 member jobs in 15 minutes. That is over the two hours asked of it on eight cores.

| Pin | Groups | Run as one, undecided | Driven | Decided by operating points |
|---|---|---|---|---|
| PAD | 82 | 63 | 19 | 0 |
| PAD_A_ESD_0_H, PAD_A_ESD_1_H | 76 each | 57 each | 19 each | 0 |
| PAD_A_NOESD_H | 74 | 56 | 18 | 0 |
| AMUXBUS_A, AMUXBUS_B | 74 each | 74 each | 0 | 0 |
| ENABLE_VDDIO | 9 | 4 | 0 | 4 cubes |
| ENABLE_H | 4 | 0 | 0 | |
| ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VSWITCH_H, HLD_H_N | 2 each | 0 | 0 | |
| the other 13 core-side controls | 1 each | 0 | 0 | |

With the preamble's charge no longer read as a drive, the switch-level evaluation decides no cube of PAD, its alias members or the analog buses within 2000 evaluations a pin: the nodes of the analog switch (the VSWITCH pump gates and the buses behind it) stay undecided until nearly every analog control and its latched level is set, and the breadth-first split spends its count before it gets there (a plan of PAD alone at 3000 and at 12,000 evaluations, outside the repository, left 133 of 137 and 278 of 386 groups undecided). The 40 operating points a pin split the first cubes without deciding one on those pins, because a transient under hold costs about 4 s of CPU and a cube needs one a free input. Each of those groups is one run for its undecided combinations, and the pad is sampled.

PAD reads 570.8 to 608.3 fF against 1117 fF shipped. No state of PAD or its alias members fails with the driver on under hold, which 50 states did in the earlier run, because the static currents of a probe with a preamble now come from its own transient. The member check withholds the pad: two members of PAD's groups with OE_N low differ by 1.28% in C1 with ANALOG_EN low against high, and two members of the analog buses' groups by 6.9%, so ANALOG_EN moves those pins' load inside one sampled cube. The bench gate misses on PAD_A_ESD_1_H under hold with ENABLE_VDDIO low, CR 24.05 fF below Cpred rising. Two states of AMUXBUS_B fail in ngspice (timestep too small at the first edge) and three resistor-bench runs of ENABLE_H and ENABLE_INP_H reach the count limit. The kit median error is 62.9%, and the pad stands on signoff/pending with these figures.

### PAD's largest group

In the earlier run gpiov2_tt, two members of PAD's largest group, 905,969,664 combinations under hold, read 608.3 fF and 571.8 fF, 6.2% apart, so the merging of that group does not hold at depth 1 (design review V3 and G2); the second largest agrees within 0.0001%, and the third was not compared, because one member failed. The bench gate misses on one state of PAD_A_ESD_1_H (DM=000, OE_N low, ENABLE_VDDIO low) by 10.9%. 50 states fail a bench check: 14 of PAD and 12 of each other alias member with the driver latched on under hold, whose charge has the wrong sign, and the two stopped runs. The two members differ in ENABLE_H (0 in the smaller, 1 in the larger) and ENABLE_VDDIO, with every latched control at its live level. Both were run again with the charge bench of commit b52bc04 (run diag, outside the repository: 571.8 and 608.3 fF, C1 382.3 and 385.6 fF, C2 761.4 and 831.1 fF rising), and every node of PAD's region was saved just before the rising edge (PAD low) and before the falling edge (PAD high). They differ only in the input buffer of the VDDIO domain, Xipath_q0/XI106:

| Node | ENABLE_H low, PAD low / high (V) | ENABLE_H high, PAD low / high (V) |
|---|---|---|
| Xbuf_q0/fbk2, Xbuf_q0/net103 (hysteresis feedback) | 0.41 / -0.34 | 3.30 / 3.30 |
| Xbuf_q0/in_b | 2.03 / 0.00 | 3.30 / 0.00 |
| Xbuf_q0/fbk | 0.41 / 0.00 | 2.26 / 0.00 |
| Xbuf_q0/net138 | 2.61 / 1.03 | 3.30 / 3.30 |
| out_vddio | 0.00 / 0.00 | 0.00 / 3.30 |

With ENABLE_H low the buffer is off and its feedback nodes float, and with ENABLE_H high it follows PAD, so its Miller charge adds to C2, above the threshold. fbk2, net103, in_b and fbk are near nodes of PAD at depth 1, and the switch-level evaluation reads them Z and 0 in the first member and 1 in the second. The key still merged the two, because every cube under hold was keyed as driven at 0 before its near nodes were read: the preamble sets PAD to the bench's first level with the hold released, the charge that step leaves on PAD's own resistor network (the ESD and alias resistors) was kept into the step with PAD open, and the evaluation read that charge as the pad holding PAD low. The sample of that "driven" group was then not found driven by the plan's own check, so it ran, for all 13 cubes under hold. The key now ignores charge on the pin's own channel when it asks whether the pad drives the pin, and the two members fall in different groups (tests/test_key.py::test_gpiov2_members_that_read_571_and_608_ff_fall_apart).

