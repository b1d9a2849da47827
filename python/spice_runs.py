"""ngspice runs side by side in one folder, and the tables that wrdata leaves."""
import subprocess
from pathlib import Path

import numpy


def run(folder, decks, label):
    """Write each deck as NAME.sp in folder and run them side by side; any ngspice failure stops the bench."""
    folder = Path(folder)
    started = []
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = (folder / f"{name}.log").open("w")
        started.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    for name, log, process in started:
        code = process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
        if code or bad:
            raise SystemExit(f"{label}: ngspice failed on {name}.sp (exit {code}): {' | '.join(bad[:3])}")


def read_pairs(path, columns, label):
    """wrdata gives (sweep, value) pairs; returns the sweep and the values."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SystemExit(f"{label}: {Path(path).name} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]
