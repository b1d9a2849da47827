"""Parameters of the real-number model from block simulations of the averaged array and the T/H."""
import math

import numpy

from transitions import numeric, vector

SLOTS = 43
TAPS = 65
# a fit window of 0.12 V each side of a crossing holds about ten LSB of the 0.4 Vpp range
FIT_WINDOW = 0.12
FIT_ITERATIONS = 50


def network(ratio, slots=SLOTS):
    """Node matrix of the averaging network in units of the node's own conductance.

    Node k: drive_k = v_k + (2 v_k - v_{k-1} - v_{k+1}) / r. The link from op to on at each end slot acts
    as a neighbour at -v, so an end node carries 3 / r on its diagonal.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float, numpy.floating)) or not ratio > 0:
        raise ValueError(f"ratio must be a positive number, got {ratio!r}")
    matrix = numpy.eye(slots) * (1 + 2 / ratio)
    for k in range(slots - 1):
        matrix[k, k + 1] = matrix[k + 1, k] = -1 / ratio
    matrix[0, 0] += 1 / ratio
    matrix[-1, -1] += 1 / ratio
    return matrix


def _outputs(name, values):
    array = numeric(name, values)
    if array.ndim != 2 or array.shape[1] != SLOTS:
        raise ValueError(f"{name} must have one column a slot ({SLOTS}), got shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def drives(outputs, ratio):
    """Each slot's drive (A times its input, before the network) from the slot outputs, one row a point."""
    return _outputs("outputs", outputs) @ network(ratio).T


def link_ratio(response, excited):
    """R1 over the node resistance from an AC response at low frequency.

    response holds the complex differential output of every slot with some slots' references excited.
    At a slot that is not excited, and not at an end, the drive is zero, so
    (1 + 2/r) v_k = (v_{k-1} + v_{k+1}) / r. The median over those slots is returned.
    """
    values = numpy.asarray(response, dtype=complex)
    if values.shape != (SLOTS,) or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"response must hold {SLOTS} finite values")
    ratios = []
    for k in range(1, SLOTS - 1):
        if k in excited:
            continue
        if abs(values[k]) == 0:
            raise ValueError(f"slot {k} has no response")
        ratios.append(((values[k - 1] + values[k + 1]) / values[k]).real - 2)
    if not ratios:
        raise ValueError("no slot is free of excitation")
    ratio = float(numpy.median(ratios))
    if not ratio > 0:
        raise ValueError(f"link ratio {ratio:g} is not positive")
    return ratio


def time_constants(low, high, frequency, ratio, excited):
    """Each slot's node time constant in s from the responses at a low frequency and at frequency.

    The drive of a slot does not change with frequency, so at frequency
    (1 + j w tau_k) v_k + L v / r = drive_k, with drive_k taken from the low-frequency response.
    Every slot is returned, excited or not; slots from other runs fill the rest.
    """
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency!r}")
    low = numpy.asarray(low, dtype=complex)
    high = numpy.asarray(high, dtype=complex)
    for values in (low, high):
        if values.shape != (SLOTS,) or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"responses must hold {SLOTS} finite values")
    matrix = network(ratio)
    drive = matrix @ low
    rest = matrix @ high - high
    omega = 2 * math.pi * frequency
    result = {}
    for k in range(SLOTS):
        own = drive[k] if k in excited else 0.0
        if abs(high[k]) == 0:
            raise ValueError(f"slot {k} has no response")
        result[k] = ((own - rest[k]) / (1j * omega * high[k]) - 1 / (1j * omega)).real
    return result


