"""Tests of the ramp transition levels and their agreement figure."""
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import code_levels  # noqa: E402

LSB = 0.0125
STEP = 0.25e-3
# Start off the LSB grid so no sample lands exactly on a transition
RAMP = -0.2503 + STEP * numpy.arange(2001)
K = numpy.arange(1, 32)
IDEAL = (K - 16) * LSB


def convert(inputs, levels):
    """Code of a converter with the given transitions: how many of them lie at or below the input."""
    return numpy.searchsorted(numpy.sort(levels), inputs, side="right")


class TransitionLevelsTest(unittest.TestCase):

    def test_ideal_ramp(self):
        levels = code_levels.transition_levels(RAMP, convert(RAMP, IDEAL))
        self.assertTrue(numpy.all(numpy.abs(levels - IDEAL) <= STEP / 2 + 1e-12))
        self.assertEqual(code_levels.missing_codes(levels), 0)

    def test_halfway_between_samples(self):
        inputs = numpy.array([0.0, 1.0, 2.0, 4.0, 8.0])
        levels = code_levels.transition_levels(inputs, [0, 0, 1, 3, 3])
        self.assertEqual(levels[0], 1.5)
        self.assertEqual(levels[2], 3.0)
        self.assertTrue(numpy.isnan(levels[1]))
        self.assertEqual(code_levels.missing_codes(levels), 29)

    def test_chatter_keeps_the_first_crossing(self):
        inputs = numpy.arange(6) * 1.0
        levels = code_levels.transition_levels(inputs, [0, 1, 0, 1, 2, 1])
        self.assertEqual(levels[0], 0.5)
        self.assertEqual(levels[1], 3.5)

    def test_shifted_transitions_keep_their_sign(self):
        shifted = IDEAL.copy()
        shifted[6] += 0.3 * LSB
        shifted[19] -= 0.3 * LSB
        errors = (code_levels.transition_levels(RAMP, convert(RAMP, shifted)) - IDEAL) / LSB
        tolerance = STEP / 2 / LSB + 1e-9
        self.assertAlmostEqual(errors[6], 0.3, delta=tolerance)
        self.assertAlmostEqual(errors[19], -0.3, delta=tolerance)
        others = numpy.delete(errors, [6, 19])
        self.assertTrue(numpy.all(numpy.abs(others) <= tolerance))

    def test_missing_codes(self):
        # Code 13 has zero width and code 31 lies beyond the end of the ramp
        levels = IDEAL.copy()
        levels[12] = levels[13]
        levels[30] = RAMP[-1] + LSB
        found = code_levels.transition_levels(RAMP, convert(RAMP, levels))
        self.assertEqual(code_levels.missing_codes(found), 2)
        self.assertTrue(numpy.isnan(found[12]))
        self.assertTrue(numpy.isnan(found[30]))
        self.assertLessEqual(abs(found[13] - IDEAL[13]), STEP / 2 + 1e-12)
        self.assertLessEqual(abs(found[11] - IDEAL[11]), STEP / 2 + 1e-12)

    def test_float_codes(self):
        codes = convert(RAMP, IDEAL)
        numpy.testing.assert_array_equal(code_levels.transition_levels(RAMP, codes.astype(float)),
                                         code_levels.transition_levels(RAMP, codes.tolist()))

    def test_garbled_input_raises(self):
        codes = convert(RAMP, IDEAL).astype(float)
        ramp_nan = RAMP.copy()
        ramp_nan[40] = numpy.nan
        codes_nan = codes.copy()
        codes_nan[900] = numpy.nan
        flat = RAMP.copy()
        flat[500] = flat[499]
        fraction = codes.copy()
        fraction[1000] += 0.5
        cases = [
            (None, codes), (RAMP, None), ([], []), (RAMP[:1], codes[:1]), (RAMP[:-1], codes), (RAMP, codes[:-1]),
            (ramp_nan, codes), (RAMP, codes_nan), (RAMP[::-1], codes), (-RAMP, codes), (flat, codes),
            (RAMP, codes - 1), (RAMP, codes + 1), (RAMP, fraction), (RAMP, codes.reshape(1, -1)),
            (RAMP, ["x"] * RAMP.size), (RAMP[1000:], codes[1000:]),
        ]
        for index, (inputs, values) in enumerate(cases):
            with self.subTest(case=index), self.assertRaises(ValueError):
                code_levels.transition_levels(inputs, values)


class MeanAbsDifferenceTest(unittest.TestCase):

    def test_equal_sets(self):
        self.assertEqual(code_levels.mean_abs_difference(IDEAL, IDEAL, LSB), 0.0)

    def test_unequal_values_in_both_orders(self):
        other = IDEAL.copy()
        other[6] += 0.5 * LSB
        other[19] -= 0.1 * LSB
        forward = code_levels.mean_abs_difference(IDEAL, other, LSB)
        backward = code_levels.mean_abs_difference(other, IDEAL, LSB)
        self.assertAlmostEqual(forward, 0.6 / 31, places=12)
        self.assertAlmostEqual(backward, 0.6 / 31, places=12)
        self.assertAlmostEqual(code_levels.mean_abs_difference(IDEAL, other, 2 * LSB), 0.3 / 31, places=12)

    def test_offset_set(self):
        self.assertAlmostEqual(code_levels.mean_abs_difference(IDEAL + 0.2 * LSB, IDEAL, LSB), 0.2, places=12)
        self.assertAlmostEqual(code_levels.mean_abs_difference(IDEAL - 0.2 * LSB, IDEAL, LSB), 0.2, places=12)

    def test_only_common_transitions_count(self):
        gapped = IDEAL.copy()
        gapped[3] = numpy.nan
        other = IDEAL.copy()
        other[3] += 5 * LSB
        other[10] += 0.3 * LSB
        for a, b in ((gapped, other), (other, gapped)):
            self.assertAlmostEqual(code_levels.mean_abs_difference(a, b, LSB), 0.3 / 30, places=12)

    def test_sixteen_common_are_enough(self):
        first = IDEAL.copy()
        second = IDEAL + 0.1 * LSB
        first[:8] = numpy.nan
        second[24:] = numpy.nan
        self.assertAlmostEqual(code_levels.mean_abs_difference(first, second, LSB), 0.1, places=12)
        second[23] = numpy.nan
        with self.assertRaisesRegex(ValueError, "15 transitions"):
            code_levels.mean_abs_difference(first, second, LSB)

    def test_garbled_input_raises(self):
        with_inf = IDEAL.copy()
        with_inf[4] = numpy.inf
        for a, b in [(IDEAL[:30], IDEAL), (IDEAL, numpy.append(IDEAL, 0.2)), (None, IDEAL), (IDEAL, "levels"),
                     (IDEAL.reshape(1, 31), IDEAL), (with_inf, IDEAL), (numpy.full(31, numpy.nan), IDEAL)]:
            with self.assertRaises(ValueError):
                code_levels.mean_abs_difference(a, b, LSB)
        for lsb in (None, 0.0, -LSB, numpy.nan, numpy.inf, "0.0125", True):
            with self.assertRaises(ValueError):
                code_levels.mean_abs_difference(IDEAL, IDEAL, lsb)


if __name__ == "__main__":
    unittest.main()
