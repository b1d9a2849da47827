#!/usr/bin/env python3
"""Bias loop gain and phase margin, and start-up from zero current and from supply ramps, with the array as load."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import loop_margin  # noqa: E402
import spice_runs  # noqa: E402

SLOTS = range(43)
OUTPUTS = range(1, 32)
RAMPS_US = (1, 100)
SETTLE_US = 20
STEP_NS = 20
LOOP_START_HZ = 10
LOOP_STOP_HZ = 1e9
SAVED = "-i(vdda) v(op16) v(on16) v(vbn) v(vbp)"
REPLICA_BLEEDER = re.compile(r"^(xbr\s+rx\s+)vbp(\s)", re.M | re.I)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SystemExit(f"bias: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def circuit(title, header, netlist, supply):
    """Bias and array at balance: every hold and reference node at 0.9 V."""
    holds = " ".join(["hold"] * (2 + 2 * len(SLOTS)))
    outputs = " ".join(f"op{j}" for j in OUTPUTS) + " " + " ".join(f"on{j}" for j in OUTPUTS)
    return [title, f'.include "{header}"', f'.include "{netlist}"',
            f"vdda vdda 0 {supply}", "vrange range 0 0", "vhold hold 0 0.9", "ibias vdda ibias 20u",
            "xbias ibias vbn vbp vbc vdda 0 flash_bias",
            f"xarr {holds} {outputs} range vbn vbp vdda 0 flash_preamp_array"]


# The bleeder loop closes on vbp, inside flash_bias, so the loop deck opens it at the replica
# bleeder's gate in its own copy of the netlist. An inductor closes it for the operating point and a
# capacitor feeds the test signal past it. The gate's 0.1 pF is small beside the 12 pF on vbp.
def loop_netlist(netlist, folder):
    text = Path(netlist).read_text()
    opened, count = REPLICA_BLEEDER.subn(r"\1vbr\2", text)
    if count != 1:
        raise SystemExit(f"bias: the replica bleeder xbr was found {count} times in {netlist}")
    path = folder / "netlist_open.spice"
    path.write_text(opened)
    return path


def loop_deck(env, supply, folder):
    lines = circuit("bias loop gain", env["SIGNOFF_HEADER"], loop_netlist(env["SIGNOFF_NETLIST"], folder), supply)
    lines += ["lopen vbp xbias.vbr 1e9", "copen xbias.vbr inject 1", "vinject inject 0 dc 0 ac 1",
              ".control", "set num_threads=1", "option klu", "op",
              "print -i(vdda) v(op16) v(on16) v(vbn) v(vbp) > op.txt",
              f"ac dec 20 {LOOP_START_HZ} {LOOP_STOP_HZ:g}",
              "let loop = -v(vbp) / v(xbias.vbr)",
              "wrdata loop.txt real(loop) imag(loop)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zero_deck(env, supply):
    """A start from zero current with the supply up: every pfet gate at vdda, every other node at zero."""
    lines = circuit("bias start from zero current", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], supply)
    lines += [f".ic v(xbias.pg)={supply} v(xbias.ma)={supply} v(xbias.pc)={supply} v(vbp)={supply}",
              ".control", "set num_threads=1", "option klu",
              f"tran {STEP_NS}n {SETTLE_US}u uic", f"wrdata start_zero.txt {SAVED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(env, supply):
    """Supply ramps from zero, one after another in one run."""
    stop_us = max(RAMPS_US) + SETTLE_US
    lines = circuit("bias start-up on supply ramps", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], supply)
    lines[3] = f"vdda vdda 0 pwl(0 0 {RAMPS_US[0]}u {supply} {stop_us}u {supply})"
    lines += [".control", "set num_threads=1", "option klu", "option noopiter"]
    for ramp in RAMPS_US:
        lines += [f"alter @vdda[pwl] = [ 0 0 {ramp}u {supply} {stop_us}u {supply} ]", "reset",
                  f"tran {STEP_NS}n {ramp + SETTLE_US}u", f"wrdata start_ramp_{ramp}us.txt {SAVED}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            values[match[1]] = float(match[2])
    wanted = ("-i(vdda)", "v(op16)", "v(on16)", "v(vbn)", "v(vbp)")
    if any(name not in values for name in wanted):
        raise SystemExit(f"bias: {path.name} lacks one of {', '.join(wanted)}")
    return [values[name] for name in wanted]


def loop_figures(path):
    frequency, values = spice_runs.read_pairs(path, 2, "bias")
    try:
        return loop_margin.margins(frequency, values[:, 0] + 1j * values[:, 1])
    except loop_margin.LoopError as error:
        raise SystemExit(f"bias: {error}")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDD"])
    spice_runs.run(folder, {"loop": loop_deck(env, supply, folder), "zero": zero_deck(env, supply), "ramps": ramp_deck(env, supply)}, "bias")

    gain_db, unity, margin = loop_figures(folder / "loop.txt")
    print(f"loop_gain_db = {gain_db:.2f}")
    print(f"loop_unity_mhz = {unity / 1e6:.3f}")
    print(f"loop_phase_margin_deg = {margin:.2f}")

    supply_current, positive, negative, _, _ = read_op(folder / "op.txt")
    common = (positive + negative) / 2
    print(f"supply_ma = {supply_current * 1e3:.4f}")
    print(f"out_cm_v = {common:.4f}")
    print(f"bleeder_vsd_v = {supply - common:.4f}")
    current_errors, common_errors = [], []
    for name in ["zero"] + [f"ramp_{ramp}us" for ramp in RAMPS_US]:
        _, values = spice_runs.read_pairs(folder / f"start_{name}.txt", 5, "bias")
        current, start_positive, start_negative = values[-1, 0], values[-1, 1], values[-1, 2]
        current_errors.append(abs(current / supply_current - 1) * 100)
        common_errors.append(abs((start_positive + start_negative) / 2 - common) * 1e3)
        print(f"start_{name}_current_error_pct = {current_errors[-1]:.3f}")
        print(f"start_{name}_cm_error_mv = {common_errors[-1]:.3f}")
    print(f"start_current_error_pct = {max(current_errors):.3f}")
    print(f"start_cm_error_mv = {max(common_errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
