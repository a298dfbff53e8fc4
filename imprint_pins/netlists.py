import os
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


KIT_DEVICES = "sky130_fd_pr__"
ESD_DEVICE = "sky130_fd_pr__esd_nfet_g5v0d10v5"
WMIN = re.compile(r"(\bwmin\s*=\s*)(\{[^}]*\}|[^\s{}]+)", re.IGNORECASE)
MULTIPLIER = re.compile(r"\s+m\s*=\s*(\S+)", re.IGNORECASE)


def joined(lines, origin=""):
    """Index and text of each statement, continuation lines joined to the statement above them."""
    statements = []
    above = None
    for index, line in enumerate(lines):
        if not line.startswith("+"):
            statements.append([index, line])

            # a comment or blank line may sit between a statement and its continuation
            if line.strip() and not line.startswith("*"):
                above = statements[-1]
            continue
        if above is None:
            raise NetlistError(f"{origin}:{index + 1}: continuation line with no statement above it")
        above[1] += " " + line[1:].strip()
    return statements


def joined_lines(path):
    """Line number and text of each statement of a file, continuation lines joined."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    return [[index + 1, text] for index, text in joined(lines, path)]


def subckt_blocks(path):
    """Every .subckt block of a netlist, by lower-case name: the name as written and its joined lines."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    blocks = {}
    name, start, body = None, 0, []
    for number, line in joined_lines(path):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt with no name")
            if name is not None:
                raise NetlistError(f"{path}: subcircuit {name} from line {start} has no .ends before "
                                   f".subckt {words[1]} at line {number}")
            name, start, body = words[1], number, [line]
        elif name is not None:
            body.append(line)
            if head == ".ends":
                if len(words) > 1 and words[1].lower() != name.lower():
                    raise NetlistError(f"{path}:{number}: .ends {words[1]} closes subcircuit {name}")
                if name.lower() in blocks:
                    raise NetlistError(f"{path}:{start}: subcircuit {name} is defined twice")
                blocks[name.lower()] = (name, body)
                name = None
        elif head == ".ends":
            raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
    if name is not None:
        raise NetlistError(f"{path}: subcircuit {name} from line {start} has no .ends")
    return blocks


