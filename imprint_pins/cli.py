import argparse
import copy
import sys
import time

import pandas as pd

from . import config as configuration
from .agree import AgreeError, compare_report, compare_runs, gap_pct, report_figures
from .charge import MeasureError
from .corners import CornerError
from .decks import DeckError
from .liberty import LibertyError, publish, write_library
from .netlists import NetlistError, lef_area
from .pending import PendingError, missed_gates, read_pending, unlisted
from .rawfile import RawError
from .readback import ReadBackError, check_library
from .results import MissingRow, check_planned
from .members import compare_members, checked_groups, member_reasons
from .runner import RunError, characterise, missed_probes, planned_rows, prepare_members, run_batch, without_misses
from .selection import SelectionError, receiver_pairs, select
from .compare import PLAIN_BOUND_PCT, GateError, ShippedError, bench_gate, compare_shipped, kit_median, shipped_pins, \
    worst_by_cell, written_pads
from .pads import NOT_IN_PIN_SET, PadError
from .report import ReportError, write_report
from .resistor import ResistorError
from .states import StateError, cell_view

FAILURES = (configuration.ConfigError, CornerError, DeckError, LibertyError, NetlistError, RawError,
            MissingRow, RunError, StateError, MeasureError, PendingError, ReadBackError, SelectionError, GateError, ShippedError, PadError, ReportError, AgreeError, ResistorError)


def run(arguments):
    started = time.monotonic()
    config = configuration.load(arguments.config)
    misses = {}
    cpu = {}
    jobs, frame = characterise(config, misses=misses, cpu=cpu)
    planned, frame = without_misses(jobs, frame, misses)
    check_planned(frame, planned)
    weights = {job.cell: job.extra["pad"].weights for job in jobs if "pad" in job.extra}
    selected = select(frame[frame.bench == "charge"], weights=weights)
    selected.to_csv(config["build"] / "selection.csv", index=False, float_format="%.6g")
    pairs = receiver_pairs(frame)
    pairs.to_csv(config["build"] / "receiver.csv", index=False, float_format="%.6g")
    checks = check_members(config, jobs, frame, selected, pairs, misses, cpu)

    # the bench gate: a cell that misses it is kept out of the written library and ends the run with an error;
    # a pad that misses it is kept out and must stand on the pending list with the measured error
    withheld = {}
    if "resistor" in config["benches"]:
        gates = bench_gate(frame)
        gates.to_csv(config["build"] / "gates.csv", index=False, float_format="%.6g")
        for row in worst_by_cell(gates).itertuples():
            if not row.passed:
                withheld[row.cell] = (f"{row.pin} [{row.state}] {row.edge} at {row.corner}: {row.comparison} off by "
                                      f"{row.error_ff:.3f} fF ({row.error_pct:.2f}%), allowed {row.allowed_ff:.3f} fF",
                                      f"{row.error_pct:.2f}%")

    pads = {entry["name"] for entry in config["pads"]}
    core = frame[~frame.cell.isin(pads)]
    unread = []
    for corner in {job.corner.name: job.corner for job in jobs if job.cell not in pads}.values():
        cells = []
        for entry in config["cells"]:
            if entry["name"] in withheld:
                continue
            job = next(j for j in jobs if j.cell == entry["name"] and j.corner.name == corner.name)
            cells.append({"view": cell_view(entry["name"], entry if "inputs" in entry else None),
                          "area": lef_area(config["lef"], entry["name"]), "ports": job.ports,
                          "supplies": {port: job.supplies[port] for port in job.ports if port in job.supplies},
                          "related": job.related})
        path = config["build"] / config["liberty"]["file"].format(corner=corner.header.operating_conditions)
        name = config["liberty"]["name"].format(corner=corner.header.operating_conditions)
        # a library that fails its read-back is not written, and the others are still written and read back
        try:
            publish(path, config["build"] / "candidates", corner.header, name, corner.name, cells, selected, core,
                    f"{config['command']} (run {config['run']})", withheld=set(withheld) - pads)
            print(f"wrote {path}")
        except ReadBackError as error:
            unread.append(str(error))

    timing = {"run": config["run"], "cpu_s": cpu["ngspice_s"], "wall_s": time.monotonic() - started}
    unlisted_pads = publish_pads(config, jobs, frame, selected, gates if "resistor" in config["benches"] else None,
                                 withheld, unread, misses, timing, checks)

    print()
    print(f"{'cell':26} {'pin':5} {'corner':6} {'edge':4} {'smallest':>9} {'average':>9} {'largest':>9}  largest at")
    for row in selected.itertuples():
        print(f"{row.cell:26} {row.pin:5} {row.corner:6} {row.edge:4} {row.smallest:9.4f} {row.average:9.4f} "
              f"{row.largest:9.4f}  {row.largest_state}")
    print()
    print(f"{'cell':26} {'pin':5} {'corner':6} {'edge':4} {'C1':>7} {'C2':>7}  largest C1 at   "
          f"{'C1':>7} {'C2':>7}  smallest C1 at")
    for row in pairs.itertuples():
        print(f"{row.cell:26} {row.pin:5} {row.corner:6} {row.edge:4} {row.max_c1:7.4f} {row.max_c2:7.4f}  "
              f"{row.max_state:15} {row.min_c1:7.4f} {row.min_c2:7.4f}  {row.min_state}")
    if "resistor" in config["benches"]:
        print()
        print(f"{'cell':26} {'worst bench error':>18}  where")
        for row in worst_by_cell(gates).itertuples():
            print(f"{row.cell:26} {row.error_ff:8.3f} fF {row.error_pct:6.2f}%  {row.pin} [{row.state}] {row.edge} "
                  f"{row.comparison}, allowed {row.allowed_ff:.3f} fF")
    print(f"wall time {time.monotonic() - started:.1f} s, ngspice CPU time {cpu['ngspice_s']:.1f} s")
    missed = run_stoppers(withheld, pads)
    for cell, reason in sorted(missed.items()):
        print(f"error: accuracy gate missed, {cell} left out of the library: {reason}", file=sys.stderr)
    for problem in unlisted_pads:
        print(f"error: {problem}", file=sys.stderr)
    for error in unread:
        print(f"error: {error}", file=sys.stderr)
    return 1 if missed or unlisted_pads or unread else 0


