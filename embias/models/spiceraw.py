from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def _header_value(lines, key):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1].strip()
    raise RawError(f"raw header has no '{key}' line")


def read(path, expected=(), least_points=2):
    """Vectors of one ngspice binary raw file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    data = path.read_bytes()
    marker = b"Binary:\n"
    end = data.find(marker)
    if end < 0:
        raise RawError(f"{path} is not an ngspice binary raw file")
    lines = data[:end].decode("ascii", errors="replace").splitlines()
    if "complex" in _header_value(lines, "Flags"):
        raise RawError(f"{path} holds complex data")
    try:
        count = int(_header_value(lines, "No. Variables"))
        points = int(_header_value(lines, "No. Points"))
    except ValueError as error:
        raise RawError(f"{path}: garbled raw header ({error})") from None
    if "Variables:" not in lines:
        raise RawError(f"{path}: raw header lists no variables")
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RawError(f"{path}: unparsed variable line '{line}'")
        names.append(fields[1].lower())
    if len(names) != count or count < 2 or points < least_points:
        raise RawError(f"{path}: {count} variables and {points} points")
    body = data[end + len(marker):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data where {8 * count * points} were expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path} holds values that are not finite")
    vectors = {name: table[:, column] for column, name in enumerate(names)}
    missing = [name for name in expected if name not in vectors]
    if missing:
        raise RawError(f"{path} lacks {', '.join(missing)}")
    return vectors