def instance_target(line):
    """The subcircuit an X line calls: its last word that is not a parameter."""
    plain = re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", "{}", line))
    words = [word for word in plain.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance has no subcircuit name: {line.strip()}")
    return words[-1]


def hierarchy_blocks(path, top):
    """The top's block and the blocks of every subcircuit it calls that the file defines, callees first."""
    blocks = subckt_blocks(path)
    if top.lower() not in blocks:
        raise NetlistError(f"{path}: no subcircuit {top}")
    order = []
    trail = []

    def visit(key):
        if key in order:
            return
        if key in trail:
            raise NetlistError(f"{path}: subcircuit {blocks[key][0]} calls itself through "
                               + " -> ".join(blocks[k][0] for k in trail))
        trail.append(key)
        name, body = blocks[key]
        for line in body[1:]:
            if not line.lstrip().lower().startswith("x"):
                continue
            target = instance_target(line)
            if target.lower() in blocks:
                visit(target.lower())
            elif not target.lower().startswith(KIT_DEVICES):
                raise NetlistError(f"{path}: subcircuit {target}, called in {name}, is defined nowhere")
        trail.pop()
        order.append(key)

    visit(top.lower())
    ports = [word for word in blocks[top.lower()][1][0].split()[2:] if "=" not in word]
    return [blocks[key] for key in order], ports


def read_hierarchy(path, top):
    """The top subcircuit and all it calls from the same file, each once and defined before its caller."""
    blocks, ports = hierarchy_blocks(path, top)
    return "\n".join("\n".join(body) + "\n" for _, body in blocks), ports


def section_files(models, section):
    """Each file that a .lib section of the model library reads, with the lines ngspice takes from it."""
    files = []

    def follow(path, wanted):
        path = Path(path).resolve()
        if any(seen == (path, wanted) for seen, _ in files):
            return
        if not path.is_file():
            raise NetlistError(f"{path}: included file is missing")
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
        if wanted is None:
            taken = lines
        else:
            heads = [index for index, line in enumerate(lines)
                     if [word.lower() for word in line.split()] == [".lib", wanted.lower()]]
            if not heads:
                raise NetlistError(f"{path}: no .lib section {wanted}")
            taken = []
            for line in lines[heads[0] + 1:]:
                if line.split()[:1] and line.split()[0].lower() == ".endl":
                    break
                taken.append(line)
        files.append(((path, wanted), taken))
        for line in taken:
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".include" and len(words) >= 2:
                follow(path.parent / words[1].strip("\"'"), None)
            elif head == ".lib" and len(words) >= 3:
                follow(path.parent / words[1].strip("\"'"), words[2])

    follow(models, section)
    return [(path, lines) for (path, _), lines in files]


def section_library(models, section, destination):
    """A library of one section, the corner's own lines with their paths made absolute.

    ngspice reads the includes of every section of a library named by .lib before it keeps the
    one asked for, which costs about 6 s a process with the kit's combined library. The copy
    holds the section's lines unchanged otherwise, so every model and parameter is the kit's.
    """
    path = Path(models).resolve()
    if not path.is_file():
        raise NetlistError(f"{path}: no such model library")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    heads = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()] == [".lib", section.lower()]]
    if len(heads) != 1:
        raise NetlistError(f"{path}: {len(heads)} .lib sections named {section}, not one")
    body = []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".endl":
            break
        if head == ".include" and len(words) >= 2:
            line = f'.include "{(path.parent / words[1].strip(chr(34) + chr(39))).resolve()}"'
        elif head == ".lib" and len(words) >= 3:
            line = f'.lib "{(path.parent / words[1].strip(chr(34) + chr(39))).resolve()}" {words[2]}'
        elif head in (".include", ".lib"):
            raise NetlistError(f"{path}: section {section} has a {head} line with no file: {line.strip()}")
        body.append(line)
    else:
        raise NetlistError(f"{path}: section {section} has no .endl")
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("\n".join([f"* section {section} of {path}, its paths made absolute", f".lib {section}"]
                                      + body + [f".endl {section}"]) + "\n")
    return destination


def raw_subckt(lines, name, origin):
    """First and last line index of a subcircuit's block in a file's raw lines, or None."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if start is None and head == ".subckt" and len(words) >= 2 and words[1].lower() == name.lower():
            start = index
        elif start is not None and head == ".ends":
            return start, index
    if start is not None:
        raise NetlistError(f"{origin}: subcircuit {name} has no .ends")
    return None


def model_cards(lines, model, first=0, last=None):
    """Index ranges of the .model cards of a model and its bins (model.0, model.1, ...) in raw lines."""
    last = len(lines) - 1 if last is None else last
    cards = []
    index = first
    while index <= last:
        words = lines[index].split()
        if (len(words) >= 2 and words[0].lower() == ".model"
                and re.fullmatch(re.escape(model.lower()) + r"(\.\d+)?", words[1].lower())):
            end = index
            while end + 1 <= last and (lines[end + 1].startswith("+") or lines[end + 1].startswith("*")
                                       or not lines[end + 1].strip()):
                end += 1
            cards.append((index, end))
            index = end
        index += 1
    return cards


def esd_model_copy(models, section, destination, device=ESD_DEVICE):
    """Copy a device's subcircuit from the model library's section, with no lower bound on its bin's width."""
    source = None
    for path, lines in section_files(models, section):
        span = raw_subckt(lines, device, path)
        if span is None:
            continue
        if source is not None:
            raise NetlistError(f"{models}: section {section} defines {device} in both {source[0]} and {path}")
        source = (path, lines, span)
    if source is None:
        raise NetlistError(f"{models}: section {section} defines no subcircuit {device}")
    path, lines, (first, last) = source

    # the models of its device lines, from cards inside the block or else from the same file
    used = []
    for _, line in joined(lines[first:last + 1], path):
        words = line.split()
        if words and words[0].lower().startswith("m"):
            if len(words) < 6:
                raise NetlistError(f"{path}: device line of {device} has no model name: {line.strip()}")
            used.append(words[5])
    if not used:
        raise NetlistError(f"{path}: subcircuit {device} has no device line")
    block = lines[first:last + 1]
    outside = []
    cards = []
    for model in used:
        found = model_cards(lines, model, first, last)
        if found:
            cards += [(block, start - first, end - first) for start, end in found]
            continue
        found = model_cards(lines, model)
        if not found:
            raise NetlistError(f"{path}: no .model card for {model}, used by {device}")
        for start, end in found:
            card = lines[start:end + 1]
            outside.append(card)
            cards.append((card, 0, len(card) - 1))
    if len(cards) != 1:
        raise NetlistError(f"{path}: {device} has {len(cards)} model cards; only a single width bin is opened")

    # ngspice picks a bin only from a card with all four of lmin, lmax, wmin and wmax, so
    # wmin is set to zero rather than dropped; every other character stays as in the kit
    part, start, end = cards[0]
    hits = [index for index in range(start, end + 1) if not part[index].startswith("*") and WMIN.search(part[index])]
    if len(hits) != 1:
        raise NetlistError(f"{path}: the model card of {device} has {len(hits)} lines with wmin, not one")
    part[hits[0]] = WMIN.sub(r"\g<1>0", part[hits[0]], count=1)

    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    heading = (f"* {device} from {path} (section {section} of {models}), "
               f"with the lower width bound of its bin set to wmin = 0\n")
    destination.write_text(heading + "\n".join(sum(outside, []) + block) + "\n")
    return destination


