# Pads

A pad is measured from the kit's netlist, its shipped Liberty of each corner and its entry in the pad mode table (imprint_pins/pads.toml). The shipped Liberty gives the pad's pins, their directions and their related power and ground pins, and its header gives the units, thresholds and supply voltages. Every input and inout pin is measured by both benches in every combination of its side inputs, the other pins being held or left open as the table says.

## Netlist and models

The pad's whole hierarchy is copied from sky130_fd_io.spice into each job folder, with the ESD nfet copy and the corner's section library of doc/models.md beside it. The copy and the section library are written once a pad and corner and copied into the other job folders.

A pad job holds one probe. With several probes in one deck every probe takes the time steps of all the others in a matrix that many times larger, which in trials here cost far more than the model loading it saves. The `job_size` of a `[[pad]]` entry sets this, and it is 1 unless given. A pin with more probes than one job holds runs in further jobs (tests/test_split.py::test_one_group_more_than_a_job_holds). On gpiov2 a first start of run gpiov2_tt with four probes a job had no job done after 315 s of CPU each, where a job of one probe takes about 50 s, so that run also holds one probe a job.

A `[[pad]]` entry may also set the charge bench's `options` and `settle_ramps` for that pad alone. configs/ci.toml runs xres4v2 at gmin 1e-10, because at the kit's 1e-12 ngspice needed many Newton iterations a time point in the resistor bench's 10 us windows of some INP_SEL_H states, in single-deck probes outside the repository, and such a job took minutes where the others took seconds. The static current that gmin adds across the junctions is removed like any static current, and PAD's C, C1 and C2 at the two values agree within 0.1% (tests/test_padnet.py::test_pad_gmin_leaves_charge). The first settle window is 200 ramps (33 ns), because PAD_A_ESD_H carries a tail far longer than a 6.7 ns window, which the estimate from that window misses (design review finding X4). From there the window grows as for any pin.

## Pad mode table

| Entry | Meaning |
|---|---|
| held | level of each input outside the measured pin's region, tied to its related power or ground pin |
| open | inout pins left unconnected while another pin is measured |
| modes | what each pin does, for the report |
| resistive | pins, or combinations of one pin, whose DC current flows through the whole window |
| unreachable | combinations that can't occur, each with its reason |
| depth | stages from the pin whose levels key a switch-level group; a table without it runs every combination |
| order | inputs in the order they are split, with PORT@hold for a latched level from before the hold |
| hold | the hold input, its holding level and the inputs it latches |
| budget | switch-level evaluations a pin may spend on its groups |
| drive_modes | what each DM[2:0] code puts on PAD, for the report |

Every input of the shipped Liberty must be held, open, or a member of an alias group, and a pin that the table names must be a pin of the shipped Liberty and a port of the netlist. A pin that the shipped file lacks stops the run with its name.

## States

The side inputs of a pin come from the device graph (imprint_pins/graph.py): the ports that drive a gate in the pin's region, traced back to the ports. Each combination of them is one probe, in Gray-code order, and the held inputs keep the table's levels. Only the side inputs name the state in the results.

A table that sets a depth (gpiov2) runs one probe per switch-level group instead (imprint_pins/switchlevel.py). Each transistor drives with its W/L times a conductance per square (1e-4 S for an nfet, 4e-5 S for a pfet), devices in series add their resistances, a level passed through the other polarity keeps a quarter, and a node takes a level only where the sure drive to it is at least twice the drive to the other level through devices that may be on. A node cut off from every driver floats and keeps its charge. The key of a combination is the levels of the pin's near nodes: its own channel-connected component with the gates of the devices on it, and the components it drives to the table's depth. The pin goes low, high and low again, so a latch the pin itself opens keeps what it saw.

The combinations are found as cubes, breadth first. An input is split only where it can reach an undecided near node, in the table's order, an input that decides or shrinks a child first, with the others left unknown. A cube decided with inputs still unknown stands for all their combinations, and cubes with one key form a group, measured at one representative combination (the held level where the cube leaves an input free). A cube in which the pad itself holds the pin with the pin left open is listed as driven and not measured. A cube still undecided after two splits in a row that helped no child, or when the pin's evaluation budget is spent, runs as one, and the pin is then sampled. A pad with a sampled pin is kept out of the written library.

