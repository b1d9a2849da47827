#!/usr/bin/env python3
"""Static linearity of the ladder, averaged array and comparators, from one sweep deck and one comparator transient."""
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import spice_runs  # noqa: E402
import transitions  # noqa: E402

OUTPUTS = range(1, 32)
SLOTS = range(43)
LSB = {"narrow": 0.0125, "wide": 0.025}
RAMP_START_NS = 20
SWEEP_NS = 4800
SWEEP_POINTS = 120
SEARCH_MV = 32
SEARCH_STEPS = 7
STEP_WINDOW_NS = (0.5, 2.5)
PERIOD_NS = 10
SOURCE_OHM = 10e3


def slot_ports(prefix):
    return " ".join(f"{prefix}{k}" for k in SLOTS)


def output_ports():
    return " ".join(f"op{j}" for j in OUTPUTS) + " " + " ".join(f"on{j}" for j in OUTPUTS)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SystemExit(f"linearity: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def tail_probes(netlist):
    """Node and vdsat probes of the 86 tail devices, in the schematic or in the drawn array's netlist.

    The extracted array is flat: slot k's tail node is xp{k}_taila, and its tail is whichever instance
    has vbn on its gate and that node on a channel terminal."""
    text = Path(netlist).read_text()
    if "flash_preamp_unit" in text:
        nodes = [f"v(xarr.xp{k}.tail{side})" for k in SLOTS for side in "ab"]
        devices = [f"xarr.xp{k}.xt{side}" for k in SLOTS for side in "ab"]
    else:
        found = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) > 5 and words[0][0] in "Xx" and words[5] == "sky130_fd_pr__nfet_01v8" and words[2] == "vbn":
                for node in (words[1], words[3]):
                    if node.startswith("xp") and "_tail" in node:
                        found[node] = f"xarr.{words[0].lower()}"
        nodes, devices = [], []
        for k in SLOTS:
            for side in "ab":
                node = f"xp{k}_tail{side}"
                if node not in found:
                    raise SystemExit(f"linearity: no tail device on {node} in {netlist}")
                nodes.append(f"v(xarr.{node})")
                devices.append(found[node])
    saturation = [f"@m.{device}.msky130_fd_pr__nfet_01v8[vdsat]" for device in devices]
    return " ".join(nodes), " ".join(saturation)


# A slow transient ramp stands in for a DC sweep: under the start-up file's ngbehavior=hsa, ngspice
# runs the whole operating-point search at every DC point, which costs about a second a point. The
# ramp's lag (0.1 mV for a 1 ns output time constant) is common to every transition, so it cancels
# in end-point DNL and INL.
# Both ranges run in one deck, the wide one after an alter of the range pin, which also keeps one
# mismatch draw for both ranges. The ramp is read every 0.32 LSB, where linear interpolation across
# the crossings gave the figures of a read every 0.16 LSB within 0.0002 LSB in 30 % less CPU. The
# operating point skips its direct Newton attempt, which fails here and ends in gmin stepping, and KLU
# solves the matrix. Together they took the deck from 11.0 to 7.7 CPU-s with the outputs within 0.3 uV.
def sweep_circuit(env, title, sweep_ns=SWEEP_NS, lead_ns=0):
    """Ladder, bias and array driven from ideal hold nodes by a ramp of vd from -span to span.

    With lead_ns the run starts at vd = 0 and moves to -span in lead_ns before the ramp's own start, so
    that the operating point is sought at mid-scale."""
    stop = lead_ns + RAMP_START_NS + sweep_ns
    ramp = f"pwl(0 -1 {RAMP_START_NS}n -1 {stop}n 1)"
    if lead_ns:
        ramp = f"pwl(0 0 {lead_ns}n -1 {lead_ns + RAMP_START_NS}n -1 {stop}n 1)"
    return [title, f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
            "vdda vdda 0 {vdd}", "vrefp vrefp 0 1.1", "vrefn vrefn 0 0.7", "vrange range 0 0",
            "ibias vdda ibias 20u", "vcm vcm 0 0.9", "vspan span 0 0",
            f"vramp ramp 0 {ramp}", "bd vd 0 v = v(ramp) * v(span)",
            "bp holdp 0 v = v(vcm) + v(vd) / 2", "bn holdn 0 v = v(vcm) - v(vd) / 2",
            f"xlad vrefp vrefn range {slot_ports('rp')} {slot_ports('rn')} vdda 0 flash_ladder",
            "xbias ibias vbn vbp vbc vdda 0 flash_bias",
            f"xarr holdp holdn {slot_ports('rp')} {slot_ports('rn')} {output_ports()} range vbn vbp vdda 0 flash_preamp_array"]


