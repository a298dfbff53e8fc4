import re
from dataclasses import dataclass
from pathlib import Path

# a row under this key is an accuracy gate that a measured part missed; CI fails on it
GATE = "imprint-pins:gate:"
KEY = re.compile(r"[A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/\[\]-]+)+")


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str


def read_pending(path):
    """signoff/pending: a key and its reason a line; blank lines and # comments are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: the pending list is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if not KEY.fullmatch(parts[0]) or len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: not a row of a key and a reason: {text}")
        rows.append(Row(parts[0], parts[1].strip()))
    keys = [row.key for row in rows]
    for key in keys:
        if keys.count(key) > 1:
            raise PendingError(f"{path}: key {key} stands twice")
    return rows


def missed_gates(rows):
    return [row for row in rows if row.key.startswith(GATE)]


def unlisted(rows, key, figures):
    """Why a withheld part is not on the list as it must be, or None.

    The row of a withheld pad or cell must give every measured figure that keeps it out, as the run
    printed it, so the list can't go stale while the run moves on.
    """
    row = next((row for row in rows if row.key == key), None)
    if row is None:
        return f"the pending list has no row {key}"
    # a figure counts only standing whole, so "4 states of PAD" is not found in "14 states of PAD_A_ESD_H"
    missing = [figure for figure in figures
               if not re.search(rf"(?<![\w.]){re.escape(figure)}(?!\w)", row.reason)]
    if missing:
        return f"row {key} of the pending list does not give the measured {missing[0]}"
    return None
