import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from imprint_pins.agree import AgreeError, compare_report, report_figures
from imprint_pins.compare import SHIPPED_COLUMNS, bench_gate, compare_shipped, shipped_pins
from imprint_pins.known import KnownResistor
from imprint_pins.pads import PadPlan
from imprint_pins.report import ReportError, bin_edges, number, write_report
from imprint_pins.selection import select
from imprint_pins.states import ProbePlan, StateError, short_state

XRES = Path(__file__).parent / "fixtures" / "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.disable_pullup.lib"
PAD = "sky130_fd_io__top_xres4v2"
COMMAND = "imprint-pins run configs/ci.toml (run ci)"
TIMING = {"run": "ci", "cpu_s": 2354.2, "wall_s": 310.4}
PNG = b"\x89PNG\r\n\x1a\n"

# pin, state, edge, C, Cpred, CR, settled, in fF
BENCHES = [
    ("DISABLE_PULLUP_H", "ENABLE_H=0", "rise", 17.5, 17.8, 18.9, 17.6),
    ("DISABLE_PULLUP_H", "ENABLE_H=1", "rise", 21.0, 21.2, 21.5, 22.4),
    ("DISABLE_PULLUP_H", "ENABLE_H=0", "fall", 16.2, 16.2, 16.2, 16.2),
    ("DISABLE_PULLUP_H", "ENABLE_H=1", "fall", 15.4, 15.4, 15.4, 15.4),
    ("PAD", "INP_SEL_H=0", "rise", 900.0, 900.0, 900.0, 900.0),
    ("PAD", "INP_SEL_H=1", "rise", 905.0, 905.0, 905.0, 905.0),
    ("PAD", "INP_SEL_H=0", "fall", 898.0, 898.0, 898.0, 898.0),
    ("PAD", "INP_SEL_H=1", "fall", 903.0, 903.0, 903.0, 903.0),
]

LISTED = [
    ("TIE_WEAK_HI_H", "-", "resistive: tied to VDDIO through the weak pull-up's resistor in every state"),
    ("PULLUP_H", "DISABLE_PULLUP_H=0", "resistive: the enabled pull-up joins it to VDDIO"),
    ("PULLUP_H", "DISABLE_PULLUP_H=1", "unreachable: a made-up reason that leaves PULLUP_H unmeasured"),
    ("PAD", "INP_SEL_H=1,FILT_IN_H=1", "unreachable: a made-up state left out of a measured pin"),
]


def results():
    rows = []
    for pin, state, edge, c, cpred, cr, settled in BENCHES:
        where = {"cell": PAD, "pin": pin, "corner": "tt", "state": state, "edge": edge}
        rows.append(dict(where, bench="charge", c_ff=c, cpred_ff=cpred, settled_ff=np.nan))
        rows.append(dict(where, bench="resistor", c_ff=cr, cpred_ff=np.nan, settled_ff=settled))
    return pd.DataFrame(rows)


def pad_row():
    # PAD has no shipped capacitance and takes the header's default of 0
    return {"cell": PAD, "pin": "PAD", "corner": "tt", "figure": "capacitance", "written_ff": 904.0,
            "shipped_ff": 0.0, "source": "library default", "error_pct": math.inf,
            "smallest_ff": 898.0, "smallest_state": "INP_SEL_H=0", "smallest_edge": "fall", "average_ff": 901.5,
            "largest_ff": 905.0, "largest_state": "INP_SEL_H=1", "largest_edge": "rise",
            "optimistic_max": True, "optimistic_min": False}


def inputs(tmp_path):
    frame = results()
    selected = select(frame[frame["bench"] == "charge"])
    pullup = compare_shipped(selected[selected["pin"] == "DISABLE_PULLUP_H"], shipped_pins(XRES, PAD), PAD, "tt")
    comparison = pd.concat([pullup, pd.DataFrame([pad_row()])], ignore_index=True)
    plan = PadPlan(
        rows=[ProbePlan("DISABLE_PULLUP_H", {"ENABLE_H": level}) for level in (0, 1)]
        + [ProbePlan("PAD", {"INP_SEL_H": level}) for level in (0, 1)],
        listed=list(LISTED),
        side={"DISABLE_PULLUP_H": ["ENABLE_H"], "PAD": ["INP_SEL_H"], "PULLUP_H": ["DISABLE_PULLUP_H"]},
        # the second group is made up, with a resistance the graph could not settle
        aliases=[[("PAD", 0.0), ("PAD_A_ESD_H", 249.7)], [("FILT_IN_H", 0.0), ("INP_SEL_H", None)]],
        checks=("every combination of side inputs runs as a state of its own, so there is no group to check", False),
    )
    return {"folder": tmp_path / "report", "pad": PAD, "corner": "tt", "comparison": comparison,
            "selected": selected, "gates": bench_gate(frame), "plan": plan, "median": 10.85, "bound": 25.0,
            "withheld": [], "command": COMMAND, "timing": dict(TIMING)}