SAMPLE_WORDS = {"held": "each pin at the held levels only", "listed": "the states listed in the configuration only"}


def member_note(entry, plan):
    """Why a pad's groups get no member check in this run, and whether that keeps the pad out; None where they
    get one."""
    sample = entry.get("sample", "every")
    if sample != "every":
        return (f"the member check was not run, because this run measures {SAMPLE_WORDS[sample]}, which forms no "
                "switch-level groups", True)
    if not plan.members:
        return "every combination of side inputs runs as a state of its own, so there is no group to check", False
    return None


def check_members(config, jobs, frame, selected, pairs, misses, cpu, log=print):
    """Run a second member of each checked group of every grouped pad as a further batch of charge jobs, and
    compare the two; by (pad, corner), the checks, or a note and whether it keeps the pad out where the pad has
    none."""
    entries = {entry["name"]: entry for entry in config["pads"]}
    missed = missed_probes(jobs, misses)
    picks, results, first_failed = {}, {}, {}
    for job in jobs:
        key = (job.cell, job.corner.name)
        if job.bench != "charge" or "pad" not in job.extra or key in results:
            continue
        plan = job.extra["pad"]
        note = member_note(entries[job.cell], plan)
        results[key] = note
        if note is not None:
            continue
        groups = checked_groups(plan, selected[(selected.cell == job.cell) & (selected.corner == job.corner.name)],
                                pairs[(pairs.cell == job.cell) & (pairs.corner == job.corner.name)])
        first_failed[key] = {group for group in groups if (job.cell, *group, job.corner.name) in missed}
        picks[key] = {"plan": plan, "groups": {group: why for group, (_, why) in groups.items()
                                               if group not in first_failed[key]}}
        picks[key]["failed"] = {group: groups[group] for group in first_failed[key]}
    if not picks:
        return results

    member_jobs, found = prepare_members(config, picks)
    member_misses = {}
    second = run_batch(config, member_jobs, config["build"] / "members.csv", log, member_misses, cpu) \
        if member_jobs else frame.iloc[0:0]
    planned, second = without_misses(member_jobs, second, member_misses)
    check_planned(second, planned)
    failed_second = {(job.cell, job.corner.name, probe.pin, probe.state): member_misses[job.name]
                     for job in member_jobs if job.name in member_misses for probe in job.probes}
    for key, wanted in picks.items():
        cell, corner = key
        entries_found = found.get(key, []) + [(pin, state, count, why, None)
                                              for (pin, state), (count, why) in wanted["failed"].items()]
        order = {group: place for place, group in enumerate(wanted["plan"].members)}
        entries_found.sort(key=lambda item: (order[item[0]], item[1]))
        failed = {(pin, state): message for (other, place, pin, state), message in failed_second.items()
                  if (other, place) == key}
        checks = compare_members(entries_found, selected_rows(frame, cell, corner), selected_rows(second, cell, corner),
                                 first_failed[key], failed)
        for check in checks:
            widest = check.largest()
            verdict = check.note or f"{widest[0]:.3f}% apart in {widest[1]} on the {widest[2]} edge"
            log(f"{cell} at {corner}: member check of {check.pin} [{check.state}] ({check.why}): {verdict}")
        results[key] = checks
    return results


