"""Reader for ngspice raw files, binary or ASCII."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def _header_value(lines, key):
    for line in lines:
        if line.lower().startswith(key.lower() + ":"):
            return line.split(":", 1)[1].strip()
    raise RawFileError(f"raw file has no '{key}' line")


def read(path):
    """Return {name: array} for the first plot in an ngspice raw file."""
    data = Path(path).read_bytes()
    header_end = None
    for marker in (b"Binary:\n", b"Values:\n"):
        position = data.find(marker)
        if position >= 0 and (header_end is None or position < header_end[0]):
            header_end = (position, marker)
    if header_end is None:
        raise RawFileError(f"{path}: no data section")
    position, marker = header_end
    header = data[:position].decode("latin-1").splitlines()

    try:
        count = int(_header_value(header, "No. Variables"))
        points = int(_header_value(header, "No. Points"))
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable counts") from error
    flags = _header_value(header, "Flags").lower()
    is_complex = "complex" in flags

    try:
        start = next(i for i, line in enumerate(header) if line.lower().startswith("variables:"))
    except StopIteration as error:
        raise RawFileError(f"{path}: no variable list") from error
    names = []
    for line in header[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise RawFileError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1].lower())
    if len(names) != count or count == 0 or points == 0:
        raise RawFileError(f"{path}: expected {count} variables and {points} points")

    body = data[position + len(marker):]
    width = 2 if is_complex else 1
    if marker == b"Binary:\n":
        expected = points * count * width * 8
        if len(body) < expected:
            raise RawFileError(f"{path}: truncated, {len(body)} of {expected} data bytes")
        values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count * width)
    else:
        values = _ascii_values(body.decode("latin-1"), points, count, is_complex, path)

    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def _ascii_values(text, points, count, is_complex, path):
    tokens = text.split()
    width = 2 if is_complex else 1
    rows = []
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise RawFileError(f"{path}: point {point} out of order")
            position += 1
            row = []
            for _ in range(count):
                if is_complex:
                    real, imaginary = tokens[position].split(",")
                    row += [float(real), float(imaginary)]
                else:
                    row.append(float(tokens[position]))
                position += 1
            rows.append(row)
    except (IndexError, ValueError) as error:
        raise RawFileError(f"{path}: truncated or garbled data") from error
    return np.array(rows).reshape(points, count * width)