def write_pad_copy(source, cell, destination, model_copy=None):
    """Copy a pad's whole hierarchy into the run folder, with the model copy read inside each caller of its device."""
    blocks, ports = hierarchy_blocks(source, cell)
    destination = Path(destination)
    heading = f"* {cell} and every subcircuit it calls, from {source}\n"
    if model_copy is not None:
        model_copy = Path(model_copy)
        devices = subckt_blocks(model_copy)
        if not devices:
            raise NetlistError(f"{model_copy}: no subcircuit to read")
        include = f'.include "{os.path.relpath(model_copy.resolve(), destination.resolve().parent)}"'

        # ngspice keeps the first top-level definition of a name, and the kit's .lib comes first in
        # the deck; a definition local to a subcircuit wins inside that subcircuit only
        callers = []
        dropped = 0
        for name, body in blocks:
            calls = [index for index, line in enumerate(body) if index and line.lstrip().lower().startswith("x")
                     and instance_target(line).lower() in devices]
            if not calls:
                continue
            for index in calls:
                line = without_unit_multiplier(body[index], source)
                dropped += line != body[index]
                body[index] = line
            body.insert(1, include)
            callers.append(name)
        if not callers:
            raise NetlistError(f"{source}: no subcircuit under {cell} calls "
                               + ", ".join(name for name, _ in devices.values()) + f" of {model_copy}")
        heading += f"* {model_copy.name} is read inside " + ", ".join(callers) + "\n"
        if dropped:
            heading += f"* m=1 is dropped from {dropped} call{'s' if dropped > 1 else ''} of the copied device\n"
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(heading + "\n".join("\n".join(body) + "\n" for _, body in blocks))
    return ports


def without_unit_multiplier(line, source):
    """An X line without its m=1.

    ngspice stops on a call with m= of a name that has both a top-level and a local definition,
    with a mismatch of formal and actual parameters. Dropping m=1 leaves the circuit as it was,
    and any other multiplier stops here.
    """
    match = MULTIPLIER.search(line)
    if match is None:
        return line
    try:
        value = float(match.group(1))
    except ValueError:
        value = None
    if value != 1:
        raise NetlistError(f"{source}: multiplier m={match.group(1)} on a call of a copied device: {line.strip()}")
    return line[:match.start()] + line[match.end():]
