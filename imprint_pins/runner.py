import hashlib
import itertools
import json
import math
import os
import re
import resource
import shutil
import subprocess
import time
from dataclasses import replace
from functools import lru_cache
from multiprocessing import Pool
from pathlib import Path

import pandas as pd

from . import charge as charge_bench
from . import resistor as resistor_bench
from .compare import shipped_pins
from .corners import match_corner, read_cell_pins, read_header
from .decks import RAW, Edges, Job, Probe, preamble_lead, ramp_time
from .graph import flatten
from .known import KnownError, attach, check_supplies, resolve, sense_copy
from .netlists import esd_model_copy, section_library, write_copy, write_pad_copy
from .operating import pad_bench
from .pads import member_rows, mode_table, pad_plan, pad_view
from .rawfile import RawError, read_raw
from .results import Table
from .states import cell_view, plan

BENCHES = {"charge": charge_bench, "resistor": resistor_bench}
SIMULATIONS = "simulations"
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class RunError(Exception):
    pass


@lru_cache(maxsize=1)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    text = (result.stdout + result.stderr).strip()
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise RunError(f"ngspice -v printed no version: {text[:200]!r}")
    return match.group(0)


def included_files(path, section=None, seen=None):
    """Every file a deck reads through .include and .lib, following .lib sections."""
    path = Path(path).resolve()
    seen = seen if seen is not None else []
    if (path, section) in seen:
        return seen
    if not path.is_file():
        raise RunError(f"{path}: included file is missing")
    seen.append((path, section))
    status = path.stat()
    for target, inner in file_includes(path, section, status.st_mtime_ns, status.st_size):
        included_files(target, inner, seen)
    return seen


@lru_cache(maxsize=4096)
def file_includes(path, section, modified, size):
    """The files one file reads, in order, with the .lib section of each; kept while the file is unchanged."""
    found = []
    inside = section is None
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if section is not None:
            if head == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = True
                continue
            if head == ".endl" and inside:
                inside = False
                continue
        if not inside:
            continue
        if head == ".include" and len(words) >= 2:
            found.append((path.parent / words[1].strip("\"'"), None))
        elif head == ".lib" and len(words) >= 3:
            found.append((path.parent / words[1].strip("\"'"), words[2]))
    return tuple(found)


@lru_cache(maxsize=4096)
def file_digest(path, modified, size):
    return hashlib.sha256(Path(path).read_bytes()).digest()


def job_key(folder, deck_text):
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(deck_text.encode())
    deck = Path(folder) / "deck.sp"
    deck.write_text(deck_text)
    for path in [Path(folder) / ".spiceinit"] + [p for p, _ in included_files(deck)][1:]:
        status = path.stat()
        digest.update(str(path.name).encode())
        digest.update(file_digest(path, status.st_mtime_ns, status.st_size))
    return digest.hexdigest()


def related_pins(view, header):
    """Each pin's related power and ground pin, held against the shipped cell where the header's file has it."""
    shipped = read_cell_pins(header.path, view.name)
    related = {}
    for pin in view.pins:
        power, ground = view.supplies(pin)
        if shipped is not None:
            if pin not in shipped:
                raise RunError(f"{header.path}: cell {view.name} has no pin {pin}")
            for attribute, ours in (("related_power_pin", power), ("related_ground_pin", ground)):
                theirs = shipped[pin].get(attribute)
                if theirs is not None and theirs != ours:
                    raise RunError(f"{header.path}: {view.name} pin {pin} has {attribute} {theirs}, "
                                   f"but the cell view gives {ours}")
        for supply in (power, ground):
            if supply not in header.voltage_map:
                raise RunError(f"{header.path}: attribute voltage_map has no {supply}, the related pin of "
                               f"{view.name} {pin}")
        if header.voltage_map[ground] != 0:
            raise RunError(f"{view.name} {pin}: related ground {ground} is at {header.voltage_map[ground]:g} V; "
                           "the bench drives pins from 0 V")
        related[pin] = (power, ground)
    return related


