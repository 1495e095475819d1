import re
from pathlib import Path

import numpy

from .errors import ClassquareError


def read_raw(path):
    """(time, {node: voltage}) of every node voltage in a binary raw file of real values, as ngspice writes it.
    The file is read in one piece with numpy, because spicelib took over 20 GB for a whole grid run's nodes."""
    path = Path(path)
    if not path.is_file():
        raise ClassquareError(f"{path} is missing; the run wrote no waveforms")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    try:
        if marker < 0:
            raise ValueError("no Binary: section")
        header = data[:marker].decode("ascii", errors="replace")
        flags = re.search(r"^Flags:\s*(.*)$", header, re.M)
        if flags and "complex" in flags.group(1):
            raise ValueError("complex values")
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
        names = re.findall(r"^\s+\d+\s+(\S+)\s+(\S+)", header.split("Variables:", 2)[-1], re.M)[:count]
        if len(names) != count or names[0][0] != "time":
            raise ValueError(f"{len(names)} variables listed of {count}, the first {names[0][0] if names else 'none'}")
        values = numpy.frombuffer(data, "<f8", count * points, marker + len("Binary:\n")).reshape(points, count)
    except (AttributeError, ValueError) as error:
        raise ClassquareError(f"{path} can't be read as a raw file: {error}") from None
    # names with # are the device models' own internal nodes, not the circuit's
    nodes = {}
    for column, (name, kind) in enumerate(names):
        found = re.fullmatch(r"[vV]\((.+)\)", name)
        if kind == "voltage" and column and "#" not in name:
            nodes[(found.group(1) if found else name).lower()] = values[:, column]
    if points < 2 or not nodes:
        raise ClassquareError(f"{path} holds no node voltages over time")
    return numpy.abs(values[:, 0]), nodes
