import itertools
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from imprint_pins import cli
from imprint_pins.agree import AgreeError
from imprint_pins.members import Check, checked_groups, compare_members, member_reasons
from imprint_pins.pads import PadPlan
from imprint_pins.report import member_lines
from imprint_pins.selection import SelectionError, receiver_pairs, select

PAD = "made_up_pad"

# weighted average

GROUPS = [("a", 1, 300.0), ("b", 10, 200.0), ("c", 100, 100.0)]


def weighted_frame(groups):
    return pd.DataFrame([{"cell": PAD, "pin": "PAD", "corner": "tt", "edge": "rise", "state": state, "c_ff": c,
                          "bench": "charge"} for state, _, c in groups])


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=str)
def test_average_weighted_by_combinations(order):
    groups = [GROUPS[index] for index in order]
    weights = {PAD: {("PAD", state): count for state, count, _ in groups}}
    row = select(weighted_frame(groups), weights=weights).iloc[0]

    # (300 + 2000 + 10000) / 111 = 110.81 fF, nearest the group of 100 combinations
    assert row["average"] == pytest.approx(12300 / 111)
    assert row["average_state"] == "c"
    assert (row["smallest"], row["smallest_state"], row["largest"], row["largest_state"]) == (100.0, "c", 300.0, "a")


@pytest.mark.parametrize("order", [1, -1])
def test_weighted_average_state_is_the_closest(order):
    # counted once each, the three give 102 fF and b; weighted 100 to 1 toward a they give 100.06 fF and a
    groups = [("a", 1, 100.0), ("b", 100, 102.0), ("c", 1, 104.0)][::order]
    row = select(weighted_frame(groups), weights={PAD: {("PAD", s): n for s, n, _ in groups}}).iloc[0]
    assert row["average"] == pytest.approx(102.0)
    assert row["average_state"] == "b"
    groups = [("a", 100, 100.0), ("b", 1, 102.0), ("c", 1, 104.0)][::order]
    row = select(weighted_frame(groups), weights={PAD: {("PAD", s): n for s, n, _ in groups}}).iloc[0]
    assert row["average"] == pytest.approx(10206 / 102)
    assert row["average_state"] == "a"


def test_cell_without_weights_counts_each_state_once():
    row = select(weighted_frame(GROUPS), weights={"another_pad": {}}).iloc[0]
    assert row["average"] == pytest.approx(200.0)
    assert row["average_state"] == "b"


@pytest.mark.parametrize("counts, words", [
    ({("PAD", "a"): 1, ("PAD", "b"): 10}, r"made_up_pad PAD \[c\]: no count of the combinations"),
    ({("PAD", "a"): 1, ("PAD", "b"): 10, ("PAD", "c"): 0}, r"\[c\] stands for 0 combinations"),
    ({("PAD", "a"): 1, ("PAD", "b"): 10, ("PAD", "c"): 2.5}, r"\[c\] stands for 2.5 combinations"),
    ({("PAD", "a"): 1, ("PAD", "b"): True, ("PAD", "c"): 1}, r"\[b\] stands for True combinations"),
])
def test_missing_or_garbled_count_fails(counts, words):
    with pytest.raises(SelectionError, match=words):
        select(weighted_frame(GROUPS), weights={PAD: counts})


# groups to check

def charge_frame(values, cell=PAD):
    """Charge rows from {(state, edge): C}, with C1 and C2 a fixed share of C unless given as a tuple."""
    rows = []
    for (state, edge), value in values.items():
        c, c1, c2 = value if isinstance(value, tuple) else (value, value * 0.8, value * 1.2)
        rows.append({"cell": cell, "pin": "PAD", "corner": "tt", "bench": "charge", "state": state, "edge": edge,
                     "c_ff": c, "c1_ff": c1, "c2_ff": c2})
    return pd.DataFrame(rows, columns=["cell", "pin", "corner", "bench", "state", "edge", "c_ff", "c1_ff", "c2_ff"])


def plan_of(counts):
    return PadPlan([], members={"PAD": [(state, count, [], ({}, {})) for state, count in counts]})


COUNTS = [("s1", 1), ("s2", 50), ("s3", 40), ("s4", 30), ("s5", 20), ("s6", 10)]
FIGURES = {("s1", edge): 500.0 for edge in ("rise", "fall")} | {
    ("s2", "rise"): 300.0, ("s2", "fall"): 300.0, ("s3", "rise"): 300.0, ("s3", "fall"): 300.0,
    ("s4", "rise"): 300.0, ("s4", "fall"): 300.0, ("s5", "rise"): 100.0, ("s5", "fall"): 300.0,
    ("s6", "rise"): 300.0, ("s6", "fall"): 90.0}