def grouped(arguments):
    """Groups on the plan, with PAD given three side inputs although its measured rows set INP_SEL_H only."""
    plan = arguments["plan"]
    plan.side["PAD"] = ["ENABLE_H", "FILT_IN_H", "INP_SEL_H"]
    plan.groups = {
        "DISABLE_PULLUP_H": [("ENABLE_H=0", ["ENABLE_H=0"], ""),
                             ("ENABLE_H=1", ["ENABLE_H=1"], "undecided: a made-up reason to run alone")],
        "PAD": [("INP_SEL_H=0", ["INP_SEL_H=0"], ""), ("INP_SEL_H=1", ["INP_SEL_H=1 FILT_IN_H=1"], "")],
    }
    return arguments


def report(tmp_path, **changes):
    arguments = inputs(tmp_path)
    arguments.update(changes)
    path = write_report(**arguments)
    return path, path.read_text().splitlines()


def row_of(lines, *cells):
    start = "| " + " | ".join(cells) + " |"
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, f"{start} is in the report {len(found)} times"
    return found[0]


def part(lines, heading):
    """The lines under a heading, up to the next heading of any level."""
    start = lines.index(heading) + 1
    ends = [index for index in range(start, len(lines)) if lines[index].startswith("#")]
    return lines[start:ends[0] if ends else len(lines)]


def table_rows(lines):
    """Table rows of lines, headers left out."""
    following = lines[1:] + [""]
    return [line for line, below in zip(lines, following) if line.startswith("| ") and not below.startswith("|---")]


# the report

def test_written(tmp_path):
    path, lines = report(tmp_path)

    assert path == tmp_path / "report" / f"{PAD}__tt.md"
    assert lines[0] == f"# {PAD} at tt"
    assert [line for line in lines[1:] if line][:3] == [
        f"This report comes from {COMMAND}.",
        "Run ci took 310 s of wall time and 2,354 s of ngspice CPU time.",
        "Verdict: written, median error 10.85% against the specification's 25%.",
    ]


def test_withheld(tmp_path):
    reasons = ["PULLUP_H has no measured state", "median error 61.2% above the bound"]
    _, lines = report(tmp_path, median=61.2, withheld=reasons)

    assert ("Verdict: withheld (PULLUP_H has no measured state; median error 61.2% above the bound), "
            "median error 61.2% against the specification's 25%.") in lines


def test_error_by_hand(tmp_path):
    _, lines = report(tmp_path)

    # (21.000 - 18.729) / 18.729 = 2.271 / 18.729 = 12.13 %
    pin = part(lines, "### DISABLE_PULLUP_H")
    assert row_of(pin, "rise_capacitance") == (
        "| rise_capacitance | 18.73 | 21 | 12.13 | 17.5 (ENABLE_H=0, rise) | 19.25 "
        "| 21 (ENABLE_H=1, rise) | yes | yes |")
    # (16.200 - 17.917) / 17.917 = -1.717 / 17.917 = -9.583 %
    assert "| 16.2 | -9.583 |" in row_of(pin, "fall_capacitance")


def test_library_default_unbounded(tmp_path):
    _, lines = report(tmp_path)

    assert row_of(part(lines, "### PAD"), "capacitance") == (
        "| capacitance | 0 (library default) | 904 | unbounded (shipped 0) | 898 (INP_SEL_H=0, fall) "
        "| 901.5 | 905 (INP_SEL_H=1, rise) | yes | no |")
    assert ("The histogram plots the error of 2 figures in bins of 10%, "
            "and leaves out 1 figure whose shipped value is 0. "
            "0 figures above 100% are drawn in the bin just above 100%.") in lines


def test_every_listed_row(tmp_path):
    _, lines = report(tmp_path)

    for pin, state, reason in LISTED:
        row_of(lines, pin, "every state" if state == "-" else state, reason)
    unmeasured = lines.index("These pins have no measured state.")
    assert lines[unmeasured + 4:unmeasured + 6] == [
        f"| TIE_WEAK_HI_H | {LISTED[0][2]} |",
        f"| PULLUP_H | {LISTED[1][2]} |",
    ]


def test_side_inputs_and_aliases(tmp_path):
    _, lines = report(tmp_path)

    assert row_of(lines, "DISABLE_PULLUP_H", "ENABLE_H") == "| DISABLE_PULLUP_H | ENABLE_H | 2 |"
    assert row_of(lines, "1", "PAD_A_ESD_H") == "| 1 | PAD_A_ESD_H | PAD | 249.7 | no |"
    assert row_of(lines, "1", "PAD") == "| 1 | PAD | PAD | 0 | yes |"
    assert row_of(lines, "2", "INP_SEL_H") == "| 2 | INP_SEL_H | FILT_IN_H | unknown | no |"
    assert any("the members not measured are left open" in line for line in lines)


