"""Transition levels of the whole converter from a slow ramp, and their agreement with another set."""
import numpy

from transitions import vector

TRANSITIONS = 31
TOP_CODE = 31
FEWEST_COMMON = 16


def _levels(name, levels):
    array = vector(name, levels, finite=False)
    if array.size != TRANSITIONS:
        raise ValueError(f"{name} must hold {TRANSITIONS} transitions, got {array.size}")
    if numpy.isinf(array).any():
        raise ValueError(f"{name} holds infinite values")
    return array


def transition_levels(inputs, codes):
    """Input where the code first reaches k, for k = 1..31.

    Each level lies halfway between the last sample below k and the first at or above it, so
    chatter after the first crossing moves nothing. A code that never appears is missing and its
    level is NaN. The ramp must start in code 0 and should end in code 31.
    """
    x = vector("inputs", inputs)
    c = vector("codes", codes, finite=False)
    if x.size < 2:
        raise ValueError("a ramp needs at least two samples")
    if c.size != x.size:
        raise ValueError(f"inputs has {x.size} samples but codes has {c.size}")
    if numpy.any(numpy.diff(x) <= 0):
        raise ValueError("inputs must rise strictly")
    if numpy.isnan(c).any():
        raise ValueError("codes holds NaN")
    if numpy.any((c < 0) | (c > TOP_CODE) | (c != numpy.round(c))):
        raise ValueError(f"codes must be whole numbers in 0..{TOP_CODE}")
    if c[0] != 0:
        raise ValueError(f"ramp starts in code {c[0]:g}, above transition 1")

    levels = numpy.full(TRANSITIONS, numpy.nan)
    for k in range(1, TRANSITIONS + 1):
        if not numpy.any(c == k):
            continue
        first = int(numpy.argmax(c >= k))
        levels[k - 1] = 0.5 * (x[first - 1] + x[first])
    return levels


def missing_codes(levels):
    """Number of codes 1..31 that never appeared on the ramp."""
    return int(numpy.count_nonzero(numpy.isnan(_levels("levels", levels))))


def mean_abs_difference(levels_a, levels_b, lsb):
    """Mean absolute difference in LSB over the transitions that both sets have."""
    a = _levels("levels_a", levels_a)
    b = _levels("levels_b", levels_b)
    if isinstance(lsb, bool) or not isinstance(lsb, (int, float, numpy.integer, numpy.floating)):
        raise ValueError(f"lsb must be a number, got {lsb!r}")
    if not numpy.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be a positive number, got {lsb}")

    common = ~numpy.isnan(a) & ~numpy.isnan(b)
    if numpy.count_nonzero(common) < FEWEST_COMMON:
        raise ValueError(f"only {numpy.count_nonzero(common)} transitions are common, "
                         f"fewer than {FEWEST_COMMON}")
    return float(numpy.mean(numpy.abs(a[common] - b[common])) / lsb)
