import copy
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty


class CornerError(Exception):
    pass


REQUIRED = (
    "capacitive_load_unit",
    "time_unit",
    "voltage_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
    "default_operating_conditions",
)

# copied into written files when the shipped header has them
OPTIONAL = (
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "nom_process",
    "default_max_transition",
    "default_fanout_load",
)

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

# a core match right after a process is refused, so a broken pad name cannot pass as a core one
NAME_PATTERN = re.compile(r"(?:^|(?<!tt|ss|ff|sf|fs)_)(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)")
PAD_LIBRARY_PATTERN = re.compile(
    r"(?:^|_)(tt|ss|ff|sf|fs)_(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)_(\d+)v(\d+)(?:_nointpwr)?$"
)
PAD_CONDITIONS_PATTERN = re.compile(
    r"^(tt|ss|ff|sf|fs)_(tt|ss|ff|sf|fs)_(\d+)p(\d+)v_x_(\d+)p(\d+)v_(n?)(\d+)C$"
)

# a lone /* or quote matches only when it is never closed, and strings end with their line
TOKEN = re.compile(r'/\*.*?\*/|"[^"\\\n]*(?:(?:\\\r\n|\\.)[^"\\\n]*)*"|[{}]|/\*|"', re.S)


@dataclass
class Header:
    path: Path
    library: str
    attributes: dict
    operating_conditions: str
    process: str
    temperature: float
    voltage: float
    voltage_map: dict = field(default_factory=dict)

    @property
    def farad(self):
        """One capacitive_load_unit in farads."""
        scale, unit = self.attributes["capacitive_load_unit"]
        return float(scale) * unit_scale(unit, "f")

    @property
    def second(self):
        return unit_scale(self.attributes["time_unit"], "s")

    def threshold(self, edge):
        return self.attributes[f"input_threshold_pct_{edge}"] / 100.0

    def slew_share(self, edge):
        lower = self.attributes[f"slew_lower_threshold_pct_{edge}"]
        upper = self.attributes[f"slew_upper_threshold_pct_{edge}"]
        return (upper - lower) / 100.0


def unit_scale(text, base):
    text = str(text).strip().strip('"').strip().lower()
    match = re.fullmatch(r"([0-9.e+-]*)\s*([fpnumk]?)" + base, text)
    if not match:
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    number = float(match.group(1)) if match.group(1) else 1.0
    return number * UNIT_SCALE[match.group(2)]


class BraceError(Exception):
    pass


class Layout(NamedTuple):
    text: str
    header: str
    cells: dict


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def group_head(text, brace):
    """Name, arguments and start offset of the group whose brace is at brace, or None."""
    window_start = max(0, brace - 300)
    window = text[window_start:brace].rstrip(" \t\r\n\\")
    if not window.endswith(")"):
        return None
    opening = window.rfind("(")
    if opening < 0:
        return None
    before = window[:opening].rstrip(" \t\r\n\\")
    start = len(before)
    while start > 0 and (before[start - 1].isalnum() or before[start - 1] == "_"):
        start -= 1
    if start == len(before):
        return None
    arguments = window[opening + 1:-1].replace("\\\n", " ")
    names = [item.strip().strip('"') for item in arguments.split(",")]
    return before[start:], names, window_start + start


def may_be_cell(text, brace):
    opening = text.rfind("(", max(0, brace - 300), brace)
    return opening > 0 and text[max(0, opening - 16):opening].rstrip(" \t\r\n\\").endswith("cell")


def describe(text, group):
    name, arguments, start, brace = group
    if name is None:
        head = group_head(text, brace)
        name, arguments = head[:2] if head else ("unnamed group", [])
    return f"{name} ({', '.join(arguments)}) of line {line_of(text, start)}"