def test_histogram_file(tmp_path):
    path, lines = report(tmp_path)

    picture = path.parent / f"{PAD}__tt_histogram.png"
    assert picture.stat().st_size > 1000
    assert picture.read_bytes()[:8] == PNG
    assert f"![error histogram of {PAD} at tt]({picture.name})" in lines


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_widest_gap_rows(tmp_path, order):
    gates = inputs(tmp_path)["gates"]
    if order == "reversed":
        gates = gates.iloc[::-1]
    _, lines = report(tmp_path, gates=gates)

    # CR is 1.1 fF off Cpred at ENABLE_H=0 and 0.3 fF at ENABLE_H=1, settled is 0.1 fF off C and 1.4 fF
    pin = part(lines, "### DISABLE_PULLUP_H")
    assert row_of(pin, "rise", "CR against Cpred") == (
        "| rise | CR against Cpred | ENABLE_H=0 | 18.9 | 17.8 | 17.5 | 17.6 | 8 | passed |")
    assert row_of(pin, "rise", "settled against C") == (
        "| rise | settled against C | ENABLE_H=1 | 21.5 | 21.2 | 21 | 22.4 | 2.381 | passed |")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_tied_gap_takes_first_state(tmp_path, order):
    gates = inputs(tmp_path)["gates"]
    pad = gates["pin"] == "PAD"
    gates.loc[pad, "cr_ff"] = gates.loc[pad, "cpred_ff"] + 2.0
    if order == "reversed":
        gates = gates.iloc[::-1]
    _, lines = report(tmp_path, gates=gates)

    assert "| INP_SEL_H=0 | 902 | 900 | 900 |" in row_of(part(lines, "### PAD"), "rise", "CR against Cpred")


def test_without_resistor_bench(tmp_path):
    _, lines = report(tmp_path, gates=None)

    section = part(lines, "## Written against shipped, CR beside C")
    assert "The resistor bench did not run, so there is no CR to set beside C." in section
    for pin in ("DISABLE_PULLUP_H", "PAD"):
        rows = table_rows(part(lines, f"### {pin}"))
        assert rows and all(row.split(" | ")[0][2:].endswith("capacitance") for row in rows)
    assert not any("Largest gap" in line for line in lines)


def test_median_at_bound(tmp_path):
    _, lines = report(tmp_path, median=25.0)
    assert "Verdict: written, median error 25% against the specification's 25%." in lines


@pytest.mark.parametrize("cpu, wall, sentence", [
    (0.0, 0, "Run ci took 0 s of wall time and 0 s of ngspice CPU time."),
    (99.96, 12.345, "Run ci took 12.35 s of wall time and 99.96 s of ngspice CPU time."),
    (100, 18240.6, "Run ci took 18,241 s of wall time and 100 s of ngspice CPU time."),
])
def test_timing_sentence(tmp_path, cpu, wall, sentence):
    _, lines = report(tmp_path, timing={"run": "ci", "cpu_s": cpu, "wall_s": wall})
    assert sentence in lines


def test_pin_tables_hold_own_rows(tmp_path):
    arguments = inputs(tmp_path)
    _, lines = report(tmp_path)

    headings = [line for line in lines if line.startswith("### ")]
    assert headings == ["### DISABLE_PULLUP_H", "### PAD"]
    for pin, others in (("DISABLE_PULLUP_H", ["PAD", "INP_SEL_H"]), ("PAD", ["DISABLE_PULLUP_H", "ENABLE_H"])):
        section = part(lines, f"### {pin}")
        rows = table_rows(section)
        figures = list(arguments["comparison"].loc[arguments["comparison"]["pin"] == pin, "figure"])
        assert [row.split(" | ")[0][2:] for row in rows[:len(figures)]] == figures
        gaps = rows[len(figures):]
        assert [row.split(" | ")[:2] for row in gaps] == [
            ["| rise", "CR against Cpred"], ["| rise", "settled against C"],
            ["| fall", "CR against Cpred"], ["| fall", "settled against C"]]
        assert not [line for line in section for other in others if other in line]


# groups

def groups_file(path):
    return path.parent / f"{PAD}__tt_groups.md"


def test_without_groups(tmp_path):
    path, lines = report(tmp_path)

    assert "## Combinations and groups" not in lines
    assert not any("_groups.md" in line for line in lines)
    assert not groups_file(path).exists()


def test_without_groups_removes_old_file(tmp_path):
    path, _ = report(tmp_path, **grouped(inputs(tmp_path)))
    assert groups_file(path).exists()

    report(tmp_path)
    assert not groups_file(path).exists()


def test_groups_summary(tmp_path):
    path, lines = report(tmp_path, **grouped(inputs(tmp_path)))

    section = part(lines, "## Combinations and groups")
    assert any(f"[{groups_file(path).name}]({groups_file(path).name})" in line for line in section)
    assert row_of(section, "DISABLE_PULLUP_H") == "| DISABLE_PULLUP_H | 2 | 2 | 2 | 1 |"
    # INP_SEL_H=0 leaves ENABLE_H and FILT_IN_H free, 4, and INP_SEL_H=1 FILT_IN_H=1 leaves ENABLE_H, 2
    assert row_of(section, "PAD") == "| PAD | 6 | 8 | 2 | 0 |"