Under hold (HLD_H_N low on gpiov2) each latched side input X also takes the level it had before the hold, X@hold. The evaluation and the deck's preamble first set those levels with the hold released, then set the hold, and only then move the latched inputs to their own levels, so the latch never sees both move at once. The measured pin's own latched level is the bench's first level, 0. The report lists each group's cubes in PAD__CORNER_groups.md.

Ports joined by resistors only form an alias group, and xres4v2 has one, PAD and PAD_A_ESD_H at 249.7 ohm of poly. While one member is measured the others are left open, and where the group is a side input only its first member is driven. A table that holds two members of one group is refused. gpiov2 has one too, {PAD, PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H}, with 156.2 ohm from PAD to each ESD member and an unknown resistance to PAD_A_NOESD_H. Ports on the measured pin's own channel (the alias members, and the analog buses behind their switches) are left open as well.

## Pins left out

| Reason | xres4v2 |
|---|---|
| resistive in every state | TIE_WEAK_HI_H, tied to VDDIO through the weak pull-up |
| resistive in some states | PULLUP_H with DISABLE_PULLUP_H low, the pull-up being enabled |
| joined to no device in the netlist | AMUXBUS_A and AMUXBUS_B |

A state that fails one of the benches' own checks (the 1% agreement of rise and fall, the settle estimate, the 10% correction limit) is listed the same way, with the message of the check, and keeps the pad out of the written library. So is a pad state whose ngspice run fails or is stopped, while an ngspice failure on a core cell stops the run. A repeated run takes a clean simulation from any job folder of the run that holds its key, so a state that the plan has moved to another job is not simulated again.

A resistive combination is not a capacitance measurement, because its DC current flows through the integration window and fails the 10% correction limit. A pin joined to no device has no charge to measure on the plain netlist. Each of these is listed in the report with its reason, has no comparison row and does not enter the kit median. A pad with such a pin is not written. Its candidate file still carries the pin, with direction and related pins and a comment giving the reason in place of capacitance, and is read back.

A pad run on part of its pins (the gpiov2 sample of run ci) can never be written. It is read back from a file of its own under build/RUN/candidates/samples/, so the candidate file holds only the pads run on every pin, and signoff judges every cell in it.

## Comparison and kit gate

The written figures are compared with the shipped ones of the same corner, converted by the shipped file's unit. rise_capacitance and fall_capacitance are compared where the shipped pin has both, `capacitance` where that is all it has, and the header's default pin capacitance, labelled as such, where it has none. The kit gate is the median absolute error over these figures at one corner, at most 25% on the kit's plain netlists.

A pad is copied into the written pad library only when every pin is measured, the bench gate is met and the kit median is within its bound. A pad that is kept out must stand on signoff/pending under imprint-pins:pad:NAME, with the median as the run prints it when the median misses and with the count of failed states of each pin ("4 states of PAD"), and the run fails while that row is missing or gives other figures. The run does not fail on the kit median itself, because the plain netlists carry no junction areas or wiring. A bench-gate miss fails the run as for the core cells.

## Report

Each pad and corner gets build/RUN/reports/PAD__CORNER.md and an error histogram beside it. The report gives, for each compared figure, the shipped and written values, the error, the smallest, average and largest measured value with its state and edge, and whether the shipped value is optimistic for max or for min analysis. It also gives CR beside C at the largest bench disagreements, every pin and state left out with its reason, each pin's side inputs and state count, and the alias groups with their series resistance.

## xres4v2 at tt

Run ci (`imprint-pins run configs/ci.toml`) measures 218 of the 226 planned states of xres4v2 with both benches, and its report is committed as reports/sky130_fd_io__top_xres4v2__tt.md with the histogram beside it. Every measured row passes the bench gate. The kit median error over the 18 compared figures is 73.3%, against the specification's 25% for plain netlists, so the pad is withheld and stands on signoff/pending.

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

On the plain netlist every pin but FILT_IN_H reads below the shipped value, because the kit's pad netlists give the transistors no junction areas and hold no wiring. FILT_IN_H with INP_SEL_H high charges the reset filter's capacitance through its resistor, a tail of about a microsecond, so its full-swing C is 1.7 pF while its CR, the load a driver sees at its delay threshold, is under 70 fF. With INP_SEL_H low it is 1.9 fF. The shipped 9.4 fF lies inside that range, so it is optimistic for both analyses.

