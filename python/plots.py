#!/usr/bin/env python3
"""Datasheet plots from the run folders of one signoff run of signoff/flash_adc.toml."""
import argparse
import re
import sys
from pathlib import Path

import numpy

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))
import linearity  # noqa: E402
import spectrum  # noqa: E402
import transitions  # noqa: E402

LSB = {"narrow": 0.0125, "wide": 0.025}
RANGE_NAME = {"narrow": "0.4 Vpp", "wide": "0.8 Vpp"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIZE = (6.4, 3.6)


def figures(log):
    """name = number lines of a run log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"plots: {where} has no {', '.join(missing)}")
    return [values[name] for name in names]


def folders(run, bench, corner):
    found = sorted((run / "spec" / bench).glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not found:
        raise SystemExit(f"plots: no {bench} runs at {corner} in {run}")
    return found


def stamp(figure, label):
    figure.text(0.01, 0.01, f"make plots (python/plots.py), {label}", fontsize=6, color="0.4")


def linearity_levels(folder, supply):
    """Transition levels of both ranges of one linearity run, as the bench computes them."""
    levels, decisions = linearity.comparator_decisions(folder, supply)
    offsets = transitions.search_offsets(levels, decisions)
    result = {}
    for name in LSB:
        _, values = linearity.read_pairs(folder / f"sweep_{name}.txt", 1 + 2 * 31)
        values = values[numpy.concatenate([[True], numpy.diff(values[:, 0]) > 0])]
        differential = values[:, 1::2] - values[:, 2::2]
        result[name] = transitions.transitions(values[:, 0], differential.T, offsets)
    return result


def plot_linearity(run, out, label):
    # the tt sample with the largest DNL in the 0.4 Vpp range
    runs = [(folder, linearity_levels(folder, 1.8)) for folder in folders(run, "linearity", "tt")]
    folder, levels = max(runs, key=lambda item: numpy.max(numpy.abs(transitions.dnl(item[1]["narrow"]))))
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    codes = numpy.arange(1, 31)
    for name, marker in (("narrow", "o"), ("wide", "s")):
        axes[0].plot(codes, transitions.dnl(levels[name]), marker=marker, ms=3, label=RANGE_NAME[name])
        axes[1].plot(numpy.arange(1, 32), transitions.inl(levels[name]), marker=marker, ms=3, label=RANGE_NAME[name])
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code (DNL) or transition (INL)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_title(f"Static linearity, tt {folder.name.replace('tt_', '').replace('_', ' ')}, extracted array", fontsize=9)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "linearity.png", dpi=110)


def plot_spectrum(run, out, label):
    # the tt sample with the lowest SNDR at 23 MHz
    runs = []
    for folder in folders(run, "model", "tt"):
        codes = numpy.loadtxt(folder / "record_23m.txt")
        cycles = spectrum.coherent_cycles(23e6, 100e6, codes.size)
        runs.append((spectrum.measure(codes, cycles)["sndr_db"], folder, codes, cycles))
    sndr, folder, codes, cycles = min(runs, key=lambda item: item[0])
    result = spectrum.measure(codes, cycles)
    power = spectrum.power_spectrum(codes)
    full_scale = 16.0 ** 2 / 2
    frequency = numpy.arange(power.size) * 100 / codes.size
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], 10 * numpy.log10(power[1:] / full_scale), lw=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-90, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model, {cycles * 100 / codes.size:.2f} MHz at -0.5 dBFS, 0.4 Vpp, tt "
                   f"{folder.name.replace('tt_', '').replace('_', ' ')}: SNDR {result['sndr_db']:.2f} dB, "
                   f"SFDR {result['sfdr_dbc']:.1f} dBc", fontsize=8)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "spectrum_23mhz.png", dpi=110)


def plot_preamp(run, out, label):
    values = figures(run / "spec" / "preamp" / "ss_hot" / "run.log")
    outputs = numpy.arange(1, 32)
    gain = need(values, [f"gain_{j}" for j in outputs], "the preamp run at ss_hot")
    bandwidth = need(values, [f"bandwidth_{j}_mhz" for j in outputs], "the preamp run at ss_hot")
    figure, left = plt.subplots(figsize=SIZE)
    left.plot(outputs, gain, "o-", ms=3, color="C0")
    left.axhline(8, color="C0", ls=":", lw=0.8)
    left.set_xlabel("averaged output j")
    left.set_ylabel("gain (V/V)", color="C0")
    right = left.twinx()
    right.plot(outputs, bandwidth, "s-", ms=3, color="C1")
    right.axhline(150, color="C1", ls=":", lw=0.8)
    right.set_ylabel("-3 dB bandwidth (MHz)", color="C1")
    left.grid(alpha=0.3)
    left.set_title("Averaged preamplifier outputs at ss_hot, extracted array, into their comparators (dotted: limits)", fontsize=8)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "preamp_gain_bandwidth.png", dpi=110)


def plot_power(run, out, label):
    convert = figures(run / "spec" / "convert" / "tt" / "run.log")
    total, vdda, vddd, ladder, bias = need(convert, ["power_mw", "power_vdda_mw", "power_vddd_mw", "power_ladder_mw",
                                                     "power_bias_mw"], "the convert run at tt")
    comparator = figures(run / "spec" / "comparator" / "tt" / "run.log")
    supply, supply_vdda = need(comparator, ["supply_ua", "supply_vdda_ua"], "the comparator run at tt")
    comparators = 31 * supply * 1e-6 * 1.8 * 1e3
    comparators_vdda = 31 * supply_vdda * 1e-6 * 1.8 * 1e3
    parts = [("array, bias, T/H\n(vdda less comparators)", vdda - comparators_vdda),
             ("31 comparators\n(comparator bench)", comparators),
             ("clock, latches, logic\n(vddd less comparators)", vddd - (comparators - comparators_vdda)),
             ("ladder", ladder), ("bias input", bias)]
    figure, axis = plt.subplots(figsize=SIZE)
    names = [name for name, _ in parts]
    axis.barh(names[::-1], [value for _, value in parts][::-1], color="C2")
    for index, (_, value) in enumerate(parts[::-1]):
        axis.text(value, index, f" {value:.2f}", va="center", fontsize=7)
    axis.set_xlabel("power (mW)")
    axis.tick_params(axis="y", labelsize=7)
    axis.set_title(f"Power at tt, 1.8 V, 100 MS/s: {total:.2f} mW in all (convert bench)", fontsize=9)
    stamp(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "power.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/flash_adc"), help="signoff's folder of the run")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    if not (run / "report.json").is_file():
        raise SystemExit(f"plots: {run} holds no signoff report")
    for plot in (plot_linearity, plot_spectrum, plot_preamp, plot_power):
        plot(run, out, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
