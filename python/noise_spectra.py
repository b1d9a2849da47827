"""Integrated noise at a converter transition, from ngspice .noise spectra."""
from pathlib import Path

import numpy

from transitions import vector

FINE_POINTS_PER_DECADE = 200


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not numpy.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value}")
    return float(value)


def _spectrum(frequency, density):
    f = vector("frequency", frequency)
    s = vector("density", density)
    if f.size != s.size:
        raise ValueError(f"frequency has {f.size} points but density has {s.size}")
    if f.size < 2:
        raise ValueError("a spectrum needs at least two points")
    if f[0] <= 0 or numpy.any(numpy.diff(f) <= 0):
        raise ValueError("frequency must be positive and rise strictly")
    if numpy.any(s < 0):
        raise ValueError("density holds negative values")
    return f, s


def read_spectra(path):
    """Frequency and the output and input noise densities in V/sqrt(Hz), from a wrdata file of
    onoise_spectrum and inoise_spectrum (two columns a vector)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != 4:
            raise ValueError(f"{path.name} line {number} has {len(values)} columns, expected 4")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path.name} holds {len(rows)} lines, too few for a spectrum")
    table = numpy.array(rows)
    if not numpy.array_equal(table[:, 0], table[:, 2]):
        raise ValueError(f"{path.name}: the two frequency columns differ")
    frequency, output = _spectrum(table[:, 0], table[:, 1])
    _, source = _spectrum(frequency, table[:, 3])
    return frequency, output, source


def low_frequency_gain(output, source):
    """Magnitude of the transfer from the input source to the output at the lowest frequency,
    from the output density over the input-referred one."""
    out = vector("output density", output)
    referred = vector("input density", source)
    if out[0] <= 0 or referred[0] <= 0:
        raise ValueError("the densities at the lowest frequency must be positive")
    return float(out[0] / referred[0])


def rms(frequency, density, weight=None):
    """Root of the integral of density squared (times weight) over frequency, in the density's volts.

    The trapezoid rule runs on a logarithmic frequency axis, where .noise spaces its points.
    """
    f, s = _spectrum(frequency, density)
    power = s ** 2
    if weight is not None:
        w = vector("weight", weight)
        if w.size != f.size or numpy.any(w < 0):
            raise ValueError("weight must be non-negative with one value a frequency")
        power = power * w
    return float(numpy.sqrt(numpy.trapezoid(power * f, numpy.log(f))))


def window_power(frequency, integration, regeneration):
    """|W(f)|^2 of a decision that integrates its input for `integration` seconds and then weighs it
    by exp(-t / regeneration) while it regenerates, normalized to 1 at DC."""
    f = vector("frequency", frequency)
    span = _positive("integration", integration)
    tau = _positive("regeneration", regeneration)
    omega = 2 * numpy.pi * f
    integrating = span * numpy.exp(-0.5j * omega * span) * numpy.sinc(f * span)
    regenerating = numpy.exp(-1j * omega * span) * tau / (1 + 1j * omega * tau)
    return numpy.abs((integrating + regenerating) / (span + tau)) ** 2


def noise_bandwidth(integration, regeneration):
    """Integral of window_power over positive frequencies, in Hz."""
    span = _positive("integration", integration)
    tau = _positive("regeneration", regeneration)
    return (span + tau / 2) / (2 * (span + tau) ** 2)


def windowed_rms(frequency, density, integration, regeneration):
    """rms of a density seen through the decision window. The density is interpolated log-log onto a
    fine grid so that the window's ripple above 1 / integration is resolved."""
    f, s = _spectrum(frequency, density)
    if numpy.any(s <= 0):
        raise ValueError("density must be positive to interpolate it")
    points = int(numpy.ceil(numpy.log10(f[-1] / f[0]) * FINE_POINTS_PER_DECADE)) + 1
    fine = numpy.geomspace(f[0], f[-1], points)
    fine_density = numpy.exp(numpy.interp(numpy.log(fine), numpy.log(f), numpy.log(s)))
    return rms(fine, fine_density, window_power(fine, integration, regeneration))


def time_constants(time, difference, ceiling):
    """Integration time and regeneration time constant of a latch from its small-signal decision.

    time starts at the reset edge and difference is the latch's differential node voltage, positive,
    from a small input. While the nodes integrate, difference / d(difference)/dt equals the time
    spent integrating. It peaks where regeneration takes over, and that peak is the integration time.
    Its value where difference reaches ceiling, far above what integration alone gives, is the
    regeneration time constant.
    """
    t = vector("time", time)
    d = vector("difference", difference)
    limit = _positive("ceiling", ceiling)
    if t.size != d.size or t.size < 3:
        raise ValueError("time and difference must have the same length, at least 3")
    if numpy.any(numpy.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if numpy.any(d <= 0):
        raise ValueError("difference must stay positive")
    above = numpy.flatnonzero(d >= limit)
    if above.size == 0:
        raise ValueError(f"difference never reaches {limit:g}, so regeneration is not seen")
    end = above[0]
    local = d / numpy.gradient(d, t)
    knee = int(numpy.argmax(local[:end + 1]))
    if knee == 0 or knee >= end:
        raise ValueError("no integration peak inside the decision")
    regeneration = local[end]
    if not 0 < regeneration < local[knee] / 2:
        raise ValueError("the latch does not regenerate after integrating")
    return float(local[knee]), float(regeneration), float(t[knee])


def root_sum_square(*parts):
    """Root sum of squares of rms parts."""
    values = vector("parts", parts)
    if numpy.any(values < 0):
        raise ValueError("an rms part is negative")
    return float(numpy.sqrt(numpy.sum(values ** 2)))


def in_lsb(volts, lsb):
    """An rms figure in volts as a fraction of the LSB."""
    return _positive("rms", volts) / _positive("lsb", lsb)
