"""Figures from the output of a self-checking Icarus testbench."""
import re

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$")
FINISH = re.compile(r"^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9]+[munpf]?s\)$")


class LogError(ValueError):
    pass


def parse(text, names):
    """Integer figures of the given names, and the FAIL lines, from vvp's output.

    Every line must be a figure of those names, a FAIL line, a blank line or the final $finish line, and
    each figure must appear exactly once. Anything else (a $fatal, a warning, a garbled figure) raises
    LogError, because it means the run did not end the way the testbench meant it to."""
    figures = {}
    failures = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if finished:
            raise LogError(f"line {number} after $finish: {line!r}")
        if line.startswith("FAIL"):
            failures.append(line)
            continue
        if FINISH.match(line):
            finished = True
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogError(f"line {number} not understood: {line!r}")
        name, value = match.groups()
        if name not in names:
            raise LogError(f"line {number}: unexpected figure {name}")
        if name in figures:
            raise LogError(f"line {number}: {name} printed twice")
        figures[name] = int(value)
    if not finished:
        raise LogError("the run did not reach $finish")
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogError(f"missing figures: {', '.join(missing)}")
    return figures, failures