def test_driven_group_is_not_run_alone(tmp_path):
    arguments = grouped(inputs(tmp_path))
    arguments["plan"].listed.append(("PAD", "INP_SEL_H=1", "driven: the pad holds PAD at 0"))
    arguments["plan"].groups["PAD"] = [
        ("INP_SEL_H=0", ["INP_SEL_H=0"], ""),
        ("INP_SEL_H=1", ["INP_SEL_H=1"], "driven by the pad"),
    ]
    _, lines = report(tmp_path, **arguments)
    assert row_of(part(lines, "## Combinations and groups"), "PAD") == "| PAD | 8 | 8 | 2 | 0 |"


def test_groups_file(tmp_path):
    arguments = grouped(inputs(tmp_path))
    arguments["plan"].groups["PAD"] = [
        ("INP_SEL_H=0", ["INP_SEL_H=0 FILT_IN_H=0", "INP_SEL_H=0 FILT_IN_H=1 ENABLE_H=1"], ""),
        ("INP_SEL_H=1", ["INP_SEL_H=1"], "undecided: ENABLE_H | FILT_IN_H fight"),
    ]
    path, _ = report(tmp_path, **arguments)
    lines = groups_file(path).read_text().splitlines()

    assert lines[0] == f"# Groups of {PAD} at tt"
    assert f"The report is [{path.name}]({path.name})." in lines
    assert table_rows(part(lines, "## DISABLE_PULLUP_H")) == [
        "| 1 | ENABLE_H=0 | 1 | 1 | ENABLE_H=0 | no |",
        "| 2 | ENABLE_H=1 | 1 | 1 | ENABLE_H=1 | undecided: a made-up reason to run alone |",
    ]
    assert table_rows(part(lines, "## PAD")) == [
        "| 1 | INP_SEL_H=0 | 2 | 3 | INP_SEL_H=0 FILT_IN_H=0 | no |",
        "| 1 |  |  |  | INP_SEL_H=0 FILT_IN_H=1 ENABLE_H=1 |  |",
        "| 2 | INP_SEL_H=1 | 1 | 4 | INP_SEL_H=1 | undecided: ENABLE_H \\| FILT_IN_H fight |",
    ]


def test_groups_of_a_pin_without_side_inputs(tmp_path):
    arguments = grouped(inputs(tmp_path))
    plan = arguments["plan"]
    plan.side["DISABLE_PULLUP_H"] = []
    plan.rows = [row for row in plan.rows if row.pin != "DISABLE_PULLUP_H"] + [ProbePlan("DISABLE_PULLUP_H", {})]
    plan.groups["DISABLE_PULLUP_H"] = [("-", ["any combination"], "")]
    path, lines = report(tmp_path, **arguments)

    assert row_of(part(lines, "## Combinations and groups"), "DISABLE_PULLUP_H") == (
        "| DISABLE_PULLUP_H | 1 | 1 | 1 | 0 |")
    assert table_rows(part(groups_file(path).read_text().splitlines(), "## DISABLE_PULLUP_H")) == [
        "| 1 | no side input | 1 | 1 | any combination | no |"]


# side inputs ENABLE_H, FILT_IN_H and INP_SEL_H, 8 combinations in all
@pytest.mark.parametrize("first, second, count", [
    (["INP_SEL_H=0"], ["INP_SEL_H=1 FILT_IN_H=1"], 4 + 2),
    (["any combination"], [], 8),
    (["INP_SEL_H=0 FILT_IN_H=0 ENABLE_H=0"], ["INP_SEL_H=1 FILT_IN_H=0 ENABLE_H=0"], 1 + 1),
    (["INP_SEL_H=0", "INP_SEL_H=1 FILT_IN_H=0"], ["INP_SEL_H=1 FILT_IN_H=1 ENABLE_H=1"], 4 + 2 + 1),
    (["ENABLE_H=0 FILT_IN_H=0", "ENABLE_H=0 FILT_IN_H=1"], ["ENABLE_H=1"], 2 + 2 + 4),
])
def test_combination_count(tmp_path, first, second, count):
    arguments = grouped(inputs(tmp_path))
    arguments["plan"].groups["PAD"] = [("INP_SEL_H=0", first, "")] + (
        [("INP_SEL_H=1", second, "")] if second else [])
    _, lines = report(tmp_path, **arguments)

    groups = 1 + bool(second)
    assert row_of(lines, "PAD", str(count)) == f"| PAD | {count} | 8 | {groups} | 0 |"


# numbers and bins

@pytest.mark.parametrize("value, text", [
    (1117.215, "1117"), (249.7, "249.7"), (18.729, "18.73"), (-9.583077, "-9.583"), (0.0123456, "0.01235"),
    (9.99996, "10"), (12346.0, "12350"), (0.0, "0"), (25.0, "25"),
])
def test_four_figures(value, text):
    assert number(value) == text