def picks_of(counts, figures):
    frame = charge_frame(figures)
    return checked_groups(plan_of(counts), select(frame), receiver_pairs(frame))


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_and_largest_groups_are_checked(order):
    picks = picks_of(COUNTS[::order], dict(list(FIGURES.items())[::order]))
    assert picks == {
        ("PAD", "s1"): (1, "largest C (rise, fall), largest C1 (rise, fall)"),
        ("PAD", "s5"): (20, "smallest C (rise), smallest C1 (rise)"),
        ("PAD", "s6"): (10, "smallest C (fall), smallest C1 (fall)"),
        ("PAD", "s2"): (50, "largest group 1"),
        ("PAD", "s3"): (40, "largest group 2"),
        ("PAD", "s4"): (30, "largest group 3"),
    }


@pytest.mark.parametrize("order", [1, -1])
def test_c1_picks_a_group_of_its_own(order):
    # s2 holds the largest C1 on the rise edge although s1 has the largest C
    figures = {("s1", "rise"): (500.0, 100.0, 900.0), ("s1", "fall"): 500.0, ("s2", "rise"): (400.0, 390.0, 410.0),
               ("s2", "fall"): 400.0, ("s3", "rise"): 300.0, ("s3", "fall"): 300.0}
    counts = [("s1", 1), ("s2", 2), ("s3", 3)]
    picks = picks_of(counts[::order], dict(list(figures.items())[::order]))
    assert picks[("PAD", "s2")] == (2, "largest C1 (rise), largest group 2")
    assert picks[("PAD", "s1")][1] == "largest C (rise, fall), largest C1 (fall), smallest C1 (rise), largest group 3"


def test_pick_outside_the_plan_fails():
    frame = charge_frame({("s9", "rise"): 1.0, ("s9", "fall"): 1.0})
    with pytest.raises(AgreeError, match=r"PAD \[s9\] sets the largest C on the fall edge but is no measured group"):
        checked_groups(plan_of([("s1", 1)]), select(frame), receiver_pairs(frame))


# comparison of two members

def pair(first, second, count=64):
    """The checks of one group a, with second member b, from {edge: (C, C1, C2)} of each."""
    ours = charge_frame({("a", edge): value for edge, value in first.items()})
    theirs = charge_frame({("b", edge): value for edge, value in second.items()})
    return compare_members([("PAD", "a", count, "largest group 1", "b")], ours, theirs, set(), {})


BASE = (100.0, 80.0, 120.0)
EVEN = {"rise": BASE, "fall": BASE}


@pytest.mark.parametrize("part", [0, 1, 2])
@pytest.mark.parametrize("swap", [False, True])
def test_pair_just_past_the_limit_withholds(part, swap):
    moved = list(BASE)
    moved[part] *= 1.006
    first, second = EVEN, {"rise": tuple(moved), "fall": BASE}
    if swap:
        first, second = second, first
    checks = pair(first, second)
    reasons, figures = member_reasons(checks)
    name = ("C", "C1", "C2")[part]

    # 0.6% of the value over a mean 0.3% above it
    assert figures == ["0.60%"]
    assert reasons == [f"two members of the group [a] of PAD (largest group 1, 64 combinations) differ in {name} on "
                       f"the rise edge by 0.60%, over 0.5%: "
                       f"{(first['rise'][part]):.4g} fF at [a] and {(second['rise'][part]):.4g} fF at [b]"]
    assert not checks[0].passed


@pytest.mark.parametrize("part", [0, 1, 2])
@pytest.mark.parametrize("swap", [False, True])
def test_pair_inside_the_limit_passes(part, swap):
    moved = list(BASE)
    moved[part] *= 1.004
    first, second = {"rise": BASE, "fall": tuple(moved)}, EVEN
    if swap:
        first, second = second, first
    checks = pair(first, second)
    assert member_reasons(checks) == ([], [])
    assert checks[0].passed
    assert checks[0].largest() == (pytest.approx(0.4 / 100.2 * 100), ("C", "C1", "C2")[part], "fall")


def test_pair_at_the_limit_passes():
    checks = pair(EVEN, {"rise": (100.0 * 401.0 / 399.0, 80.0, 120.0), "fall": BASE})
    assert checks[0].largest()[0] == pytest.approx(0.5)
    assert member_reasons(checks) == ([], [])


