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

With the copy, an operating point of the whole pad at tt converges. The supplies are at the voltage_map of the shipped tt header, and the inputs and PAD are tied low. 

## Effect on a pin

The device's share of a pin was measured on sky130_fd_io__top_xres4v2 PAD at tt, in the state with every side input low (ENABLE_H, ENABLE_VDDIO, EN_VDDIO_SIG_H, FILT_IN_H and INP_SEL_H at 0). The charge bench ran the job with the pad's settings of configs/ci.toml (gmin 1e-10, a first window of 200 ramps) once as prepared and once with the call of the copied device taken out of sky130_fd_io__signal_5_sym_hv_local_5term. The pad calls that clamp four times, in sky130_fd_io__gpio_buf_localesd, so the second run has none of the four devices. With the call gone, the copy is read but used nowhere.

| Edge | C with the device (fF) | C without it (fF) | Difference (fF) | Share of C |
|---|---|---|---|---|
| rise | 246.059 | 242.326 | 3.734 | 1.52% |
| fall | 245.968 | 242.235 | 3.733 | 1.52% |

The share is taken of the C with the device. The numbers were printed by tests/test_padnet.py::test_esd_copy_effect_on_pad, which also prints C1 and C2 of each edge. The comparison of the measured PAD capacitance with the 0.932414 pF of the shipped library sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib is in the pad report (Pads, section Report).

## Section library

Each job folder also holds models.lib, a library of one section, which is the selected corner's section of the kit's combined library with its include paths made absolute. ngspice reads the includes of every section of a file named by `.lib` before it keeps the one asked for, so a deck that names sky130.lib.spice spends most of a short process's time on sections it never uses, as single-deck probes outside the repository showed. The copy holds the section's own lines, so every model and parameter is the kit's, and the run key still follows each include into the kit's files, models.lib's own included (tests/test_section.py::test_run_key_follows_the_copy_into_the_kit). It is written by imprint_pins.netlists.section_library. The pad's figures with the section library are those of the combined library to 0.02% (tests/test_padnet.py::test_esd_copy_effect_on_pad).