def test_bins_clip_an_outlier():
    errors = [-73.3, 12.0, 18240.0]
    edges = bin_edges(errors)

    assert edges[0] == -80.0 and edges[-1] == 110.0
    assert list(np.histogram([min(e, 105.0) for e in errors], bins=edges)[0])[-1] == 1


def test_bins_on_tens():
    errors = [-9.583, 12.13, 19.99, 20.0]
    edges = bin_edges(errors)

    assert list(edges) == [-10.0, 0.0, 10.0, 20.0, 30.0]
    assert list(np.histogram(errors, bins=edges)[0]) == [1, 0, 2, 1]


# inputs that must fail

def test_empty_comparison(tmp_path):
    comparison = inputs(tmp_path)["comparison"].iloc[0:0]
    with pytest.raises(ReportError, match="no comparison rows"):
        report(tmp_path, comparison=comparison)


@pytest.mark.parametrize("column", SHIPPED_COLUMNS)
def test_missing_column(tmp_path, column):
    comparison = inputs(tmp_path)["comparison"].drop(columns=column)
    with pytest.raises(ReportError, match=f"comparison has no column {column}"):
        report(tmp_path, comparison=comparison)


def test_pin_missing_from_selection(tmp_path):
    selected = inputs(tmp_path)["selected"]
    with pytest.raises(ReportError, match="pin PAD of the comparison has no selected row"):
        report(tmp_path, selected=selected[selected["pin"] != "PAD"])


@pytest.mark.parametrize("column", ["written_ff", "shipped_ff", "error_pct"])
@pytest.mark.parametrize("value", [math.nan, "n/a"])
def test_not_a_number(tmp_path, column, value):
    comparison = inputs(tmp_path)["comparison"].astype({column: object})
    comparison.loc[1, column] = value
    with pytest.raises(ReportError, match=f"DISABLE_PULLUP_H has {column} .*, not a number"):
        report(tmp_path, comparison=comparison)


def test_unbounded_error_against_nonzero_shipped(tmp_path):
    comparison = inputs(tmp_path)["comparison"]
    comparison.loc[0, "error_pct"] = math.inf
    with pytest.raises(ReportError, match="only a shipped 0 leaves the error unbounded"):
        report(tmp_path, comparison=comparison)


def test_median_past_bound_unwithheld(tmp_path):
    with pytest.raises(ReportError, match="above the bound of 25%, yet no reason withholds"):
        report(tmp_path, median=25.01)


@pytest.mark.parametrize("where", ["under a file", "a file"])
def test_folder_not_writable(tmp_path, where):
    taken = tmp_path / "taken"
    taken.write_text("")
    folder = taken / "report" if where == "under a file" else taken
    with pytest.raises(ReportError, match="cannot write the report"):
        report(tmp_path, folder=folder)


def test_every_error_unbounded(tmp_path):
    comparison = inputs(tmp_path)["comparison"]
    comparison["shipped_ff"] = 0.0
    comparison["error_pct"] = math.inf
    path, lines = report(tmp_path, comparison=comparison, median=math.inf, withheld=["no shipped value"])

    assert "Verdict: withheld (no shipped value), median error unbounded against the specification's 25%." in lines
    assert ("The histogram plots the error of 0 figures in bins of 10%, "
            "and leaves out 3 figures whose shipped value is 0. "
            "0 figures above 100% are drawn in the bin just above 100%.") in lines
    assert (path.parent / f"{PAD}__tt_histogram.png").read_bytes()[:8] == PNG


def other_corner(arguments):
    arguments["comparison"].loc[0, "corner"] = "ss"


def pin_not_compared(arguments):
    arguments["comparison"] = arguments["comparison"][arguments["comparison"]["pin"] != "PAD"]


def gate_pin_missing(arguments):
    arguments["gates"] = arguments["gates"][arguments["gates"]["pin"] != "PAD"]


def gate_garbled(arguments):
    arguments["gates"] = arguments["gates"].astype({"passed": object})
    arguments["gates"].loc[0, "passed"] = "maybe"


def side_missing(arguments):
    del arguments["plan"].side["PAD"]


def alias_garbled(arguments):
    arguments["plan"].aliases[0][1] = ("PAD_A_ESD_H", math.nan)


def listed_garbled(arguments):
    arguments["plan"].listed.append(("PULLUP_H", "DISABLE_PULLUP_H=1"))


def no_command(arguments):
    arguments["command"] = " "


@pytest.mark.parametrize("change, message", [
    (other_corner, "comparison holds rows of corner ss"),
    (pin_not_compared, "pin PAD was selected but has no comparison row"),
    (gate_pin_missing, "pin PAD, fall edge, has no gate row"),
    (gate_garbled, "has passed 'maybe', not yes or no"),
    (side_missing, "gives no side inputs for pin PAD"),
    (alias_garbled, "alias member .*PAD_A_ESD_H"),
    (listed_garbled, "not a pin, a state and a reason"),
    (no_command, "no command names the run"),
], ids=lambda item: getattr(item, "__name__", ""))
def test_garbled_input(tmp_path, change, message):
    arguments = inputs(tmp_path)
    change(arguments)
    with pytest.raises(ReportError, match=message):
        write_report(**arguments)


