"""Transition levels, DNL, INL and missing codes from a DC sweep of the comparator inputs."""
import numpy

COMPARATORS = 31
CODES = COMPARATORS + 1
CENTRE = 16


def numeric(name, values):
    """A float array of any shape, or a ValueError that names it."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        return numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array: {error}") from None


def vector(name, values, finite=True):
    """A one-dimensional float array, or a ValueError that names it; finite=False lets NaN through."""
    array = numeric(name, values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if finite and not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _levels(levels):
    array = vector("transitions", levels)
    if array.size != COMPARATORS:
        raise ValueError(f"expected {COMPARATORS} transitions, got {array.size}")
    return array


def crossing(inputs, values, window=0.0):
    """Input at which values crosses zero going up, by linear interpolation.

    Crossings that all lie within window (in input units) are taken as one, at the middle of the
    first and last. Any other output that crosses more than once, never crosses, or only falls
    through zero raises ValueError.
    """
    x = vector("inputs", inputs)
    y = vector("values", values)
    if x.size != y.size:
        raise ValueError(f"inputs has {x.size} points but values has {y.size}")
    if x.size < 2:
        raise ValueError("a sweep needs at least two points")
    if numpy.any(numpy.diff(x) <= 0):
        raise ValueError("inputs must rise strictly")

    sign = numpy.sign(y)
    nonzero = numpy.flatnonzero(sign)
    if nonzero.size == 0:
        raise ValueError("output is zero over the whole sweep")
    if sign[nonzero[0]] > 0 and sign[nonzero[-1]] < 0:
        raise ValueError("output falls through zero, so it is inverted")
    if sign[nonzero[0]] > 0 or sign[nonzero[-1]] < 0:
        raise ValueError(f"output does not cross zero between {x[0]:g} and {x[-1]:g}")

    # Every sign change between neighbouring nonzero samples
    points = []
    for a, b in zip(nonzero[:-1], nonzero[1:]):
        if sign[a] == sign[b]:
            continue
        if b == a + 1:
            points.append(x[a] - y[a] * (x[b] - x[a]) / (y[b] - y[a]))
        else:
            # Output sits exactly at zero over a run of samples, so take the middle of the run
            points.append(0.5 * (x[a + 1] + x[b - 1]))

    if len(points) == 1:
        return float(points[0])
    if points[-1] - points[0] <= window:
        return float(0.5 * (points[0] + points[-1]))
    raise ValueError(f"output crosses zero {len(points)} times, from {points[0]:g} to {points[-1]:g}")


def transitions(inputs, outputs, offsets, window=0.0):
    """Transition T_j of each comparator j = 1..31: the input where out_j - vos_j crosses zero.

    outputs holds the 31 averaged differential outputs in order j = 1..31, each sampled at inputs,
    and offsets the 31 comparator input offsets.
    """
    x = vector("inputs", inputs)
    rows = numeric("outputs", outputs)
    if rows.ndim != 2 or rows.shape[0] != COMPARATORS:
        raise ValueError(f"outputs must be {COMPARATORS} arrays, got shape {rows.shape}")
    if rows.shape[1] != x.size:
        raise ValueError(f"outputs have {rows.shape[1]} points but inputs has {x.size}")
    vos = vector("offsets", offsets)
    if vos.size != COMPARATORS:
        raise ValueError(f"expected {COMPARATORS} offsets, got {vos.size}")

    levels = numpy.empty(COMPARATORS)
    for j in range(1, COMPARATORS + 1):
        try:
            levels[j - 1] = crossing(x, rows[j - 1] - vos[j - 1], window)
        except ValueError as error:
            raise ValueError(f"comparator {j}: {error}") from None
    return levels


def endpoint_lsb(levels):
    """LSB of the line through the first and last transitions."""
    t = _levels(levels)
    lsb = (t[-1] - t[0]) / (COMPARATORS - 1)
    if lsb <= 0:
        raise ValueError(f"transition 31 ({t[-1]:g}) is not above transition 1 ({t[0]:g})")
    return lsb


def widths(levels):
    """Width of codes 1..30 in input units."""
    return numpy.diff(_levels(levels))


def dnl(levels):
    """DNL of codes 1..30 in end-point LSB."""
    return widths(levels) / endpoint_lsb(levels) - 1


def inl(levels):
    """End-point INL of transitions 1..31 in LSB."""
    t = _levels(levels)
    return (t - t[0]) / endpoint_lsb(t) - numpy.arange(COMPARATORS)


def missing_codes(levels):
    """Number of codes 1..30 whose width is zero or negative."""
    return int(numpy.count_nonzero(widths(levels) <= 0))


def transition_errors(levels, lsb):
    """Error of each transition against its ideal level (j - 16) * lsb, in LSB."""
    t = _levels(levels)
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float, numpy.floating, numpy.integer)):
        raise ValueError(f"lsb must be a number, got {lsb!r}")
    if not numpy.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be a positive number, got {lsb}")
    ideal = (numpy.arange(1, COMPARATORS + 1) - CENTRE) * lsb
    return (t - ideal) / lsb


def search_offsets(levels, decisions):
    """Input offset of each comparator from its decisions, one row a decision and one column a comparator.

    levels holds the input of each decision, either one column shared by every comparator (a ramp) or
    one column a comparator (a search). The offset is the middle of the span between the highest level
    decided 0 and the lowest decided 1, so chatter widens nothing beyond it. A comparator whose lowest
    level is decided 1 or whose highest is decided 0 raises ValueError, since its offset lies outside
    the levels it saw.
    """
    table = numpy.asarray(decisions)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 1:
        raise ValueError(f"decisions must have one row a decision and one column a comparator, got shape {table.shape}")
    if not numpy.isin(table, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    steps = numeric("levels", levels)
    if steps.ndim == 1:
        steps = numpy.repeat(steps[:, None], table.shape[1], axis=1)
    if steps.shape != table.shape:
        raise ValueError(f"levels must have shape {table.shape} or {table.shape[0]} rows, got {numpy.shape(levels)}")
    if not numpy.all(numpy.isfinite(steps)):
        raise ValueError("levels hold NaN or infinite values")
    offsets = numpy.empty(table.shape[1])
    for column in range(table.shape[1]):
        order = numpy.argsort(steps[:, column], kind="stable")
        level = steps[order, column]
        if numpy.any(numpy.diff(level) <= 0):
            raise ValueError(f"comparator {column}: a level repeats")
        row = table[order, column].astype(bool)
        if row[0] or not row[-1]:
            raise ValueError(f"comparator {column}: its offset lies outside the levels it was given")
        highest_zero = numpy.flatnonzero(~row)[-1]
        lowest_one = numpy.flatnonzero(row)[0]
        offsets[column] = 0.5 * (level[highest_zero] + level[lowest_one])
    return offsets


def centre_margin(levels, lsb):
    """Smallest distance, in LSB, from an ideal code centre (c - 15.5) * lsb to the nearer edge of its
    measured code, over codes 0..31; negative where a centre lies outside its code."""
    errors = transition_errors(levels, lsb)
    ideal = numpy.arange(1, COMPARATORS + 1) - CENTRE
    edges = ideal + errors
    centres = numpy.arange(CODES) - CENTRE + 0.5
    below = centres[1:] - edges
    above = edges - centres[:-1]
    return float(min(below.min(), above.min()))


def peak(values):
    """Largest magnitude in values."""
    return float(numpy.max(numpy.abs(vector("values", values))))


def summary(levels, lsb):
    """Peak |DNL|, peak |INL|, missing codes and peak |transition error| of one set of transitions."""
    return {
        "dnl_lsb": peak(dnl(levels)),
        "inl_lsb": peak(inl(levels)),
        "missing_codes": missing_codes(levels),
        "transition_error_lsb": peak(transition_errors(levels, lsb)),
    }
