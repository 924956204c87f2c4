import numpy


def read_wrdata(path, names, complex_values=False):
    """Columns of an ngspice wrdata file as {'scale': ..., name: ...}.

    wrdata writes the scale before every vector, and the real and imaginary parts of a complex one.
    """
    width = 3 if complex_values else 2
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise ValueError(f"{path}: garbled table: {problem}") from None
    if table.shape[0] < 2 or table.shape[1] != width * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows for "
                         f"{len(names)} vectors of {width} columns")
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: values are not finite")
    scale = table[:, 0]
    for column in range(width, table.shape[1], width):
        if not numpy.array_equal(table[:, column], scale):
            raise ValueError(f"{path}: the scale differs between vectors")
    if numpy.any(numpy.diff(scale) <= 0):
        raise ValueError(f"{path}: the scale does not rise")
    data = {"scale": scale}
    for index, name in enumerate(names):
        column = width * index + 1
        data[name] = table[:, column] + 1j * table[:, column + 1] if complex_values else table[:, column]
    return data