# timing and groups that must fail

@pytest.mark.parametrize("key", ["run", "cpu_s", "wall_s"])
def test_timing_key_missing(tmp_path, key):
    timing = dict(TIMING)
    del timing[key]
    with pytest.raises(ReportError, match=f"timing has no {key}"):
        report(tmp_path, timing=timing)


@pytest.mark.parametrize("key", ["cpu_s", "wall_s"])
@pytest.mark.parametrize("value", [-1e-9, -2354.2, math.nan, math.inf, "310", None, True])
def test_timing_not_seconds(tmp_path, key, value):
    with pytest.raises(ReportError, match=f"timing has {key} .*, not a number of seconds at or above 0"):
        report(tmp_path, timing=dict(TIMING, **{key: value}))


@pytest.mark.parametrize("timing, message", [
    (dict(TIMING, run=" "), "timing has run ' ', not a name"),
    (dict(TIMING, run=7), "timing has run 7, not a name"),
    (None, "timing None is not a table"),
    ([("run", "ci"), ("cpu_s", 1.0), ("wall_s", 1.0)], "is not a table of run, cpu_s and wall_s"),
], ids=["blank run", "run not text", "none", "pairs"])
def test_timing_garbled(tmp_path, timing, message):
    with pytest.raises(ReportError, match=re.escape(message)):
        report(tmp_path, timing=timing)


def test_timing_required(tmp_path):
    arguments = inputs(tmp_path)
    del arguments["timing"]
    with pytest.raises(TypeError, match="timing"):
        write_report(**arguments)


def set_groups(pin, entries):
    def change(groups):
        groups[pin] = entries
    change.__name__ = f"{pin} {entries!r}"
    return change


def drop_pin(groups):
    del groups["PAD"]


def extra_pin(groups):
    groups["PULLUP_H"] = [("DISABLE_PULLUP_H=1", ["DISABLE_PULLUP_H=1"], "")]


MERGED = ("ENABLE_H=0", ["ENABLE_H=0"], "")


@pytest.mark.parametrize("change, message", [
    # garbled entries
    (set_groups("PAD", ("INP_SEL_H=0", ["INP_SEL_H=0"], "")), "has groups .* for pin PAD, not a list of groups"),
    (set_groups("PAD", []), "has groups .* for pin PAD, not a list of groups"),
    (set_groups("DISABLE_PULLUP_H", [["ENABLE_H=0", ["ENABLE_H=0"], ""]]), "not a state, its cubes"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["ENABLE_H=0"])]), "not a state, its cubes"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", "ENABLE_H=0", "")]), "not a state, its cubes"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", [], "")]), "not a state, its cubes"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["ENABLE_H=0"], None)]), "not a state, its cubes"),
    (set_groups("DISABLE_PULLUP_H", [(None, ["ENABLE_H=0"], "")]), "not a state, its cubes"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["ENABLE_H=2"], "")]), "'ENABLE_H=2' is not an input at 0 or 1"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["ENABLE_H"], "")]), "'ENABLE_H' is not an input at 0 or 1"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["=0"], "")]), "'=0' is not an input at 0 or 1"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", [""], "")]), "cube '', not inputs with their levels"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", [0], "")]), "cube 0, not inputs with their levels"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["ENABLE_H=0,ENABLE_H=1"], "")]),
     "'ENABLE_H=0,ENABLE_H=1' is not an input at 0 or 1"),
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["ENABLE_H=0 ENABLE_H=0"], "")]), "names ENABLE_H twice"),
    (set_groups("DISABLE_PULLUP_H", [MERGED, ("ENABLE_H=1", ["ENABLE_H=1"], "  ")]), "runs alone with a blank"),
    (set_groups("DISABLE_PULLUP_H", [MERGED, MERGED]), "two groups of pin DISABLE_PULLUP_H at state ENABLE_H=0"),
    # an input that is not a side input of the pin
    (set_groups("DISABLE_PULLUP_H", [("ENABLE_H=0", ["ENABLE_H=0 INP_SEL_H=1"], "")]),
     "names INP_SEL_H, not a side input of the pin"),
    # a state with no measured row of the pin
    (set_groups("PAD", [("FILT_IN_H=1,INP_SEL_H=1", ["INP_SEL_H=1"], "")]),
     "group of pin PAD at state FILT_IN_H=1,INP_SEL_H=1, which has no measured row and is not listed"),
    (set_groups("PAD", [("ENABLE_H=0", ["INP_SEL_H=0"], "")]),
     "group of pin PAD at state ENABLE_H=0, which has no measured row"),
    (set_groups("DISABLE_PULLUP_H", [("-", ["any combination"], "")]),
     "group of pin DISABLE_PULLUP_H at state -, which has no measured row"),
    # pins
    (drop_pin, "gives pin PAD no groups"),
    (extra_pin, "groups pin 'PULLUP_H', which has no comparison row"),
], ids=lambda item: getattr(item, "__name__", ""))
def test_groups_garbled(tmp_path, change, message):
    arguments = grouped(inputs(tmp_path))
    change(arguments["plan"].groups)
    with pytest.raises(ReportError, match=message):
        write_report(**arguments)


