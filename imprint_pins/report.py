import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import pandas as pd
from matplotlib.ticker import MaxNLocator

from .members import LARGEST_GROUPS, LIMIT_PCT
from .pads import combination_count
from .states import held_line, short_state
from .switchlevel import HOLD_MARK
from .compare import COMPARISONS, EDGES, SHIPPED_COLUMNS

SOURCES = ("shipped", "library default")
CAPACITANCES = ["written_ff", "shipped_ff", "smallest_ff", "average_ff", "largest_ff"]
SELECTED_COLUMNS = ["cell", "pin", "corner", "edge", "states"]
GATE_COLUMNS = ["cell", "pin", "state", "edge", "corner", "cr_ff", "cpred_ff", "c_ff", "settled_ff", "cr_vs_c_pct",
                "passed"]
GATE_NUMBERS = ["cr_ff", "cpred_ff", "c_ff", "settled_ff", "cr_vs_c_pct"]
NAMES = {"cr_ff": "CR", "cpred_ff": "Cpred", "c_ff": "C", "settled_ff": "settled"}
OVER_PCT = 100.0
BIN_PCT = 10.0
ANY = "any combination"


class ReportError(Exception):
    pass


def number(value):
    """Four significant figures, with no exponent and no trailing zeros."""
    value = float(value)
    if value == 0:
        return "0"
    value = round(value, 3 - math.floor(math.log10(abs(value))))
    if value == 0:
        return "0"

    # rounding can carry into the next decade (9.99996 to 10), so the places are counted again
    places = 3 - math.floor(math.log10(abs(value)))
    text = f"{value:.{max(places, 0)}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


def percent(value):
    return "unbounded" if value == math.inf else f"{number(value)}%"


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def cell(text):
    return str(text).replace("|", "\\|")


def measured_state(state):
    return "no side input" if state == "-" else state


def pin_held(plan, pin):
    """The pad mode table's held levels that a state of the pin can name, in the table's order, or None."""
    held = getattr(plan, "held", None)
    if not held:
        return None
    hold = getattr(plan, "hold", None)
    named = set(plan.side.get(pin, [])) | ({pin} if hold is not None and pin in hold.latched else set())
    return {name: level for name, level in held.items() if name in named}


def state_words(plan, pin):
    """How the report writes a state of the pin: only the levels that differ from the held ones, where the plan
    has them."""
    held = pin_held(plan, pin)
    if held is None:
        return measured_state
    return lambda state: short_state(state, held)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


# inputs

def plain_numbers(frame, columns, what, finite=True):
    for column in columns:
        values = pd.to_numeric(frame[column], errors="coerce").to_numpy(dtype=float)
        bad = np.isnan(values) | (~np.isfinite(values) if finite else False)
        if bad.any():
            row = frame[bad].iloc[0]
            raise ReportError(f"{what} {row['pin']} has {column} {row[column]!r}, not a number")


def yes_or_no(frame, column, what):
    bad = frame[[not isinstance(value, (bool, np.bool_)) for value in frame[column]]]
    if not bad.empty:
        raise ReportError(f"{what} {bad.iloc[0]['pin']} has {column} {bad.iloc[0][column]!r}, not yes or no")


def check_comparison(comparison, pad, corner):
    if not isinstance(comparison, pd.DataFrame) or comparison.empty:
        raise ReportError(f"{pad} at {corner}: no comparison rows to report")
    missing = [column for column in SHIPPED_COLUMNS if column not in comparison]
    if missing:
        raise ReportError(f"{pad} at {corner}: comparison has no column {', '.join(missing)}")
    for column, name in (("cell", pad), ("corner", corner)):
        others = sorted(set(comparison[column].astype(str)) - {name})
        if others:
            raise ReportError(f"{pad} at {corner}: comparison holds rows of {column} {', '.join(others)}")

    what = f"{pad} at {corner}: comparison row of pin"
    plain_numbers(comparison, CAPACITANCES, what)
    plain_numbers(comparison, ["error_pct"], what, finite=False)
    errors = comparison["error_pct"].astype(float)
    shipped = comparison["shipped_ff"].astype(float)
    bad = comparison[(errors == -math.inf) | ((errors == math.inf) & (shipped != 0))]
    if not bad.empty:
        row = bad.iloc[0]
        raise ReportError(f"{what} {row['pin']} has error_pct {row['error_pct']} against shipped "
                          f"{row['shipped_ff']} fF, and only a shipped 0 leaves the error unbounded")
    bad = comparison[~comparison["source"].isin(SOURCES)]
    if not bad.empty:
        raise ReportError(f"{what} {bad.iloc[0]['pin']} has source {bad.iloc[0]['source']!r}")
    for column in ("optimistic_max", "optimistic_min"):
        yes_or_no(comparison, column, what)
    twice = comparison[comparison.duplicated(["pin", "figure"], keep=False)]
    if not twice.empty:
        raise ReportError(f"{what} {twice.iloc[0]['pin']} gives {twice.iloc[0]['figure']} twice")
    return comparison.astype({column: float for column in CAPACITANCES + ["error_pct"]})


