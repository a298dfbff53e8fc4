# Pads

A pad is measured from the kit's netlist, its shipped Liberty of each corner and its entry in the pad mode table (imprint_pins/pads.toml). The shipped Liberty gives the pad's pins, their directions and their related power and ground pins, and its header gives the units, thresholds and supply voltages. Every input and inout pin is measured by both benches in every combination of its side inputs, the other pins being held or left open as the table says.

## Netlist and models

The pad's whole hierarchy is copied from sky130_fd_io.spice into each job folder, with the ESD nfet copy and the corner's section library of doc/models.md beside it. The copy and the section library are written once a pad and corner and copied into the other job folders.

A pad job holds one probe. With several probes in one deck every probe takes the time steps of all the others in a matrix that many times larger, which in trials here cost far more than the model loading it saves. The `job_size` of a `[[pad]]` entry sets this, and it is 1 unless given.

A `[[pad]]` entry may also set the charge bench's `options` and `settle_ramps` for that pad alone. configs/ci.toml runs xres4v2 at gmin 1e-10, because at the kit's 1e-12 ngspice needed many Newton iterations a time point in the resistor bench's 10 us windows of some INP_SEL_H states, in single-deck probes outside the repository, and such a job took minutes where the others took seconds. The static current that gmin adds across the junctions is removed like any static current, and PAD's C, C1 and C2 at the two values agree within 0.1% (tests/test_padnet.py::test_pad_gmin_leaves_charge). The first settle window is 200 ramps (33 ns), because PAD_A_ESD_H carries a tail far longer than a 6.7 ns window, which the estimate from that window misses (design review finding X4). From there the window grows as for any pin.

## Pad mode table

| Entry | Meaning |
|---|---|
| held | level of each input outside the measured pin's region, tied to its related power or ground pin |
| open | inout pins left unconnected while another pin is measured |
| modes | what each pin does, for the report |
| resistive | pins, or combinations of one pin, whose DC current flows through the whole window |
| unreachable | combinations that can't occur, each with its reason |

Every input of the shipped Liberty must be held, open, or a member of an alias group, and a pin that the table names must be a pin of the shipped Liberty and a port of the netlist. A pin that the shipped file lacks stops the run with its name.

## States

The side inputs of a pin come from the device graph (imprint_pins/graph.py): the ports that drive a gate in the pin's region, traced back to the ports. Each combination of them is one probe, in Gray-code order, and the held inputs keep the table's levels. Only the side inputs name the state in the results.

Ports joined by resistors only form an alias group, and xres4v2 has one, PAD and PAD_A_ESD_H at 249.7 ohm of poly. While one member is measured the others are left open, and where the group is a side input only its first member is driven. A table that holds two members of one group is refused.

## Pins left out

| Reason | xres4v2 |
|---|---|
| resistive in every state | TIE_WEAK_HI_H, tied to VDDIO through the weak pull-up |
| resistive in some states | PULLUP_H with DISABLE_PULLUP_H low, the pull-up being enabled |
| joined to no device in the netlist | AMUXBUS_A and AMUXBUS_B |

A state that fails one of the benches' own checks (the 1% agreement of rise and fall, the settle estimate, the 10% correction limit) is listed the same way, with the message of the check, and keeps the pad out of the written library. An ngspice failure still stops the run.

A resistive combination is not a capacitance measurement, because its DC current flows through the integration window and fails the 10% correction limit. A pin joined to no device has no charge to measure on the plain netlist. Each of these is listed in the report with its reason, has no comparison row and does not enter the kit median. A pad with such a pin is not written. Its candidate file still carries the pin, with direction and related pins and a comment giving the reason in place of capacitance, and is read back.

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