def test_groups_not_a_table(tmp_path):
    arguments = grouped(inputs(tmp_path))
    arguments["plan"].groups = [("PAD", "INP_SEL_H=0", ["INP_SEL_H=0"], "")]
    with pytest.raises(ReportError, match="has groups .*, not a table of pins"):
        write_report(**arguments)


@pytest.mark.parametrize("first, second", [
    ("INP_SEL_H=0", "INP_SEL_H=0 FILT_IN_H=1"),
    ("INP_SEL_H=1", "FILT_IN_H=1"),
    ("any combination", "ENABLE_H=0 FILT_IN_H=0 INP_SEL_H=0"),
    ("INP_SEL_H=1 FILT_IN_H=0 ENABLE_H=1", "ENABLE_H=1 INP_SEL_H=1 FILT_IN_H=0"),
])
@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("where", ["one group", "two groups"])
def test_overlapping_cubes(tmp_path, first, second, order, where):
    arguments = grouped(inputs(tmp_path))
    cubes = [first, second] if order == "forward" else [second, first]
    if where == "one group":
        entries = [("INP_SEL_H=0", cubes, "")]
    else:
        entries = [("INP_SEL_H=0", cubes[:1], ""), ("INP_SEL_H=1", cubes[1:], "")]
    arguments["plan"].groups["PAD"] = entries
    with pytest.raises(ReportError, match="overlapping cubes of pin PAD"):
        write_report(**arguments)


@pytest.mark.parametrize("first, second", [
    ("INP_SEL_H=0 FILT_IN_H=1", "INP_SEL_H=0 FILT_IN_H=0"),
    ("INP_SEL_H=1 FILT_IN_H=1 ENABLE_H=0", "ENABLE_H=1 FILT_IN_H=1"),
])
def test_cubes_one_level_apart(tmp_path, first, second):
    arguments = grouped(inputs(tmp_path))
    arguments["plan"].groups["PAD"] = [("INP_SEL_H=0", [first], ""), ("INP_SEL_H=1", [second], "")]
    path, _ = report(tmp_path, **arguments)
    assert groups_file(path).exists()


# known resistors and resistive states

def known_rows():
    """Results with a known resistor on PAD: its resistance and the charge removed on each edge and bench."""
    frame = results()
    frame["known_ohm"] = np.where(frame["state"] == "INP_SEL_H=0", 4646.8, 4647.3)
    frame["removed_fc"] = np.where(frame["edge"] == "rise", -59.15, -23730.0)
    frame.loc[frame["bench"] == "resistor", "removed_fc"] = -1.0
    frame.loc[frame["pin"] != "PAD", ["known_ohm", "removed_fc"]] = np.nan
    return frame


def with_known(tmp_path, rows):
    arguments = inputs(tmp_path)
    arguments["plan"].known = [KnownResistor("PAD", "Xweakpullup_q0", "VDDIO", "tied to VDDIO", supply="VDDIO")]
    return report(tmp_path, plan=arguments["plan"], results=rows)


def test_known_resistor(tmp_path):
    _, lines = with_known(tmp_path, known_rows())
    section = part(lines, "## Known resistors")

    assert row_of(section, "PAD", "Xweakpullup_q0") == "| PAD | Xweakpullup_q0 | VDDIO | tied to VDDIO |"
    assert row_of(section, "PAD", "charge", "rise") == "| PAD | charge | rise | 2 | 4647 | -59.15 |"
    assert row_of(section, "PAD", "charge", "fall") == "| PAD | charge | fall | 2 | 4647 | -23730 |"
    assert row_of(section, "PAD", "resistor", "rise") == "| PAD | resistor | rise | 2 | 4647 | -1 |"
    assert lines.index("## Known resistors") < lines.index("## Pins and states left out")


def test_known_resistor_spread(tmp_path):
    rows = known_rows()
    rows.loc[rows["state"] == "INP_SEL_H=1", "known_ohm"] = 4700.0
    _, lines = with_known(tmp_path, rows)
    assert row_of(part(lines, "## Known resistors"), "PAD", "charge", "rise").endswith("| 4647 to 4700 | -59.15 |")


def test_known_resistor_without_rows(tmp_path):
    with pytest.raises(ReportError, match="known resistors of the plan have no result rows"):
        with_known(tmp_path, None)
    rows = known_rows()
    with pytest.raises(ReportError, match="known resistor of PAD: the pin is measured, but no row gives its resistor"):
        with_known(tmp_path, rows[rows["pin"] != "PAD"])


@pytest.mark.parametrize("column", ["known_ohm", "removed_fc"])
def test_known_resistor_garbled(tmp_path, column):
    rows = known_rows()
    rows.loc[(rows["pin"] == "PAD") & (rows["edge"] == "fall"), column] = np.nan
    with pytest.raises(ReportError, match=f"known resistor row of pin PAD has {column} .*nan.*, not a number"):
        with_known(tmp_path, rows)


