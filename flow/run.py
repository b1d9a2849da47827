#!/usr/bin/env python3
"""Stock ORFS run of flash_logic on sky130hd to detailed route, then its routed figures."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import flow_report  # noqa: E402

WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
THREADS = 2
TIMEOUT_S = 1800
VARIABLES = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES", "SDC_FILE"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} took longer than {TIMEOUT_S} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:])
        fail(f"{' '.join(command[:4])} ... exited with {result.returncode} (log in {log})")
    return result.stdout


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def main():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            fail(f"${name} does not name a folder")
    flow_home = os.environ["FLOW_HOME"]

    # Every run starts from synthesis
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, FLASH_ROOT=str(ROOT), WORK_HOME=str(WORK), NUM_CORES=str(THREADS))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}"]
    printed = run([*make, *(f"print-{name}" for name in VARIABLES)], WORK / "variables.log", env)
    try:
        variables = flow_report.parse_variables(printed, VARIABLES)
    except flow_report.ReportError as error:
        fail(str(error))
    run([*make, "route"], WORK / "flow.log", env)

    results = Path(variables["RESULTS_DIR"])
    report_env = dict(env, ROUTED_ODB=str(results / "5_route.odb"), ROUTED_SPEF=str(WORK / "5_route.spef"),
                      FLASH_SDC=variables["SDC_FILE"], SLOW_LIB_FILES=variables["SLOW_LIB_FILES"],
                      FAST_LIB_FILES=variables["FAST_LIB_FILES"], RCX_RULES=variables["RCX_RULES"])
    text = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", "flow/report.tcl"],
               WORK / "report.log", report_env)

    try:
        slacks, arrivals, counts = flow_report.parse_report(text)
        violations, antenna_nets = flow_report.route_violations(
            read(Path(variables["LOG_DIR"]) / "5_2_route.json"),
            read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))
        skew, where = flow_report.rom_line_skew(arrivals)
    except flow_report.ReportError as error:
        fail(str(error))
    if counts["setup_warnings"]:
        fail(f"check_setup gave {counts['setup_warnings']} warnings (see {WORK / 'report.log'})")

    setup, setup_corner = flow_report.worst_slack(slacks, "setup")
    hold, hold_corner = flow_report.worst_slack(slacks, "hold")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}; ROM line skew at {where['corner']}, "
          f"comparator {where['comparator']} turning {where['direction']}, Gray bit {where['bit']}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for check in flow_report.CHECKS:
        for corner in flow_report.CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"route_violations = {violations}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"rom_line_skew_ps = {skew:.1f}")
    print(f"cells = {counts['cells']}")
    print(f"registers = {counts['registers']}")


if __name__ == "__main__":
    main()