def split_library(text):
    """The library group with its cell groups cut out, and where each cell stands."""
    opened = []
    cells = {}
    pieces = []
    kept_from = 0
    closed_at = None
    last_closed = None
    for match in TOKEN.finditer(text):
        token = match.group()
        where = match.start()
        if token == "/*":
            raise BraceError(f"line {line_of(text, where)}: comment is not closed")
        if token == '"':
            raise BraceError(f"line {line_of(text, where)}: string is not closed on its line")

        if token == "{":
            # heads are read only where a library or a cell can open, because the core file has 26000 groups
            head = group_head(text, where) if len(opened) < 2 or may_be_cell(text, where) else None
            name, arguments, start = head if head else (None, [], where)
            group = (name, arguments, start, where)
            if closed_at is not None:
                raise BraceError(f"{describe(text, group)} stands after the library group")
            if not opened and name != "library":
                raise BraceError(f"{describe(text, group)} stands where the library group should open")
            if name == "cell" and len(opened) > 1:
                raise BraceError(f"{describe(text, group)} opens inside {describe(text, opened[-1])}, which is not closed")
            opened.append(group)
            continue

        if token == "}":
            if not opened:
                raise BraceError(f"line {line_of(text, where)}: closing brace outside any group")
            group = opened.pop()
            name, arguments, start = group[:3]
            last_closed = (group, match.end())
            if name == "cell" and len(opened) == 1:
                cell = arguments[0] if arguments else ""
                if cell in cells:
                    raise BraceError(f"line {line_of(text, start)}: cell {cell} appears a second time")
                cells[cell] = (start, match.end())
                pieces.append(text[kept_from:start])
                kept_from = match.end()
            if not opened:
                closed_at = match.end()

    if opened:
        message = f"{describe(text, opened[-1])} is not closed"
        if len(opened) == 1 and last_closed and not text[last_closed[1]:].strip():
            message += f", and {describe(text, last_closed[0])} took the last brace of the file"
        raise BraceError(message)
    if closed_at is None:
        raise BraceError("there is no library group")
    trailer = re.sub(r"/\*.*?\*/", "", text[closed_at:], flags=re.S).strip()
    if trailer:
        raise BraceError(f"line {line_of(text, closed_at)}: text follows the library group: {trailer[:40]!r}")
    pieces.append(text[kept_from:closed_at])
    return Layout(text, "".join(pieces), cells)


@lru_cache(maxsize=4)
def cached_layout(path, modified, size):
    return split_library(path.read_text(encoding="utf-8", errors="replace"))


def library_layout(path):
    """Kept per file version, so several cells of the 12 MB core file cost one scan."""
    status = path.stat()
    return cached_layout(path, status.st_mtime_ns, status.st_size)


