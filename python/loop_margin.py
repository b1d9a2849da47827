"""DC gain, unity-gain frequency and phase margin of a loop gain read from an AC run."""
import math

import numpy


class LoopError(ValueError):
    pass


def margins(frequency, loop):
    """frequency in Hz, rising; loop the complex loop gain T, positive and real at the lowest frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    magnitude = numpy.abs(loop)
    phase = numpy.unwrap(numpy.angle(loop))
    if abs(phase[0]) > 0.5:
        raise LoopError(f"the loop's phase at {frequency[0]:g} Hz is {math.degrees(phase[0]):.1f} deg, not near 0")
    below = numpy.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not len(below):
        raise LoopError(f"the loop gain does not cross unity between {frequency[0]:g} and {frequency[-1]:g} Hz")

    # log-linear interpolation of the crossing
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    unity = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 20 * math.log10(magnitude[0]), unity, 180 + math.degrees(phase_at)
