"""Last point of an ngspice binary raw file, for starting a run from another's final state."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_last(path):
    """Every vector's value at the last point of a real binary raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"missing raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    head = data[:marker].decode(errors="replace")
    flags = re.search(r"^Flags:\s*(.*)$", head, re.MULTILINE)
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not flags or not count or not points:
        raise RawError(f"garbled header in {path}")
    if "complex" in flags.group(1):
        raise RawError(f"{path} holds complex data")
    count, points = int(count.group(1)), int(points.group(1))
    listing = head.split("Variables:\n", 1)
    if len(listing) != 2:
        raise RawError(f"no variable list in {path}")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+.*$", listing[1], re.MULTILINE)
    if len(names) != count:
        raise RawError(f"{path} lists {len(names)} of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    row = 8 * count
    if points < 1 or len(body) < points * row:
        raise RawError(f"{path} is cut short: {len(body)} bytes for {points} points of {count} values")
    last = np.frombuffer(body, dtype="<f8", count=count, offset=(points - 1) * row)
    if not np.all(np.isfinite(last)):
        raise RawError(f"{path} ends on non-finite values")
    return dict(zip(names, (float(value) for value in last)))
