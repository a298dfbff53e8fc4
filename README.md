# imprint-pins

imprint-pins measures the input and bidirectional pin capacitance of sky130 cells with ngspice by the charge method, and writes it as Liberty. Each pin is stepped from 0 to its supply and back in every state of the other inputs (and of the stored value of a flip-flop), and the pin current is integrated. The tool reports the smallest, average and largest capacitance over the states, with the state that sets each, and splits each edge's charge at the input threshold into the two receiver parts. A second bench drives every pin through a resistor, and each written library is read back against the results.

This release measures the five core cells sky130_fd_sc_hd__buf_8, __ebufn_2, __mux2i_1, __a222oi_1 and __sdfxtp_1 at tt (25 C, 1.80 V) with both benches, and writes one core Liberty file with their pin capacitance and the flip-flop's ff group. It also measures every input and inout pin of the pad sky130_fd_io__top_xres4v2 at tt in every combination of its side inputs, TIE_WEAK_HI_H with its pull-up's current sensed and removed, compares each with the kit's shipped Liberty, and writes a report and an error histogram. The pad's Liberty is written as a candidate, read back and judged by `signoff`, and it is kept out of the written library while a pin is not measured or a gate misses. The general-purpose pad sky130_fd_io__top_gpiov2 is measured whole at tt outside CI (configs/gpiov2_tt.toml), one probe per switch-level state group, and CI measures the states of OUT, OE_N and PAD that set the largest and smallest figures of its committed report, and holds each figure against that report within 0.5%. sky130_fd_io__top_gpio_ovtv2, the other corners and the NLDM tables are not built yet. Each of them has a row in signoff/pending.

## Set-up

On a fresh machine with the tools below, from the project's root. This runs the main job on the embedded default configuration and writes build/default/lib/:

    python3.11 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/imprint-pins run

This passes the tests (unit tests, the CI sample, its gpiov2 figures against their committed report, the core cells again with a pool of one worker, `signoff run` on what the sample wrote, and the pending list):

    python3.11 -m venv .venv && .venv/bin/pip install -e '.[test]' && PATH=$PWD/.venv/bin:$PATH bash tests/run.sh

`.ci/run` does the same, and checks for the tools first.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice (45) | every measurement, one process per cell and corner, in batch mode |
| the sky130A PDK under `$PDK_ROOT` | the combined model library, the cells' and pads' SPICE, the shipped Liberty and the LEF |
| `signoff` | the project's sign-off, run whole by CI on what it has just built |
| OpenSTA (`sta`) and Yosys | read the written Liberty, inside `signoff run` |
| Python 3.11 | the package, on numpy, scipy, pandas, liberty-parser and matplotlib, tested with pytest, whose unit tests run in one process a core with pytest-xdist |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that what failed is on signoff/pending and is not signed off.

## Use

    imprint-pins run [CONFIG]          characterise and write Liberty (default: the embedded configuration)
    imprint-pins pending [FILE]        print signoff/pending, and fail on a missed accuracy gate
    imprint-pins agree A B --within P  hold the rows of results.csv B against the same rows of A
    imprint-pins recheck REPORT RESULTS --cell PAD --within P
                                       hold a pad's charge rows in RESULTS against the smallest and largest
                                       figures of its committed REPORT

A run writes everything under build/RUN/: one folder per ngspice job (deck, netlist copy, the corner's section of the model library, the raw file of each simulation, log), results.csv with one row per pin, state, edge, corner and bench, selection.csv, receiver.csv (the receiver pairs of the largest-C1 and smallest-C1 states), gates.csv (every charge-bench edge against its resistor-bench partner), shipped__PAD__CORNER.csv (each pad figure against the shipped one), reports/ (a report and an error histogram per pad and corner), candidates/ and lib/. Each library is written to candidates/ first and read back, and only a library that passes is copied to lib/. A cell that misses the bench gate is left out of the library, and the run ends with an error that names it. A pad kept out for any reason, the bench gate included, must stand on signoff/pending under imprint-pins:pad:NAME with the figures that keep it out, as the run prints them, or the run ends with an error. A pad run on part of its pins is read back from candidates/samples/, so the candidate that signoff judges holds only pads run whole. The pool takes the cores of the process's affinity mask, and every ngspice transient stops at a count of time points (doc/runs.md). A repeated run skips ngspice for a deck that ran cleanly before with the same key, and measures every raw file afresh, so a change in the measuring code or a limit always reaches the results. The key hashes the deck, every file it includes (the netlist copy and the model library, section by section) and the ngspice version.

## Folders

| Folder | Contains |
|---|---|
| imprint_pins/ | the package, the cell catalogue (cells.toml), the pad mode table (pads.toml) and the embedded default configuration |
| decks/ | the charge and resistor bench deck templates |
| configs/ | run configurations (ci, its cuts ci_core and ci_fault_pins for the core faults, pool1, gpiov2_tt, the probe runs window4x, step1ps and ramp1 quoted in doc/charge-bench.md, tie_weak quoted in doc/pads.md, and pad_rule_tt and pad_ramp_quarter quoted in doc/resistor-bench.md) |
| signoff/ | signoff configurations (ring_core_ci for the core library, pads_ci and pads_ci_alias for the xres4v2 candidate), their limits files and the pending list |
| lib/ | the committed Liberty sample, written by `imprint-pins run configs/ci.toml` (run ci) |
| reports/ | the committed pad reports and error histograms, of run ci (xres4v2) and run gpiov2_tt (gpiov2, with its groups) |
| tests/ | unit tests, tests/cases (inputs written here), tests/fixtures (files from the kit), tests/faults (fault builds) |
| doc/ | the reference manual and the design review table |
