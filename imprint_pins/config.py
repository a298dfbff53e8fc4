import os
import tomllib
from importlib import resources
from pathlib import Path

from .known import KnownError, declarations


class ConfigError(Exception):
    pass


TOP = {"run", "kit", "models", "lef", "netlist", "build", "workers", "job_size", "benches", "charge", "resistor", "corner",
       "cell", "pad", "liberty", "pending"}
BENCHES = ("charge", "resistor")
CHARGE = {"slew_ns", "ramp_points", "settle_ramps", "settle_doublings", "settle_tolerance", "correction_limit",
          "edge_agreement", "options", "step_ns", "max_points"}
CORNER = {"name", "process", "temperature", "voltage", "liberty", "section"}
CELL = {"name", "netlist", "inputs", "outputs", "three_state", "related_power_pin", "related_ground_pin", "related",
        "cpred", "known_resistor"}
CPRED = ("curve", "branches")
RESISTOR = {"ohms", "step_ps", "window_us", "max_points", "pins"}
PAD = {"name", "netlist", "lef", "liberty", "job_size", "charge", "cpred", "pins", "sample",
       "states"}
PAD_CHARGE = {"options", "settle_ramps"}
LIBERTY = {"name", "file", "pad_name", "pad_file"}

# the most time points one transient may take, per bench; a run that reaches it fails
CHARGE_MAX_POINTS = 73000
RESISTOR_MAX_POINTS = 23000

DEFAULTS = {
    "slew_ns": 0.1,
    "ramp_points": 32,
    "settle_ramps": 40,
    "settle_doublings": 4,
    "settle_tolerance": 0.005,
    "correction_limit": 0.10,
    "edge_agreement": 0.01,
    "options": "method=gear",
    "step_ns": 0.1,
    "max_points": CHARGE_MAX_POINTS,
}

# a step much shorter than R times the pin's C, and a window long enough for any late charge
RESISTOR_DEFAULTS = {
    "ohms": 20000.0,
    "step_ps": 1.0,
    "window_us": 10.0,
    "max_points": RESISTOR_MAX_POINTS,
}


def expand(text, base):
    """$PDK_ROOT and other variables; relative paths are taken from the project's root."""
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise ConfigError(f"path {text!r} names an unset variable")
    path = Path(expanded)
    return path if path.is_absolute() else base / path


def check_keys(table, allowed, where):
    unknown = set(table) - allowed
    if unknown:
        raise ConfigError(f"{where}: unknown key {sorted(unknown)[0]}")


