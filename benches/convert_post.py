#!/usr/bin/env python3
"""Reads the convert bench's registered codes and their ranges, and counts the wrong ones."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert_stimulus  # noqa: E402

BITS = 5
COLUMNS = BITS + 1


def read_codes(path, supply):
    """Time, offset-binary code and code_range from wrdata's (time, value) pairs, MSB first."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * COLUMNS or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {2 * COLUMNS} columns of time and value, got shape {data.shape}")
    time = data[:, 0]
    bits = data[:, 1::2] > supply / 2
    weights = 2 ** numpy.arange(BITS - 1, -1, -1)
    return time, bits[:, :BITS] @ weights, bits[:, BITS].astype(int)


def code_errors(time, codes, ranges, checks):
    """Each wrong code and each wrong code_range, as (time, field, expected, got)."""
    errors = []
    for when_ns, expected_code, expected_range in checks:
        when = when_ns * 1e-9
        if when > time[-1]:
            raise ValueError(f"the run stops at {time[-1] * 1e9:.1f} ns, before the check at {when_ns:.1f} ns")
        row = numpy.searchsorted(time, when, side="right") - 1
        if int(codes[row]) != expected_code:
            errors.append((when_ns, "code", expected_code, int(codes[row])))
        if int(ranges[row]) != expected_range:
            errors.append((when_ns, "code_range", expected_range, int(ranges[row])))
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.8")))
    time, codes, ranges = read_codes(folder / "codes.txt", supply)
    errors = code_errors(time, codes, ranges, convert_stimulus.check_times())
    for when_ns, field, expected, got in errors:
        print(f"wrong {field} at {when_ns:.1f} ns: expected {expected}, got {got}")
    print(f"code_errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