def selected_rows(frame, cell, corner):
    return frame[(frame.cell == cell) & (frame.corner == corner) & (frame.bench == "charge")]


def run_on_part(unmeasured):
    """A pad whose run left some of its pins out of the pin set, so that it can never be written."""
    return any(reason.startswith(NOT_IN_PIN_SET) for reason in unmeasured.values())


def run_stoppers(withheld, pads):
    """The cells whose bench-gate miss ends the run with an error; a pad's miss is a reason that keeps it out,
    which its pending row must give with the measured error."""
    return {cell: reason for cell, (reason, _) in withheld.items() if cell not in pads}


def pad_reasons(name, corner_name, plan, withheld, failed, unmeasured, median, passed):
    """Every reason that keeps a pad out of the written library at a corner, and the figures its pending row
    must give; a pad with any reason is only written as a candidate."""
    reasons, figures = [], []
    if name in withheld:
        reason, figure = withheld[name]
        reasons.append(f"bench gate missed: {reason}")
        figures.append(figure)
    checks = plan.checks
    if checks is None:
        raise AgreeError(f"{name} at {corner_name}: the member check of the groups has no result")
    if isinstance(checks, tuple):
        note, keeps_out = checks
        if keeps_out:
            reasons.append(note)
    else:
        found, gaps = member_reasons(checks)
        reasons += found
        figures += gaps
    if plan.sampled:
        reasons.append(f"sampled, so no Liberty of it is written: {'; '.join(plan.sampled)}")
    for pin, reason in sorted(unmeasured.items()):
        if not reason.startswith(NOT_IN_PIN_SET):
            reasons.append(f"{pin} {reason}")
    for pin in sorted({pin for pin, _, _ in failed}):
        count = sum(other == pin for other, _, _ in failed)
        figure = f"{count} states of {pin}"
        figures.append(figure)
        first = next(message for other, _, message in failed if other == pin)
        reasons.append(f"{figure} fail the benches' own checks, the first: {first}")
    if not passed:
        figure = f"{median:.1f}%"
        figures.append(figure)
        reasons.append(f"kit median error {figure} at {corner_name}, over the specification's "
                       f"{PLAIN_BOUND_PCT:g}% for plain netlists")
    return reasons, figures


