"""SNDR, SFDR and ENOB of a coherently sampled sine record of output codes."""
import math

import numpy

from transitions import vector

POINTS = 4096
TOP_CODE = 31


def _record(codes):
    array = vector("record", codes)
    if array.size != POINTS:
        raise ValueError(f"record must hold {POINTS} codes, got {array.size}")
    if array.min() < 0 or array.max() > TOP_CODE:
        raise ValueError(f"codes must lie in 0..{TOP_CODE}, got {array.min():g} to {array.max():g}")
    if array.min() == array.max():
        raise ValueError(f"record stays at code {array[0]:g}")
    return array


def _cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)):
        raise ValueError(f"cycles must be an integer, got {cycles!r}")
    if not 0 < cycles < POINTS // 2:
        raise ValueError(f"cycles must lie between 1 and {POINTS // 2 - 1}, got {cycles}")
    if cycles % 2 == 0 or math.gcd(int(cycles), POINTS) != 1:
        raise ValueError(f"cycles must be odd and prime to {POINTS}, got {cycles}")
    return int(cycles)


def coherent_cycles(frequency, sample_rate):
    """Odd number of input cycles prime to the record length nearest to frequency; a tie takes the lower."""
    for name, value in (("frequency", frequency), ("sample_rate", sample_rate)):
        if isinstance(value, bool) or not isinstance(value, (int, float, numpy.integer, numpy.floating)):
            raise ValueError(f"{name} must be a number, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    target = frequency / sample_rate * POINTS
    if target >= POINTS / 2:
        raise ValueError(f"{frequency:g} Hz is not below Nyquist at {sample_rate:g} S/s")

    best = None
    for candidate in range(1, POINTS // 2, 2):
        if math.gcd(candidate, POINTS) == 1 and (best is None or abs(candidate - target) < abs(best - target)):
            best = candidate
    return best


def coherent_frequency(cycles, sample_rate):
    """Input frequency that puts exactly cycles periods in one record."""
    return _cycles(cycles) * sample_rate / POINTS


def folded_bin(cycles, order):
    """Bin in 0..N/2 where harmonic order of the input falls after aliasing."""
    if isinstance(order, bool) or not isinstance(order, (int, numpy.integer)) or order < 1:
        raise ValueError(f"order must be a positive integer, got {order!r}")
    position = (order * _cycles(cycles)) % POINTS
    return min(position, POINTS - position)


def power_spectrum(codes):
    """One-sided power of bins 0..N/2 in code units squared; a sine of amplitude a shows a^2/2."""
    spectrum = numpy.abs(numpy.fft.rfft(_record(codes))) ** 2 / POINTS ** 2
    spectrum[1:-1] *= 2
    return spectrum


def measure(codes, cycles):
    """SNDR and SFDR of one record without a window, and the ENOB from the SNDR."""
    fundamental = _cycles(cycles)
    spectrum = power_spectrum(codes)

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