def supplies_of(view, ports, related, header, netlist):
    """Volts of every supply the instance needs; a port that is neither a supply nor a pin stops the run."""
    supplies = {}
    for port in ports:
        if port in header.voltage_map:
            supplies[port] = header.voltage_map[port]
        elif port not in view.pins:
            raise RunError(f"{netlist}: port {port} of {view.name} is neither a supply of the voltage_map "
                           f"in {header.path} nor a pin of the cell view")
    for pair in related.values():
        for supply in pair:
            supplies[supply] = header.voltage_map[supply]
    return supplies


def probes_of(view, rows, related, header, resistors):
    return [Probe(index, row.pin, row.levels, header.voltage_map[related[row.pin][0]],
                  ohms=resistors.get(f"{view.name} {row.pin}", resistors["ohms"]),
                  stored=dict(row.stored), preamble=list(row.preamble), held=dict(row.held))
            for index, row in enumerate(rows, start=1)]


def bench_edges(bench, config, header, probes, charge=None):
    """The pin waveform of a bench: the charge bench's settle window grows, the resistor bench's is fixed."""
    lead = preamble_lead(probes)
    if bench == "charge":
        settings = charge or config["charge"]
        ramp = ramp_time(settings["slew_ns"] * 1e-9, header)
        return Edges(ramp, settings["settle_ramps"] * ramp, settings["ramp_points"], lead), settings["step_ns"] * 1e-9
    settings = config["resistor"]
    ramp = settings["step_ps"] * 1e-12
    window = settings["window_us"] * 1e-6
    # breakpoints at a quarter octave after each step keep the time step fine through the crossing
    after = tuple(ramp * 2 ** (k / 4) for k in range(4 * int(math.log2(window / ramp))))
    return Edges(ramp, window, 1, lead, after), window / 100


def known_resistors(declared, netlist, name, header, pins):
    """Declared known resistors of a cell or pad, each found in its netlist with the supply it meets."""
    strays = [item.pin for item in declared if item.pin not in pins]
    if strays:
        raise RunError(f"{name}: a known resistor is declared on {strays[0]}, which is not an input of the cell view")
    try:
        known = resolve(netlist, name, declared)
        check_supplies(known, header.voltage_map, name, header.path)
    except KnownError as error:
        raise RunError(str(error)) from None
    return known


def sensed(known, probes):
    return [item for item in known if any(probe.known == item for probe in probes)]


def cell_units(config, entry, header):
    """Each core cell of a corner: its view, probes, and how its netlist copy is written."""
    for cell_entry in config["cells"]:
        name = cell_entry["name"]
        view = cell_view(name, cell_entry if "inputs" in cell_entry else None)
        related = related_pins(view, header)
        known = known_resistors(cell_entry.get("known_resistor", []), cell_entry["netlist"], name, header,
                                view.inputs)
        probes = attach(probes_of(view, plan(view), related, header, config["resistor"]), known)

        def write(folder, probes, source=cell_entry["netlist"], name=name, known=known):
            # a cell with a known resistor is copied whole, so the resistor's own subcircuit comes along
            if not known:
                return write_copy(source, name, folder / "cell.spice")
            ports = write_pad_copy(source, name, folder / "cell.spice")
            sense_copy(folder / "cell.spice", name, sensed(known, probes))
            return ports

        yield (name, view, header, related, probes, cell_entry["netlist"], write, config["job_size"], config["charge"],
               {"late": cell_entry.get("cpred", "curve") == "branches"})


def voltage_domains(header, related, rails):
    """Supply voltage of each rail, and of each input at its related power pin."""
    domains = {port: header.voltage_map[port] for port in rails}
    for pin, (power, _) in related.items():
        domains[pin] = header.voltage_map[power]
    return domains


def pad_parts(pad_entry, entry):
    """Header, view, related pins, flattened netlist, rails and mode table of one pad at one corner."""
    name = pad_entry["name"]
    header = read_header(pad_entry["liberty"][entry["name"]])
    view = pad_view(name, header.path)
    related = related_pins(view, header)
    circuit = flatten(pad_entry["netlist"], name)
    rails = {port: int(header.voltage_map[port] > 0) for port in circuit.ports if port in header.voltage_map}
    return header, view, related, circuit, rails, mode_table(name)


