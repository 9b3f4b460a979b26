from pathlib import Path

import numpy

from . import RetabError


def read(path):
    """{vector name: values} of a binary ngspice raw file with one real plot."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RetabError(f"{path}: cannot read the raw file ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RetabError(f"{path}: no binary data section; ngspice must write with filetype=binary")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split("\t")[2] if entry.count("\t") >= 3 else None for entry in header[index + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RetabError(f"{path}: complex data; only real sweeps are read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RetabError(f"{path}: the header gives no variable or point count") from None
    names = [name for name in names if name]
    if len(names) != count or count == 0 or points == 0:
        raise RetabError(f"{path}: the header lists {len(names)} variables for a count of {count} and {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise RetabError(f"{path}: {len(body)} bytes of data where {count} variables of {points} points need {count * points * 8}")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise RetabError(f"{path}: the data hold a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}
