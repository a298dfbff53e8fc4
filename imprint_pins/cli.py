import argparse
import sys
import time

from . import config as configuration
from .charge import MeasureError
from .corners import CornerError
from .decks import DeckError
from .liberty import LibertyError, publish
from .netlists import NetlistError, lef_area
from .pending import PendingError, missed_gates, read_pending
from .rawfile import RawError
from .readback import ReadBackError
from .results import MissingRow, check_planned
from .runner import RunError, characterise, planned_rows
from .selection import SelectionError, receiver_pairs, select
from .compare import GateError, bench_gate, worst_by_cell
from .states import StateError, cell_view

FAILURES = (configuration.ConfigError, CornerError, DeckError, LibertyError, NetlistError, RawError,
            MissingRow, RunError, StateError, MeasureError, PendingError, ReadBackError, SelectionError, GateError)


def run(arguments):
    started = time.monotonic()
    config = configuration.load(arguments.config)
    jobs, frame = characterise(config)
    check_planned(frame, planned_rows(jobs))
    selected = select(frame[frame.bench == "charge"])
    selected.to_csv(config["build"] / "selection.csv", index=False, float_format="%.6g")
    pairs = receiver_pairs(frame)
    pairs.to_csv(config["build"] / "receiver.csv", index=False, float_format="%.6g")

    # the bench gate: a cell that misses it is kept out of the written library
    withheld = {}
    if "resistor" in config["benches"]:
        gates = bench_gate(frame)
        gates.to_csv(config["build"] / "gates.csv", index=False, float_format="%.6g")
        for row in worst_by_cell(gates).itertuples():
            if not row.passed:
                withheld[row.cell] = (f"{row.pin} [{row.state}] {row.edge} at {row.corner}: {row.comparison} off by "
                                      f"{row.error_ff:.3f} fF ({row.error_pct:.2f}%), allowed {row.allowed_ff:.3f} fF")

    for corner in {job.corner.name: job.corner for job in jobs}.values():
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
        publish(path, config["build"] / "candidates", corner.header, name, corner.name, cells, selected, frame,
                f"{config['command']} (run {config['run']})", withheld=set(withheld))
        print(f"wrote {path}")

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
    print(f"wall time {time.monotonic() - started:.1f} s")
    for cell, reason in sorted(withheld.items()):
        print(f"error: accuracy gate missed, {cell} left out of the library: {reason}", file=sys.stderr)
    return 1 if withheld else 0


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
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "pending":
            return show_pending(arguments.path)
        return run(arguments)
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