def pad_rows(frame, columns, what, pad, corner):
    if not isinstance(frame, pd.DataFrame):
        raise ReportError(f"{pad} at {corner}: {what} is not a table")
    missing = [column for column in columns if column not in frame]
    if missing:
        raise ReportError(f"{pad} at {corner}: {what} has no column {', '.join(missing)}")
    return frame[(frame["cell"] == pad) & (frame["corner"] == corner)]


def check_selected(selected, pins, pad, corner):
    rows = pad_rows(selected, SELECTED_COLUMNS, "selection", pad, corner)
    for pin in pins:
        if pin not in set(rows["pin"]):
            raise ReportError(f"{pad} at {corner}: pin {pin} of the comparison has no selected row")
    extra = sorted(set(rows["pin"]) - set(pins))
    if extra:
        raise ReportError(f"{pad} at {corner}: pin {extra[0]} was selected but has no comparison row")
    twice = rows[rows.duplicated(["pin", "edge"], keep=False)]
    if not twice.empty:
        raise ReportError(f"{pad} at {corner}: pin {twice.iloc[0]['pin']} has more than one selected row "
                          f"for the {twice.iloc[0]['edge']} edge")
    states = pd.to_numeric(rows["states"], errors="coerce")
    bad = rows[~(states >= 1) | (states != states.round())]
    if not bad.empty:
        raise ReportError(f"{pad} at {corner}: selected row of pin {bad.iloc[0]['pin']} has states "
                          f"{bad.iloc[0]['states']!r}, not a count")
    return rows


def check_gates(gates, selected, pad, corner):
    rows = pad_rows(gates, GATE_COLUMNS, "gate table", pad, corner)
    plain_numbers(rows, [column for column in GATE_NUMBERS if column != "cr_vs_c_pct"],
                  f"{pad} at {corner}: gate row of pin")

    # CR against a C of 0 fF has no share
    plain_numbers(rows, ["cr_vs_c_pct"], f"{pad} at {corner}: gate row of pin", finite=False)
    yes_or_no(rows, "passed", f"{pad} at {corner}: gate row of pin")
    edges = set(zip(selected["pin"], selected["edge"]))
    for pin, edge in sorted(edges):
        if rows[(rows["pin"] == pin) & (rows["edge"] == edge)].empty:
            raise ReportError(f"{pad} at {corner}: pin {pin}, {edge} edge, has no gate row")
    extra = sorted(set(zip(rows["pin"], rows["edge"])) - edges)
    if extra:
        raise ReportError(f"{pad} at {corner}: gate rows for pin {extra[0][0]}, {extra[0][1]} edge, "
                          f"which has no selected row")
    return rows.astype({column: float for column in GATE_NUMBERS})


