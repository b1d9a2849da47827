"""Tests of the flow report reader: slack, ROM line skew, route violations and ORFS variables."""
import json
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import flow_report  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow_report.txt"


def report_lines():
    return CASE.read_text().splitlines()


def arrivals_with(value=1000.0):
    return {(corner, k, bit, port, edge): value for k, bit in flow_report.shared_bits()
            for corner in flow_report.CORNERS for port in flow_report.PORTS for edge in flow_report.EDGES}


class SharedBitsTest(unittest.TestCase):

    def test_bits_set_by_both_lines(self):
        bits = flow_report.shared_bits()
        # Gray 1 = 00001 and 2 = 00011 share bit 0; Gray 15 = 01000 and 16 = 11000 share bit 3
        self.assertIn((2, 0), bits)
        self.assertIn((16, 3), bits)
        self.assertNotIn((2, 1), bits)
        self.assertNotIn((16, 4), bits)
        self.assertEqual(len(bits), 64)


class ParseReportTest(unittest.TestCase):

    def test_known_report(self):
        slacks, arrivals, counts = flow_report.parse_report(CASE.read_text())
        self.assertEqual(flow_report.worst_slack(slacks, "setup"), (1.247235, "slow"))
        self.assertEqual(flow_report.worst_slack(slacks, "hold"), (0.206162, "fast"))
        self.assertEqual(counts, {"setup_warnings": 0, "cells": 133, "registers": 10})
        skew, where = flow_report.rom_line_skew(arrivals)
        self.assertAlmostEqual(skew, 148.57, places=2)
        self.assertEqual(where, {"corner": "slow", "comparator": 6, "bit": 2, "direction": "off"})

    def test_empty_report_is_refused(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_report("")

    def test_missing_arrival_is_refused(self):
        lines = [line for line in report_lines() if not line.startswith("report: arrival fast 31 4 tb fall")]
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_report("\n".join(lines))

    def test_missing_slack_is_refused(self):
        lines = [line for line in report_lines() if not line.startswith("report: slack hold fast")]
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_report("\n".join(lines))

    def test_garbled_lines_are_refused(self):
        for bad in ("report: slack hold fast INF", "report: slack hold fast nan", "report: slack hold typ 0.1",
                    "report: cells many", "report: arrival slow 2 0 t rise", "report: skew 3"):
            with self.subTest(bad=bad), self.assertRaises(flow_report.ReportError):
                flow_report.parse_report("\n".join(report_lines() + [bad]))

    def test_repeated_line_is_refused(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_report("\n".join(report_lines() + ["report: slack setup slow 5.0"]))

    def test_unshared_bit_is_refused(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_report("\n".join(report_lines() + ["report: arrival slow 2 1 t rise 8000.0"]))


class WorstTest(unittest.TestCase):

    def test_worst_slack_either_order(self):
        self.assertEqual(flow_report.worst_slack({("setup", "slow"): 0.3, ("setup", "fast"): 0.9}, "setup"),
                         (0.3, "slow"))
        self.assertEqual(flow_report.worst_slack({("setup", "slow"): 0.9, ("setup", "fast"): -0.3}, "setup"),
                         (-0.3, "fast"))

    def test_skew_turning_on_and_off(self):
        # Turning on: t rise is the new line, tb fall the old one
        arrivals = arrivals_with()
        arrivals[("fast", 9, 2, "t", "rise")] = 1120.0
        arrivals[("slow", 20, 4, "tb", "rise")] = 1050.0
        skew, where = flow_report.rom_line_skew(arrivals)
        self.assertAlmostEqual(skew, 120.0)
        self.assertEqual(where, {"corner": "fast", "comparator": 9, "bit": 2, "direction": "on"})

        # Turning off: tb rise is the new line, t fall the old one
        arrivals[("slow", 20, 4, "tb", "rise")] = 1200.0
        skew, where = flow_report.rom_line_skew(arrivals)
        self.assertAlmostEqual(skew, 200.0)
        self.assertEqual(where, {"corner": "slow", "comparator": 20, "bit": 4, "direction": "off"})

    def test_old_line_late_gives_negative_skew(self):
        arrivals = arrivals_with()
        for key in arrivals:
            if (key[3], key[4]) in (("tb", "fall"), ("t", "fall")):
                arrivals[key] = 1100.0
        self.assertAlmostEqual(flow_report.rom_line_skew(arrivals)[0], -100.0)

    def test_no_arrivals_is_refused(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.rom_line_skew({})


class RouteTest(unittest.TestCase):

    METRICS = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    DRC = ("violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 10.1, 2.7 ) - ( 10.3, 2.9 ) on Layer met1\n"
           "violation type: Metal Spacing\n\tsrcs: net7 PIN/VPWR\n\tbbox = ( 4.0, 8.1 ) - ( 4.2, 8.3 ) on Layer met2\n")

    def test_counts(self):
        self.assertEqual(flow_report.route_violations(json.dumps(self.METRICS), self.DRC), (2, 1))
        clean = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
        self.assertEqual(flow_report.route_violations(json.dumps(clean), ""), (0, 0))

    def test_report_and_metrics_must_agree(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.route_violations(json.dumps(self.METRICS), "")

    def test_bad_metrics_are_refused(self):
        for text in ("", "{", "[]", json.dumps({"detailedroute__route__drc_errors": 0}),
                     json.dumps({**self.METRICS, "detailedroute__route__drc_errors": "2"})):
            with self.subTest(text=text), self.assertRaises(flow_report.ReportError):
                flow_report.route_violations(text, self.DRC)


class VariablesTest(unittest.TestCase):

    def test_known_output(self):
        text = ("make: Entering directory '/opt/orfs/flow'\n"
                "RESULTS_DIR: /work/build/flow/results/sky130hd/flash_logic/base\n"
                "RCX_RULES: /opt/orfs/flow/platforms/sky130hd/rcx_patterns.rules\n"
                "make: Leaving directory '/opt/orfs/flow'\n")
        self.assertEqual(flow_report.parse_variables(text, ["RESULTS_DIR", "RCX_RULES"]),
                         {"RESULTS_DIR": "/work/build/flow/results/sky130hd/flash_logic/base",
                          "RCX_RULES": "/opt/orfs/flow/platforms/sky130hd/rcx_patterns.rules"})

    def test_empty_value_is_refused(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_variables("RESULTS_DIR: \nRCX_RULES: x\n", ["RESULTS_DIR", "RCX_RULES"])

    def test_missing_value_is_refused(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_variables("RCX_RULES: x\n", ["RESULTS_DIR", "RCX_RULES"])


if __name__ == "__main__":
    unittest.main()
