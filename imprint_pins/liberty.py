import shutil
from pathlib import Path

from .readback import check_library
from .selection import SelectionError, receiver_pairs

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS = {"VPWR": "VPB", "VGND": "VNB"}

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.7g}"


def pin_figures(selected, table, cell, pin, corner, farad):
    """Written figures of one pin, in the library's capacitive_load_unit."""
    unit = farad / 1e-15
    figures = {}
    try:
        pairs = receiver_pairs(table[(table.cell == cell) & (table.pin == pin) & (table.corner == corner)])
    except SelectionError as error:
        raise LibertyError(str(error)) from None
    for edge in ("rise", "fall"):
        row = selected[(selected.cell == cell) & (selected.pin == pin) & (selected.corner == corner) & (selected.edge == edge)]
        if len(row) != 1:
            raise LibertyError(f"{cell} {pin} at {corner}: no selection for the {edge} edge")
        row = row.iloc[0]
        figures[f"{edge}_capacitance"] = row["largest"] / unit
        figures[f"{edge}_capacitance_range"] = (row["smallest"] / unit, row["largest"] / unit)

        # both parts from the one state of the largest C1, so their weighted sum is a C that was measured
        pair = pairs[pairs.edge == edge]
        if len(pair) != 1:
            raise LibertyError(f"{cell} {pin} at {corner}: no charge rows for the {edge} edge")
        pair = pair.iloc[0]
        figures[f"receiver_capacitance1_{edge}"] = pair["max_c1"] / unit
        figures[f"receiver_capacitance2_{edge}"] = pair["max_c2"] / unit
    figures["capacitance"] = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2
    return figures


def header_lines(header, name, corner, supplies):
    a = header.attributes
    scale, unit = a["capacitive_load_unit"]
    lines = [
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        f'    time_unit : "{a["time_unit"]}";',
        f'    voltage_unit : "{a["voltage_unit"]}";',
    ]
    for key in ("current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        if key in a:
            lines.append(f'    {key} : "{a[key]}";')
    lines.append(f'    capacitive_load_unit ({number(scale)}, "{unit}");')
    for key in ("default_max_transition", "default_fanout_load"):
        if a.get(key):
            lines.append(f"    {key} : {number(a[key])};")
    for key in THRESHOLDS:
        if key in a:
            lines.append(f"    {key} : {number(a[key])};")
    lines += [
        f"    nom_process : {number(a.get('nom_process', 1.0))};",
        f"    nom_temperature : {number(a['nom_temperature'])};",
        f"    nom_voltage : {number(a['nom_voltage'])};",
        f'    default_operating_conditions : "{header.operating_conditions}";',
        f'    operating_conditions ("{header.operating_conditions}") {{',
        f"        process : {number(a.get('nom_process', 1.0))};",
        f"        temperature : {number(header.temperature)};",
        f"        voltage : {number(header.voltage)};",
        '        tree_type : "balanced_tree";',
        "    }",
    ]
    for supply in supplies:
        lines.append(f'    voltage_map ("{supply}", {number(header.voltage_map[supply])});')
    return lines


def pg_type(port, volts):
    if port in PG_TYPES:
        return PG_TYPES[port]
    return "primary_power" if volts > 0 else "primary_ground"


def cell_lines(cell, figures_of):
    view, area, ports, supplies = cell["view"], cell["area"], cell["ports"], cell["supplies"]
    lines = [f'    cell ("{view.name}") {{', f"        area : {number(area)};"]
    if view.ff:
        lines += [
            f'        ff ("{view.ff.state}", "{view.ff.inverted}") {{',
            f'            clocked_on : "{view.ff.clocked_on}";',
            f'            next_state : "{view.ff.next_state}";',
            "        }",
        ]
    for port in ports:
        if port in supplies:
            lines.append(f'        pg_pin ("{port}") {{')
            lines.append(f'            pg_type : "{pg_type(port, supplies[port])}";')
            lines.append(f'            voltage_name : "{port}";')
            if port in BIAS and BIAS[port] in ports:
                lines.append(f'            related_bias_pin : "{BIAS[port]}";')
            lines.append("        }")
    for port in ports:
        if port in supplies:
            continue
        if port in view.directions:
            direction = view.directions[port]
        elif port in view.inputs:
            direction = "input"
        elif port in view.outputs:
            direction = "output"
        else:
            raise LibertyError(f"{view.name}: port {port} is neither an input nor an output of the cell catalogue")
        lines.append(f'        pin ("{port}") {{')
        lines.append(f"            direction : {direction};")
        if view.ff and port == view.ff.clocked_on:
            lines.append("            clock : true;")
        if view.outputs.get(port) is not None:
            lines.append(f'            function : "{view.outputs[port]}";')
        if port in view.three_state:
            lines.append(f'            three_state : "{view.three_state[port]}";')
        power, ground = cell["related"][port]
        lines.append(f'            related_power_pin : "{power}";')
        lines.append(f'            related_ground_pin : "{ground}";')
        if port in cell.get("unmeasured", {}):
            lines.append(f"            /* no capacitance: {cell['unmeasured'][port]} */")
        elif port in view.measured:
            f = figures_of(port)
            lines.append(f"            capacitance : {number(f['capacitance'])};")
            for edge in ("rise", "fall"):
                lines.append(f"            {edge}_capacitance : {number(f[edge + '_capacitance'])};")
            for edge in ("rise", "fall"):
                low, high = f[f"{edge}_capacitance_range"]
                lines.append(f"            {edge}_capacitance_range ({number(low)}, {number(high)});")
            lines.append("            receiver_capacitance () {")
            for part in ("1", "2"):
                for edge in ("rise", "fall"):
                    key = f"receiver_capacitance{part}_{edge}"
                    lines.append(f'                {key} ("scalar") {{ values ("{number(f[key])}"); }}')
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def write_library(path, header, name, corner, cells, selected, table, command):
    supplies = sorted({port for cell in cells for port in cell["ports"] if port in cell["supplies"]})
    for supply in supplies:
        if supply not in header.voltage_map:
            raise LibertyError(f"{header.path}: attribute voltage_map has no {supply}")
    lines = [f"/* written by imprint-pins: {command}; measured pin capacitance, no timing tables yet */"]
    lines += header_lines(header, name, corner, supplies)
    for cell in cells:
        lines.append("")
        cell_name = cell["view"].name

        def figures_of(pin, cell_name=cell_name):
            return pin_figures(selected, table, cell_name, pin, corner, header.farad)

        lines += cell_lines(cell, figures_of)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def publish(path, candidates, header, name, corner, cells, selected, table, command, withheld=(), copy=True):
    """Write the library as a candidate, read it back, and only then copy it to its place.

    A library that fails the read-back is left among the candidates, and its place is emptied,
    so no earlier file stands in for it. With copy false the candidate is only read back.
    """
    path = Path(path)
    if path.exists():
        path.unlink()
    candidate = write_library(Path(candidates) / path.name, header, name, corner, cells, selected, table, command)
    check_library(candidate, table, corner, withheld)
    if not copy:
        return None
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(candidate, path)
    return path