def pad_units(config, entry, log=print):
    """Each pad of a corner, from its own shipped Liberty, with the ESD model copy beside its netlist."""
    for pad_entry in config["pads"]:
        name = pad_entry["name"]
        header, view, related, circuit, rails, table = pad_parts(pad_entry, entry)
        known = known_resistors(table.known, pad_entry["netlist"], name, header, view.inputs)
        charge = {**config["charge"], **pad_entry.get("charge", {})}

        def bench(netlist=pad_entry["netlist"], name=name, view=view, related=related, header=header,
                  charge=charge):
            return pad_bench(config["build"] / "operating" / f"{name}__{entry['name']}", config["models"],
                             entry["section"], netlist, name,
                             lambda ports: supplies_of(view, ports, related, header, netlist),
                             related=related, options=charge["options"],
                             temperature=match_corner(entry, header).temperature)

        pad = pad_plan(view, table, circuit, rails, pins=pad_entry.get("pins"),
                       sample=pad_entry.get("sample", "every"), workers=config["workers"],
                       states=pad_entry.get("states"), domains=voltage_domains(header, related, rails),
                       operating=bench)
        for pin, tally in pad.operating.items():
            log(f"planned {name} {pin} at {entry['name']}: {tally.switch} cubes decided at switch level, "
                f"{tally.decided} by operating points, {tally.driven} driven, {tally.undecided} undecided; "
                f"{tally.points} operating points, {tally.analyses} analyses, {tally.seconds:.1f} s of ngspice CPU")
        pad.known = known
        yield pad_unit(config, entry, pad_entry, header, view, related, known, pad.rows, pad.aliases,
                       {"pad": pad, "view": view, "late": pad_entry.get("cpred", "branches") == "branches"})


def pad_unit(config, entry, pad_entry, header, view, related, known, rows, aliases, extra):
    name = pad_entry["name"]
    charge = {**config["charge"], **pad_entry.get("charge", {})}
    resistors = config["resistor"]
    if "resistor" in config["benches"]:
        ramp = ramp_time(charge["slew_ns"] * 1e-9, header)
        rule = resistor_bench.pad_resistors(shipped_pins(header.path, name), {row.pin for row in rows},
                                            aliases, ramp)
        resistors = {**resistors, **{f"{name} {pin}": ohms for pin, ohms in rule.items()}}
    probes = attach(probes_of(view, rows, related, header, resistors), known)

    # every job of the pad gets the same two files, so they are made once and copied; a job that
    # measures a pin with a known resistor gets its sense source in its own copy
    first = {}

    def write(folder, probes, source=pad_entry["netlist"], name=name, first=first, known=known):
        if first:
            shutil.copyfile(first["folder"] / "esd_model.spice", folder / "esd_model.spice")
            (folder / "cell.spice").write_text(first["plain"])
        else:
            model_copy = esd_model_copy(config["models"], entry["section"], folder / "esd_model.spice")
            ports = write_pad_copy(source, name, folder / "cell.spice", model_copy=model_copy)
            first.update(folder=folder, ports=ports, plain=(folder / "cell.spice").read_text())

            # the prepared netlist at a fixed place, for signoff's pad configuration
            kept = config["build"] / "netlists" / f"{name}__{entry['name']}"
            kept.mkdir(parents=True, exist_ok=True)
            for file in ("esd_model.spice", "cell.spice"):
                shutil.copyfile(folder / file, kept / file)
        sense_copy(folder / "cell.spice", name, sensed(known, probes))
        return first["ports"]

    return (name, view, header, related, probes, pad_entry["netlist"], write,
            pad_entry.get("job_size", config["job_size"]), charge, extra)


def prepare(config, log=print):
    """Resolve the configuration into one job per bench, cell or pad and corner, with every state inside it."""
    jobs = []
    for entry in config["corners"]:
        core = read_header(entry["liberty"])
        corner = match_corner(entry, core)
        for unit in itertools.chain(cell_units(config, entry, core), pad_units(config, entry, log)):
            header = unit[2]
            jobs += unit_jobs(config, entry, corner if header is core else match_corner(entry, header), unit,
                              config["benches"])
    return jobs