def whole_number(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ConfigError(f"{where} = {value!r} is not a whole number of at least 1")
    return value


def pool_size(asked, source):
    """Workers of the pool: the cores this process may use, or fewer where the configuration asks."""
    allowed = len(os.sched_getaffinity(0))
    if asked is None:
        return allowed
    whole_number(asked, f"{source}: workers")
    if asked > allowed:
        print(f"{source}: workers = {asked} is more than the {allowed} cores this process may use, "
              f"so the pool takes {allowed}")
        return allowed
    return asked


def cpred_model(entry, default, source):
    model = entry.get("cpred", default)
    if model not in CPRED:
        raise ConfigError(f"{source}: {entry['name']}: cpred {model!r} is none of {', '.join(CPRED)}")
    return model


def load(path=None, root=None):
    root = Path(root or os.getcwd()).resolve()
    if path is None:
        text = resources.files("imprint_pins").joinpath("default.toml").read_text()
        source = "the embedded default configuration"
        command = "imprint-pins run"
    else:
        path = Path(path)
        if not path.is_file():
            raise ConfigError(f"{path}: no such configuration")
        text = path.read_text()
        source = str(path)
        command = f"imprint-pins run {path}"
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{source}: {error}") from None
    check_keys(raw, TOP, source)

    for key in ("run", "kit", "models", "lef", "netlist"):
        if key not in raw:
            raise ConfigError(f"{source}: {key} is missing")
    charge = dict(DEFAULTS)
    check_keys(raw.get("charge", {}), CHARGE, f"{source} [charge]")
    charge.update(raw.get("charge", {}))
    whole_number(charge["max_points"], f"{source} [charge] max_points")

    resistor = dict(RESISTOR_DEFAULTS)
    check_keys(raw.get("resistor", {}), RESISTOR, f"{source} [resistor]")
    resistor.update({key: value for key, value in raw.get("resistor", {}).items() if key != "pins"})
    whole_number(resistor["max_points"], f"{source} [resistor] max_points")
    for pin, ohms in raw.get("resistor", {}).get("pins", {}).items():
        if len(pin.split()) != 2 or not isinstance(ohms, (int, float)) or ohms <= 0:
            raise ConfigError(f"{source} [resistor.pins]: {pin!r} = {ohms!r} is not 'CELL PIN' = ohms")
        resistor[pin] = float(ohms)

    benches = raw.get("benches", ["charge"])
    for bench in benches:
        if bench not in BENCHES:
            raise ConfigError(f"{source}: unknown bench {bench}")
    if "charge" not in benches:
        raise ConfigError(f"{source}: the charge bench must run")

    corners = raw.get("corner", [])
    if not corners:
        raise ConfigError(f"{source}: no [[corner]]")
    for entry in corners:
        check_keys(entry, CORNER, f"{source} [[corner]]")
        for key in ("name", "liberty"):
            if key not in entry:
                raise ConfigError(f"{source}: a [[corner]] has no {key}")
        entry["liberty"] = expand(entry["liberty"], root)
        entry.setdefault("section", entry.get("process", entry["name"]))

    cells = raw.get("cell", [])
    pads = raw.get("pad", [])
    if not cells and not pads:
        raise ConfigError(f"{source}: no [[cell]] and no [[pad]]")
    for entry in cells:
        check_keys(entry, CELL, f"{source} [[cell]]")
        if "name" not in entry:
            raise ConfigError(f"{source}: a [[cell]] has no name")
        entry["netlist"] = expand(entry.get("netlist", raw["netlist"]), root)
        entry["cpred"] = cpred_model(entry, "curve", source)
        try:
            entry["known_resistor"] = declarations(entry.get("known_resistor", []), f"{source}: {entry['name']}")
        except KnownError as error:
            raise ConfigError(str(error)) from None

    names = [entry["name"] for entry in corners]
    for entry in pads:
        check_keys(entry, PAD, f"{source} [[pad]]")
        for key in ("name", "netlist", "lef"):
            if key not in entry:
                raise ConfigError(f"{source}: a [[pad]] has no {key}")
        entry["netlist"] = expand(entry["netlist"], root)
        entry["lef"] = expand(entry["lef"], root)
        shipped = entry.get("liberty", {})
        if not isinstance(shipped, dict):
            raise ConfigError(f"{source}: pad {entry['name']}: liberty is not a table of corner = file")
        for corner in shipped:
            if corner not in names:
                raise ConfigError(f"{source}: pad {entry['name']} gives a shipped Liberty for {corner}, "
                                  "which is no [[corner]]")
        missing = [corner for corner in names if corner not in shipped]
        if missing:
            raise ConfigError(f"{source}: pad {entry['name']} has no shipped Liberty for corner {missing[0]}, "
                              "so it has no header, units or pins there")
        entry["liberty"] = {corner: expand(path, root) for corner, path in shipped.items()}
        check_keys(entry.get("charge", {}), PAD_CHARGE, f"{source} [[pad]] {entry['name']} charge")
        entry["cpred"] = cpred_model(entry, "branches", source)
        size = entry.get("job_size", 1)
        if not isinstance(size, int) or isinstance(size, bool) or size < 1:
            raise ConfigError(f"{source}: pad {entry['name']}: job_size {size!r} is not a whole number of probes")
        entry["job_size"] = size
        pins = entry.get("pins")
        if pins is not None and (not isinstance(pins, list) or not pins
                                 or not all(isinstance(pin, str) for pin in pins)):
            raise ConfigError(f"{source}: pad {entry['name']}: pins is not a list of pin names")
        sample = entry.setdefault("sample", "every")
        if sample not in ("every", "held", "listed"):
            raise ConfigError(f"{source}: pad {entry['name']}: sample {sample!r} is none of every, held and listed")
        states = entry.get("states")
        if (sample == "listed") != (states is not None):
            raise ConfigError(f"{source}: pad {entry['name']}: states go with sample = \"listed\" and only with it")
        if states is not None:
            if not isinstance(states, dict) or not states or not all(
                    isinstance(pin, str) and isinstance(names, list) and names
                    and all(isinstance(name, str) and name for name in names) for pin, names in states.items()):
                raise ConfigError(f"{source}: pad {entry['name']}: states is not a table of pin = [state, ...]")
            if pins is not None:
                raise ConfigError(f"{source}: pad {entry['name']}: give pins or states, not both")

    # a pad pin's bench resistor comes from its shipped capacitance, never from the configuration
    catalogue = tomllib.loads(resources.files("imprint_pins").joinpath("pads.toml").read_text())
    pad_names = {entry["name"] for entry in pads} | set(catalogue)
    for pin in raw.get("resistor", {}).get("pins", {}):
        cell = pin.split()[0]
        if cell in pad_names:
            raise ConfigError(f"{source} [resistor.pins]: {pin!r} is a pin of the pad {cell}, whose bench "
                              "resistor is set by the pad rule (ramp time over its shipped capacitance)")

    liberty = raw.get("liberty", {})
    check_keys(liberty, LIBERTY, f"{source} [liberty]")

    workers = pool_size(raw.get("workers"), source)
    job_size = raw.get("job_size", 64)
    if not isinstance(job_size, int) or job_size < 1:
        raise ConfigError(f"{source}: job_size {job_size!r} is not a whole number of probes")
    return {
        "source": source,
        "command": command,
        "root": root,
        "run": raw["run"],
        "kit": expand(raw["kit"], root),
        "models": expand(raw["models"], root),
        "lef": expand(raw["lef"], root),
        "build": expand(raw.get("build", "build"), root) / raw["run"],
        "workers": workers,
        "job_size": job_size,
        "benches": list(benches),
        "charge": charge,
        "resistor": resistor,
        "corners": corners,
        "cells": cells,
        "pads": pads,
        "pending": expand(raw.get("pending", "signoff/pending"), root),
        "liberty": {
            "name": liberty.get("name", "imprint_pins_sky130_fd_sc_hd_{corner}"),
            "file": liberty.get("file", "lib/imprint_pins_sky130_fd_sc_hd__{corner}.lib"),
            "pad_name": liberty.get("pad_name", "imprint_pins_sky130_fd_io_{corner}"),
            "pad_file": liberty.get("pad_file", "lib/imprint_pins_sky130_fd_io__{corner}.lib"),
        },
    }