def test_group_of_one_combination_is_named_not_checked():
    checks = compare_members([("PAD", "a", 1, "largest C (rise)", None)], charge_frame({}), charge_frame({}),
                             set(), {})
    assert checks[0].note == "one combination, so there is no second member"
    assert not checks[0].kept_out and not checks[0].passed
    assert member_reasons(checks) == ([], [])
    lines = member_lines(SimpleNamespace(checks=checks))
    assert "| PAD | largest C (rise) | 1 | - | a | - | - | - | - | - | - | - | - | one combination, so there is no " \
           "second member |" in lines


def test_failed_second_member_withholds():
    ours = charge_frame({("a", "rise"): 100.0, ("a", "fall"): 100.0})
    checks = compare_members([("PAD", "a", 64, "largest group 1", "b")], ours, charge_frame({}), set(),
                             {("PAD", "b"): "ngspice failed in job: timestep too small"})
    reasons, figures = member_reasons(checks)
    assert reasons == ["the group [a] of PAD (largest group 1, 64 combinations) is not checked, the second member "
                       "being [b]: the second member failed: ngspice failed in job: timestep too small"]
    assert figures == []


def test_failed_first_member_and_undriven_less_group_withhold():
    found = [("PAD", "a", 64, "largest group 1", None), ("PAD", "c", 8, "smallest C (rise)", None)]
    checks = compare_members(found, charge_frame({}), charge_frame({}), {("PAD", "a")}, {})
    reasons, _ = member_reasons(checks)
    assert reasons == [
        "the group [a] of PAD (largest group 1, 64 combinations) is not checked: not compared, because the "
        "group's own run failed",
        "the group [c] of PAD (smallest C (rise), 8 combinations) is not checked: not compared, because none of "
        "its other 7 combinations is left undriven by the pad"]


@pytest.mark.parametrize("second", [{"rise": BASE}, {}])
def test_second_member_without_its_rows_fails(second):
    with pytest.raises(AgreeError, match=r"PAD \[b\] \w+: 0 charge rows of the second member, not one"):
        pair(EVEN, second)


def test_garbled_member_figure_withholds():
    checks = pair(EVEN, {"rise": (100.0, float("nan"), 120.0), "fall": BASE})
    reasons, _ = member_reasons(checks)
    assert reasons[0].startswith("the group [a] of PAD (largest group 1, 64 combinations) is not checked, the "
                                 "second member being [b]: not compared on the rise edge:")


# report and pad reasons

def test_report_rows_of_a_checked_pair():
    checks = pair(EVEN, {"rise": (100.6, 80.0, 120.0), "fall": BASE})
    lines = member_lines(SimpleNamespace(checks=checks))
    assert lines[0] == "## Members of checked groups"
    assert "| PAD | largest group 1 | 64 | rise | a | 100 | 80 | 120 | b | 100.6 | 80 | 120 | 0.5982 (C) | no |" \
        in lines
    assert "| PAD | largest group 1 | 64 | fall | a | 100 | 80 | 120 | b | 100 | 80 | 120 | 0 (C) | yes |" in lines


def test_report_of_a_sample_says_the_check_was_not_run():
    note = cli.member_note({"sample": "listed"}, PadPlan([]))
    assert note == ("the member check was not run, because this run measures the states listed in the "
                    "configuration only, which forms no switch-level groups", True)
    assert member_lines(SimpleNamespace(checks=note))[2] == note[0][0].upper() + note[0][1:] + "."
    reasons, _ = cli.pad_reasons(PAD, "tt", PadPlan([], checks=note), {}, [], {}, 10.0, True)
    assert reasons == [note[0]]


def test_pad_over_every_combination_needs_no_check():
    note = cli.member_note({"sample": "every"}, PadPlan([]))
    assert note[1] is False
    assert cli.pad_reasons(PAD, "tt", PadPlan([], checks=note), {}, [], {}, 10.0, True) == ([], [])
    assert cli.member_note({}, plan_of([("a", 2)])) is None


def test_pad_reasons_give_the_pair_and_its_figure():
    checks = pair(EVEN, {"rise": BASE, "fall": (100.0, 80.0, 121.0)})
    reasons, figures = cli.pad_reasons(PAD, "tt", PadPlan([], checks=checks), {}, [], {}, 10.0, True)
    assert figures == ["0.83%"]
    assert reasons[0].startswith("two members of the group [a] of PAD (largest group 1, 64 combinations) differ in "
                                 "C2 on the fall edge by 0.83%")


