#!/usr/bin/env python3
"""Inverter FO4 delays and comparator regeneration times, simulated in ngspice at the design corners."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
TABLES = HERE / "tables"
LIMITS = ROOT / "signoff" / "flash_adc.limits.toml"
COMPARATOR = ROOT / "spice" / "flash_comparator.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# nfet width of each inverter size; the pfet is twice as wide, both at L 0.15
INVERTER_WIDTHS = [0.42, 1.0, 2.0, 4.0]
OVERDRIVES_MV = [1, 10, 100]
LATCH_CM = 1.25
PERIOD_NS = 10.0


def corners():
    """The corners of the locked limits, by name."""
    found = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise KeyError(f"corners {missing} are not in {LIMITS.relative_to(ROOT)}")
    return {name: found[name] for name in CORNERS}


def section(path, name):
    """The cards of one section of the kit's library, with its nested sections written out."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if match is None:
        raise KeyError(f"section {name} is not in {path}")
    cards = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            cards.append(line)
    return cards


def header(corner):
    """Models, temperature and supplies of a corner. The kit ties its passive corners to typical
    transistors only, so the resistor and capacitor files are swapped into the process section."""
    text = "\n".join(section(LIBRARY, corner["process"]))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    vddd = corner.get("params", {}).get("vddd", corner["vdd"])
    return text + f"\n.temp {corner['temp']}\n.param vdd={corner['vdd']} vddd={vddd}\n"


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def inverter_deck(corner, width):
    """A chain of five inverters, each loaded by four copies of the next; the third stage is timed."""
    lines = [f"* FO4 inverter, nfet W {width}", header(corner),
             ".subckt inverter a y vdd",
             f"xn y a 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 {junctions(width)}",
             f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15 {junctions(2 * width)}",
             ".ends",
             "vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}",
             "vin n0 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)"]
    for stage in range(5):
        for copy in range(4 if stage else 1):
            # the first copy carries the chain on, the others are load
            output = f"n{stage + 1}" if copy == 0 else f"load{stage}_{copy}"
            lines.append(f"x{stage}_{copy} n{stage} {output} vdd inverter")
    lines += [".control", "set num_threads=1", "save v(half) v(n2) v(n3)", "tran 2p 12n",
              "let half = v(half)[0]",
              "let fall = -1", "let rise = -1",
              "meas tran fall trig v(n2) val=$&half rise=1 targ v(n3) val=$&half fall=1",
              "meas tran rise trig v(n2) val=$&half fall=1 targ v(n3) val=$&half rise=1",
              'echo "result $&fall $&rise"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(corner, overdrive_mv):
    """One comparator on a preamplifier-like 22 kohm, 35 fF source, with the sign of the input
    alternating every cycle so that both outputs rise. The tail reference is the nfet_01v8 W 4 L 1
    diode at 16 uA that flash_comparator's tail copies."""
    half = overdrive_mv * 1e-3 / 2
    levels = [half, -half, half, -half]
    pwl_p, pwl_n = ["0", f"{LATCH_CM + levels[0]}"], ["0", f"{LATCH_CM - levels[0]}"]
    for cycle, level in enumerate(levels[1:], start=1):
        moved = (cycle - 1) * PERIOD_NS + PERIOD_NS / 2 + 0.55
        for pwl, sign in ((pwl_p, 1), (pwl_n, -1)):
            pwl += [f"{moved}n", f"{LATCH_CM + sign * levels[cycle - 1]}", f"{moved + 0.1}n", f"{LATCH_CM + sign * level}"]
    lines = [f"* comparator regeneration from {overdrive_mv} mV", header(corner),
             f".include {COMPARATOR}",
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "vhalf half 0 {vddd/2}",
             "iref vdda vbc 16u",
             f"xref vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 {junctions(4)}",
             f"vphi phi_rst 0 pulse(0 {{vddd}} 0 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)",
             f"vsp sp 0 pwl({' '.join(pwl_p)})", f"vsn sn 0 pwl({' '.join(pwl_n)})",
             "rsp sp inp 22k", "rsn sn inn 22k", "csp inp 0 35f", "csn inn 0 35f",
             "x1 inp inn phi_rst t tb vbc vdda 0 vddd 0 flash_comparator",
             "ct t 0 5f", "ctb tb 0 5f",
             ".control", "set num_threads=1", "save v(half) v(phi_rst) v(t) v(tb)", "tran 5p 40n",
             "let half = v(half)[0]", "let up = -1", "let down = -1",
             # t rises after the third falling edge and tb after the fourth
             "meas tran up trig v(phi_rst) val=$&half fall=3 targ v(t) val=$&half td=25n rise=1",
             "meas tran down trig v(phi_rst) val=$&half fall=4 targ v(tb) val=$&half td=35n rise=1",
             'echo "result $&up $&down"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(deck):
    """Runs one deck and returns the two numbers of its result line; any failure raises."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|failed!|Timestep too small", log):
        raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
    found = re.search(r"(?m)^result (\S+) (\S+)\s*$", log)
    if found is None:
        raise RuntimeError(f"no result line in the ngspice log:\n{log[-3000:]}")
    values = [float(word) for word in found.groups()]
    # a measure that failed keeps its starting value of -1
    if min(values) <= 0 or not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"a measure failed: {values}")
    return values


def write(name, note, columns, rows):
    TABLES.mkdir(exist_ok=True)
    path = TABLES / name
    with path.open("w") as out:
        out.write(f"# generated by python/delay.py: {note}\n")
        out.write(",".join(columns) + "\n")
        for row in rows:
            out.write(",".join(str(value) for value in row) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (at most 2 on the shared machine)")
    args = parser.parse_args()
    chosen = corners()
    inverter_jobs = [(name, width) for name in CORNERS for width in INVERTER_WIDTHS]
    latch_jobs = [(name, overdrive) for name in CORNERS for overdrive in OVERDRIVES_MV]
    with concurrent.futures.ThreadPoolExecutor(min(args.jobs, 2)) as pool:
        inverters = {job: pool.submit(simulate, inverter_deck(chosen[job[0]], job[1])) for job in inverter_jobs}
        latches = {job: pool.submit(simulate, latch_deck(chosen[job[0]], job[1])) for job in latch_jobs}
        inverter_rows = []
        for (name, width), future in inverters.items():
            fall, rise = future.result()
            inverter_rows.append([name, width, 2 * width, f"{fall * 1e12:.1f}", f"{rise * 1e12:.1f}",
                                  f"{(fall + rise) / 2 * 1e12:.1f}"])
        latch_rows = []
        for (name, overdrive), future in latches.items():
            up, down = future.result()
            latch_rows.append([name, LATCH_CM, overdrive, f"{up * 1e12:.0f}", f"{down * 1e12:.0f}"])
    print(write("delay_inverter.csv", "FO4 inverter chain, L 0.15, pfet twice the nfet width, 100 ps input edges",
                ["corner", "wn_um", "wp_um", "fall_ps", "rise_ps", "mean_ps"], inverter_rows).relative_to(ROOT))
    print(write("delay_latch.csv", "flash_comparator, phi_rst falling (50 %) to t or tb rising (50 %), "
                "input from 22 kohm with 35 fF, tail reference nfet_01v8 W 4 L 1 at 16 uA",
                ["corner", "cm_v", "overdrive_mv", "t_ps", "tb_ps"], latch_rows).relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
