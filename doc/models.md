# ESD nfet model copy

## Why the copy exists

The reset pad sky130_fd_io__top_xres4v2 has an ESD clamp, sky130_fd_io__signal_5_sym_hv_local_5term, whose device XI1 is a sky130_fd_pr__esd_nfet_g5v0d10v5 with w = 5.4 um and l = 0.6 um. In the kit, that device is a subcircuit in libs.tech/combined/continuous/models_fet.spice, read by the tt section of sky130.lib.spice. It has a single model card, sky130_fd_pr__esd_nfet_g5v0d10v5_model.0, whose bin covers l from 0.545 um to 1.05 um and w from 17.495 um to 105 um. No bin holds the clamp's 5.4 um, so ngspice stops with "could not find a valid modelname" before the operating point, and the pad cannot be simulated with the kit's models as they are.

## What is changed

imprint_pins.netlists.esd_model_copy follows the model library's .lib section to the file that defines the device and copies the device's subcircuit into the run folder under its own name. The only change is the lower width bound of the bin, which becomes wmin = 0. Every other line is the kit's, character for character, and the first line of the copy names the source file and section. The kit's files are never edited.

The bound is set to zero and not removed. ngspice takes a bin only from a card that gives all four of lmin, lmax, wmin and wmax, and a copy without wmin stops with the same "could not find a valid modelname". The length bounds and the upper width bound are the kit's.

Inside the kit's bin the copy and the kit agree. With w = 20 um, 3.3 V on drain and gate, the drain current through the copy matches the kit's to a relative 1e-9 (tests/test_padnet.py, test_esd_copy_agrees_with_kit_inside_bin).

## How the copy is read

The deck reads the kit's library first and the cell's netlist after it, so the copy has to win over a definition that ngspice has already seen. The table gives the result of each placement, run with ngspice-45 (tests/test_padnet.py, test_ngspice_resolves_two_definitions).

| Placement of the copy | Result |
|---|---|
| top level, after the .lib | the kit's definition is kept, with the warning "redefinition of .subckt ..., ignored" |
| inside the subcircuit that calls the device | the copy is used in that subcircuit, and subcircuits defined elsewhere still use the kit's |
| inside the caller, with m=1 on the call | the run stops with "Mismatch: N formal but N+1 actual params" |

imprint_pins.netlists.write_pad_copy therefore writes the pad's whole hierarchy and places an `.include` of the copy as the first statement of each subcircuit that calls the device. In sky130_fd_io__top_xres4v2 that is only sky130_fd_io__signal_5_sym_hv_local_5term. It also drops m=1 from those calls, since a call with m= stops the run as in the last row of the table. A multiplier of 1 is the default, so the circuit is unchanged, and any other multiplier on such a call stops write_pad_copy with an error.

With the copy, an operating point of the whole pad at tt converges. The supplies are at the voltage_map of the shipped tt header, and the inputs and PAD are tied low. The ngspice run of tests/test_padnet.py::test_xres4v2_operating_point took 10 to 11 s on its own, about as long as a deck with the single device, so most of it goes to reading the kit's library.

## Not measured yet: effect on a pin

The effect of the copy on the capacitance of a pin has not been measured. The runner does not yet prepare pad jobs with write_pad_copy (prepare() writes the single cell with write_copy), so no charge bench has run on sky130_fd_io__top_xres4v2 PAD. Without the copy the pad does not simulate at all, so there is no run without it to compare against. The reference for that pin is the shipped library sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib, which gives PAD a capacitance of 0.932414 pF.