def check_plan(plan, pins, pad, corner):
    where = f"{pad} at {corner}: pad plan"
    for name in ("rows", "listed", "side", "aliases"):
        if not hasattr(plan, name):
            raise ReportError(f"{where} has no {name}")
    for entry in plan.listed:
        if (not isinstance(entry, tuple) or len(entry) != 3
                or not all(isinstance(item, str) and item.strip() for item in entry)):
            raise ReportError(f"{where} lists {entry!r}, not a pin, a state and a reason")
    for pin in pins:
        if pin not in plan.side:
            raise ReportError(f"{where} gives no side inputs for pin {pin}")
    held = getattr(plan, "held", None) or {}
    if not isinstance(held, dict) or any(isinstance(level, bool) or level not in (0, 1) for level in held.values()):
        raise ReportError(f"{where} has held levels {held!r}, not a table of inputs at 0 or 1")
    probed = sorted({row.pin for row in plan.rows} - set(pins))
    if probed:
        raise ReportError(f"{where} measures pin {probed[0]}, which has no comparison row")
    for pin in plan.unmeasured():
        if pin in pins:
            raise ReportError(f"{where} gives pin {pin} no measured state, but the comparison has it")
    for group in plan.aliases:
        for member in group:
            ohms = member[1] if isinstance(member, tuple) and len(member) == 2 else math.nan
            if ohms is not None and (isinstance(ohms, bool) or not isinstance(ohms, (int, float))
                                     or not math.isfinite(ohms) or ohms < 0):
                raise ReportError(f"{where} has alias member {member!r}, not a port with its ohms or None")


KNOWN_COLUMNS = ["cell", "pin", "corner", "state", "edge", "bench", "known_ohm", "removed_fc"]


def check_known(plan, rows, pins, pad, corner):
    """Each known resistor of the plan with the rows of its pin, whose resistance and removed charge must be
    numbers."""
    where = f"{pad} at {corner}: known resistor"
    known = getattr(plan, "known", None) or []
    if not known:
        return []
    if rows is None:
        raise ReportError(f"{where}s of the plan have no result rows to report")
    rows = pad_rows(rows, KNOWN_COLUMNS, "known-resistor rows", pad, corner)
    found = []
    for item in known:
        for name in ("pin", "instance", "supply", "reason"):
            if not isinstance(getattr(item, name, None), str) or not getattr(item, name).strip():
                raise ReportError(f"{where} {item!r} has no {name}")
        part = rows[rows["pin"] == item.pin]
        if item.pin in pins and part.empty:
            raise ReportError(f"{where} of {item.pin}: the pin is measured, but no row gives its resistor")
        plain_numbers(part, ["known_ohm", "removed_fc"], f"{where} row of pin")
        found.append((item, part.astype({"known_ohm": float, "removed_fc": float})))
    return found


def check_verdict(median, bound, withheld, command, pad, corner):
    where = f"{pad} at {corner}"
    if isinstance(median, bool) or not isinstance(median, (int, float)) or math.isnan(median) or median < 0:
        raise ReportError(f"{where}: kit median {median!r} is not a percentage")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
        raise ReportError(f"{where}: bound {bound!r} is not a percentage")
    if not isinstance(withheld, (list, tuple)) or not all(isinstance(reason, str) and reason.strip()
                                                          for reason in withheld):
        raise ReportError(f"{where}: withheld {withheld!r} is not a list of reasons")
    if not withheld and median > bound:
        raise ReportError(f"{where}: median error {percent(median)} is above the bound of {number(bound)}%, "
                          f"yet no reason withholds the pad")
    if not isinstance(command, str) or not command.strip():
        raise ReportError(f"{where}: no command names the run")


def check_timing(timing, pad, corner):
    where = f"{pad} at {corner}: timing"
    if not isinstance(timing, dict):
        raise ReportError(f"{where} {timing!r} is not a table of run, cpu_s and wall_s")
    for key in ("run", "cpu_s", "wall_s"):
        if key not in timing:
            raise ReportError(f"{where} has no {key}")
    run = timing["run"]
    if not isinstance(run, str) or not run.strip():
        raise ReportError(f"{where} has run {run!r}, not a name")
    for key in ("cpu_s", "wall_s"):
        value = timing[key]
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value < 0):
            raise ReportError(f"{where} has {key} {value!r}, not a number of seconds at or above 0")
    return {"run": run.strip(), "cpu_s": float(timing["cpu_s"]), "wall_s": float(timing["wall_s"])}