def fit_slot(inputs, drive, window=FIT_WINDOW):
    """Offset, gain at the crossing and swing of drive = S tanh(A (x - offset) / S).

    The crossing starts the fit, with a line through the points within a quarter of the swing of zero,
    and a damped Gauss-Newton search refines all three on the points within window of the crossing.
    An end dummy's drive saturates unequally on its two sides, and where only one side lies in the
    window the search would trade the swing against the gain without end, so the swing is held to at
    most twice the largest drive seen.
    """
    x = vector("inputs", inputs)
    y = vector("drive", drive)
    if x.size != y.size:
        raise ValueError(f"inputs has {x.size} points but drive has {y.size}")
    if y.min() >= 0 or y.max() <= 0:
        raise ValueError("drive does not cross zero")

    swing = 0.5 * (y.max() - y.min())
    ceiling = 2 * numpy.abs(y).max()
    near = numpy.abs(y) < 0.25 * swing
    if near.sum() < 3:
        raise ValueError("fewer than three points near the crossing")
    gain, intercept = numpy.polyfit(x[near], y[near], 1)
    if not gain > 0:
        raise ValueError("drive falls through its crossing")
    offset = -intercept / gain

    inside = numpy.abs(x - offset) < window
    if inside.sum() < 6:
        raise ValueError("fewer than six points inside the fit window")
    xs, ys = x[inside], y[inside]
    parameters = numpy.array([offset, gain, swing])

    def residual(p):
        return p[2] * numpy.tanh(p[1] * (xs - p[0]) / p[2]) - ys

    damping = 1e-3
    cost = numpy.sum(residual(parameters) ** 2)
    for _ in range(FIT_ITERATIONS):
        o, a, s = parameters
        u = a * (xs - o) / s
        sech2 = 1 - numpy.tanh(u) ** 2
        jacobian = numpy.column_stack([-a * sech2, (xs - o) * sech2, numpy.tanh(u) - u * sech2])
        r = residual(parameters)
        # damped step as a least-squares problem, which stays solvable where the normal matrix is singular
        scale = numpy.sqrt(damping * numpy.maximum(numpy.sum(jacobian ** 2, axis=0), 1e-30))
        step = numpy.linalg.lstsq(numpy.vstack([jacobian, numpy.diag(scale)]),
                                  numpy.concatenate([-r, numpy.zeros(3)]), rcond=None)[0]
        trial = parameters + step
        if trial[1] > 0 and 0 < trial[2] <= ceiling and numpy.sum(residual(trial) ** 2) < cost:
            parameters = trial
            cost = numpy.sum(residual(trial) ** 2)
            damping *= 0.3
        else:
            damping *= 10
        if numpy.max(numpy.abs(step) / numpy.maximum(numpy.abs(parameters), 1e-6)) < 1e-9:
            break
    return {"offset": float(parameters[0]), "gain": float(parameters[1]), "swing": float(parameters[2]),
            "rms": float(math.sqrt(cost / xs.size))}


def tap_errors(taps, vrefn, vrefp):
    """Error of each of the 65 taps from its ideal level."""
    values = vector("taps", taps)
    if values.size != TAPS:
        raise ValueError(f"expected {TAPS} taps, got {values.size}")
    if not vrefp > vrefn:
        raise ValueError("vrefp must lie above vrefn")
    return values - (vrefn + numpy.arange(TAPS) * (vrefp - vrefn) / (TAPS - 1))


def narrow_taps(slot):
    """Taps of slot k's ref_p and ref_n in the 0.4 Vpp range."""
    a = 16 + slot - 5
    return a, 64 - a


def track_time_constant(response, frequency):
    """Time constant in s of a first-order track response 1 / (1 + j w tau) read at frequency."""
    value = complex(response)
    if not frequency > 0 or value == 0 or not numpy.isfinite(abs(value)):
        raise ValueError("a time constant needs a finite, non-zero response at a positive frequency")
    return (1 / value).imag / (2 * math.pi * frequency)


def write_parameters(path, values, header):
    """Parameter file of the model: name value, or name index value for arrays, with a header comment."""
    lines = [f"# {line}" for line in header]
    for name, value in values.items():
        if isinstance(value, dict):
            lines += [f"{name} {index} {number:.9g}" for index, number in sorted(value.items())]
        elif isinstance(value, (list, tuple, numpy.ndarray)):
            lines += [f"{name} {index} {number:.9g}" for index, number in enumerate(value)]
        else:
            lines.append(f"{name} {value:.9g}")
    for line in lines:
        if "nan" in line.lower() or "inf" in line.lower():
            raise ValueError(f"parameter line is not finite: {line}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