def unit_jobs(config, entry, unit_corner, unit, benches, tag=""):
    name, view, header, related, every, source, write, size, charge, extra = unit
    jobs = []
    parts = [every[first:first + size] for first in range(0, len(every), size)]
    for bench, (part, probes) in itertools.product(benches, enumerate(parts, start=1)):
        job_name = (f"{name}__{unit_corner.name}{tag}" + ("" if bench == "charge" else f"__{bench}")
                    + (f"__part{part}" if len(parts) > 1 else ""))
        folder = config["build"] / "jobs" / job_name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        ports = write(folder, probes)
        models = section_library(config["models"], entry["section"], folder / "models.lib")
        missing = [pin for pin in view.pins if pin not in ports]
        if missing:
            raise RunError(f"{source}: {name} has no port {missing[0]}")
        supplies = supplies_of(view, ports, related, header, source)
        probes = [replace(probe, index=index) for index, probe in enumerate(probes, start=1)]
        edges, step = bench_edges(bench, config, header, probes, charge)
        jobs.append(Job(
            name=job_name,
            cell=name,
            corner=unit_corner,
            ports=ports,
            probes=probes,
            edges=edges,
            supplies=supplies,
            related=related,
            netlist=folder / "cell.spice",
            options=charge["options"],
            step=step,
            bench=bench,
            max_points=(charge if bench == "charge" else config["resistor"])["max_points"],
            extra={"folder": folder, "section": entry["section"], "models": models.name,
                   "source_ramp": config["resistor"]["step_ps"] * 1e-12
                   if "resistor" in config["benches"] else None, **extra},
        ))
    return jobs


def prepare_members(config, picks):
    """Charge jobs of the second members of the picked groups, and what each pick found.

    picks maps (pad, corner) to the groups to check, as pads.member_rows takes them. Returns the jobs and,
    by (pad, corner), the list of (pin, state, combinations, reasons, second member's state or None).
    """
    jobs, found = [], {}
    for entry in config["corners"]:
        for pad_entry in config["pads"]:
            wanted = picks.get((pad_entry["name"], entry["name"]))
            if not wanted:
                continue
            header, view, related, circuit, rails, table = pad_parts(pad_entry, entry)
            known = known_resistors(table.known, pad_entry["netlist"], pad_entry["name"], header, view.inputs)
            plan = wanted["plan"]
            rows, found[pad_entry["name"], entry["name"]] = member_rows(plan, circuit, rails, wanted["groups"])
            if not rows:
                continue
            unit = pad_unit(config, entry, pad_entry, header, view, related, known, rows, plan.aliases,
                            {"member": plan, "view": view,
                             "late": pad_entry.get("cpred", "branches") == "branches"})
            jobs += unit_jobs(config, entry, match_corner(entry, header), unit, ["charge"], tag="__members")
    return jobs, found


def planned_rows(jobs):
    return [
        (job.cell, probe.pin, probe.state, edge, job.corner.name, job.bench)
        for job in jobs for probe in job.probes for edge in ("rise", "fall")
    ]


def transient_limit(deck_text):
    """The count limit and the stop time that a deck gives its transient."""
    limit = stop = None
    for line in deck_text.splitlines():
        words = line.lower().split()
        try:
            if words[:2] == ["stop", "after"] and len(words) == 3:
                limit = int(words[2])
            elif words[:1] == ["tran"] and len(words) >= 3:
                stop = float(words[2])
        except ValueError:
            raise RunError(f"deck line does not parse: {line.strip()}") from None
    if limit is None or limit < 1:
        raise RunError("deck gives its transient no count limit (stop after N)")
    if stop is None or not math.isfinite(stop) or stop <= 0:
        raise RunError("deck has no tran line with a stop time")
    return limit, stop


def check_finished(folder, deck_text, vectors, output):
    """A transient that ended short of its stop time, at its count limit or otherwise, is a failed run."""
    limit, stop = transient_limit(deck_text)
    times = vectors.get("time")
    if times is None or len(times) == 0:
        raise RunError(f"{folder}: raw file has no time vector")
    points, reached = len(times), float(times[-1])
    # a last point a rounding short of the stop time is the stop time
    short = reached < stop * (1 - 1e-8)
    if points >= limit and (short or "simulation interrupted" in output):
        raise RunError(f"{folder}: transient reached its limit of {limit} time points at {reached:.6g} s "
                       f"of {stop:.6g} s")
    if short or "simulation interrupted" in output:
        raise RunError(f"{folder}: transient ended at {reached:.6g} s of {stop:.6g} s after {points} time points")


