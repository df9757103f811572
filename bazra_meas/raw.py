import re

import numpy as np

from .errors import MeasError


def read_raw(path):
    """Read one real plot from an ngspice binary raw file, as the control command write makes it.

    Returns a dict of arrays keyed by lower-case vector name, in the file's order, the
    scale first. A name written as v(node) is keyed as node. Raises MeasError for a
    missing or damaged file, an ASCII or complex plot, a header that does not match
    the data, a repeated name, or a value that is not finite.
    """
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasError(f"{path}: cannot read ({error.strerror})") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        if b"\nValues:" in content:
            raise MeasError(f"{path}: ASCII raw file, write it without filetype=ascii")
        raise MeasError(f"{path}: no Binary: section, not an ngspice raw file")
    try:
        header = content[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasError(f"{path}: header is not text") from None

    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasError(f"{path}: variable line '{line.strip()}' is out of order")
            names.append(re.sub(r"^v\((.*)\)$", r"\1", parts[1].lower()))
        elif line.startswith("Variables:"):
            listing = True
        else:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise MeasError(f"{path}: complex plot, a transient one was expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count < 2:
        raise MeasError(f"{path}: header gives {count} variables and lists {len(names)}")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated vector name")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasError(f"{path}: {len(body)} bytes of data, the header needs {8 * count * points}")
    if points < 2:
        raise MeasError(f"{path}: {points} points, at least 2 needed")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasError(f"{path}: the scale '{names[0]}' does not increase")
    return {name: data[:, index].copy() for index, name in enumerate(names)}
