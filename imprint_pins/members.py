from dataclasses import dataclass, field

from .agree import AgreeError, gap_pct

LIMIT_PCT = 0.5
LARGEST_GROUPS = 3
PARTS = (("C", "c_ff"), ("C1", "c1_ff"), ("C2", "c2_ff"))
EDGES = ("rise", "fall")


@dataclass
class Check:
    """A checked group of a pin: its first member, the second and, per edge, both members' C, C1 and C2."""
    pin: str
    state: str
    combinations: int
    why: str
    other: str | None = None
    edges: list = field(default_factory=list)
    note: str = ""
    kept_out: bool = False

    def largest(self, edge=None):
        """(gap %, part, edge) of the widest gap, on one edge or on either."""
        found = [(gap, part, name) for name, _, _, gaps in self.edges if edge in (None, name)
                 for part, gap in gaps.items()]
        return max(found, key=lambda item: (item[0], item[1] == "C", item[2] == "rise")) if found else None

    @property
    def passed(self):
        widest = self.largest()
        return not self.kept_out and not self.note and widest is not None and widest[0] <= LIMIT_PCT


def edge_words(edges):
    return "" if not edges else f" ({', '.join(edge for edge in EDGES if edge in edges)})"


def checked_groups(plan, selected, pairs):
    """(pin, state) of each measured group to check, with why: the groups that set a pin's largest and smallest
    C and C1 on either edge, and its three largest groups by combinations.

    selected and pairs are the selection's rows and receiver pairs of one pad at one corner. C1 is taken as
    well because the state of the largest C1 sets the written receiver capacitance, and that of the smallest
    C1 the pair given for min analysis.
    """
    reasons = {}
    for pin, groups in plan.members.items():
        counts = {state: count for state, count, _, _ in groups}
        found = {}
        for source, figure, columns in ((selected, "C", ("largest_state", "smallest_state")),
                                        (pairs, "C1", ("max_state", "min_state"))):
            rows = source[source["pin"] == pin]
            for row in rows.itertuples(index=False):
                for column, word in zip(columns, ("largest", "smallest")):
                    state = getattr(row, column)
                    if state not in counts:
                        raise AgreeError(f"{pin} [{state}] sets the {word} {figure} on the {row.edge} edge but is "
                                         "no measured group of the plan")
                    found.setdefault(state, {}).setdefault(f"{word} {figure}", []).append(row.edge)
        ranked = sorted(counts.items(), key=lambda item: (-item[1], item[0]))[:LARGEST_GROUPS]
        for rank, (state, _) in enumerate(ranked, start=1):
            found.setdefault(state, {})[f"largest group {rank}"] = []
        for state, labels in found.items():
            reasons[pin, state] = (counts[state], ", ".join(f"{label}{edge_words(edges)}"
                                                             for label, edges in labels.items()))
    return reasons


def figures_of(rows, pin, state, edge, where):
    found = rows[(rows["pin"] == pin) & (rows["state"] == state) & (rows["edge"] == edge)]
    if len(found) != 1:
        raise AgreeError(f"{pin} [{state}] {edge}: {len(found)} charge rows of the {where}, not one")
    return {part: float(found.iloc[0][column]) for part, column in PARTS}


def compare_members(found, first, second, failed_first, failed_second):
    """One Check for each group in found, as (pin, state, combinations, why, second member's state or None).

    first and second are the charge rows of the groups' own states and of the second members, failed_first the
    (pin, state) whose first run failed, and failed_second maps a second member's (pin, state) to its failure.
    """
    checks = []
    for pin, state, count, why, other in found:
        check = Check(pin, state, count, why, other)
        checks.append(check)
        if (pin, state) in failed_first:
            check.note, check.kept_out = "not compared, because the group's own run failed", True
            continue
        if other is None:
            if count == 1:
                check.note = "one combination, so there is no second member"
            else:
                check.note = (f"not compared, because none of its other {count - 1:,} combinations is left undriven "
                              "by the pad")
                check.kept_out = True
            continue
        if (pin, other) in failed_second:
            check.note, check.kept_out = f"the second member failed: {failed_second[pin, other]}", True
            continue
        for edge in EDGES:
            ours = figures_of(first, pin, state, edge, "group's own state")
            theirs = figures_of(second, pin, other, edge, "second member")
            try:
                gaps = {part: gap_pct(ours[part], theirs[part]) for part, _ in PARTS}
            except AgreeError as error:
                check.note, check.kept_out = f"not compared on the {edge} edge: {error}", True
                break
            check.edges.append((edge, ours, theirs, gaps))
    return checks


def member_reasons(checks):
    """Reasons that keep the pad out, each naming the pair, and the figures its pending row must give."""
    reasons, figures = [], []
    for check in checks:
        group = f"the group [{check.state}] of {check.pin} ({check.why}, {check.combinations:,} combinations)"
        if check.kept_out:
            reasons.append(f"{group} is not checked, the second member being [{check.other}]: {check.note}"
                           if check.other else f"{group} is not checked: {check.note}")
            continue
        widest = check.largest()
        if widest is None or widest[0] <= LIMIT_PCT:
            continue
        gap, part, edge = widest
        ours = next(values for name, values, _, _ in check.edges if name == edge)[part]
        theirs = next(values for name, _, values, _ in check.edges if name == edge)[part]
        figure = f"{gap:.2f}%"
        figures.append(figure)
        reasons.append(f"two members of {group} differ in {part} on the {edge} edge by {figure}, over "
                       f"{LIMIT_PCT:g}%: {ours:.4g} fF at [{check.state}] and {theirs:.4g} fF at [{check.other}]")
    return reasons, figures