def simulate(folder, deck_text, probes):
    """Run one deck; the raw file's vectors and each probe's static current low and high."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck_text)
    raw = folder / RAW
    log = folder / "ngspice.log"
    for stale in (raw, log):
        if stale.exists():
            stale.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "-o", log.name, "deck.sp"],
        cwd=folder, env=env, capture_output=True, text=True,
    )
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    text = log.read_text(errors="replace") if log.exists() else ""
    problems = [line.strip() for line in (text + result.stdout).splitlines()
                if re.search(r"\berror\b|could not find|timestep too small|singular matrix|no convergence", line, re.I)]
    if result.returncode != 0 or problems or not raw.exists():
        detail = problems[0] if problems else (result.stderr.strip()[-300:] or f"exit {result.returncode}")
        raise RunError(f"ngspice failed in {folder}: {detail}")
    vectors = read_raw(raw)
    check_finished(folder, deck_text, vectors, text + result.stdout)
    static = {}
    for line in (text + "\n" + result.stdout).splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("static", "sense"):
            try:
                static[(words[0], words[1], int(words[2]))] = -float(words[3])
            except ValueError:
                raise RunError(f"{folder}: {words[0]} current line does not parse: {line.strip()}") from None
    kinds = {p.index: ("static", "sense") if p.known else ("static",) for p in probes}
    for probe in probes:
        for kind, level in itertools.product(kinds[probe.index], ("low", "high")):
            if (kind, level, probe.index) not in static:
                raise RunError(f"{folder}: no {kind} {level} current for probe {probe.index}")
    return vectors, {p.index: tuple(static[(kind, level, p.index)] for kind in kinds[p.index]
                                          for level in ("low", "high")) for p in probes}


def borrowed(folder, key):
    """Copy a clean simulation of this key from another job folder of the run, where the plan has moved it."""
    for record in sorted(Path(folder).parent.glob(f"*/{SIMULATIONS}/{key}.json")):
        raw = record.with_suffix(".raw")
        if record.parent.parent == Path(folder) or not raw.is_file():
            continue
        keep = Path(folder) / SIMULATIONS
        keep.mkdir(exist_ok=True)
        shutil.copyfile(raw, keep / raw.name)
        shutil.copyfile(record, keep / record.name)
        return True
    return False


def cached(folder, key):
    """Vectors and static currents of a clean simulation of this key, or None."""
    record = Path(folder) / SIMULATIONS / f"{key}.json"
    raw = Path(folder) / SIMULATIONS / f"{key}.raw"
    if not (record.is_file() and raw.is_file()):
        return None
    try:
        data = json.loads(record.read_text())
    except json.JSONDecodeError:
        return None
    if data.get("status") != "ok" or data.get("key") != key:
        return None
    return read_raw(raw), {int(index): tuple(pair) for index, pair in data["static"].items()}


def store(folder, key, static):
    keep = Path(folder) / SIMULATIONS
    keep.mkdir(exist_ok=True)
    (Path(folder) / RAW).replace(keep / f"{key}.raw")
    (keep / f"{key}.json").write_text(json.dumps({"status": "ok", "key": key, "static": static}))


def prune(folder, used):
    keep = Path(folder) / SIMULATIONS
    for path in keep.glob("*"):
        if path.stem not in used:
            path.unlink()


def run_job(job, settings):
    """One bench on one cell and corner; ngspice runs only for a deck with no clean simulation kept."""
    folder = job.extra["folder"]
    used = []

    def simulate_kept(deck):
        key = job_key(folder, deck)
        used.append(key)
        kept = cached(folder, key)
        if kept is None and borrowed(folder, key):
            kept = cached(folder, key)
        if kept is not None:
            return (*kept, False)
        vectors, static = simulate(folder, deck, job.probes)
        store(folder, key, static)
        return vectors, static, True

    rows, simulated, kept = BENCHES[job.bench].run(job, simulate_kept, settings[job.bench])
    prune(folder, used)
    return rows, simulated, kept


def _worker(arguments):
    job, settings = arguments
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def spent():
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    try:
        rows, simulated, kept = run_job(job, settings)
    except charge_bench.MeasureError as error:
        return job.name, None, ("measure", str(error)), 0, 0, spent()
    except (RunError, RawError) as error:
        return job.name, None, ("run", str(error)), 0, 0, spent()
    return job.name, rows, None, simulated, kept, spent()


def duration(seconds):
    if seconds < 100:
        return f"{seconds:.0f} s"
    if seconds < 7200:
        return f"{seconds / 60:.0f} min"
    return f"{seconds / 3600:.1f} h"


def progress(done, planned, failed, cpu, workers, elapsed):
    """Jobs done and failed, the wall time so far, and the time still to go at the mean CPU of a finished job.

    The jobs left share the workers, but never more workers than there are jobs left.
    """
    left = planned - done
    to_go = cpu / done * left / min(workers, left) if done and left else 0.0
    return (f"{done} of {planned} jobs done, {failed} failed, {duration(elapsed)} elapsed, "
            f"about {duration(to_go)} to go")


def run_jobs(jobs, config, table, log=print):
    """Run every job, each measuring its raw files afresh; returns the failures."""
    settings = {"charge": config["charge"], "resistor": {**config["resistor"], **config["charge"]}}
    work = [(job, settings) for job in jobs]

    failures = {}
    table.cpu_seconds = 0.0
    workers = max(1, min(config["workers"], len(work)))
    started = time.monotonic()
    with Pool(workers) as pool:
        finished = pool.imap_unordered(_worker, work)
        for done, (name, rows, error, simulated, kept, seconds) in enumerate(finished, start=1):
            table.cpu_seconds += seconds
            status = progress(done, len(work), len(failures) + bool(error), table.cpu_seconds, workers,
                              time.monotonic() - started)
            if error:
                failures[name] = error
                log(f"FAILED {name}: {error[1]}; {status}")
            else:
                table.replace(name, rows)
                log(f"measured {name}: {len(rows)} rows, {simulated} simulations run, {kept} kept from before, "
                    f"{seconds:.1f} s of ngspice CPU time; {status}")
    return failures


def characterise(config, log=print, misses=None, cpu=None):
    """Prepare and run every job of a configuration; the jobs and the results table.

    Given a dict as misses, a pad job whose measurement fails one of the bench's own checks, or whose
    ngspice run fails, is put in it by job name with its message, as a miss of that pin and state that
    keeps the pad out of the written library. Any other failed job stops the run.
    """
    jobs = prepare(config, log)
    return jobs, run_batch(config, jobs, config["build"] / "results.csv", log, misses, cpu)


def run_batch(config, jobs, results, log=print, misses=None, cpu=None):
    """Run a batch of prepared jobs into a fresh results file; the results table."""
    log(f"{config['source']}: {len(jobs)} jobs, {sum(len(j.probes) for j in jobs)} probes, "
        f"{config['workers']} workers")
    if results.exists():
        results.unlink()
    table = Table(results)
    failures = run_jobs(jobs, config, table, log)
    pads = {job.name for job in jobs if "pad" in job.extra or "member" in job.extra} if misses is not None else set()
    for name, (kind, message) in failures.items():
        if name in pads:
            misses[name] = message
    stops = {name: message for name, (kind, message) in failures.items() if name not in (misses or {})}
    if stops:
        name, error = sorted(stops.items())[0]
        more = f" (and {len(stops) - 1} more failed jobs)" if len(stops) > 1 else ""
        raise RunError(f"{name}: {error}{more}")
    if cpu is not None:
        cpu["ngspice_s"] = cpu.get("ngspice_s", 0.0) + table.cpu_seconds
    return table.frame


def missed_probes(jobs, misses):
    """(cell, pin, state, corner) of every probe in a missed job."""
    return {(job.cell, probe.pin, probe.state, job.corner.name) for job in jobs if job.name in misses
            for probe in job.probes}


def without_misses(jobs, frame, misses):
    """The jobs' planned rows and the results, less every bench's rows of the missed probes."""
    missed = missed_probes(jobs, misses)
    planned = [row for row in planned_rows(jobs) if (row[0], row[1], row[2], row[4]) not in missed]
    keys = list(zip(frame["cell"], frame["pin"], frame["state"], frame["corner"]))
    # a mask as a Series, because an empty list would select no columns instead of no rows
    kept = pd.Series([key not in missed for key in keys], index=frame.index, dtype=bool)
    return planned, frame[kept].reset_index(drop=True)