def sweep_deck(env):
    stop = RAMP_START_NS + SWEEP_NS
    probes = " ".join(f"v(op{j}) v(on{j})" for j in OUTPUTS)
    tails, saturation = tail_probes(env["SIGNOFF_NETLIST"])
    lines = sweep_circuit(env, "linearity sweep, both ranges")
    lines += [".control", "set num_threads=1", "option noopiter", "option klu", f"save vd {probes} {tails} {saturation}"]
    for name, range_pin in (("narrow", 0), ("wide", 1)):
        lines += [f"alter vrange dc = {range_pin * float(env['SIGNOFF_VDD'])}",
                  f"alter vspan dc = {19 * LSB[name]:.5f}",
                  f"tran {SWEEP_NS / SWEEP_POINTS:g}n {stop}n {RAMP_START_NS}n {SWEEP_NS / SWEEP_POINTS:g}n",
                  f"wrdata sweep_{name}.txt vd {probes}",
                  f"wrdata tails_{name}.txt {tails}",
                  f"wrdata saturation_{name}.txt {saturation}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Each comparator finds its own offset by a binary search on its input, one decision a cycle. Its
# latched output t steers a current into a 1 pF integrator during the reset phase after each
# decision, down by the search step after a 1 and up after a 0, with the step halved each cycle.
# Seven decisions bracket an offset within +-32 mV to 0.25 mV in 8 cycles, where a ramp took 26
# cycles to read 2.5 mV steps.
def search_current():
    """Shared pwl of the integrator current in uA for 1 pF: one pulse a step, each of half the area before."""
    start, stop = STEP_WINDOW_NS
    edge = 0.1
    points = ["0 0"]
    for step in range(SEARCH_STEPS):
        base = (step + 2) * PERIOD_NS
        # trapezoid area (stop - start - edge) ns times the current gives the step on 1 pF
        current = SEARCH_MV / 2 ** (step + 1) / (stop - start - edge)
        points += [f"{base + start:g}n 0", f"{base + start + edge:g}n {current:.6g}",
                   f"{base + stop - edge:g}n {current:.6g}", f"{base + stop:g}n 0"]
    return "pwl(" + " ".join(points) + ")"


def comparator_deck(env, levels):
    """Each comparator j at its own output's common mode levels[j - 1], with its own search source."""
    if len(levels) != len(OUTPUTS):
        raise SystemExit(f"linearity: {len(levels)} common modes for {len(OUTPUTS)} comparators")
    stop = (SEARCH_STEPS + 1) * PERIOD_NS
    lines = ["linearity comparator offsets", f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ibias vdda ibias 20u",
             "xbias ibias vbn vbp vbc vdda 0 flash_bias",
             f"vclk phi_rst 0 pulse(0 {{vddd}} 0 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS}n)",
             f"vstep step 0 {search_current()}"]
    lines += [f"vcm{j} cm{j} 0 {level:.4f}" for j, level in zip(OUTPUTS, levels)]
    saved = []
    for j in OUTPUTS:
        lines += [f"bs{j} 0 x{j} i = (1 - 2 * v(t{j}) / {{vddd}}) * v(step) * 1e-6", f"cs{j} x{j} 0 1p",
                  f"rs{j} x{j} 0 1e9",
                  f"bp{j} sp{j} 0 v = v(cm{j}) + v(x{j}) / 2", f"bn{j} sn{j} 0 v = v(cm{j}) - v(x{j}) / 2",
                  f"rp{j} sp{j} inp{j} {SOURCE_OHM:g}", f"rn{j} sn{j} inn{j} {SOURCE_OHM:g}",
                  f"xc{j} inp{j} inn{j} phi_rst t{j} tb{j} vbc vdda 0 vddd 0 flash_comparator"]
        saved += [f"t{j}", f"x{j}"]
    lines += [".control", "set num_threads=1", "option klu", "save " + " ".join(saved), f"tran 0.1n {stop}n",
              "wrdata comparators.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, decks):
    spice_runs.run(folder, decks, "linearity")


def read_pairs(path, columns):
    return spice_runs.read_pairs(path, columns, "linearity")


def comparator_decisions(folder, supply):
    """Each comparator's input level and decision, one row a search step."""
    time, values = read_pairs(folder / "comparators.txt", 2 * len(OUTPUTS))
    # a decision is read just before the rising edge that ends its cycle, with the level it was made at
    reads = [(step + 2) * PERIOD_NS * 1e-9 - 0.2e-9 for step in range(SEARCH_STEPS)]
    rows = numpy.array([values[numpy.searchsorted(time, when, side="right") - 1] for when in reads])
    decisions = (rows[:, 0::2] > supply / 2).astype(int)
    return rows[:, 1::2], decisions


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDDD"])
    run(folder, {"sweep": sweep_deck(env)})

    sweeps = {}
    for name in ("narrow", "wide"):
        _, values = read_pairs(folder / f"sweep_{name}.txt", 1 + 2 * len(OUTPUTS))
        # a breakpoint can repeat a time point; keep the ramp strictly rising
        values = values[numpy.concatenate([[True], numpy.diff(values[:, 0]) > 0])]
        positive, negative = values[:, 1::2], values[:, 2::2]
        differential = positive - negative
        common = (positive + negative) / 2
        centre = numpy.array([common[numpy.argmin(numpy.abs(differential[:, k])), k] for k in range(len(OUTPUTS))])
        sweeps[name] = (values[:, 0], differential, centre)

    # Each comparator at its own output's common mode at its crossing, the mean of the two ranges', since
    # one offset serves both ranges
    common_modes = numpy.mean([sweeps[name][2] for name in sweeps], axis=0)
    run(folder, {"comparators": comparator_deck(env, common_modes)})
    levels, decisions = comparator_decisions(folder, supply)
    vos = transitions.search_offsets(levels, decisions)
    print(f"comparator_cm_min = {common_modes.min():.4f}")
    print(f"comparator_cm_max = {common_modes.max():.4f}")
    print(f"comparator_offset_sigma_mv = {numpy.std(vos, ddof=1) * 1e3:.4f}")

    centres = numpy.concatenate([sweeps[name][2] for name in sweeps])
    print(f"out_cm_min = {centres.min():.4f}")
    print(f"out_cm_max = {centres.max():.4f}")
    print(f"bleeder_vsd_min = {float(env['SIGNOFF_VDD']) - centres.max():.4f}")

    for name, (vd, differential, centre) in sweeps.items():
        levels_t = transitions.transitions(vd, differential.T, vos)
        result = transitions.summary(levels_t, LSB[name])
        errors = transitions.transition_errors(levels_t, LSB[name])
        print(f"dnl_{name}_lsb = {result['dnl_lsb']:.4f}")
        print(f"inl_{name}_lsb = {result['inl_lsb']:.4f}")
        print(f"missing_codes_{name} = {result['missing_codes']}")
        print(f"centre_margin_{name}_lsb = {transitions.centre_margin(levels_t, LSB[name]):.4f}")
        print(f"out_cm_min_{name} = {centre.min():.4f}")
        print(f"out_cm_max_{name} = {centre.max():.4f}")
        _, tails = read_pairs(folder / f"tails_{name}.txt", 2 * len(SLOTS))
        _, saturation = read_pairs(folder / f"saturation_{name}.txt", 2 * len(SLOTS))
        print(f"tail_margin_{name}_mv = {numpy.min(tails - saturation) * 1e3:.2f}")
        if name == "wide":
            print(f"wide_t1_error_lsb = {errors[0]:.4f}")
            print(f"wide_t31_error_lsb = {errors[-1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