def cube_levels(cube, side, where, pin=None):
    """The levels a cube fixes, as a dict of input to 0 or 1; a latched pin's own level may stand among them."""
    if cube == ANY:
        return {}
    if not isinstance(cube, str) or not cube.split():
        raise ReportError(f"{where} has cube {cube!r}, not inputs with their levels")
    levels = {}
    for term in cube.split():
        name, _, level = term.partition("=")
        if not name or level not in ("0", "1"):
            raise ReportError(f"{where} has cube {cube!r}, and {term!r} is not an input at 0 or 1")
        if name not in side and not (name.endswith(HOLD_MARK) and name.removesuffix(HOLD_MARK) in [*side, pin]):
            raise ReportError(f"{where} has cube {cube!r}, which names {name}, not a side input of the pin")
        if name in levels:
            raise ReportError(f"{where} has cube {cube!r}, which names {name} twice")
        levels[name] = int(level)
    return levels


def overlap(first, second):
    return all(second[name] == level for name, level in first.items() if name in second)


def check_groups(plan, pins, pad, corner):
    """Groups of each pin with their cubes parsed, or None when the plan has no groups."""
    groups = getattr(plan, "groups", None)
    if groups is None or (isinstance(groups, dict) and not groups):
        return None
    where = f"{pad} at {corner}: pad plan"
    if not isinstance(groups, dict):
        raise ReportError(f"{where} has groups {groups!r}, not a table of pins")
    for pin in groups:
        if pin not in pins:
            raise ReportError(f"{where} groups pin {pin!r}, which has no comparison row")
    measured, listed = {}, {}
    for row in plan.rows:
        measured.setdefault(row.pin, set()).add(row.state)
    for pin, state, _ in plan.listed:
        listed.setdefault(pin, set()).add(state)

    checked = {}
    for pin in pins:
        if pin not in groups:
            raise ReportError(f"{where} gives pin {pin} no groups")
        entries = groups[pin]
        if not isinstance(entries, list) or not entries:
            raise ReportError(f"{where} has groups {entries!r} for pin {pin}, not a list of groups")
        found, cubes = [], []
        for entry in entries:
            if (not isinstance(entry, tuple) or len(entry) != 3 or not isinstance(entry[0], str)
                    or not entry[0].strip() or not isinstance(entry[1], (list, tuple)) or not entry[1]
                    or not isinstance(entry[2], str)):
                raise ReportError(f"{where} has group {entry!r} for pin {pin}, not a state, its cubes and "
                                  f"a reason to run alone or \"\"")
            state, members, alone = entry
            if state not in measured.get(pin, set()) and state not in listed.get(pin, set()):
                raise ReportError(f"{where} has a group of pin {pin} at state {state}, which has no measured row "
                                  f"and is not listed as left out")
            if any(state == other for other, _, _ in found):
                raise ReportError(f"{where} has two groups of pin {pin} at state {state}")
            if alone and not alone.strip():
                raise ReportError(f"{where} has a group of pin {pin} at state {state} that runs alone "
                                  f"with a blank reason")
            parsed = []
            for cube in members:
                levels = cube_levels(cube, plan.side[pin], f"{where}, group of pin {pin} at state {state},", pin)
                for other_state, other_cube, other_levels in cubes:
                    if overlap(levels, other_levels):
                        raise ReportError(f"{where} has overlapping cubes of pin {pin}: {cube!r} at state "
                                          f"{state} and {other_cube!r} at state {other_state} share a "
                                          f"combination")
                cubes.append((state, cube, levels))
                parsed.append((cube, levels))
            found.append((state, parsed, alone.strip()))
        checked[pin] = found
    return checked


def combinations(levels, side, hold=None, pin=None):
    return combination_count(levels, side, hold, pin)


def every_combination(side, hold=None, pin=None):
    """Side-input combinations of a pin, with the latched levels from before a hold counted under it."""
    if hold is None or hold.port not in side:
        return 2 ** len(side)
    latched = sum(port in side or port == pin for port in hold.latched)
    return 2 ** (len(side) - 1) * (1 + 2 ** latched)


# sections