def publish_pads(config, jobs, frame, selected, gates, withheld, unread, misses, timing, checks):
    """Compare, report and write each pad at each corner; a pad kept out must stand on the pending list.

    The candidate of every pad is written and read back, and only a pad with every pin measured, the
    bench gate met and the kit median within its bound, and that the writing rule lets through at its
    corner, is copied into the written library. Returns the withheld pads that the pending list does
    not give with their measured figures.
    """
    if not config["pads"]:
        return []
    rows = read_pending(config["pending"])
    problems = []
    command = f"{config['command']} (run {config['run']})"
    corners = {}
    for job in jobs:
        if job.bench == "charge" and "pad" in job.extra:
            corners.setdefault(job.corner.name, {}).setdefault(job.cell, job)

    # each pad's own gates at every corner
    judged = {}
    verdicts = []
    for corner_name, found in corners.items():
        for entry in config["pads"]:
            name = entry["name"]
            job = found[name]
            plan = copy.deepcopy(job.extra["pad"])
            failed = sorted((probe.pin, probe.state, misses[other.name]) for other in jobs
                            if other.cell == name and other.corner.name == corner_name and other.name in misses
                            for probe in other.probes)
            plan.listed += [(pin, state, f"failed: {message}") for pin, state, message in failed]
            gone = {(pin, state) for pin, state, _ in failed}
            plan.rows = [row for row in plan.rows if (row.pin, row.state) not in gone]
            unmeasured = plan.unmeasured()
            shipped = shipped_pins(job.corner.header.path, name)
            comparison = compare_shipped(selected, shipped, name, corner_name, unmeasured=unmeasured)
            comparison.to_csv(config["build"] / f"shipped__{name}__{corner_name}.csv", index=False,
                              float_format="%.6g")
            median, passed = kit_median(comparison, PLAIN_BOUND_PCT)

            plan.checks = checks[name, corner_name]
            reasons, figures = pad_reasons(name, corner_name, plan, withheld, failed, unmeasured, median, passed)
            judged[corner_name, name] = (job, plan, unmeasured, comparison, median, reasons, figures)
            verdicts.append({"pad": name, "corner": corner_name, "process": job.corner.process,
                             "temperature": job.corner.temperature, "shipped": corner_name in entry["liberty"],
                             "passed": not reasons})

    # ovtv2 and the corners without a shipped value follow the pads and corners that have one
    for row in written_pads(verdicts).itertuples(index=False):
        reasons = judged[row.corner, row.pad][5]
        if not row.written and not reasons:
            reasons.append(row.reason)

    for corner_name in corners:
        cells, samples, kept_out, header = [], [], set(), None
        for entry in config["pads"]:
            name = entry["name"]
            job, plan, unmeasured, comparison, median, reasons, figures = judged[corner_name, name]
            header = header or job.corner.header
            pad_gates = None if gates is None else gates[gates.cell == name]
            report = write_report(config["build"] / "reports", name, corner_name, comparison,
                                  selected[selected.cell == name], pad_gates, plan, median, PLAIN_BOUND_PCT,
                                  reasons, command, timing=timing,
                                  results=frame[(frame.cell == name) & (frame.corner == corner_name)])
            print(f"{name} at {corner_name}: kit median error {median:.1f}% (bound {PLAIN_BOUND_PCT:g}%), "
                  f"report {report}")
            if reasons:
                kept_out.add(name)
                for reason in reasons:
                    print(f"{name} at {corner_name} withheld: {reason}")
                problem = unlisted(rows, f"imprint-pins:pad:{name}", figures)
                if problem:
                    problems.append(f"{name} is withheld at {corner_name}, and {problem}")
            cell = {"view": job.extra["view"], "area": lef_area(entry["lef"], name), "ports": job.ports,
                    "supplies": {port: job.supplies[port] for port in job.ports if port in job.supplies},
                    "related": job.related, "unmeasured": unmeasured}
            (samples if run_on_part(unmeasured) else cells).append(cell)

        path = config["build"] / config["liberty"]["pad_file"].format(corner=header.operating_conditions)
        name = config["liberty"]["pad_name"].format(corner=header.operating_conditions)

        # a pad run on part of its pins is held against its committed report, so it is read back in a file of
        # its own, and the candidate that signoff judges holds only pads run on every pin
        if samples:
            table = frame[frame.cell.isin([cell["view"].name for cell in samples])]
            sample = config["build"] / "candidates" / "samples" / path.name
            try:
                check_library(write_library(sample, header, name, corner_name, samples, selected, table, command),
                              table, corner_name)
                print(f"read back {sample}: {', '.join(cell['view'].name for cell in samples)}, run on part of "
                      f"their pins")
            except ReadBackError as error:
                unread.append(str(error))
        if not cells:
            path.unlink(missing_ok=True)
            continue
        # a sample is never written, so only the pads run whole decide whether the candidate is copied
        whole = {cell["view"].name for cell in cells}
        kept_out &= whole
        table = frame[frame.cell.isin(whole)]
        try:
            written = publish(path, config["build"] / "candidates", header, name, corner_name, cells, selected, table,
                              command, copy=not kept_out)
        except ReadBackError as error:
            unread.append(str(error))
            continue
        print(f"wrote {path}" if written else f"read back the candidate of {path.name}; not written, "
              f"{', '.join(sorted(kept_out))} withheld")
    return problems


