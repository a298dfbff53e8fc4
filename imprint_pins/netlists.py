import re
from pathlib import Path


class NetlistError(Exception):
    pass


def read_subckt(path, cell):
    """The .subckt block of one cell, with continuation lines joined, and its port list."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    inside = False
    with open(path, encoding="utf-8", errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if not inside:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                    inside = True
                    lines.append(line)
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
                continue
            lines.append(line)
            if line.split()[:1] and line.split()[0].lower() == ".ends":
                break
    if not lines:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if lines[-1].split()[0].lower() != ".ends":
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    ports = [word for word in lines[0].split()[2:] if "=" not in word]
    return "\n".join(lines) + "\n", ports


def write_copy(source, cell, destination):
    """Copy the cell's subcircuit into the run folder; the kit's file is never edited."""
    text, ports = read_subckt(source, cell)
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(f"* {cell} from {source}\n" + text)
    return ports


def lef_area(path, cell):
    """Width times height of the cell's MACRO in the kit's LEF, in square microns."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such LEF file")
    inside = False
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                match = re.match(r"\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", line)
                if not match:
                    raise NetlistError(f"{path}: SIZE of {cell} does not parse: {line.strip()}")
                return float(match.group(1)) * float(match.group(2))
            elif inside and words[:2] == ["END", cell]:
                break
    raise NetlistError(f"{path}: no SIZE for MACRO {cell}")
