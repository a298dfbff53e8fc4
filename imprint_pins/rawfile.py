from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read_raw(path, plot="Transient Analysis"):
    """Vectors of one plot of an ngspice raw file, binary or ASCII, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file is missing")
    data = path.read_bytes()
    position = 0
    plots = []
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise RawError(f"{path}: header ends early")
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Variables:"):
                count = int(header.get("no. variables", "0"))
                for _ in range(count):
                    end = data.find(b"\n", position)
                    if end < 0:
                        raise RawError(f"{path}: variable list ends early")
                    words = data[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(words) < 3:
                        raise RawError(f"{path}: garbled variable line {words}")
                    names.append(words[1].lower())
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                kind = line[:-1].lower()
                break
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip().lower()] = value.strip()
        try:
            variables = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: header lacks the variable or point count") from None
        if variables != len(names) or variables == 0:
            raise RawError(f"{path}: {variables} variables announced, {len(names)} listed")
        if "complex" in header.get("flags", ""):
            raise RawError(f"{path}: complex plots are not read")
        if kind == "binary":
            size = variables * points * 8
            if position + size > len(data):
                raise RawError(f"{path}: binary data cut short ({len(data) - position} of {size} bytes)")
            values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
            position += size
        else:
            lines = data[position:].decode("latin-1").splitlines(keepends=True)
            numbers = []
            used = 0
            for point in range(points):
                values_here = []
                while len(values_here) < variables + 1:
                    if used >= len(lines):
                        raise RawError(f"{path}: ASCII values cut short at point {point}")
                    values_here += lines[used].split()
                    used += 1
                if values_here[0] != str(point):
                    raise RawError(f"{path}: ASCII point {values_here[0]!r} where {point} was due")
                if len(values_here) != variables + 1:
                    raise RawError(f"{path}: ASCII point {point} has {len(values_here) - 1} values, not {variables}")
                numbers.extend(values_here[1:])
            try:
                values = np.array(numbers, dtype=float)
            except ValueError:
                raise RawError(f"{path}: ASCII values do not parse") from None
            position += sum(len(line) for line in lines[:used])
        table = values.reshape(points, variables)
        if not np.all(np.isfinite(table)):
            raise RawError(f"{path}: values are not finite")
        plots.append((header.get("plotname", ""), dict(zip(names, table.T.copy()))))
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    for name, vectors in plots:
        if name == plot:
            return vectors
    raise RawError(f"{path}: no plot named {plot!r}")
