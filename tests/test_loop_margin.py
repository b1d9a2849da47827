"""Tests of the loop-gain reading of the bias bench."""
import math
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import loop_margin  # noqa: E402


def two_poles(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


class MarginTest(unittest.TestCase):

    def setUp(self):
        self.frequency = numpy.geomspace(10, 1e9, 161)

    def test_two_pole_loop(self):
        # 60 dB with poles at 10 kHz and 40 MHz: unity near 10 MHz, margin 90 - atan(f_u / 40 MHz)
        loop = two_poles(self.frequency, 1000, 1e4, 4e7)
        gain_db, unity, margin = loop_margin.margins(self.frequency, loop)
        exact = numpy.geomspace(1e6, 1e8, 200001)
        magnitude = numpy.abs(two_poles(exact, 1000, 1e4, 4e7))
        crossing = exact[numpy.argmin(numpy.abs(magnitude - 1))]
        self.assertAlmostEqual(gain_db, 60, places=3)
        self.assertAlmostEqual(unity / crossing, 1, delta=0.01)
        expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 4e7))
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_no_crossing_fails(self):
        loop = two_poles(self.frequency, 1e9, 1e-3, 1e12)
        with self.assertRaises(loop_margin.LoopError):
            loop_margin.margins(self.frequency, loop)

    def test_gain_below_unity_fails(self):
        loop = two_poles(self.frequency, 0.5, 1e4, 4e7)
        with self.assertRaises(loop_margin.LoopError):
            loop_margin.margins(self.frequency, loop)

    def test_inverted_loop_fails(self):
        # a loop opened with the wrong sign reads 180 degrees at DC
        loop = -two_poles(self.frequency, 1000, 1e4, 4e7)
        with self.assertRaises(loop_margin.LoopError):
            loop_margin.margins(self.frequency, loop)


if __name__ == "__main__":
    unittest.main()
