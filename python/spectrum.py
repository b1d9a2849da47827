"""SNDR, SFDR and ENOB of a coherently sampled sine record of output codes, of any power-of-two length."""
import math

import numpy

from transitions import vector

POINTS = 4096
TOP_CODE = 31


def _points(points):
    if isinstance(points, bool) or not isinstance(points, (int, numpy.integer)):
        raise ValueError(f"points must be an integer, got {points!r}")
    if points < 64 or points & (points - 1):
        raise ValueError(f"points must be a power of two of 64 or more, got {points}")
    return int(points)


def _record(codes):
    array = vector("record", codes)
    _points(array.size)
    if array.min() < 0 or array.max() > TOP_CODE:
        raise ValueError(f"codes must lie in 0..{TOP_CODE}, got {array.min():g} to {array.max():g}")
    if array.min() == array.max():
        raise ValueError(f"record stays at code {array[0]:g}")
    return array


def _cycles(cycles, points=POINTS):
    points = _points(points)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)):
        raise ValueError(f"cycles must be an integer, got {cycles!r}")
    if not 0 < cycles < points // 2:
        raise ValueError(f"cycles must lie between 1 and {points // 2 - 1}, got {cycles}")
    if cycles % 2 == 0 or math.gcd(int(cycles), points) != 1:
        raise ValueError(f"cycles must be odd and prime to {points}, got {cycles}")
    return int(cycles)


def coherent_cycles(frequency, sample_rate, points=POINTS):
    """Odd number of input cycles prime to the record length nearest to frequency; a tie takes the lower."""
    for name, value in (("frequency", frequency), ("sample_rate", sample_rate)):
        if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
            raise ValueError(f"{name} must be a number, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    points = _points(points)
    target = frequency / sample_rate * points
    if target >= points / 2:
        raise ValueError(f"{frequency:g} Hz is not below Nyquist at {sample_rate:g} S/s")

    best = None
    for candidate in range(1, points // 2, 2):
        if math.gcd(candidate, points) == 1 and (best is None or abs(candidate - target) < abs(best - target)):
            best = candidate
    return best


def coherent_frequency(cycles, sample_rate, points=POINTS):
    """Input frequency that puts exactly cycles periods in one record."""
    return _cycles(cycles, points) * sample_rate / points


def folded_bin(cycles, order, points=POINTS):
    """Bin in 0..N/2 where harmonic order of the input falls after aliasing."""
    if isinstance(order, bool) or not isinstance(order, (int, numpy.integer)) or order < 1:
        raise ValueError(f"order must be a positive integer, got {order!r}")
    position = (order * _cycles(cycles, points)) % points
    return min(position, points - position)


def power_spectrum(codes):
    """One-sided power of bins 0..N/2 in code units squared; a sine of amplitude a shows a^2/2."""
    record = _record(codes)
    spectrum = numpy.abs(numpy.fft.rfft(record)) ** 2 / record.size ** 2
    spectrum[1:-1] *= 2
    return spectrum


def measure(codes, cycles):
    """SNDR and SFDR of one record without a window, and the ENOB from the SNDR."""
    spectrum = power_spectrum(codes)
    fundamental = _cycles(cycles, 2 * (spectrum.size - 1))

    # Fundamental bin alone, DC left out
    signal = spectrum[fundamental]
    others = spectrum.copy()
    others[0] = 0.0
    others[fundamental] = 0.0
    noise = others.sum()
    if signal <= 0:
        raise ValueError(f"record has no power at bin {fundamental}")
    if noise <= 0:
        raise ValueError("record has no noise or distortion")

    sndr = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr,
        "sfdr_dbc": 10 * math.log10(signal / others.max()),
        "enob": (sndr - 1.76) / 6.02,
    }