def test_no_known_resistor_no_section(tmp_path):
    _, lines = report(tmp_path)
    assert "## Known resistors" not in lines


@pytest.mark.parametrize("when, sentence", [
    ({"DISABLE_PULLUP_H": 0}, "PULLUP_H is measured only in states with DISABLE_PULLUP_H high, because the enabled "
                              "pull-up joins it to VDDIO."),
    ({"DISABLE_PULLUP_H": 0, "ENABLE_H": 1}, "PULLUP_H is measured only in states other than those with "
                                             "DISABLE_PULLUP_H low and ENABLE_H high, because the enabled pull-up "
                                             "joins it to VDDIO."),
])
def test_resistive_states_in_words(tmp_path, when, sentence):
    arguments = inputs(tmp_path)
    arguments["plan"].conditions = [("PULLUP_H", when, "the enabled pull-up joins it to VDDIO")]
    _, lines = report(tmp_path, plan=arguments["plan"])
    assert part(lines, "## Pins and states left out")[1] == sentence


def test_gate_against_no_capacitance(tmp_path):
    # a pin read as 0 fF whose CR is not: CR against C has no share
    frame = results()
    frame.loc[(frame["pin"] == "PAD") & (frame["bench"] == "charge"), ["c_ff", "cpred_ff"]] = 0.0
    frame.loc[(frame["pin"] == "PAD") & (frame["bench"] == "resistor"), "settled_ff"] = 0.0
    frame.loc[(frame["pin"] == "PAD") & (frame["bench"] == "resistor"), "c_ff"] = 3.0
    _, lines = report(tmp_path, gates=bench_gate(frame))
    assert row_of(lines, "rise", "CR against Cpred", "INP_SEL_H=0").endswith("| 3 | 0 | 0 | 0 | unbounded | passed |")


# states written against the held levels

HELD = {"INP_SEL_H": 0, "ENABLE_H": 1, "DISABLE_PULLUP_H": 1}


@pytest.mark.parametrize("state, short", [
    ("A=1,B=0,C=1,C@hold=1", "B=0"),
    ("A=1,B=1,C=1,C@hold=0", "C@hold=0"),
    ("A=1,B=1,C=1,C@hold=1", "held levels"),
    ("A=0,B=0,C=1,D=1", "A=0,B=0,D=1"),
    ("-", "no side input"),
])
def test_short_state(state, short):
    assert short_state(state, {"A": 1, "B": 1, "C": 1}) == short


@pytest.mark.parametrize("state", ["A=1,B", "A=2", ""])
def test_short_state_garbled_fails(state):
    with pytest.raises(StateError):
        short_state(state, {"A": 1})


def held_report(tmp_path):
    arguments = inputs(tmp_path)
    arguments["plan"].held = dict(HELD)
    path = write_report(**arguments)
    return path, path.read_text().splitlines()


def test_states_against_held_levels(tmp_path):
    _, lines = held_report(tmp_path)
    assert part(lines, "### DISABLE_PULLUP_H")[1] == "Held levels: ENABLE_H=1."
    assert part(lines, "### PAD")[1] == "Held levels: INP_SEL_H=0."
    pullup = table_rows(part(lines, "### DISABLE_PULLUP_H"))
    assert any("(held levels, " in row for row in pullup)
    assert any("(ENABLE_H=0, " in row for row in pullup)
    assert not any("ENABLE_H=1" in row for row in pullup)
    assert row_of(lines, "PAD", "INP_SEL_H=1,FILT_IN_H=1")


def test_recheck_reads_the_short_states(tmp_path):
    path, _ = held_report(tmp_path)
    figures = report_figures(path.read_text(), "report")
    assert ("DISABLE_PULLUP_H", "held levels", "rise") in figures or \
        ("DISABLE_PULLUP_H", "held levels", "fall") in figures
    frame = results()
    misses, compared = compare_report(figures, frame, PAD, 0.5)
    assert misses == [] and compared == len(figures) == 6

    # a figure moved by 0.6% is a miss
    frame.loc[(frame["pin"] == "PAD") & (frame["state"] == "INP_SEL_H=1") & (frame["edge"] == "rise"), "c_ff"] *= 1.006
    misses, _ = compare_report(figures, frame, PAD, 0.5)
    assert [key for key, *_ in misses] == [("PAD", "INP_SEL_H=1", "rise")]


@pytest.mark.parametrize("old, new", [("Held levels: INP_SEL_H=0.", "Held levels: INP_SEL_H=2."),
                                      ("Held levels: INP_SEL_H=0.", "Held levels: INP_SEL_H=0")])
def test_recheck_garbled_held_line_fails(tmp_path, old, new):
    path, _ = held_report(tmp_path)
    with pytest.raises(AgreeError):
        report_figures(path.read_text().replace(old, new), "report")