def figure_lines(rows, say=measured_state):
    lines = []
    for row in rows.itertuples():
        shipped = number(row.shipped_ff)
        if row.source == "library default":
            shipped += " (library default)"
        error = "unbounded (shipped 0)" if row.error_pct == math.inf else number(row.error_pct)
        lines.append([
            row.figure, shipped, number(row.written_ff), error,
            f"{number(row.smallest_ff)} ({say(row.smallest_state)}, {row.smallest_edge})",
            number(row.average_ff),
            f"{number(row.largest_ff)} ({say(row.largest_state)}, {row.largest_edge})",
            "yes" if row.optimistic_max else "no", "yes" if row.optimistic_min else "no",
        ])
    header = ["Figure", "Shipped (fF)", "Written (fF)", "Error (%)", "Smallest (fF)", "Average (fF)",
              "Largest (fF)", "Optimistic for max", "Optimistic for min"]
    return table(header, lines)


def widest(rows, measured, reference):
    """The row with the largest gap between two columns, the first state in name order on a tie."""
    gap = (rows[measured] - rows[reference]).abs()
    ordered = rows.assign(gap=gap).sort_values(["gap", "state"], ascending=[False, True], kind="mergesort")
    return ordered.iloc[0]


def gate_lines(rows, say=measured_state):
    lines = []
    edges = set(rows["edge"])
    for edge in [edge for edge in EDGES if edge in edges] + sorted(edges - set(EDGES)):
        part = rows[rows["edge"] == edge]
        for _, measured, reference in COMPARISONS:
            row = widest(part, measured, reference)
            lines.append([edge, f"{NAMES[measured]} against {NAMES[reference]}", say(row["state"]),
                          number(row["cr_ff"]), number(row["cpred_ff"]), number(row["c_ff"]),
                          number(row["settled_ff"]), percent(row["cr_vs_c_pct"]).rstrip("%"),
                          "passed" if bool(row["passed"]) else "failed"])
    header = ["Edge", "Largest gap", "State", "CR (fF)", "Cpred (fF)", "C (fF)", "Settled (fF)",
              "CR against C (%)", "Gate"]
    return table(header, lines)


def pin_lines(comparison, gates, pins, plan=None):
    lines = ["## Written against shipped, CR beside C", "",
             "A shipped value below the largest measured one is optimistic for max analysis, and one above "
             "the smallest is optimistic for min analysis.", ""]
    if gates is None:
        lines += ["The resistor bench did not run, so there is no CR to set beside C."]
    else:
        lines += ["Beneath the figures of each pin, a second table gives for each edge the state with the "
                  "largest gap between CR and Cpred, and the state with the largest gap between the settled "
                  "charge and C."]
    if getattr(plan, "held", None):
        lines += ["", "Each state names only the side inputs, and the levels latched before a hold (PORT@hold), "
                      "that differ from the pad mode table's held levels given above the pin's tables. A state "
                      "at every held level reads held levels. The groups file and results.csv give each state "
                      "in full."]
    for pin in pins:
        lines += ["", f"### {pin}", ""]
        held = pin_held(plan, pin)
        if held is not None:
            lines += [held_line(held), ""]
        say = state_words(plan, pin)
        lines += figure_lines(comparison[comparison["pin"] == pin], say)
        if gates is not None:
            lines += [""] + gate_lines(gates[gates["pin"] == pin], say)
    return lines


def level_words(levels):
    return " and ".join(f"{name} {'high' if level else 'low'}" for name, level in levels.items())


def left_out_lines(plan):
    lines = ["## Pins and states left out", ""]
    conditions = getattr(plan, "conditions", None) or []
    for pin, when, reason in conditions:
        if len(when) == 1:
            name, level = next(iter(when.items()))
            states = f"with {level_words({name: 1 - level})}"
        else:
            states = f"other than those with {level_words(when)}"
        lines.append(f"{pin} is measured only in states {states}, because {reason}.")
    if conditions:
        lines.append("")
    unmeasured = plan.unmeasured()
    if unmeasured:
        lines += ["These pins have no measured state.", ""]
        lines += table(["Pin", "Reason"], [[pin, reason] for pin, reason in unmeasured.items()])
    else:
        lines += ["Every pin in the plan has at least one measured state."]
    lines.append("")
    if plan.listed:
        lines += ["These states are left out of the measurement.", ""]
        rows = [[pin, "every state" if state == "-" else state_words(plan, pin)(state), reason]
                for pin, state, reason in plan.listed]
        lines += table(["Pin", "State", "Reason"], rows)
    else:
        lines += ["No state is left out of the measurement."]
    return lines