## gpiov2 at tt

Run ci measures OUT, OE_N and PAD of gpiov2 at the held levels of its pad mode table with both benches, a sample, so no gpiov2 Liberty is written from it. Every row passes the bench gate, PAD at a bench resistor of 280 ohm. configs/pool1.toml measures the same three pins with a pool of one worker, and tests/run.sh holds its 24 figures (C, Cpred and the settled charge of each pin, edge and bench) within 0.5% of run ci's pool of eight.

| Pin | Shipped (fF) | C (fF, rise / fall) | CR (fF, rise / fall) | Error |
|---|---|---|---|---|
| PAD | 1117 (capacitance) | 608.3 / 608.3 | 423.5 / 481.8 | -45.6% |
| OUT | 37.42 / 36.17 | 11.23 / 11.23 | 10.94 / 9.187 | -70.0% / -68.9% |
| OE_N | 25.21 / 24.02 | 8.884 / 8.884 | 8.613 / 7.236 | -64.8% / -63.0% |

The kit median over these five figures is 64.8%.

Run gpiov2_tt (`imprint-pins run configs/gpiov2_tt.toml`, six workers) measures every input and inout pin of gpiov2 with both benches, one probe a group, and its report is committed as reports/sky130_fd_io__top_gpiov2__tt.md with the groups file and the histogram beside it. It ran in two parts. The first ran 506 of the 508 jobs in 110 minutes of wall time, 456 of them measured with 28,219 s of ngspice CPU (the 50 jobs that failed a bench check are not in that sum). Its last two jobs, resistor-bench runs of ENABLE_INP_H and ENABLE_H with ENABLE_H low, had each run 35 minutes of CPU with no end when they were stopped, and that stopped the run, because an ngspice failure then stopped a pad's run too. The second part, after pad failures became listed misses, took every simulation of the first from its job folders, ran the two again until they were stopped after 6 minutes each, and wrote the report; the report's time line, 807 s of wall and 750 s of ngspice CPU, is that part's.

| Pin | Groups | Measured | Run as one, undecided | Driven |
|---|---|---|---|---|
| PAD | 117 | 66 with 3 further members | 62 | 54 |
| PAD_A_ESD_0_H, PAD_A_ESD_1_H | 107 each | 51 each | 50 each | 56 each |
| PAD_A_NOESD_H | 106 | 50 | 49 | 56 |
| ENABLE_VDDIO | 9 | 9 | 6 | 0 |
| ENABLE_H | 4 | 4 | 0 | 0 |
| ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VSWITCH_H, HLD_H_N | 2 each | 2 each | 0 | 0 |
| the other 13 core-side controls | 1 each | 1 each | 0 | 0 |
| AMUXBUS_A, AMUXBUS_B | held levels only | 1 each | | |

PAD has 19 side inputs, so 2^18 combinations out of hold and 2^18 times 2^12 under hold with the 12 latched levels from before it, 1,074,003,968 in all. A latched core-side control is not its own side input, which leaves it 537,133,056. The report gives the count for every pin.

Every written figure but one is below the shipped value, so the shipped values are optimistic for min analysis. HLD_H_N falling reads 5.123 fF against 5.053 fF shipped, optimistic for max by 1.4%. PAD reads 571.6 to 608.3 fF against 1117 fF shipped, and PAD_A_* fall back to the header's default of 0 and read the same as PAD, so their default is optimistic for max. The kit median error is 62.9%.

Two members of PAD's largest group, 905,969,664 combinations under hold, read 608.3 fF and 571.8 fF, 6.2% apart, so the merging of that group does not hold at depth 1 (design review V3 and G2); the second largest agrees within 0.0001%, and the third was not compared, because one member failed. The bench gate misses on one state of PAD_A_ESD_1_H (DM=000, OE_N low, ENABLE_VDDIO low) by 10.9%. 50 states fail a bench check: 14 of PAD and 12 of each other alias member with the driver latched on under hold, whose charge has the wrong sign, and the two stopped runs. The pad stands on signoff/pending with these figures.
