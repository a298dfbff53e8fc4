import itertools

import pandas as pd
import pytest

from imprint_pins.results import KEY, MissingRow
from imprint_pins.selection import select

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