def spread(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def known_lines(found):
    lines = ["## Known resistors", "",
             "A pin that reaches a supply through a resistor of the pad is measured with a 0 V source in series with "
             "that resistor on its supply side, in the netlist copy of the jobs that measure the pin. The source's "
             "current is taken off the pin current ahead of the integrator in both benches, so C, C1, C2 and the "
             "settled charge are the pin's own. The resistance comes from each bench's own operating points, and "
             "the resistor bench is solved with the bench resistor and this resistor in parallel.", ""]
    lines += table(["Pin", "Instance", "Supply", "Reason"],
                   [[item.pin, item.instance, item.supply, item.reason] for item, _ in found])
    figures = []
    for item, part in found:
        for bench in ("charge", "resistor"):
            for edge in EDGES:
                rows = part[(part["bench"] == bench) & (part["edge"] == edge)]
                if rows.empty:
                    continue
                figures.append([item.pin, bench, edge, str(len(rows)), spread(rows["known_ohm"]),
                                spread(rows["removed_fc"])])
    if not figures:
        return lines + ["", "No pin with a known resistor is measured in this run."]
    return lines + ["", "The charge removed runs from the start of each edge to the end of its window, and is "
                        "negative where the resistor carried it from its supply into the pin. Each figure spans every "
                        "measured state.", ""] + table(
        ["Pin", "Bench", "Edge", "States", "Resistance (ohm)", "Charge removed (fC)"], figures)


def side_lines(plan, selected, pins):
    lines = ["## Side inputs and alias groups", ""]
    rows = []
    for pin in pins:
        counts = {edge: int(count) for edge, count in
                  selected.loc[selected["pin"] == pin, ["edge", "states"]].itertuples(index=False)}
        if len(set(counts.values())) == 1:
            states = str(next(iter(counts.values())))
        else:
            states = ", ".join(f"{edge} {count}" for edge, count in sorted(counts.items()))
        rows.append([pin, ", ".join(plan.side[pin]) or "none", states])
    lines += table(["Pin", "Side inputs", "States measured"], rows)
    lines.append("")

    if not plan.aliases:
        return lines + ["The pad has no alias groups."]
    lines += ["Ports joined by resistors only form an alias group. While one member of a group is measured, "
              "the members not measured are left open.", ""]
    rows = []
    for index, group in enumerate(plan.aliases, start=1):
        first = group[0][0]
        for port, ohms in group:
            rows.append([str(index), port, first, "unknown" if ohms is None else number(ohms),
                         "yes" if port in pins else "no"])
    return lines + table(["Group", "Port", "From", "Series resistance (ohm)", "Measured"], rows)


def group_lines(groups, plan, link):
    lines = ["## Combinations and groups", "",
             "Combinations of side inputs that leave the same levels on the nodes near a pin are merged into "
             "a group and measured once, at the group's state. A combination whose levels the switch-level "
             f"evaluation could not decide runs alone. The groups and their cubes are listed in [{link}]({link}).",
             ""]
    rows = []
    for pin, found in groups.items():
        side = plan.side[pin]
        hold = getattr(plan, "hold", None)
        count = sum(combinations(levels, side, hold, pin) for _, parsed, _ in found for _, levels in parsed)
        rows.append([pin, f"{count:,}", f"{every_combination(side, hold, pin):,}", str(len(found)),
                     str(sum(alone.startswith("undecided") for _, _, alone in found))])
    lines += table(["Pin", "Combinations in groups", "Side-input combinations", "Groups", "Run alone"], rows)
    return lines + operating_lines(plan, groups)


def operating_lines(plan, groups):
    """The cubes of each pin by what decided them, and what its operating points cost."""
    operating = getattr(plan, "operating", None) or {}
    if not operating:
        return []
    lines = ["", "Cubes that the switch-level evaluation leaves undecided are split further by operating points in "
                 "ngspice, and those whose near nodes then fall in the same voltage classes form a group. A cube "
                 "still undecided when the pin's count of operating points is spent runs as one.", ""]
    rows = []
    for pin in [pin for pin in groups if pin in operating]:
        tally = operating[pin]
        rows.append([pin, str(tally.switch), str(tally.decided), str(tally.driven), str(tally.undecided),
                     str(tally.points), str(tally.analyses), number(tally.seconds)])
    return lines + table(["Pin", "Decided at switch level", "Decided by operating points", "Driven",
                          "Still undecided", "Operating points", "Analyses", "ngspice CPU (s)"], rows)


def operating_words(tally):
    return (f"{tally.switch} cubes were decided at switch level and {tally.decided} by operating points, "
            f"{tally.driven} are driven and {tally.undecided} still undecided after {tally.points} operating points "
            f"({tally.analyses} analyses, {number(tally.seconds)} s of ngspice CPU).")


def member_lines(plan):
    """Two members of each checked group, measured apart, against the limit their merging must meet."""
    checks = getattr(plan, "checks", None)
    lines = ["## Members of checked groups", ""]
    if checks is None:
        raise ReportError("the plan has no result of the member check")
    if isinstance(checks, tuple):
        note, _ = checks
        return lines + [note[0].upper() + note[1:] + ".", ""]
    lines += ["A second member of each group that sets a pin's largest or smallest C or C1 on either edge, and of "
              f"each of its {LARGEST_GROUPS} largest groups, runs after the groups as a probe of its own. The two "
              f"must agree within {number(LIMIT_PCT)}% in C, C1 and C2 on each edge for the group's merging to "
              "hold, and the gap is taken over their mean. A group of one combination has no second member.", ""]
    if not checks:
        return lines + ["No group was checked.", ""]
    rows = []
    for check in checks:
        say = state_words(plan, check.pin)
        if not check.edges:
            rows.append([check.pin, check.why, f"{check.combinations:,}", "-", say(check.state), "-", "-", "-",
                         say(check.other) if check.other else "-", "-", "-", "-", "-", check.note])
            continue
        for edge, ours, theirs, gaps in check.edges:
            values = [*ours.values(), *theirs.values(), *gaps.values()]
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ReportError(f"member check of {check.pin} at {check.state} is not a number")
            widest = check.largest(edge)
            rows.append([check.pin, check.why, f"{check.combinations:,}", edge, say(check.state),
                         *[number(value) for value in ours.values()], say(check.other),
                         *[number(value) for value in theirs.values()], f"{number(widest[0])} ({widest[1]})",
                         check.note or ("yes" if widest[0] <= LIMIT_PCT else "no")])
    return lines + table(["Pin", "Checked as", "Combinations", "Edge", "First member", "C (fF)", "C1 (fF)",
                          "C2 (fF)", "Second member", "C (fF)", "C1 (fF)", "C2 (fF)", "Largest gap (%)",
                          f"Within {number(LIMIT_PCT)}%"], rows) + [""]


def groups_file_lines(groups, plan, title, report):
    lines = [f"# Groups of {title}", "",
             "Each group is measured once, at its state, for every combination in its cubes. A cube fixes the "
             "inputs it names, and the side inputs it leaves out take either level. A group that runs alone "
             "holds a combination whose levels could not be decided, and gives the reason.", "",
             f"The report is [{report}]({report}).", ""]
    for pin, found in groups.items():
        side = plan.side[pin]
        lines += [f"## {pin}", "", f"Side inputs: {', '.join(side) or 'none'}.", ""]
        tally = (getattr(plan, "operating", None) or {}).get(pin)
        if tally is not None:
            lines += [operating_words(tally), ""]
        rows = []
        for index, (state, parsed, alone) in enumerate(found, start=1):
            count = sum(combinations(levels, side, getattr(plan, "hold", None), pin) for _, levels in parsed)
            for place, (cube, _) in enumerate(parsed):
                if place == 0:
                    rows.append([str(index), measured_state(state), str(len(parsed)), f"{count:,}", cube,
                                 alone or "no"])
                else:
                    rows.append([str(index), "", "", "", cube, ""])
        lines += table(["Group", "State", "Cubes", "Combinations", "Cube", "Runs alone"], rows) + [""]
    return lines


def seconds(value):
    return f"{value:,.0f}" if value >= 100 else number(value)


def clipped(errors):
    """Errors above the plotted span moved into the span's last bin, so one outlier can't squeeze the rest."""
    return [min(error, OVER_PCT + BIN_PCT / 2) for error in errors]


def bin_edges(errors):
    """Edges of 10% bins on multiples of 10%, wide enough for every error once clipped."""
    errors = clipped(errors)
    if not errors:
        return np.array([0.0, BIN_PCT])
    low = math.floor(min(errors) / BIN_PCT) * BIN_PCT
    high = (math.floor(max(errors) / BIN_PCT) + 1) * BIN_PCT
    return np.arange(low, high + BIN_PCT / 2, BIN_PCT)


def histogram(path, errors, title):
    figure, axes = plt.subplots(figsize=(6, 4))
    try:
        axes.hist(clipped(errors), bins=bin_edges(errors), edgecolor="black")
        axes.set_xlabel("error against shipped (%)")
        axes.set_ylabel("figures")
        axes.set_title(title)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        figure.tight_layout()
        figure.savefig(path, dpi=100)
    finally:
        plt.close(figure)


def write_report(folder, pad, corner, comparison, selected, gates, plan, median, bound, withheld, command, *,
                 timing, results=None):
    """Write PAD__CORNER.md, its error histogram and, for a plan with groups, PAD__CORNER_groups.md into
    folder, and return the path of the report. results holds the rows that give each known resistor's
    resistance and removed charge."""
    comparison = check_comparison(comparison, pad, corner)
    pins = list(dict.fromkeys(comparison["pin"]))
    selected = check_selected(selected, pins, pad, corner)
    if gates is not None:
        gates = check_gates(gates, selected, pad, corner)
    check_plan(plan, pins, pad, corner)
    groups = check_groups(plan, pins, pad, corner)
    check_verdict(median, bound, withheld, command, pad, corner)
    timing = check_timing(timing, pad, corner)
    known = check_known(plan, results, pins, pad, corner)

    title = f"{pad} at {corner}"
    errors = [float(value) for value in comparison["error_pct"] if math.isfinite(float(value))]
    unbounded = len(comparison) - len(errors)
    folder = Path(folder)
    report = folder / f"{pad}__{corner}.md"
    picture = folder / f"{pad}__{corner}_histogram.png"
    grouping = folder / f"{pad}__{corner}_groups.md"

    verdict = "written"
    if withheld:
        verdict = f"withheld ({'; '.join(reason.strip() for reason in withheld)})"
    lines = [f"# {title}", "", f"This report comes from {command.strip()}.", "",
             f"Run {timing['run']} took {seconds(timing['wall_s'])} s of wall time and "
             f"{seconds(timing['cpu_s'])} s of ngspice CPU time.", "",
             f"Verdict: {verdict}, median error {percent(median)} against the specification's {number(bound)}%.",
             ""]
    lines += pin_lines(comparison, gates, pins, plan) + [""]
    if known:
        lines += known_lines(known) + [""]
    lines += left_out_lines(plan) + [""]
    lines += side_lines(plan, selected, pins) + [""]
    if groups is not None:
        lines += group_lines(groups, plan, grouping.name) + [""]
    lines += member_lines(plan)
    lines += ["## Error histogram", "",
              f"The histogram plots the error of {counted(len(errors), 'figure')} in bins of {number(BIN_PCT)}%, "
              f"and leaves out {counted(unbounded, 'figure')} whose shipped value is 0. "
              f"{counted(sum(error > OVER_PCT for error in errors), 'figure')} above {number(OVER_PCT)}% "
              f"{'is' if sum(error > OVER_PCT for error in errors) == 1 else 'are'} drawn in the bin just above "
              f"{number(OVER_PCT)}%.", "",
              f"![error histogram of {title}]({picture.name})", ""]

    try:
        folder.mkdir(parents=True, exist_ok=True)
        histogram(picture, errors, title)
        report.write_text("\n".join(lines))

        # a groups file left by an earlier run would be taken for this one's
        if groups is None:
            grouping.unlink(missing_ok=True)
        else:
            grouping.write_text("\n".join(groups_file_lines(groups, plan, title, report.name)))
    except OSError as error:
        raise ReportError(f"{title}: cannot write the report into {folder}: {error}") from error
    return report