def test_check_largest_breaks_ties_by_part_and_edge():
    check = Check("PAD", "a", 2, "largest group 1", "b",
                  edges=[("rise", {}, {}, {"C": 0.1, "C1": 0.1, "C2": 0.1}),
                         ("fall", {}, {}, {"C": 0.1, "C1": 0.1, "C2": 0.1})])
    assert check.largest() == (0.1, "C", "rise")


# the second phase of a run, with the runner replaced

def member_run(monkeypatch, failing=(), second_c=100.0):
    """check_members over one grouped pad whose groups a (64 combinations) and c (1) are checked."""
    plan = PadPlan([], members={"PAD": [("a", 64, [], ({}, {})), ("c", 1, [], ({}, {}))]})
    job = SimpleNamespace(name="pad__tt", cell=PAD, bench="charge", extra={"pad": plan}, probes=[],
                          corner=SimpleNamespace(name="tt"))
    first = charge_frame({("a", "rise"): (100.0, 80.0, 120.0), ("a", "fall"): (100.0, 80.0, 120.0),
                          ("c", "rise"): 90.0, ("c", "fall"): 90.0})
    member = SimpleNamespace(name="pad__tt__members", cell=PAD, bench="charge", corner=SimpleNamespace(name="tt"),
                             probes=[SimpleNamespace(pin="PAD", state="b")])
    asked = {}

    def prepare_members(config, picks):
        asked.update(picks[PAD, "tt"]["groups"])
        members = {"a": (64, "b"), "c": (1, None)}
        return [member], {(PAD, "tt"): [(pin, state, *members[state][:1], why, members[state][1])
                                        for (pin, state), why in asked.items()]}

    def run_batch(config, jobs, results, log, misses, cpu):
        if "b" in failing:
            misses[member.name] = "ngspice failed in pad__tt__members: timestep too small"
            return charge_frame({}).assign(job=[])
        return charge_frame({("b", "rise"): (second_c, 80.0, 120.0), ("b", "fall"): (100.0, 80.0, 120.0)}).assign(
            job=member.name)

    monkeypatch.setattr(cli, "prepare_members", prepare_members)
    monkeypatch.setattr(cli, "run_batch", run_batch)
    misses = {job.name: "charge of the wrong sign"} if "a" in failing else {}
    if "a" in failing:
        job.probes = [SimpleNamespace(pin="PAD", state="a")]
        first = first[first.state != "a"]
    frame = first.assign(job=job.name)
    checks = cli.check_members({"pads": [{"name": PAD}], "build": Path("build")}, [job], frame, select(frame),
                               receiver_pairs(frame), misses, {}, log=lambda line: None)
    return asked, checks[PAD, "tt"]


def test_second_phase_compares_and_names_the_single_group(monkeypatch):
    asked, checks = member_run(monkeypatch)
    assert asked == {("PAD", "a"): "largest C (rise, fall), largest C1 (rise, fall), largest group 1",
                     ("PAD", "c"): "smallest C (rise, fall), smallest C1 (rise, fall), largest group 2"}
    assert [(check.state, check.other, check.passed, check.note) for check in checks] == [
        ("a", "b", True, ""), ("c", None, False, "one combination, so there is no second member")]
    assert member_reasons(checks) == ([], [])


def test_second_phase_pair_apart_withholds(monkeypatch):
    _, checks = member_run(monkeypatch, second_c=100.6)
    reasons, figures = member_reasons(checks)
    assert figures == ["0.60%"] and "differ in C on the rise edge" in reasons[0]


def test_second_phase_failed_member_withholds(monkeypatch):
    _, checks = member_run(monkeypatch, failing=("b",))
    reasons, _ = member_reasons(checks)
    assert reasons == ["the group [a] of PAD (largest C (rise, fall), largest C1 (rise, fall), largest group 1, "
                       "64 combinations) is not checked, the second member being [b]: the second member failed: "
                       "ngspice failed in pad__tt__members: timestep too small"]


def test_second_phase_skips_a_group_whose_own_run_failed(monkeypatch):
    asked, checks = member_run(monkeypatch, failing=("a",))
    assert ("PAD", "a") not in asked
    assert [check.note for check in checks if check.state == "a"] == [
        "not compared, because the group's own run failed"]
