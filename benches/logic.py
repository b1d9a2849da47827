#!/usr/bin/env python3
"""Logic bench and reset test of the encoder and range logic around the real-number model, in Icarus."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import icarus_log  # noqa: E402

RTL = ["rtl/flash_adc_model.sv", "rtl/flash_encoder.sv", "rtl/flash_range.sv"]
PARAMS = "tests/cases/model_ideal.params"
TIMEOUT_S = 600

# testbench, figures it prints, the figure that counts its failures
BENCHES = [
    ("flash_adc_logic_tb", ["checks", "range_changes", "resets", "failures"], "failures"),
    ("flash_adc_reset_tb", ["releases", "looks", "unknown_outputs"], "unknown_outputs"),
]


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} took longer than {TIMEOUT_S} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:])
        fail(f"{' '.join(command)} exited with {result.returncode} (log in {log})")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    figures = {}
    for bench, names, counter in BENCHES:
        binary = out / bench
        run(["iverilog", "-g2012", "-Wall", "-o", str(binary), f"tb/{bench}.sv", *RTL], out / f"{bench}_build.log")
        text = run(["vvp", "-n", str(binary), f"+params={PARAMS}"], out / f"{bench}.log")
        try:
            found, failures = icarus_log.parse(text, names)
        except icarus_log.LogError as error:
            fail(f"{bench}: {error}")

        # Each FAIL line stands for at least one counted failure, so the two must agree on zero
        if (found[counter] == 0) != (not failures):
            fail(f"{bench}: {counter} = {found[counter]} beside {len(failures)} FAIL lines")
        for line in failures[:20]:
            print(f"{bench}: {line}", file=sys.stderr)
        figures.update(found)

    for name in ("failures", "unknown_outputs", "checks", "range_changes", "resets", "releases"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
