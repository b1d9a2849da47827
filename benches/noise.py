#!/usr/bin/env python3
"""Transition noise estimate from .noise: T/H, averaged array and comparator, input-referred."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import noise_spectra  # noqa: E402

OUTPUTS = range(1, 32)
SLOTS = range(43)
LADDER_SEGMENTS = 64
LSB = 0.0125
CENTRE = 16
TRANSITIONS = {"mid": 16, "end": 1}
COMMON_MODE = 0.9
SOURCE_OHM = 50
SWEEP = "dec 5 1k 100g"

# differential input capacitance of one comparator input (doc/failures/comparator-input-capacitance.md)
COMPARATOR_INPUT_F = 15e-15

# The hold nodes are tied to ideal sources through this resistor for the array's runs and let go
# for the T/H's run. At either value its own noise is under a millionth of the run's output noise.
FORCED_OHM = 1e-3
RELEASED_OHM = 1e12

# decision transient, read until the latch nodes part by 50 times the input
STEP_INPUT = 1e-4
STEP_CEILING = 50 * STEP_INPUT
RESET_FALL_NS = (0.2, 0.3)
CROSSING_LIMIT_LSB = 0.5
FAILURE = re.compile(r"error|fatal|abort|fail|singular|too small|no convergence|not converge", re.IGNORECASE)
RESULT = re.compile(r"^noise_result (\w+) = (\S+)$")

FIGURES = [("th_noise_uv", "th_noise", 1e6, ".2f"), ("array_noise_mid_uv", "array_noise_mid", 1e6, ".2f"),
           ("array_noise_end_uv", "array_noise_end", 1e6, ".2f"), ("comparator_noise_uv", "comparator_noise", 1e6, ".2f"),
           ("comparator_referred_mid_uv", "comparator_referred_mid", 1e6, ".2f"),
           ("comparator_referred_end_uv", "comparator_referred_end", 1e6, ".2f"),
           ("noise_input_mid_uv", "noise_input_mid", 1e6, ".2f"), ("noise_input_end_uv", "noise_input_end", 1e6, ".2f"),
           ("noise_input_uv", "noise_input", 1e6, ".2f"), ("noise_lsb", "noise_lsb", 1, ".5f"),
           ("preamp_gain_mid", "preamp_gain_mid", 1, ".3f"), ("preamp_gain_end", "preamp_gain_end", 1, ".3f"),
           ("crossing_offset_mid_lsb", "crossing_offset_mid", 1, ".3f"), ("crossing_offset_end_lsb", "crossing_offset_end", 1, ".3f"),
           ("comparator_integration_ps", "comparator_integration", 1e12, ".1f"),
           ("comparator_regeneration_ps", "comparator_regeneration", 1e12, ".1f"),
           ("comparator_bandwidth_mhz", "comparator_bandwidth", 1e-6, ".1f"),
           ("array_noisy_resistors", "array_noisy_resistors", 1, "d"), ("ladder_noisy_resistors", "ladder_noisy_resistors", 1, "d")]


class NoiseError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SystemExit(f"noise: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def slot_ports(prefix):
    return " ".join(f"{prefix}{k}" for k in SLOTS)


def output_ports():
    return " ".join(f"op{j}" for j in OUTPUTS) + " " + " ".join(f"on{j}" for j in OUTPUTS)


def level(name):
    return (TRANSITIONS[name] - CENTRE) * LSB


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "noise_result {name} = $&{name}"']


def includes(env, title):
    return [title, f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']


# The T/H tracks the input through 50 ohm with its phases held at DC, and carries the array on its
# ladder as in the th bench, here in the 0.4 Vpp range. For the array's runs the hold nodes are
# forced to the held input, so that the array alone makes the output noise. Each output carries a
# comparator's input capacitance in place of the comparator, which halves the deck's CPU time.
# The operating point skips its direct Newton attempt, as in the linearity bench.
def array_deck(env, held):
    """held: the input of each transition's run, by name."""
    mid, end = TRANSITIONS["mid"], TRANSITIONS["end"]
    lines = includes(env, "noise estimate, T/H and averaged array")
    lines += ["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "vrefp vrefp 0 1.1", "vrefn vrefn 0 0.7",
              "vrange range 0 0", "ibias vdda ibias 20u", f"vcm cm 0 {COMMON_MODE}", f"vd vd 0 dc {held['mid']:.7g} ac 1",
              "esp sp cm vd 0 0.5", "esn sn cm vd 0 -0.5", f"rsp sp inp {SOURCE_OHM}", f"rsn sn inn {SOURCE_OHM}",
              "vtrk trk 0 {vddd}", "vtrkb trkb 0 0", "xth inp inn holdp holdn trk trkb vdda 0 flash_th",
              "efp forcep cm vd 0 0.5", "efn forcen cm vd 0 -0.5",
              f"rfp forcep holdp {RELEASED_OHM:g}", f"rfn forcen holdn {RELEASED_OHM:g}",
              f"xlad vrefp vrefn range {slot_ports('rp')} {slot_ports('rn')} vdda 0 flash_ladder",
              "xbias ibias vbn vbp vbc vdda 0 flash_bias",
              f"xarr holdp holdn {slot_ports('rp')} {slot_ports('rn')} {output_ports()} range vbn vbp vdda 0 flash_preamp_array"]
    lines += [f"c{side}{j} {side}{j} 0 {COMPARATOR_INPUT_F:g}" for j in OUTPUTS for side in ("op", "on")]
    lines += [".control", "set num_threads=1", "option noopiter", "set filetype=ascii"]

    # T/H tracking at the mid-range transition
    lines += ["op"]
    lines += echo("th_held", "v(holdp) - v(holdn) - v(vd)")
    lines += echo("mid_output", f"v(op{mid}) - v(on{mid})")
    lines += echo("mid_common", f"(v(op{mid}) + v(on{mid})) / 2")
    lines += [f"noise v(holdp, holdn) vd {SWEEP}", "setplot noise1", "wrdata noise_th.txt onoise_spectrum inoise_spectrum"]

    # array at the mid-range transition, with the device summary
    lines += [f"alter rfp = {FORCED_OHM:g}", f"alter rfn = {FORCED_OHM:g}",
              f"noise v(op{mid}, on{mid}) vd {SWEEP} 1", "setplot noise3",
              "wrdata noise_array_mid.txt onoise_spectrum inoise_spectrum", "setplot noise4", "write noise_summary.raw"]

    # array at the end transition
    lines += [f"alter vd dc = {held['end']:.7g}", "op"]
    lines += echo("end_output", f"v(op{end}) - v(on{end})")
    lines += [f"noise v(op{end}, on{end}) vd {SWEEP}", "setplot noise5",
              "wrdata noise_array_end.txt onoise_spectrum inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# One comparator decides from a 0.1 mV input at the preamplifier outputs' common mode
def decision_deck(env, common):
    start, stop = RESET_FALL_NS
    lines = includes(env, "noise estimate, comparator decision")
    lines += ["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ibias vdda ibias 20u",
              "xbias ibias vbn vbp vbc vdda 0 flash_bias", f"vcm cm 0 {common:.4f}",
              f"vrst phi_rst 0 pwl(0 {{vddd}} {start}n {{vddd}} {stop}n 0)",
              f"bp inp 0 v = v(cm) + {STEP_INPUT / 2:g}", f"bn inn 0 v = v(cm) - {STEP_INPUT / 2:g}",
              "xc inp inn phi_rst t tb vbc vdda 0 vddd 0 flash_comparator",
              ".control", "set num_threads=1", "save phi_rst xc.xp xc.xn", "tran 1p 1.5n 0 2p",
              "wrdata noise_decision.txt phi_rst xc.xp xc.xn", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The same comparator with reset open and its latch nodes held at their level halfway through the
# integration. The output is the difference of the currents into the two holding sources.
def comparator_deck(env, common, held):
    lines = includes(env, "noise estimate, comparator input stage")
    lines += ["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ibias vdda ibias 20u",
              "xbias ibias vbn vbp vbc vdda 0 flash_bias", f"vcm cm 0 {common:.4f}",
              "vd vd 0 dc 0 ac 1", "ep inp cm vd 0 0.5", "en inn cm vd 0 -0.5",
              "xc inp inn 0 t tb vbc vdda 0 vddd 0 flash_comparator",
              f"vxp xc.xp 0 {held:.4f}", f"vxn xc.xn 0 {held:.4f}", "hxp currentp 0 vxp 1", "hxn currentn 0 vxn 1",
              ".control", "set num_threads=1", f"noise v(currentp, currentn) vd {SWEEP}",
              "setplot noise1", "wrdata noise_comparator.txt onoise_spectrum inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text, expected=()):
    """Run one deck and return the results it echoed; any ngspice failure raises NoiseError."""
    (folder / f"{name}.sp").write_text(text)
    with (folder / f"{name}.log").open("w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    lines = (folder / f"{name}.log").read_text(errors="replace").splitlines()
    bad = [line.strip() for line in lines if FAILURE.search(line)]
    if code or bad:
        raise NoiseError(f"ngspice failed on {name}.sp (exit {code}): {' | '.join(bad[:3])}")

    results = {}
    for line in lines:
        if line.startswith("noise_result"):
            match = RESULT.match(line.strip())
            try:
                results[match.group(1)] = float(match.group(2))
            except (AttributeError, ValueError):
                raise NoiseError(f"{name}.log: unparsed result line {line.strip()!r}") from None
    missing = [key for key in expected if key not in results]
    if missing:
        raise NoiseError(f"{name}.log: no result for {', '.join(missing)}")
    return results


def summary_resistors(path):
    """Integrated noise of each poly resistor body of the array and of the ladder, from the device
    summary written as an ASCII raw file."""
    if not path.is_file():
        raise NoiseError(f"{path.name} is missing")
    text = path.read_text(errors="replace")
    if "Values:" not in text:
        raise NoiseError(f"{path.name} holds no values")
    header, body = text.split("Values:", 1)
    names = re.findall(r"^\s*(\d+)\s+v\(onoise_total_r\.(xarr|xlad)\.\S+\.rbody\)\s", header, re.MULTILINE)

    # the one point's index comes first, then one value a vector
    values = body.split()
    found = {"xarr": [], "xlad": []}
    for index, block in names:
        position = 1 + int(index)
        if position >= len(values):
            raise NoiseError(f"{path.name}: no value for vector {index}")
        try:
            found[block].append(float(values[position]))
        except ValueError:
            raise NoiseError(f"{path.name}: unparsed value {values[position]!r}") from None
    return found


def decision_constants(folder, supply):
    """Integration time, regeneration time constant and the latch nodes' level halfway through the
    integration, from the decision transient."""
    path = folder / "noise_decision.txt"
    if not path.is_file():
        raise NoiseError(f"{path.name} is missing")
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 6 or table.shape[0] < 100:
        raise NoiseError(f"{path.name} has shape {table.shape}, expected 6 columns")
    time, reset, positive, negative = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    falling = numpy.flatnonzero((reset[:-1] >= supply / 2) & (reset[1:] < supply / 2))
    if falling.size != 1:
        raise NoiseError(f"{path.name}: no single falling reset edge")

    # uniform 1 ps grid from the reset edge, for a smooth derivative
    edge = time[falling[0] + 1]
    grid = numpy.arange(edge, time[-1], 1e-12)
    difference = numpy.interp(grid, time, positive - negative)
    common = numpy.interp(grid, time, (positive + negative) / 2)
    try:
        integration, regeneration, knee = noise_spectra.time_constants(grid - edge, difference, STEP_CEILING)
    except ValueError as error:
        raise NoiseError(f"{path.name}: {error}") from None
    held = float(numpy.interp(edge + knee - integration / 2, grid, common))
    return integration, regeneration, held


def spectra(folder, name):
    try:
        return noise_spectra.read_spectra(folder / f"noise_{name}.txt")
    except ValueError as error:
        raise NoiseError(str(error)) from None


def estimate(env, folder):
    """Figures of the estimate in volts, seconds and hertz, keyed as in FIGURES. Every file the
    estimate writes in folder starts with noise_."""
    folder = Path(folder)
    supply = float(env["SIGNOFF_VDDD"])

    # Each transition's run holds the input at the transition's ideal level. Where a slip in the ladder
    # or the array moves the output's crossing by more than CROSSING_LIMIT_LSB from there, the runs are
    # made once more with the input moved onto the crossing by the gain that the first runs read.
    held = {name: level(name) for name in TRANSITIONS}
    for _ in range(2):
        results = run(folder, "noise_array", array_deck(env, held), ("th_held", "mid_output", "mid_common", "end_output"))
        offsets = {}
        for name in TRANSITIONS:
            _, output, source = spectra(folder, f"array_{name}")
            offsets[name] = results[f"{name}_output"] / noise_spectra.low_frequency_gain(output, source)
        if all(abs(offset) <= CROSSING_LIMIT_LSB * LSB for offset in offsets.values()):
            break
        held = {name: held[name] - offsets[name] for name in TRANSITIONS}

    # Poly resistors must make noise. Every slot has two R0 loads and the ladder 64 segments, so
    # fewer noisy bodies than that means that the kit's resistors are silent or missing.
    resistors = summary_resistors(folder / "noise_summary.raw")
    noisy = {block: sum(1 for value in values if value > 0) for block, values in resistors.items()}
    for block, least in (("xarr", 2 * len(SLOTS)), ("xlad", LADDER_SEGMENTS)):
        if noisy[block] < least:
            raise NoiseError(f"{noisy[block]} res_high_po bodies of {block} make noise in the summary, expected at least {least}")

    # T/H, frozen on the hold capacitors at the sampling edge
    frequency, output, source = spectra(folder, "th")
    th_gain = noise_spectra.low_frequency_gain(output, source)
    if not 0.95 < th_gain < 1.05 or abs(results["th_held"]) > 1e-3:
        raise NoiseError(f"the T/H does not track: gain {th_gain:.4f}, held error {results['th_held']:.4g} V")
    th = noise_spectra.rms(frequency, output) / th_gain

    # comparator, through its own decision window
    run(folder, "noise_decision", decision_deck(env, results["mid_common"]))
    integration, regeneration, held = decision_constants(folder, supply)
    run(folder, "noise_comparator", comparator_deck(env, results["mid_common"], held))
    frequency, output, source = spectra(folder, "comparator")
    transconductance = noise_spectra.low_frequency_gain(output, source)
    comparator = noise_spectra.windowed_rms(frequency, output, integration, regeneration) / transconductance

    figures = {"th_noise": th, "comparator_noise": comparator, "comparator_integration": integration,
               "comparator_regeneration": regeneration,
               "comparator_bandwidth": noise_spectra.noise_bandwidth(integration, regeneration),
               "array_noisy_resistors": noisy["xarr"], "ladder_noisy_resistors": noisy["xlad"]}

    # array at each transition, seen through the same window
    for name in TRANSITIONS:
        frequency, output, source = spectra(folder, f"array_{name}")
        gain = noise_spectra.low_frequency_gain(output, source)
        offset = results[f"{name}_output"] / gain / LSB
        if abs(offset) > CROSSING_LIMIT_LSB:
            raise NoiseError(f"output {TRANSITIONS[name]} sits {offset:.2f} LSB from its crossing")
        array = noise_spectra.windowed_rms(frequency, output, integration, regeneration) / gain
        figures[f"preamp_gain_{name}"] = gain
        figures[f"crossing_offset_{name}"] = offset
        figures[f"array_noise_{name}"] = array
        figures[f"comparator_referred_{name}"] = comparator / gain
        figures[f"noise_input_{name}"] = noise_spectra.root_sum_square(th, array, comparator / gain)
    figures["noise_input"] = max(figures[f"noise_input_{name}"] for name in TRANSITIONS)
    figures["noise_lsb"] = noise_spectra.in_lsb(figures["noise_input"], LSB)
    return figures


def main():
    env = environment()
    try:
        figures = estimate(env, env["SIGNOFF_DIR"])
    except (NoiseError, ValueError) as error:
        raise SystemExit(f"noise: {error}") from None
    for printed, key, scale, style in FIGURES:
        print(f"{printed} = {figures[key] * scale:{style}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
