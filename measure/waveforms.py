"""ngspice wrdata files and level crossings, shared by the bench measurements."""

import numpy


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """wrdata writes a time and a value column for every vector."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} can't be read: {error}") from error
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path} has {table.shape[1]} columns, not {2 * len(names)}")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not numbers")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def spans(starts, ends):
    """Each start paired with the first end after it; a start with no later end is dropped."""
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            found.append((start, later[0]))
    return found


def crossings(time, signal, level, rising):
    """Interpolated times where signal passes level in the given direction."""
    above = signal > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    step = signal[index + 1] - signal[index]
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / step
