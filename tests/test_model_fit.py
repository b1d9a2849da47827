"""Tests of the model's parameter extraction from the array and T/H runs."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import model_fit  # noqa: E402

SLOTS = model_fit.SLOTS
RATIO = 0.5
LSB = 0.0125


def known_array(seed=3):
    """Offsets, gains and swings of 43 slots, and their outputs over a sweep through the known network."""
    generator = numpy.random.default_rng(seed)
    offset = generator.normal(0, 0.005, SLOTS)
    gain = generator.uniform(9, 11, SLOTS)
    swing = generator.uniform(0.8, 1.2, SLOTS)
    reference = (numpy.arange(SLOTS) - 21) * LSB
    inputs = numpy.linspace(-0.3, 0.3, 481)
    drive = swing * numpy.tanh(gain * (inputs[:, None] - reference - offset) / swing)
    outputs = numpy.linalg.solve(model_fit.network(RATIO), drive.T).T
    return inputs, reference, offset, gain, swing, outputs


class NetworkTest(unittest.TestCase):

    def test_rows(self):
        matrix = model_fit.network(0.5, slots=5)
        self.assertEqual(list(matrix[2]), [0, -2, 5, -2, 0])
        # each end node sees its inner neighbour and the cross-connected link, 3 / r in all
        self.assertEqual(list(matrix[0]), [7, -2, 0, 0, 0])
        self.assertEqual(list(matrix[4]), [0, 0, 0, -2, 7])

    def test_uniform_drive_in_the_middle(self):
        # far from the ends a uniform drive leaves each node at the drive. Near an end v_k = 1 + c b^k with
        # b = 0.5 at r = 0.5, and the end node's equation gives c = -2/3, so the end node sits at 1/3.
        outputs = numpy.linalg.solve(model_fit.network(RATIO), numpy.ones(SLOTS))
        self.assertAlmostEqual(outputs[21], 1.0, places=5)
        self.assertAlmostEqual(outputs[0], 1 / 3, places=5)
        self.assertAlmostEqual(outputs[1], 1 - 1 / 3, places=5)

    def test_bad_ratio_raises(self):
        for ratio in (0, -0.5, None, "0.5", True, float("nan")):
            with self.subTest(ratio=ratio), self.assertRaises(ValueError):
                model_fit.network(ratio)


class SlotFitTest(unittest.TestCase):

    def test_recovers_each_slot(self):
        inputs, reference, offset, gain, swing, outputs = known_array()
        drive = model_fit.drives(outputs, RATIO)
        for k in (0, 5, 21, 36, 42):
            with self.subTest(slot=k):
                fit = model_fit.fit_slot(inputs - reference[k], drive[:, k])
                self.assertAlmostEqual(fit["offset"], offset[k], delta=1e-6)
                self.assertAlmostEqual(fit["gain"], gain[k], delta=1e-4)
                self.assertAlmostEqual(fit["swing"], swing[k], delta=1e-4)
                self.assertLess(fit["rms"], 1e-6)

    def test_offset_sign_and_gain_scale(self):
        inputs = numpy.linspace(-0.2, 0.2, 201)
        for offset in (0.004, -0.004):
            drive = numpy.tanh(9 * (inputs - offset))
            fit = model_fit.fit_slot(inputs, drive)
            self.assertAlmostEqual(fit["offset"], offset, delta=1e-7)
            self.assertAlmostEqual(fit["gain"], 9, delta=1e-5)

    def test_falling_or_flat_drive_raises(self):
        inputs = numpy.linspace(-0.2, 0.2, 201)
        for drive in (-numpy.tanh(9 * inputs), numpy.ones(201), numpy.tanh(9 * inputs)[:200], None,
                      numpy.where(inputs > 0.1, numpy.nan, numpy.tanh(9 * inputs))):
            with self.assertRaises(ValueError):
                model_fit.fit_slot(inputs, drive)

    def test_drives_need_every_slot(self):
        _, _, _, _, _, outputs = known_array()
        for bad in (outputs[:, :42], outputs[0], None, numpy.where(outputs > 0.5, numpy.inf, outputs)):
            with self.assertRaises(ValueError):
                model_fit.drives(bad, RATIO)


class AcTest(unittest.TestCase):

    def response(self, excited, frequency, tau):
        drive = numpy.array([10.0 if k in excited else 0.0 for k in range(SLOTS)])
        matrix = model_fit.network(RATIO) + numpy.diag(2j * math.pi * frequency * tau)
        return numpy.linalg.solve(matrix, drive)

    def test_ratio_and_time_constants(self):
        tau = numpy.linspace(0.7e-9, 0.9e-9, SLOTS)
        for excited in (set(range(0, SLOTS, 2)), set(range(1, SLOTS, 2))):
            low = self.response(excited, 1e6, tau)
            high = self.response(excited, 200e6, tau)
            with self.subTest(first=min(excited)):
                # at 1 MHz the capacitances still draw a little, so the ratio is read within 0.1 %
                self.assertAlmostEqual(model_fit.link_ratio(low, excited), RATIO, delta=RATIO * 1e-3)
                found = model_fit.time_constants(low, high, 200e6, RATIO, excited)
                for k in (0, 1, 20, 41, 42):
                    self.assertAlmostEqual(found[k], tau[k], delta=tau[k] * 0.01)

    def test_bad_responses_raise(self):
        low = self.response({0, 2}, 1e6, numpy.full(SLOTS, 0.8e-9))
        with self.assertRaises(ValueError):
            model_fit.link_ratio(low[:42], {0, 2})
        with self.assertRaises(ValueError):
            model_fit.link_ratio(low, set(range(SLOTS)))
        with self.assertRaises(ValueError):
            model_fit.link_ratio(-low * numpy.where(numpy.arange(SLOTS) % 2, -1, 1), {0, 2})
        with self.assertRaises(ValueError):
            model_fit.time_constants(low, low, 0, RATIO, {0, 2})


class TrackAndTapsTest(unittest.TestCase):

    def test_track_time_constant(self):
        for tau in (0.2e-9, 0.4e-9):
            omega = 2 * math.pi * 100e6
            self.assertAlmostEqual(model_fit.track_time_constant(1 / (1 + 1j * omega * tau), 100e6), tau, delta=1e-15)
        with self.assertRaises(ValueError):
            model_fit.track_time_constant(0, 100e6)

    def test_tap_errors(self):
        taps = 0.7 + numpy.arange(65) * 0.4 / 64
        taps[40] += 0.001
        errors = model_fit.tap_errors(taps, 0.7, 1.1)
        self.assertAlmostEqual(errors[40], 0.001, delta=1e-12)
        self.assertAlmostEqual(numpy.abs(numpy.delete(errors, 40)).max(), 0, delta=1e-12)
        for bad in (taps[:64], None):
            with self.assertRaises(ValueError):
                model_fit.tap_errors(bad, 0.7, 1.1)
        with self.assertRaises(ValueError):
            model_fit.tap_errors(taps, 1.1, 0.7)

    def test_narrow_taps(self):
        self.assertEqual(model_fit.narrow_taps(6), (17, 47))
        self.assertEqual(model_fit.narrow_taps(21), (32, 32))
        self.assertEqual(model_fit.narrow_taps(0), (11, 53))


class ParameterFileTest(unittest.TestCase):

    def test_writes_and_refuses_nan(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "p.params"
            model_fit.write_parameters(path, {"vcm": 0.9, "r1_r0": [0.49, 1.5], "comparator_offset": {1: 0.002}}, ["test"])
            self.assertEqual(path.read_text().splitlines(), ["# test", "vcm 0.9", "r1_r0 0 0.49", "r1_r0 1 1.5",
                                                            "comparator_offset 1 0.002"])
            with self.assertRaises(ValueError):
                model_fit.write_parameters(path, {"vcm": float("nan")}, [])


if __name__ == "__main__":
    unittest.main()
