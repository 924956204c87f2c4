import numpy


def read_raw(path):
    """Variables of an ngspice binary raw file of a transient, by lower-case name."""
    with open(path, "rb") as file:
        content = file.read()
    marker = b"Binary:\n"
    start = content.find(marker)
    if start < 0:
        raise ValueError(f"{path}: no Binary: section")
    try:
        header = content[:start].decode("utf-8")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: garbled header") from None

    fields = {}
    names = []
    lines = header.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = _variable_names(lines[number + 1:], path)
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()

    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise ValueError(f"{path}: header has no {key}")
    if fields["Flags"].split()[:1] != ["real"]:
        raise ValueError(f"{path}: flags {fields['Flags']!r}, only real data is read")
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise ValueError(f"{path}: garbled variable or point count") from None
    if variables < 2 or points < 2 or len(names) != variables:
        raise ValueError(f"{path}: {len(names)} names for {variables} variables, {points} points")
    if names[0] != "time":
        raise ValueError(f"{path}: first variable is {names[0]!r}, not time")

    data = content[start + len(marker):]
    size = 8 * variables * points
    if len(data) < size:
        raise ValueError(f"{path}: truncated, {len(data)} of {size} data bytes")
    # ngspice appends a further plot with its own header
    if len(data) > size and not data[size:].startswith(b"Title:"):
        raise ValueError(f"{path}: {len(data) - size} bytes after the data")

    table = numpy.frombuffer(data[:size], dtype="<f8").reshape(points, variables)
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: data is not finite")
    time = table[:, 0]
    if time[0] < 0 or numpy.any(numpy.diff(time) < 0):
        raise ValueError(f"{path}: time does not run forward from zero")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _variable_names(lines, path):
    names = []
    for line in lines:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        name = parts[1].lower()
        if name in names:
            raise ValueError(f"{path}: variable {name} listed twice")
        names.append(name)
    return names
