import itertools

import pandas as pd
import pytest

from imprint_pins.results import KEY, MissingRow
from imprint_pins.selection import SelectionError, receiver_pairs, select

CELL = "made_up_and3"


def frame_of(rows):
    return pd.DataFrame([
        {"cell": CELL, "pin": pin, "corner": "tt", "edge": edge, "state": state,
         "c_ff": c, "c1_ff": c * 0.9, "c2_ff": c * 1.1, "bench": "charge"}
        for pin, edge, state, c in rows
    ])


def planned_of(frame):
    return [tuple(row) for row in frame[KEY].itertuples(index=False, name=None)]


def figures(selected, pin="A", edge="rise"):
    row = selected[(selected["pin"] == pin) & (selected["edge"] == edge)]
    assert len(row) == 1
    return row.iloc[0].to_dict()


UNEQUAL = [
    ("A", "rise", "B=0,C=0", 1.0),
    ("A", "rise", "B=0,C=1", 2.0),
    ("A", "rise", "B=1,C=1", 4.5),
]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=str)
def test_unequal_states(order):
    frame = frame_of([UNEQUAL[index] for index in order])
    selected = select(frame, planned_of(frame))
    row = figures(selected)

    assert row["smallest"] == 1.0
    assert row["smallest_state"] == "B=0,C=0"
    assert row["largest"] == 4.5
    assert row["largest_state"] == "B=1,C=1"
    assert row["average"] == pytest.approx(2.5)
    assert row["average_state"] == "B=0,C=1"
    assert row["states"] == 3


def test_groups_kept_apart():
    rows = UNEQUAL + [
        ("A", "fall", "B=0,C=0", 7.0),
        ("A", "fall", "B=0,C=1", 6.0),
        ("B", "rise", "A=0,C=1", 3.0),
    ]
    selected = select(frame_of(rows))

    assert len(selected) == 3
    fall = figures(selected, edge="fall")
    assert (fall["smallest"], fall["smallest_state"]) == (6.0, "B=0,C=1")
    assert (fall["largest"], fall["largest_state"]) == (7.0, "B=0,C=0")
    output = figures(selected, pin="B")
    assert output["smallest"] == output["largest"] == output["average"] == 3.0
    assert output["states"] == 1


def test_other_value_column():
    frame = frame_of(UNEQUAL)
    row = figures(select(frame, value="c2_ff"))
    assert row["smallest"] == pytest.approx(1.1)
    assert row["largest"] == pytest.approx(4.95)


def test_reversed_frame():
    frame = frame_of(UNEQUAL)
    forward = select(frame)
    backward = select(frame.iloc[::-1])
    pd.testing.assert_frame_equal(forward, backward)


TIED_ENDS = [
    ("A", "rise", "B=0,C=1", 1.0),
    ("A", "rise", "B=0,C=0", 1.0),
    ("A", "rise", "B=1,C=1", 3.0),
    ("A", "rise", "B=1,C=0", 3.0),
]


def test_tied_ends():
    forward = figures(select(frame_of(TIED_ENDS)))
    backward = figures(select(frame_of(TIED_ENDS[::-1])))
    for name in ("smallest", "smallest_state", "largest", "largest_state"):
        assert forward[name] == backward[name]
    assert forward["smallest_state"] in ("B=0,C=0", "B=0,C=1")
    assert forward["largest_state"] in ("B=1,C=0", "B=1,C=1")


@pytest.mark.parametrize("rows", [
    [("A", "rise", "B=0,C=0", 1.0), ("A", "rise", "B=0,C=1", 3.0)],
    [("A", "rise", "B=0,C=0", 2.0), ("A", "rise", "B=0,C=1", 2.0), ("A", "rise", "B=1,C=1", 1.0),
     ("A", "rise", "B=1,C=0", 3.0)],
], ids=["two states", "two at the mean"])
def test_tied_average(rows):
    forward = figures(select(frame_of(rows)))
    backward = figures(select(frame_of(rows[::-1])))
    assert forward["average_state"] == backward["average_state"]


@pytest.mark.parametrize("missing", range(3))
def test_missing_row(missing):
    frame = frame_of(UNEQUAL)
    planned = planned_of(frame)
    cut = frame.drop(index=missing)
    with pytest.raises(MissingRow) as caught:
        select(cut, planned)
    message = str(caught.value)
    cell, pin, state, edge, corner, bench = planned[missing]
    for name, value in (("cell", cell), ("pin", pin), ("state", state), ("edge", edge)):
        assert f"{name}={value}" in message


