from pathlib import Path

import pandas as pd

COLUMNS = ["job", "cell", "pin", "corner", "state", "edge", "bench", "c_ff", "c1_ff", "c2_ff", "cpred_ff",
           "settled_ff", "r_ohm", "t50_ps", "q_fc", "correction_pct", "window_ns", "swing_v", "known_ohm", "removed_fc",
           "static_source", "static_low_na", "static_high_na"]
KEY = ["cell", "pin", "state", "edge", "corner", "bench"]


class MissingRow(Exception):
    pass


class Table:
    """results.csv of one run, rewritten whenever a job's rows arrive."""

    def __init__(self, path):
        self.path = Path(path)
        if self.path.exists():
            self.frame = pd.read_csv(self.path, dtype={"state": str})
        else:
            self.frame = pd.DataFrame(columns=COLUMNS)

    def replace(self, job, rows):
        kept = self.frame[self.frame["job"] != job]
        new = pd.DataFrame(rows, columns=COLUMNS)
        self.frame = new if kept.empty else pd.concat([kept, new], ignore_index=True)
        self.save()

    def drop(self, job):
        self.frame = self.frame[self.frame["job"] != job]
        self.save()

    def save(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        temporary = self.path.with_suffix(".tmp")
        self.frame.to_csv(temporary, index=False, float_format="%.9g")
        temporary.replace(self.path)


def check_planned(frame, planned):
    """Every planned (cell, pin, state, edge, corner, bench) must have its row, once."""
    have = set(map(tuple, frame[KEY].astype(str).itertuples(index=False, name=None)))
    for row in planned:
        if tuple(str(value) for value in row) not in have:
            raise MissingRow("planned row missing: " + " ".join(f"{k}={v}" for k, v in zip(KEY, row)))
    wanted = {tuple(str(value) for value in row) for row in planned}
    for row in sorted(have - wanted):
        raise MissingRow("row not planned: " + " ".join(f"{k}={v}" for k, v in zip(KEY, row)))
    counts = frame.groupby(KEY).size()
    if (counts > 1).any():
        twice = counts[counts > 1].index[0]
        raise MissingRow("row present twice: " + " ".join(f"{k}={v}" for k, v in zip(KEY, twice)))
