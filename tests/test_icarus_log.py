"""Tests of the Icarus testbench log reader."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import icarus_log  # noqa: E402

NAMES = ["checks", "failures"]
FINISH = "tb/flash_adc_logic_tb.sv:318: $finish called at 2517000 (1ps)"


class ParseTest(unittest.TestCase):

    def test_clean_run(self):
        text = f"checks = 252\nfailures = 0\n{FINISH}\n"
        self.assertEqual(icarus_log.parse(text, NAMES), ({"checks": 252, "failures": 0}, []))

    def test_fail_lines_are_kept(self):
        fail = "FAIL at 436.00 ns: code 0 range 1, expected 0 range 0"
        text = f"{fail}\nchecks = 252\nfailures = 1\n\n{FINISH}\n"
        figures, failures = icarus_log.parse(text, NAMES)
        self.assertEqual(figures["failures"], 1)
        self.assertEqual(failures, [fail])

    def test_fatal_is_refused(self):
        text = ("FATAL: tb/flash_adc_logic_tb.sv:110: level 0.04375 V too near a transition\n"
                "       Time: 0  Scope: flash_adc_logic_tb.apply\n")
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse(text, NAMES)

    def test_missing_finish_is_refused(self):
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse("checks = 252\nfailures = 0\n", NAMES)

    def test_empty_log_is_refused(self):
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse("", NAMES)

    def test_missing_figure_is_refused(self):
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse(f"checks = 252\n{FINISH}\n", NAMES)

    def test_garbled_figure_is_refused(self):
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse(f"checks = 252\nfailures = x\n{FINISH}\n", NAMES)

    def test_repeated_figure_is_refused(self):
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse(f"checks = 252\nfailures = 0\nfailures = 3\n{FINISH}\n", NAMES)

    def test_unknown_line_is_refused(self):
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse(f"checks = 252\nWARNING: tb.sv:3: timescale\nfailures = 0\n{FINISH}\n", NAMES)

    def test_line_after_finish_is_refused(self):
        with self.assertRaises(icarus_log.LogError):
            icarus_log.parse(f"checks = 252\nfailures = 0\n{FINISH}\nchecks = 253\n", NAMES)


if __name__ == "__main__":
    unittest.main()