def test_missing_row_of_other_edge():
    frame = frame_of(UNEQUAL)
    planned = planned_of(frame) + [(CELL, "A", "B=0,C=0", "fall", "tt", "charge")]
    with pytest.raises(MissingRow, match="edge=fall"):
        select(frame, planned)


def test_duplicated_row():
    frame = frame_of(UNEQUAL)
    planned = planned_of(frame)
    twice = pd.concat([frame, frame.iloc[[1]]], ignore_index=True)
    with pytest.raises(MissingRow) as caught:
        select(twice, planned)
    assert "twice" in str(caught.value)
    assert "state=B=0,C=1" in str(caught.value)


def test_planned_rows_all_present():
    frame = frame_of(UNEQUAL)
    assert len(select(frame, planned_of(frame))) == 1


def parts_of(rows, edge="rise"):
    return pd.DataFrame([
        {"cell": CELL, "pin": "A", "corner": "tt", "edge": edge, "state": state,
         "c_ff": c, "c1_ff": c1, "c2_ff": c2, "bench": "charge"}
        for state, c1, c2, c in rows
    ])


# largest C1 is not the largest C, smallest C1 is not the smallest C
PARTS = [
    ("B=0,C=0", 1.0, 5.0, 3.0),
    ("B=0,C=1", 4.0, 1.0, 2.5),
    ("B=1,C=1", 2.0, 2.0, 2.0),
]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=str)
def test_receiver_pairs_unequal_states(order):
    pairs = receiver_pairs(parts_of([PARTS[index] for index in order]))

    assert len(pairs) == 1
    row = pairs.iloc[0].to_dict()
    assert (row["cell"], row["pin"], row["corner"], row["edge"]) == (CELL, "A", "tt", "rise")
    assert (row["max_state"], row["max_c1"], row["max_c2"], row["max_c"]) == ("B=0,C=1", 4.0, 1.0, 2.5)
    assert (row["min_state"], row["min_c1"], row["min_c2"], row["min_c"]) == ("B=0,C=0", 1.0, 5.0, 3.0)


TIED_C1 = [
    ("B=0,C=1", 1.0, 4.0, 2.5),
    ("B=0,C=0", 1.0, 2.0, 1.5),
    ("B=1,C=1", 3.0, 1.0, 2.0),
    ("B=1,C=0", 3.0, 5.0, 4.0),
]


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "backward"])
def test_receiver_pairs_tied_c1(reverse):
    rows = TIED_C1[::-1] if reverse else TIED_C1
    row = receiver_pairs(parts_of(rows)).iloc[0].to_dict()

    assert (row["max_state"], row["max_c2"], row["max_c"]) == ("B=1,C=1", 1.0, 2.0)
    assert (row["min_state"], row["min_c2"], row["min_c"]) == ("B=0,C=0", 2.0, 1.5)


def test_receiver_pairs_per_edge_and_bench():
    rise = parts_of(PARTS)
    fall = parts_of([("B=0,C=0", 6.0, 1.0, 3.5), ("B=1,C=1", 5.0, 3.0, 4.0)], edge="fall")
    other = parts_of([("B=1,C=0", 9.0, 9.0, 9.0)]).assign(bench="other")
    pairs = receiver_pairs(pd.concat([rise, fall, other], ignore_index=True))

    assert list(pairs["edge"]) == ["fall", "rise"]
    falling = pairs.iloc[0]
    assert (falling["max_state"], falling["max_c1"], falling["max_c2"]) == ("B=0,C=0", 6.0, 1.0)
    assert (falling["min_state"], falling["min_c1"], falling["min_c2"]) == ("B=1,C=1", 5.0, 3.0)
    assert pairs.iloc[1]["max_state"] == "B=0,C=1"


@pytest.mark.parametrize("column", ["c1_ff", "c2_ff", "c_ff"])
def test_receiver_pairs_nan(column):
    frame = parts_of(PARTS)
    frame.loc[2, column] = float("nan")
    with pytest.raises(SelectionError) as caught:
        receiver_pairs(frame)
    message = str(caught.value)
    for name in (CELL, " A ", "tt", "rise", column):
        assert name in message


def test_receiver_pairs_garbled_value():
    frame = parts_of(PARTS).astype({"c2_ff": object})
    frame.loc[0, "c2_ff"] = "5.0 fF"
    with pytest.raises(SelectionError, match="c2_ff"):
        receiver_pairs(frame)


def test_receiver_pairs_missing_column():
    with pytest.raises(SelectionError, match="c1_ff"):
        receiver_pairs(parts_of(PARTS).drop(columns="c1_ff"))
