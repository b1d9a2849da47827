"""Figures of the flash_logic flow: slack, ROM line skew, cells and detailed-route violations."""
import json
import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
PORTS = ("t", "tb")
SCALARS = ("setup_warnings", "cells", "registers")


class ReportError(ValueError):
    pass


def gray(code):
    return code ^ (code >> 1)


def shared_bits():
    """(k, bit) for comparator k = 2 to 31 and each Gray bit set by both line k - 1 and line k."""
    return [(k, bit) for k in range(2, 32) for bit in range(5) if (gray(k - 1) & gray(k)) >> bit & 1]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def store(table, key, value, where):
    if key in table:
        raise ReportError(f"{where}: {' '.join(map(str, key))} given twice")
    table[key] = value


def parse_report(text):
    """The "report:" lines of flow/report.tcl: slacks by (check, corner), arrivals in ps by
    (corner, k, bit, port, edge), and the scalar counts. Every expected line must be there once."""
    slacks, arrivals, scalars = {}, {}, {}
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.startswith("report:"):
            continue
        where = f"line {number_}"
        words = line.split()[1:]
        if len(words) == 4 and words[0] == "slack" and words[1] in CHECKS and words[2] in CORNERS:
            store(slacks, (words[1], words[2]), number(words[3], where), where)
        elif (len(words) == 7 and words[0] == "arrival" and words[1] in CORNERS and words[2].isdigit()
              and words[3].isdigit() and words[4] in PORTS and words[5] in EDGES):
            key = (words[1], int(words[2]), int(words[3]), words[4], words[5])
            store(arrivals, key, number(words[6], where), where)
        elif len(words) == 2 and words[0] in SCALARS and words[1].isdigit():
            store(scalars, (words[0],), int(words[1]), where)
        else:
            raise ReportError(f"{where} not understood: {line!r}")

    missing = [f"slack {check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    expected = {(corner, k, bit, port, edge) for k, bit in shared_bits() for corner in CORNERS
                for port in PORTS for edge in EDGES}
    if set(arrivals) - expected:
        raise ReportError(f"arrival of a bit that the two lines do not share: {sorted(set(arrivals) - expected)[0]}")
    if expected - set(arrivals):
        missing.append(f"arrival {' '.join(map(str, sorted(expected - set(arrivals))[0]))}")
    missing += [name for name in SCALARS if (name,) not in scalars]
    if missing:
        raise ReportError(f"missing from the report: {', '.join(missing)}")
    return slacks, arrivals, {name: scalars[(name,)] for name in SCALARS}


def worst_slack(slacks, check):
    """Lowest slack of one check over both corners, and the corner it was found at."""
    corner = min(CORNERS, key=lambda name: slacks[(check, name)])
    return slacks[(check, corner)], corner


def rom_line_skew(arrivals):
    """Largest delay, in ps, by which the line being lit reaches a shared Gray bit's D pin after the line
    being cleared, over both corners and both directions of a comparator's change.

    A comparator k turning on raises t[k] first and lights line k, then drops tb[k] and clears line k - 1.
    Turning off, tb[k] rises first and lights line k - 1, then t[k] falls and clears line k. A negative
    result means that the new line always arrives first."""
    worst = None
    for corner, k, bit, port, edge in sorted(arrivals):
        if port != "t" or edge != "rise":
            continue
        turning_on = arrivals[(corner, k, bit, "t", "rise")] - arrivals[(corner, k, bit, "tb", "fall")]
        turning_off = arrivals[(corner, k, bit, "tb", "rise")] - arrivals[(corner, k, bit, "t", "fall")]
        for skew, direction in ((turning_on, "on"), (turning_off, "off")):
            if worst is None or skew > worst[0]:
                worst = (skew, {"corner": corner, "comparator": k, "bit": bit, "direction": direction})
    if worst is None:
        raise ReportError("no arrivals to compare")
    return worst


def parse_variables(text, names):
    """Values of ORFS's print-NAME targets, which write "NAME: value"."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z_]+): (.*)$", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise ReportError(f"{match.group(1)} printed twice")
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"no value for {', '.join(missing)}")
    return values


def route_violations(metrics_text, drc_text):
    """Detailed-route violations: the count in the route step's metrics, which must match the entries of its
    DRC report, and the antenna-violating nets."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a JSON object")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics have no count {key}")
        counts.append(value)
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != counts[0]:
        raise ReportError(f"the DRC report lists {listed} violations, the metrics {counts[0]}")
    return counts[0], counts[1]