def header_text(path):
    """The whole library group without its cells, so a 12 MB file is never parsed whole."""
    return library_layout(Path(path)).header


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such Liberty file")
    try:
        text = header_text(path)
    except BraceError as error:
        raise CornerError(f"{path}: library group does not parse: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CornerError(f"{path}: header does not parse: {error}") from None

    def need(name):
        value = library[name]
        if value is None:
            raise CornerError(f"{path}: attribute {name} is missing")
        return value

    attributes = {}
    for name in REQUIRED:
        value = need(name)
        if name == "capacitive_load_unit":
            if not (isinstance(value, list) and len(value) == 2):
                raise CornerError(f"{path}: attribute {name} is garbled: {value!r}")
            value = [float(value[0]), str(value[1]).strip('"')]
            try:
                unit_scale(value[1], "f")
            except ValueError as error:
                raise CornerError(f"{path}: attribute {name}: {error}") from None
        elif name in ("time_unit", "voltage_unit", "default_operating_conditions"):
            value = str(value).strip('"')
        else:
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise CornerError(f"{path}: attribute {name} is not a number: {value!r}") from None
        attributes[name] = value
    for name in OPTIONAL:
        value = library[name]
        if value is not None:
            attributes[name] = str(value).strip('"') if name.endswith("_unit") else float(value)

    for name in ("time_unit", "voltage_unit"):
        try:
            unit_scale(attributes[name], "s" if name == "time_unit" else "v")
        except ValueError as error:
            raise CornerError(f"{path}: attribute {name}: {error}") from None

    condition_name = attributes["default_operating_conditions"]
    conditions = [g for g in library.get_groups("operating_conditions") if str(g.args[0]).strip('"') == condition_name]
    if not conditions:
        raise CornerError(f"{path}: attribute operating_conditions ({condition_name}) is missing")
    condition = conditions[0]
    for name in ("voltage", "temperature"):
        if condition[name] is None:
            raise CornerError(f"{path}: attribute operating_conditions.{name} is missing")
    voltage = float(condition["voltage"])
    temperature = float(condition["temperature"])

    voltage_map = {}
    for pair in library.get_attributes("voltage_map"):
        voltage_map[str(pair[0]).strip('"')] = float(pair[1])
    if not voltage_map:
        raise CornerError(f"{path}: attribute voltage_map is missing")

    name = str(library.args[0]).strip('"')
    header = Header(path, name, attributes, condition_name, "", temperature, voltage, voltage_map)
    header.process = check_names(header)
    return header


class CornerName(NamedTuple):
    process: str
    temperature: float
    voltage: float
    io_voltage: float | None = None


def process_pair(first, second):
    return first if first == second else f"{first}_{second}"


def corner_name(process, minus, degrees, volts, hundredths, io_volts=None, io_hundredths=None):
    temperature = -float(degrees) if minus else float(degrees)
    io_voltage = None if io_volts is None else float(f"{io_volts}.{io_hundredths}")
    return CornerName(process, temperature, float(f"{volts}.{hundredths}"), io_voltage)


def read_corner_name(text):
    """Process, temperature, core voltage and, for pad names, the VDDIO voltage a name gives."""
    match = PAD_LIBRARY_PATTERN.search(text)
    if match:
        first, second, minus, degrees, volts, hundredths, io_volts, io_hundredths = match.groups()
        return corner_name(process_pair(first, second), minus, degrees, volts, hundredths, io_volts, io_hundredths)

    match = PAD_CONDITIONS_PATTERN.search(text)
    if match:
        first, second, volts, hundredths, io_volts, io_hundredths, minus, degrees = match.groups()
        return corner_name(process_pair(first, second), minus, degrees, volts, hundredths, io_volts, io_hundredths)

    match = NAME_PATTERN.search(text)
    return corner_name(*match.groups()) if match else None


def parse_corner_name(text):
    parsed = read_corner_name(text)
    return None if parsed is None else tuple(parsed[:3])


def check_io_voltage(header, attribute, text, io_voltage):
    vddio = header.voltage_map.get("VDDIO")
    if vddio is None:
        raise CornerError(
            f"{header.path}: attribute voltage_map has no VDDIO, but attribute {attribute} ({text}) "
            f"names {io_voltage:g} V for it"
        )
    if abs(io_voltage - vddio) > 0.005:
        raise CornerError(
            f"{header.path}: attribute {attribute} ({text}) names VDDIO {io_voltage:g} V, "
            f"but voltage_map VDDIO is {vddio:g}"
        )


def check_names(header):
    """Every name field must agree with the values it names."""
    process = None
    fields = (
        ("library", header.library),
        ("default_operating_conditions", header.operating_conditions),
    )
    for attribute, text in fields:
        parsed = read_corner_name(text)
        if parsed is None:
            raise CornerError(f"{header.path}: attribute {attribute} ({text}) names no corner")
        if abs(parsed.temperature - header.temperature) > 0.5:
            raise CornerError(
                f"{header.path}: attribute {attribute} ({text}) names {parsed.temperature:g} C, "
                f"but operating_conditions.temperature is {header.temperature:g}"
            )
        if abs(parsed.voltage - header.voltage) > 0.005:
            raise CornerError(
                f"{header.path}: attribute {attribute} ({text}) names {parsed.voltage:g} V, "
                f"but operating_conditions.voltage is {header.voltage:g}"
            )
        if parsed.io_voltage is not None:
            check_io_voltage(header, attribute, text, parsed.io_voltage)
        if process is not None and parsed.process != process:
            raise CornerError(f"{header.path}: attribute {attribute} ({text}) names process {parsed.process}, not {process}")
        process = parsed.process
    if abs(header.attributes["nom_voltage"] - header.voltage) > 0.005:
        raise CornerError(f"{header.path}: attribute nom_voltage ({header.attributes['nom_voltage']:g}) disagrees with operating_conditions.voltage ({header.voltage:g})")
    if abs(header.attributes["nom_temperature"] - header.temperature) > 0.5:
        raise CornerError(f"{header.path}: attribute nom_temperature ({header.attributes['nom_temperature']:g}) disagrees with operating_conditions.temperature ({header.temperature:g})")
    return process


PIN_ATTRIBUTES = ("direction", "related_power_pin", "related_ground_pin")
DIRECTIONS = ("input", "output", "inout", "internal")
SUPPLY_NAME = re.compile(r"[A-Za-z_]\w*")


def pin_entries(group, inherited):
    """Pin groups of group in file order, bus and bundle members by their own names."""
    entries = []
    for child in group.groups:
        if child.group_name == "pin":
            for argument in child.args:
                name = str(argument).strip('"')
                entry = {}
                for attribute in PIN_ATTRIBUTES:
                    value = child[attribute]
                    if value is None:
                        value = inherited.get(attribute)
                    entry[attribute] = None if value is None else str(value).strip('"')
                entries.append((name, entry))
        elif child.group_name in ("bus", "bundle"):
            # members without pin groups of their own are not listed
            defaults = dict(inherited)
            for attribute in PIN_ATTRIBUTES:
                if child[attribute] is not None:
                    defaults[attribute] = child[attribute]
            entries += pin_entries(child, defaults)
    return entries


@lru_cache(maxsize=256)
def cached_cell_pins(path, cell, modified, size):
    try:
        layout = library_layout(path)
    except BraceError as error:
        raise CornerError(f"{path}: cell {cell} cannot be read because the library group does not parse: {error}") from None
    if cell not in layout.cells:
        return None
    start, end = layout.cells[cell]
    try:
        group = parse_liberty(layout.text[start:end])
    except Exception as error:
        raise CornerError(f"{path}: cell {cell} does not parse: {error}") from None

    # the parser takes a bare semicolon for a value, so every value is checked
    supplies = {str(argument).strip('"') for pg_pin in group.get_groups("pg_pin") for argument in pg_pin.args}
    pins = {}
    for name, entry in pin_entries(group, {}):
        if name in pins:
            raise CornerError(f"{path}: cell {cell} has pin {name} twice")
        direction = entry["direction"]
        if direction is None:
            raise CornerError(f"{path}: cell {cell} pin {name}: attribute direction is missing")
        if direction not in DIRECTIONS:
            raise CornerError(f"{path}: cell {cell} pin {name}: attribute direction ({direction}) is garbled")
        for attribute in PIN_ATTRIBUTES[1:]:
            supply = entry[attribute]
            if supply is None:
                continue
            if supplies and supply not in supplies:
                raise CornerError(f"{path}: cell {cell} pin {name}: attribute {attribute} ({supply}) is no pg_pin of the cell")
            if not SUPPLY_NAME.fullmatch(supply):
                raise CornerError(f"{path}: cell {cell} pin {name}: attribute {attribute} ({supply}) is garbled")
        pins[name] = entry
    return pins


def read_cell_pins(path, cell):
    """Direction and related supplies of each pin of one cell of a shipped Liberty, or None without the cell."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such Liberty file")
    status = path.stat()
    pins = cached_cell_pins(path, cell, status.st_mtime_ns, status.st_size)
    return copy.deepcopy(pins)


@dataclass
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float
    header: Header


def match_corner(entry, header):
    """A configured corner and its shipped header must name the same process, temperature and supply."""
    for key, have in (("process", header.process), ("temperature", header.temperature), ("voltage", header.voltage)):
        want = entry.get(key)
        if want is None:
            continue
        same = want == have if key == "process" else abs(float(want) - have) <= (0.5 if key == "temperature" else 0.005)
        if not same:
            raise CornerError(
                f"{header.path}: corner {entry['name']} asks for {key} {want}, but the header gives {have}"
            )
    return Corner(entry["name"], header.process, header.temperature, header.voltage, header)
