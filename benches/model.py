#!/usr/bin/env python3
"""Real-number model with this corner's and sample's block parameters: SNDR, SFDR and agreement with the transistors."""
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import code_levels  # noqa: E402
import model_fit  # noqa: E402
import spectrum  # noqa: E402
import transitions  # noqa: E402
import linearity  # noqa: E402
import noise  # noqa: E402

LSB = 0.0125
VCM = 0.9
VREFN = 0.7
VREFP = 1.1
SLOTS = range(43)
SAMPLE_RATE = 100e6
AMPLITUDE_DBFS = -0.5
SINE_MHZ = {"23m": 23.0, "nyquist": 49.0}
RECORD_POINTS = 1024
RAMP_POINTS = 161

# Solver steps of the model. At tt sample 1 a hold step of 0.1 ns gave the same 1,024 codes as 0.05
# and 0.025 ns in 60 % of the time of 0.05 ns; 0.2 ns changed one code.
HOLD_STEP = 0.1e-9
TRACK_STEP = 0.25e-9

# Reference recovery after a range change: the odd mode of one pair of lines (ref_p against ref_n of
# the slot that takes taps 24 and 40 in the 0.4 Vpp range) with the ladder and the array on it, read
# from its impedance at LADDER_AC_HZ. Only range changes use it, and the records here have none.
LADDER_SLOT = 13
LADDER_AC_HZ = 100e6

# The sweep runs 28 LSB each side, so that the dummies' crossings (21 LSB out) lie inside it with
# room for their fits, at the linearity sweep's rate of 0.32 LSB a read and its ramp slope, which gave
# that bench's transitions within 0.002 LSB at tt.
SPAN_LSB = 28
SWEEP_NS = 7070
SWEEP_POINTS = 175

# At -28 LSB the operating point failed at tt sample 1, and the sweep went on from a transient one
# whose error took the whole ramp to decay (35 mV at the outputs at its start). The run therefore starts
# at mid-scale and moves to -28 LSB first. Where even that operating point fails (linearity's sweep at
# ss_hot, samples 6 and 7), the transitions agreed within 0.0001 LSB with a run that waited 3 us at
# mid-scale first.
LEAD_NS = 200

# The array's node time constants are read at the preamplifier's own bandwidth, where the
# capacitive current is about as large as the resistive one. ngspice drops the last point of a
# two-point linear sweep, so each AC run takes three points with AC_HIGH_HZ in the middle.
AC_LOW_HZ = 1e6
AC_HIGH_HZ = 200e6
AC_SWEEP = f"ac lin 3 {AC_LOW_HZ:g} {2 * AC_HIGH_HZ - AC_LOW_HZ:g}"

# T/H table: the two hold nodes take complementary levels, so three runs give five levels
TH_PAIRS = ((0.65, 1.15), (0.775, 1.025), (0.9, 0.9))
TH_AC_HZ = 100e6
TH_EDGE_NS = 1.0
TH_READ_NS = 4.5


def slot_node(k, side):
    """Differential output node of slot k: the dummies' nodes inside the array, the rest at its ports."""
    if 6 <= k <= 36:
        return f"o{side}{k - 5}"
    return f"xarr.d{side}{k}"


def slot_probes():
    return " ".join(f"v({slot_node(k, 'p')}) v({slot_node(k, 'n')})" for k in SLOTS)


