import re
from dataclasses import dataclass, field
from pathlib import Path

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

NAME_PATTERN = re.compile(r"(?:^|_)(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)")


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


def header_text(path):
    """The library group up to its first cell, closed, so a 12 MB file is not parsed whole."""
    lines = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                return "".join(lines) + "\n}\n"
            lines.append(line)
    return "".join(lines)


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(header_text(path))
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


def parse_corner_name(text):
    match = NAME_PATTERN.search(text)
    if not match:
        return None
    process, minus, degrees, volts, hundredths = match.groups()
    temperature = -float(degrees) if minus else float(degrees)
    voltage = float(f"{volts}.{hundredths}")
    return process, temperature, voltage


def check_names(header):
    """Every name field must agree with the values it names."""
    process = None
    fields = (
        ("library", header.library),
        ("default_operating_conditions", header.operating_conditions),
    )
    for attribute, text in fields:
        parsed = parse_corner_name(text)
        if parsed is None:
            raise CornerError(f"{header.path}: attribute {attribute} ({text}) names no corner")
        name_process, name_temperature, name_voltage = parsed
        if abs(name_temperature - header.temperature) > 0.5:
            raise CornerError(
                f"{header.path}: attribute {attribute} ({text}) names {name_temperature:g} C, "
                f"but operating_conditions.temperature is {header.temperature:g}"
            )
        if abs(name_voltage - header.voltage) > 0.005:
            raise CornerError(
                f"{header.path}: attribute {attribute} ({text}) names {name_voltage:g} V, "
                f"but operating_conditions.voltage is {header.voltage:g}"
            )
        if process is not None and name_process != process:
            raise CornerError(f"{header.path}: attribute {attribute} ({text}) names process {name_process}, not {process}")
        process = name_process
    if abs(header.attributes["nom_voltage"] - header.voltage) > 0.005:
        raise CornerError(f"{header.path}: attribute nom_voltage ({header.attributes['nom_voltage']:g}) disagrees with operating_conditions.voltage ({header.voltage:g})")
    if abs(header.attributes["nom_temperature"] - header.temperature) > 0.5:
        raise CornerError(f"{header.path}: attribute nom_temperature ({header.attributes['nom_temperature']:g}) disagrees with operating_conditions.temperature ({header.temperature:g})")
    return process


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