def show_agreement(arguments):
    frames = []
    for path in (arguments.first, arguments.second):
        try:
            frames.append(pd.read_csv(path, dtype={"state": str}))
        except (OSError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
            raise AgreeError(f"{path}: {error}") from error
    misses, compared = compare_runs(*frames, arguments.within, arguments.cell)
    print(f"{arguments.second} against {arguments.first}: {compared} figures compared, "
          f"{len(misses)} more than {arguments.within:g}% apart")
    for key, figure, gap in misses:
        print(f"error: {' '.join(map(str, key))} {figure} differs by {gap:.3f}%", file=sys.stderr)
    return 1 if misses else 0


def show_recheck(arguments):
    try:
        text = open(arguments.report, encoding="utf-8").read()
        frame = pd.read_csv(arguments.results, dtype={"state": str})
    except (OSError, UnicodeDecodeError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise AgreeError(str(error)) from error
    figures = report_figures(text, arguments.report)
    misses, compared = compare_report(figures, frame, arguments.cell, arguments.within)
    print(f"{arguments.results} against {arguments.report}: {compared} figures of {arguments.cell} compared, "
          f"{len(misses)} more than {arguments.within:g}% off")
    for (pin, state, edge), value, measured, gap in misses:
        print(f"error: {arguments.cell} {pin} [{state}] {edge}: {measured:.4g} fF against {value:.4g} fF in the "
              f"report, {gap:.3f}% off", file=sys.stderr)
    return 1 if misses else 0


def show_pending(path):
    rows = read_pending(path)
    print(f"{path}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key:58} {row.reason}")
    gates = missed_gates(rows)
    for row in gates:
        print(f"error: accuracy gate missed: {row.key} {row.reason}", file=sys.stderr)
    return 1 if gates else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imprint-pins")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="characterise the configured cells and write Liberty")
    run_parser.add_argument("config", nargs="?", help="run configuration (default: the embedded one)")
    pending_parser = commands.add_parser("pending", help="print the pending list; fail on a missed accuracy gate")
    pending_parser.add_argument("path", nargs="?", default="signoff/pending")
    agree_parser = commands.add_parser("agree", help="hold the rows of one run's results.csv against another's")
    agree_parser.add_argument("first")
    agree_parser.add_argument("second")
    agree_parser.add_argument("--within", type=float, required=True, help="largest gap allowed, in percent")
    agree_parser.add_argument("--cell", action="append", help="compare only this cell's rows (repeatable)")
    recheck_parser = commands.add_parser("recheck", help="hold a run's charge rows of one pad against the smallest "
                                         "and largest figures of its committed report")
    recheck_parser.add_argument("report")
    recheck_parser.add_argument("results")
    recheck_parser.add_argument("--cell", required=True, help="the pad whose rows are held against the report")
    recheck_parser.add_argument("--within", type=float, required=True, help="largest gap allowed, in percent")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "pending":
            return show_pending(arguments.path)
        if arguments.command == "agree":
            return show_agreement(arguments)
        if arguments.command == "recheck":
            return show_recheck(arguments)
        return run(arguments)
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