def sweep_deck(env):
    start = LEAD_NS + linearity.RAMP_START_NS
    stop = start + SWEEP_NS
    step = SWEEP_NS / SWEEP_POINTS
    taps = " ".join(f"v(xlad.tap{t})" for t in range(1, 64))
    lines = linearity.sweep_circuit(env, "model sweep, 0.4 Vpp range", SWEEP_NS, LEAD_NS)
    lines += [".control", "set num_threads=1", "option noopiter", "option klu", f"save vd {slot_probes()} {taps}",
              f"alter vspan dc = {SPAN_LSB * LSB:.5f}",
              f"tran {step:g}n {stop:g}n {start:g}n {step:g}n",
              f"wrdata slots.txt vd {slot_probes()}", f"wrdata taps.txt {taps}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_ac_deck(env):
    """Every slot balanced at 0.9 V on ideal references, AC on the even then the odd slots' ref_p."""
    differential = " ".join(f"v({slot_node(k, 'p')},{slot_node(k, 'n')})" for k in SLOTS)
    lines = ["model array AC", f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
             "vdda vdda 0 {vdd}", "vrange range 0 0", "ibias vdda ibias 20u",
             f"vhp holdp 0 {VCM}", f"vhn holdn 0 {VCM}", "xbias ibias vbn vbp vbc vdda 0 flash_bias",
             f"xarr holdp holdn {linearity.slot_ports('rp')} {linearity.slot_ports('rn')} {linearity.output_ports()} "
             "range vbn vbp vdda 0 flash_preamp_array"]
    lines += [f"vrp{k} rp{k} 0 dc {VCM} ac {1 - k % 2}" for k in SLOTS]
    lines += [f"vrn{k} rn{k} 0 dc {VCM}" for k in SLOTS]
    lines += [".control", "set num_threads=1", "option noopiter",
              f"save {' '.join(f'v({slot_node(k, side)})' for k in SLOTS for side in 'pn')}",
              AC_SWEEP, f"wrdata ac_even.txt {differential}"]
    lines += [f"alter @vrp{k}[acmag] = {k % 2}" for k in SLOTS]
    lines += [AC_SWEEP, f"wrdata ac_odd.txt {differential}",
              f"alter vrange dc = {env['SIGNOFF_VDD']}", AC_SWEEP, f"wrdata ac_wide.txt {differential}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_ac_deck(env):
    """Ladder, bias and array at mid-scale, with an AC current from one slot's ref_p into its ref_n."""
    lines = linearity.sweep_circuit(env, "model ladder AC", linearity.SWEEP_NS, LEAD_NS)
    lines += [f"iodd rp{LADDER_SLOT} rn{LADDER_SLOT} dc 0 ac 1",
              ".control", "set num_threads=1", "option noopiter", f"save v(rp{LADDER_SLOT}) v(rn{LADDER_SLOT})",
              f"ac lin 1 {LADDER_AC_HZ:g} {LADDER_AC_HZ:g}",
              f"wrdata ladder_ac.txt v(rn{LADDER_SLOT},rp{LADDER_SLOT})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_time_constant(folder):
    """Time constant of Z = R / (1 + j w tau) between the two lines."""
    frequency, impedance = read_complex(folder / "ladder_ac.txt", 1)
    if not math.isclose(frequency[0], LADDER_AC_HZ, rel_tol=1e-6):
        raise SystemExit(f"model: ladder AC at {frequency[0]:g} Hz")
    z = impedance[0, 0]
    if not z.real > 0:
        raise SystemExit(f"model: the lines' odd-mode impedance {z:.4g} has no resistive part")
    return -z.imag / (2 * math.pi * LADDER_AC_HZ * z.real)


# Each level pair starts from its own operating point in track, so the first sampling edge already
# holds a settled level. A level that follows another in one run was read 0.2 to 0.7 mV apart from
# this, because the preamplifier outputs still move after the sampling edge and pull the floating hold
# node through their Cgd (th bench).
def th_deck(env):
    slots = f"{linearity.slot_ports('rp')} {linearity.slot_ports('rn')}"
    lines = ["model T/H table", f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"',
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", f"vrefp vrefp 0 {VREFP}", f"vrefn vrefn 0 {VREFN}",
             "ibias vdda ibias 20u", "vrange range 0 0",
             f"vclk clk_src 0 pulse(0 {{vddd}} {TH_EDGE_NS:g}n 100p 100p 4.9n 10n)", "rclk clk_src clk 50",
             f"vsp src_p 0 dc {TH_PAIRS[0][0]} ac 0.5", f"vsn src_n 0 dc {TH_PAIRS[0][1]} ac 0.5 180",
             "rsp src_p inp 50", "rsn src_n inn 50",
             "xclk clk trk trkb phi_rst clk_logic vddd 0 flash_clock",
             "xth inp inn holdp holdn trk trkb vdda 0 flash_th",
             "xbias ibias vbn vbp vbc vdda 0 flash_bias",
             f"xlad vrefp vrefn range {slots} vdda 0 flash_ladder",
             f"xarr holdp holdn {slots} {linearity.output_ports()} range vbn vbp vdda 0 flash_preamp_array",
             ".control", "set num_threads=1", "option klu", "option noopiter", "option trtol=1",
             "save v(holdp) v(holdn) v(clk) v(trk)"]
    for index, (positive, negative) in enumerate(TH_PAIRS):
        lines += [f"alter vsp dc = {positive}", f"alter vsn dc = {negative}",
                  f"ac lin 1 {TH_AC_HZ:g} {TH_AC_HZ:g}", f"wrdata th_ac{index}.txt v(holdp) v(holdn)",
                  f"tran 10p {TH_EDGE_NS + 6.5:g}n 0 200p", f"wrdata th_tran{index}.txt v(holdp) v(holdn) v(clk) v(trk)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing_time(time, wave, level, rising, after):
    """First time after after at which wave crosses level in the given direction, interpolated."""
    above = wave >= level
    edges = numpy.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if edges.size == 0:
        raise SystemExit(f"model: no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    i = edges[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def read_complex(path, columns):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns:
        raise SystemExit(f"model: {path.name} has {data.shape[1]} columns, expected {3 * columns}")
    return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]


def strictly_rising(inputs, *arrays):
    keep = numpy.concatenate([[True], numpy.diff(inputs) > 0])
    return (inputs[keep],) + tuple(array[keep] for array in arrays)


def array_parameters(folder):
    """Link ratios, node bandwidths, and each slot's offset, gain and swing, with the taps and the transistors' outputs."""
    frequency, even = read_complex(folder / "ac_even.txt", len(SLOTS))
    _, odd = read_complex(folder / "ac_odd.txt", len(SLOTS))
    _, wide = read_complex(folder / "ac_wide.txt", len(SLOTS))
    if frequency.size != 3 or not math.isclose(frequency[1], AC_HIGH_HZ, rel_tol=1e-6):
        raise SystemExit(f"model: AC frequencies {frequency} are not {AC_LOW_HZ:g} and {AC_HIGH_HZ:g}")
    evens = set(range(0, 43, 2))
    odds = set(range(1, 43, 2))
    ratio = float(numpy.median([model_fit.link_ratio(even[0], evens), model_fit.link_ratio(odd[0], odds)]))
    ratio_wide = model_fit.link_ratio(wide[0], odds)
    tau = model_fit.time_constants(even[0], even[1], AC_HIGH_HZ, ratio, evens)
    tau_odd = model_fit.time_constants(odd[0], odd[1], AC_HIGH_HZ, ratio, odds)
    tau.update({k: tau_odd[k] for k in odds})
    if min(tau.values()) <= 0:
        raise SystemExit("model: a slot's node time constant is not positive")
    bandwidth = [1 / (2 * math.pi * tau[k]) for k in SLOTS]

    _, values = linearity.read_pairs(folder / "slots.txt", 1 + 2 * len(SLOTS))
    vd, values = strictly_rising(values[:, 0], values[:, 1:])
    outputs = values[:, 0::2] - values[:, 1::2]
    _, tap_values = linearity.read_pairs(folder / "taps.txt", 63)
    middle = numpy.argmin(numpy.abs(vd))
    taps = numpy.concatenate([[VREFN], tap_values[middle], [VREFP]])
    tap_error = model_fit.tap_errors(taps, VREFN, VREFP)

    drive = model_fit.drives(outputs, ratio)
    slots = []
    for k in SLOTS:
        high, low = model_fit.narrow_taps(k)
        reference = taps[high] - taps[low]
        try:
            slots.append(model_fit.fit_slot(vd - reference, drive[:, k]))
        except ValueError as error:
            raise SystemExit(f"model: slot {k}: {error}") from None
    return {"ratio": ratio, "ratio_wide": ratio_wide, "bandwidth": bandwidth, "slots": slots,
            "tap_error": tap_error, "vd": vd, "outputs": outputs[:, 6:37],
            "common": (values[:, 0::2] + values[:, 1::2])[:, 6:37] / 2}


def th_parameters(folder, supply):
    """Tracking time constant and pedestal of a hold node at each level, and t_d."""
    points = {}
    track_delay = None
    for index, pair in enumerate(TH_PAIRS):
        frequency, response = read_complex(folder / f"th_ac{index}.txt", 2)
        if not math.isclose(frequency[0], TH_AC_HZ, rel_tol=1e-6):
            raise SystemExit(f"model: T/H AC at {frequency[0]:g} Hz")
        time, values = linearity.read_pairs(folder / f"th_tran{index}.txt", 4)
        edge = (TH_EDGE_NS + 0.05) * 1e-9
        late = edge + TH_READ_NS * 1e-9
        for side, level in enumerate(pair):
            held = numpy.interp(late, time, values[:, side]) - numpy.interp(edge, time, values[:, side])
            tau = model_fit.track_time_constant(response[0, side] / (0.5 if side == 0 else -0.5), TH_AC_HZ)
            points.setdefault(level, []).append((tau, held))
        if index == 0:
            fall = crossing_time(time, values[:, 2], supply / 2, rising=False, after=(TH_EDGE_NS + 1) * 1e-9)
            rise = crossing_time(time, values[:, 3], supply / 2, rising=True, after=fall)
            track_delay = rise - fall
    levels = sorted(points)
    tau = [float(numpy.mean([p[0] for p in points[level]])) for level in levels]
    pedestal = [float(numpy.mean([p[1] for p in points[level]])) for level in levels]
    return {"level": levels, "tau": tau, "pedestal": pedestal, "t_d": track_delay}


def run_records(folder, params):
    """Compile the record testbench and run both sines and the staircase side by side."""
    binary = folder / "record.vvp"
    sources = [ROOT / "tb/flash_adc_model_record_tb.sv", ROOT / "rtl/flash_adc_model.sv",
               ROOT / "rtl/flash_encoder.sv", ROOT / "rtl/flash_range.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode or "warning" in compiled.stderr.lower():
        raise SystemExit(f"model: iverilog failed: {compiled.stderr.strip()[:400]}")

    amplitude = 0.5 * 32 * LSB * 10 ** (AMPLITUDE_DBFS / 20)
    jobs = {}
    for name, megahertz in SINE_MHZ.items():
        cycles = spectrum.coherent_cycles(megahertz * 1e6, SAMPLE_RATE, RECORD_POINTS)
        jobs[name] = (cycles, ["+mode=sine", f"+points={RECORD_POINTS}", f"+cycles={cycles}", f"+amplitude={amplitude:.9f}"])
    jobs["ramp"] = (None, ["+mode=ramp", f"+points={RAMP_POINTS}", f"+start={-17 * LSB}", f"+stop={17 * LSB}"])

    started = []
    for name, (_, arguments) in jobs.items():
        log = (folder / f"record_{name}.log").open("w")
        command = ["vvp", "-n", str(binary), f"+params={params}", f"+out={folder / f'record_{name}.txt'}"] + arguments
        started.append((name, log, subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    for name, log, process in started:
        code = process.wait()
        log.close()
        text = (folder / f"record_{name}.log").read_text(errors="replace")
        if code or "FATAL" in text.upper() or "error" in text.lower():
            raise SystemExit(f"model: the {name} record failed (exit {code}): {text.strip()[-300:]}")
    return {name: cycles for name, (cycles, _) in jobs.items()}


# The noise estimate runs on the corner's models with mismatch off, so it estimates the nominal circuit
# at each sample. Its comparator window is read from a latch deciding 0.1 mV, which a mismatch sample's
# offset of several mV would swamp.
def nominal(env, folder):
    """The run's environment with a copy of its header that switches mismatch off."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    if text.count(".param MC_MM_SWITCH=1\n") != 1:
        raise SystemExit("model: the header does not switch mismatch on in exactly one line")
    path = folder / "noise_header.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=0\n"))
    return dict(env, SIGNOFF_HEADER=str(path))


def main():
    env = linearity.environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDDD"])
    if not os.environ.get("SIGNOFF_SEED", "").isdigit():
        raise SystemExit("model: SIGNOFF_SEED is not set to a whole number; run it through signoff")
    seed = int(os.environ["SIGNOFF_SEED"])

    # block runs, with the noise estimate's own decks beside them
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        estimate = pool.submit(noise.estimate, nominal(env, folder), folder)
        linearity.run(folder, {"sweep": sweep_deck(env), "array_ac": array_ac_deck(env), "th": th_deck(env),
                               "ladder_ac": ladder_ac_deck(env)})
        try:
            noise_figures = estimate.result()
        except (noise.NoiseError, ValueError) as error:
            raise SystemExit(f"model: noise estimate: {error}") from None
    array = array_parameters(folder)

    # each comparator at its own output's common mode at its crossing, in the 0.4 Vpp range alone, where
    # linearity takes the mean of both ranges
    crossing = numpy.argmin(numpy.abs(array["outputs"]), axis=0)
    levels = array["common"][crossing, numpy.arange(31)]
    linearity.run(folder, {"comparators": linearity.comparator_deck(env, levels)})
    levels, decisions = linearity.comparator_decisions(folder, supply)
    comparator_offset = transitions.search_offsets(levels, decisions)
    th = th_parameters(folder, supply)
    ladder_tau = ladder_time_constant(folder)
    if not 0 < ladder_tau < 1e-6:
        raise SystemExit(f"model: ladder time constant {ladder_tau:.4g} s is out of range")

    slots = array["slots"]
    values = {
        "vcm": VCM, "vrefn": VREFN, "vrefp": VREFP, "t_d": th["t_d"],
        "hold_step": HOLD_STEP, "track_step": TRACK_STEP, "ladder_tau": ladder_tau,
        "noise_estimate": noise_figures["noise_input"], "seed": seed,
        "r1_r0": [array["ratio"], array["ratio_wide"]],
        "tap_error": array["tap_error"],
        "preamp_offset": [s["offset"] for s in slots], "preamp_gain": [s["gain"] for s in slots],
        "preamp_bandwidth": array["bandwidth"], "preamp_swing": [s["swing"] for s in slots],
        "comparator_offset": {j + 1: value for j, value in enumerate(comparator_offset)},
        "th_level": th["level"], "th_tau": th["tau"], "th_pedestal": th["pedestal"],
    }
    params = folder / "model.params"
    model_fit.write_parameters(params, values, [f"flash_adc_model parameters of corner {env.get('SIGNOFF_CORNER', '?')}, "
                                                f"seed {seed}, written by benches/model.py from its block runs"])

    # model records
    cycles = run_records(folder, params)
    results = {}
    for name in SINE_MHZ:
        codes = numpy.loadtxt(folder / f"record_{name}.txt", ndmin=1)
        results[name] = spectrum.measure(codes, cycles[name])
    ramp = numpy.loadtxt(folder / "record_ramp.txt", ndmin=2)
    if ramp.shape[1] != 33:
        raise SystemExit(f"model: record_ramp.txt has {ramp.shape[1]} columns, expected 33")
    held, inputs, codes = strictly_rising(ramp[:, 0], ramp[:, 1:32], ramp[:, 32])
    model_levels = transitions.transitions(held, inputs.T, numpy.zeros(31))
    transistor_levels = transitions.transitions(array["vd"], array["outputs"].T, comparator_offset)
    difference = (model_levels - transistor_levels) / LSB

    # The codes that the model gave on the staircase must change where its comparator inputs cross zero,
    # within one step of the staircase and the noise draws
    by_code = code_levels.transition_levels(held, codes)
    step = float(numpy.max(numpy.diff(held)))
    if numpy.isnan(by_code).any() or numpy.max(numpy.abs(by_code - model_levels)) > step:
        raise SystemExit("model: the staircase's codes do not change where its comparator inputs cross zero")

    print(f"sndr_db = {results['23m']['sndr_db']:.3f}")
    print(f"sfdr_dbc = {results['nyquist']['sfdr_dbc']:.3f}")
    print(f"sndr_nyquist_db = {results['nyquist']['sndr_db']:.3f}")
    print(f"sfdr_23m_dbc = {results['23m']['sfdr_dbc']:.3f}")
    print(f"transition_error_lsb = {code_levels.mean_abs_difference(model_levels, transistor_levels, LSB):.4f}")
    print(f"transition_error_max_lsb = {numpy.max(numpy.abs(difference)):.4f}")
    print(f"r1_r0_narrow = {array['ratio']:.4f}")
    print(f"r1_r0_wide = {array['ratio_wide']:.4f}")
    print(f"preamp_offset_sigma_mv = {numpy.std([s['offset'] for s in slots], ddof=1) * 1e3:.3f}")
    print(f"preamp_gain_min = {min(s['gain'] for s in slots):.3f}")
    print(f"preamp_node_bandwidth_min_mhz = {min(array['bandwidth']) / 1e6:.1f}")
    print(f"preamp_fit_rms_mv = {max(s['rms'] for s in slots) * 1e3:.3f}")
    print(f"comparator_offset_sigma_mv = {numpy.std(comparator_offset, ddof=1) * 1e3:.3f}")
    print(f"th_tau_max_ps = {max(th['tau']) * 1e12:.1f}")
    print(f"th_pedestal_spread_mv = {(max(th['pedestal']) - min(th['pedestal'])) * 1e3:.3f}")
    print(f"td_ns = {th['t_d'] * 1e9:.3f}")
    print(f"ladder_tau_ps = {ladder_tau * 1e12:.1f}")
    print(f"noise_input_uv = {noise_figures['noise_input'] * 1e6:.2f}")
    print(f"noise_lsb = {noise_figures['noise_lsb']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
