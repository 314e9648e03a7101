import numpy


class MeasurementError(ValueError):
    pass


def written_end(t, stop, slack=1e-12):
    """The last time a run wrote, which must reach stop; 12 digits may put it just below."""
    t = numpy.asarray(t, dtype=float)
    if t.size == 0:
        raise MeasurementError("the run wrote no time")
    if t[-1] < stop - slack:
        raise MeasurementError(f"run ended at {t[-1]:g} s, before {stop:g} s")
    return t[-1]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasurementError("time must not fall")
    if edge == "rise":
        index = numpy.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        index = numpy.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    share = -v[index] / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None, least=3):
    """Mean frequency from the rising crossings inside [start, stop]."""
    times = crossings(t, v, level, "rise")
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    if times.size < least:
        return 0.0
    return (times.size - 1) / (times[-1] - times[0])


def mean(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} outside the run")
    grid = numpy.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = numpy.interp(grid, t, v)
    return numpy.trapezoid(values, grid) / (stop - start)


def phase_errors(reference, feedback):
    """fb minus ref for each reference edge, pairing each with the nearest fb edge."""
    reference = numpy.asarray(reference, dtype=float)
    feedback = numpy.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges")
    index = numpy.searchsorted(feedback, reference)
    before = feedback[numpy.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[numpy.clip(index, 0, feedback.size - 1)]
    return numpy.where(numpy.abs(after - reference) < numpy.abs(before - reference),
                       after - reference, before - reference)
