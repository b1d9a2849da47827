"""Tests of the transition, DNL and INL measurement."""
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import transitions  # noqa: E402

LSB = 0.0125
GAIN = 10.0
SWING = 0.4
SWEEP = numpy.linspace(-0.25, 0.25, 1001)
J = numpy.arange(1, 32)
IDEAL = (J - 16) * LSB


def outputs_for(levels, offsets=None, gains=None):
    """Clipped linear outputs, exact under linear interpolation within +-40 mV of each transition."""
    offsets = numpy.zeros(31) if offsets is None else numpy.asarray(offsets)
    gains = numpy.full(31, GAIN) if gains is None else numpy.asarray(gains)
    return numpy.array([numpy.clip(gain * (SWEEP - level), -SWING, SWING) + offset
                        for level, offset, gain in zip(levels, offsets, gains)])


def from_widths(code_widths):
    """Transitions centred like the ideal ones, from the widths of codes 1..30 in LSB."""
    levels = numpy.concatenate([[0.0], numpy.cumsum(code_widths)]) * LSB
    return levels - levels[15] + IDEAL[15]


class CrossingTest(unittest.TestCase):

    def test_interpolates_between_samples(self):
        x = numpy.array([0.0, 1.0, 2.0, 3.0])
        self.assertAlmostEqual(transitions.crossing(x, [-3.0, -1.0, 3.0, 5.0]), 1.25)

    def test_sample_exactly_at_zero(self):
        x = numpy.array([0.0, 1.0, 2.0, 3.0])
        self.assertEqual(transitions.crossing(x, [-2.0, 0.0, 1.0, 2.0]), 1.0)
        self.assertEqual(transitions.crossing(x, [-2.0, 0.0, 0.0, 2.0]), 1.5)

    def test_inverted_output_raises(self):
        x = numpy.linspace(0, 1, 11)
        with self.assertRaisesRegex(ValueError, "inverted"):
            transitions.crossing(x, 0.5 - x)

    def test_no_crossing_raises(self):
        x = numpy.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            transitions.crossing(x, x + 0.1)
        with self.assertRaises(ValueError):
            transitions.crossing(x, x - 2.0)
        with self.assertRaises(ValueError):
            transitions.crossing(x, numpy.zeros(11))

    def test_down_and_up_again_raises(self):
        x = numpy.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            transitions.crossing(x, numpy.abs(x - 0.5) - 0.2)

    def test_far_apart_crossings_raise(self):
        x = numpy.linspace(0, 1, 11)
        y = numpy.array([-1, 1, 1, -1, -1, -1, -1, 1, 1, 1, 1], dtype=float)
        with self.assertRaisesRegex(ValueError, "3 times"):
            transitions.crossing(x, y)
        with self.assertRaises(ValueError):
            transitions.crossing(x, y, window=0.5)

    def test_chatter_within_window_is_one_crossing(self):
        x = numpy.linspace(0, 1, 11)
        y = numpy.array([-3, -2, -1, 1, -1, 1, 2, 3, 4, 5, 6], dtype=float)
        with self.assertRaises(ValueError):
            transitions.crossing(x, y)
        self.assertAlmostEqual(transitions.crossing(x, y, window=0.25), 0.35)

    def test_garbled_input_raises(self):
        x = numpy.linspace(0, 1, 11)
        y = x - 0.5
        x_nan = x.copy()
        x_nan[3] = numpy.nan
        y_inf = y.copy()
        y_inf[3] = numpy.inf
        cases = [(None, y), (x, None), ([], []), (x, y[:-1]), (x[::-1], y), (x_nan, y), (x, y_inf),
                 (x, ["a"] * 11), ([0.5], [0.0]), (numpy.array([0.0, 0.1, 0.1, 0.3]), [-1.0, -0.5, 0.5, 1.0])]
        for index, (inputs, values) in enumerate(cases):
            with self.subTest(case=index), self.assertRaises(ValueError):
                transitions.crossing(inputs, values)


class TransitionsTest(unittest.TestCase):

    def test_ideal_array(self):
        levels = transitions.transitions(SWEEP, outputs_for(IDEAL), numpy.zeros(31))
        numpy.testing.assert_allclose(levels, IDEAL, rtol=0, atol=1e-12)

    def test_offset_is_subtracted(self):
        offsets = 0.02 * ((J % 3) - 1)
        levels = transitions.transitions(SWEEP, outputs_for(IDEAL), offsets)
        numpy.testing.assert_allclose(levels, IDEAL + offsets / GAIN, rtol=0, atol=1e-12)

    def test_offset_in_output_cancels(self):
        offsets = 0.03 * numpy.sin(J)
        gains = numpy.linspace(4, 12, 31)
        levels = transitions.transitions(SWEEP, outputs_for(IDEAL, offsets, gains), offsets)
        numpy.testing.assert_allclose(levels, IDEAL, rtol=0, atol=1e-12)

    def test_shifted_transitions(self):
        shifts = numpy.zeros(31)
        shifts[9] = 0.3 * LSB
        shifts[21] = -0.45 * LSB
        levels = transitions.transitions(SWEEP, outputs_for(IDEAL + shifts), numpy.zeros(31))
        numpy.testing.assert_allclose(levels - IDEAL, shifts, rtol=0, atol=1e-12)

    def test_inverted_comparator_raises(self):
        outputs = outputs_for(IDEAL)
        outputs[6] = -outputs[6]
        with self.assertRaisesRegex(ValueError, "comparator 7"):
            transitions.transitions(SWEEP, outputs, numpy.zeros(31))

    def test_comparator_that_never_crosses_raises(self):
        outputs = outputs_for(IDEAL)
        offsets = numpy.zeros(31)
        offsets[30] = 0.5
        with self.assertRaisesRegex(ValueError, "comparator 31"):
            transitions.transitions(SWEEP, outputs, offsets)

    def test_garbled_input_raises(self):
        outputs = outputs_for(IDEAL)
        offsets = numpy.zeros(31)
        with_nan = outputs.copy()
        with_nan[3, 500] = numpy.nan
        ragged = [row for row in outputs]
        ragged[5] = ragged[5][:-1]
        cases = [
            (None, outputs, offsets), (SWEEP, None, offsets), (SWEEP, outputs, None),
            ([], outputs, offsets), (SWEEP, outputs[:30], offsets), (SWEEP, outputs, offsets[:30]),
            (SWEEP[:-1], outputs, offsets), (SWEEP, outputs[:, :-1], offsets), (SWEEP, ragged, offsets),
            (SWEEP, with_nan, offsets), (SWEEP, outputs, numpy.where(J == 4, numpy.nan, 0.0)),
            (numpy.sort(SWEEP)[::-1], outputs, offsets), (SWEEP, outputs[0], offsets),
        ]
        for index, (inputs, rows, vos) in enumerate(cases):
            with self.subTest(case=index), self.assertRaises(ValueError):
                transitions.transitions(inputs, rows, vos)


def binary_search(offsets, span, steps):
    """Levels and decisions of a binary search from 0 with steps of span / 2, span / 4, ..."""
    level = numpy.zeros(len(offsets))
    levels, decisions = [], []
    for step in range(steps):
        decided = (level > offsets).astype(int)
        levels.append(level.copy())
        decisions.append(decided)
        level = level + numpy.where(decided, -1, 1) * span / 2 ** (step + 1)
    return numpy.array(levels), numpy.array(decisions)


class SearchOffsetTest(unittest.TestCase):

    def test_ramp_offsets_between_levels(self):
        levels = numpy.arange(-5, 6) * 1e-3
        offsets = numpy.array([-2.5e-3, 0.5e-3, 3.5e-3])
        decisions = (levels[:, None] > offsets[None, :]).astype(int)
        numpy.testing.assert_allclose(transitions.search_offsets(levels, decisions), offsets, atol=1e-12)

    def test_binary_search_finds_each_offset(self):
        offsets = numpy.array([-20.3e-3, -0.4e-3, 3.1e-3, 17.7e-3, 29.9e-3])
        levels, decisions = binary_search(offsets, 32e-3, 7)
        found = transitions.search_offsets(levels, decisions)
        numpy.testing.assert_allclose(found, offsets, atol=32e-3 / 2 ** 7)

    def test_order_of_rows_does_not_matter(self):
        offsets = numpy.array([-7.2e-3, 11.4e-3])
        levels, decisions = binary_search(offsets, 32e-3, 6)
        forward = transitions.search_offsets(levels, decisions)
        backward = transitions.search_offsets(levels[::-1], decisions[::-1])
        numpy.testing.assert_allclose(forward, backward, atol=1e-15)

    def test_chatter_takes_the_middle(self):
        levels = numpy.arange(8) * 1.0
        decisions = numpy.array([[0, 0, 1, 0, 1, 1, 1, 1]]).T
        self.assertAlmostEqual(transitions.search_offsets(levels, decisions)[0], 2.5)
        shuffled = numpy.array([5, 0, 3, 7, 1, 6, 2, 4])
        self.assertAlmostEqual(transitions.search_offsets(levels[shuffled], decisions[shuffled])[0], 2.5)

    def test_offset_outside_the_levels_raises(self):
        levels = numpy.arange(6) * 1.0
        for column in ([1, 1, 1, 0, 0, 0], [0] * 6, [1] * 6):
            with self.assertRaises(ValueError):
                transitions.search_offsets(levels, numpy.array([column]).T)
        levels, decisions = binary_search(numpy.array([40e-3, -40e-3]), 32e-3, 7)
        with self.assertRaises(ValueError):
            transitions.search_offsets(levels, decisions)

    def test_garbled_input_raises(self):
        levels = numpy.arange(6) * 1.0
        good = numpy.array([[0, 0, 0, 1, 1, 1]]).T
        repeated = numpy.array([0, 1, 2, 2, 4, 5]) * 1.0
        for bad_levels, bad_decisions in ((levels[:5], good), (levels, good * 2), (levels, good[:, 0]),
                                          (None, good), ([numpy.nan] * 6, good), (repeated, good),
                                          (numpy.ones((6, 2)), good), (["a"] * 6, good),
                                          ([], numpy.zeros((0, 1))), (levels, numpy.zeros((6, 0)))):
            with self.subTest(levels=bad_levels), self.assertRaises(ValueError):
                transitions.search_offsets(bad_levels, bad_decisions)


class LinearityTest(unittest.TestCase):

    def test_ideal_levels(self):
        numpy.testing.assert_allclose(transitions.dnl(IDEAL), 0, atol=1e-12)
        numpy.testing.assert_allclose(transitions.inl(IDEAL), 0, atol=1e-12)
        numpy.testing.assert_allclose(transitions.transition_errors(IDEAL, LSB), 0, atol=1e-12)
        self.assertEqual(transitions.missing_codes(IDEAL), 0)
        self.assertAlmostEqual(transitions.endpoint_lsb(IDEAL), LSB, places=15)

    def test_one_shifted_transition(self):
        # T10 up by 0.3 LSB widens code 9 and narrows code 10
        levels = IDEAL.copy()
        levels[9] += 0.3 * LSB
        levels[21] -= 0.2 * LSB
        dnl = transitions.dnl(levels)
        self.assertAlmostEqual(dnl[8], 0.3, places=9)
        self.assertAlmostEqual(dnl[9], -0.3, places=9)
        self.assertAlmostEqual(dnl[20], -0.2, places=9)
        self.assertAlmostEqual(dnl[21], 0.2, places=9)
        inl = transitions.inl(levels)
        self.assertAlmostEqual(inl[9], 0.3, places=9)
        self.assertAlmostEqual(inl[21], -0.2, places=9)
        result = transitions.summary(levels, LSB)
        self.assertAlmostEqual(result["dnl_lsb"], 0.3, places=9)
        self.assertAlmostEqual(result["inl_lsb"], 0.3, places=9)
        self.assertAlmostEqual(result["transition_error_lsb"], 0.3, places=9)
        self.assertEqual(result["missing_codes"], 0)

    def test_endpoint_lsb_from_first_and_last(self):
        levels = IDEAL.copy()
        levels[0] -= 0.3 * LSB
        levels[30] += 0.3 * LSB
        self.assertAlmostEqual(transitions.endpoint_lsb(levels), 1.02 * LSB, places=15)
        dnl = transitions.dnl(levels)
        self.assertAlmostEqual(dnl[0], 1.3 / 1.02 - 1, places=9)
        self.assertAlmostEqual(dnl[15], 1 / 1.02 - 1, places=9)
        self.assertAlmostEqual(dnl[29], 1.3 / 1.02 - 1, places=9)
        inl = transitions.inl(levels)
        self.assertEqual(inl[0], 0)
        self.assertAlmostEqual(inl[30], 0, places=9)
        self.assertAlmostEqual(inl[1], 1.3 / 1.02 - 1, places=9)
        self.assertAlmostEqual(inl[15], 0, places=9)
        errors = transitions.transition_errors(levels, LSB)
        self.assertAlmostEqual(errors[0], -0.3, places=9)
        self.assertAlmostEqual(errors[30], 0.3, places=9)

    def test_gain_error_shows_in_errors_not_in_dnl(self):
        levels = IDEAL * 1.1 + 0.1 * LSB
        numpy.testing.assert_allclose(transitions.dnl(levels), 0, atol=1e-9)
        numpy.testing.assert_allclose(transitions.inl(levels), 0, atol=1e-9)
        errors = transitions.transition_errors(levels, LSB)
        numpy.testing.assert_allclose(errors, 0.1 * (J - 16) + 0.1, atol=1e-9)
        halved = transitions.transition_errors(IDEAL, 2 * LSB)
        self.assertAlmostEqual(halved[30], -7.5, places=9)
        self.assertAlmostEqual(halved[0], 7.5, places=9)

    def test_peak_dnl_in_either_order_and_sign(self):
        rest = numpy.ones(28)
        for first, last, expected in [(1.5, 0.7, 0.5), (0.7, 1.5, 0.5), (0.4, 1.3, 0.6), (1.3, 0.4, 0.6)]:
            fill = (30 - first - last) / 28
            levels = from_widths(numpy.concatenate([[first], rest * fill, [last]]))
            self.assertAlmostEqual(transitions.endpoint_lsb(levels), LSB, places=15)
            self.assertAlmostEqual(transitions.summary(levels, LSB)["dnl_lsb"], expected, places=9)
            dnl = transitions.dnl(levels)
            self.assertAlmostEqual(dnl[0], first - 1, places=9)
            self.assertAlmostEqual(dnl[29], last - 1, places=9)

    def test_peak_inl_in_either_order_and_sign(self):
        for early, late, expected in [(0.35, -0.6, 0.6), (-0.6, 0.35, 0.6), (0.6, -0.35, 0.6), (-0.35, 0.6, 0.6)]:
            levels = IDEAL.copy()
            levels[4] += early * LSB
            levels[26] += late * LSB
            inl = transitions.inl(levels)
            self.assertAlmostEqual(inl[4], early, places=9)
            self.assertAlmostEqual(inl[26], late, places=9)
            self.assertAlmostEqual(transitions.summary(levels, LSB)["inl_lsb"], expected, places=9)

    def test_peak_transition_error_in_either_order(self):
        for first, last in [(0.2, -0.7), (-0.7, 0.2), (0.7, -0.2), (-0.2, 0.7)]:
            levels = IDEAL.copy()
            levels[0] += first * LSB
            levels[30] += last * LSB
            self.assertAlmostEqual(transitions.summary(levels, LSB)["transition_error_lsb"], 0.7, places=9)

    def test_centre_margin(self):
        lsb = 0.0125
        ideal = (numpy.arange(1, 32) - 16) * lsb
        self.assertAlmostEqual(transitions.centre_margin(ideal, lsb), 0.5)
        for index, shift in ((0, 0.3), (30, -0.3), (12, 0.2), (12, -0.2)):
            moved = ideal.copy()
            moved[index] += shift * lsb
            self.assertAlmostEqual(transitions.centre_margin(moved, lsb), 0.5 - abs(shift))
        moved = ideal.copy()
        moved[5] += 0.7 * lsb
        self.assertAlmostEqual(transitions.centre_margin(moved, lsb), -0.2)
        self.assertAlmostEqual(transitions.centre_margin(ideal * 2, 2 * lsb), 0.5)
        self.assertAlmostEqual(transitions.centre_margin(ideal, lsb / 2), -14.5)

    def test_missing_codes(self):
        levels = IDEAL.copy()
        levels[12] = levels[11]
        self.assertEqual(transitions.missing_codes(levels), 1)
        self.assertAlmostEqual(transitions.dnl(levels)[11], -1, places=9)
        levels[19], levels[20] = levels[20], levels[19]
        self.assertEqual(transitions.missing_codes(levels), 2)
        self.assertAlmostEqual(transitions.dnl(levels)[19], -2, places=9)
        levels[25] += 0.999 * LSB
        self.assertEqual(transitions.missing_codes(levels), 2)
        levels[25] += 0.002 * LSB
        self.assertEqual(transitions.missing_codes(levels), 3)

    def test_missing_code_from_sweep(self):
        levels = IDEAL.copy()
        levels[7], levels[8] = levels[8] + 0.2 * LSB, levels[7]
        found = transitions.transitions(SWEEP, outputs_for(levels), numpy.zeros(31))
        self.assertEqual(transitions.missing_codes(found), 1)
        self.assertAlmostEqual(transitions.dnl(found)[7], -2.2, places=9)

    def test_garbled_levels_raise(self):
        for levels in [None, [], IDEAL[:30], numpy.append(IDEAL, 0.2), numpy.where(J == 9, numpy.nan, IDEAL),
                       IDEAL.reshape(1, 31), "levels"]:
            for function in (transitions.dnl, transitions.inl, transitions.missing_codes):
                with self.assertRaises(ValueError):
                    function(levels)
            with self.assertRaises(ValueError):
                transitions.summary(levels, LSB)

    def test_reversed_end_points_raise(self):
        with self.assertRaises(ValueError):
            transitions.dnl(IDEAL[::-1])
        with self.assertRaises(ValueError):
            transitions.inl(numpy.full(31, 0.1))

    def test_bad_lsb_raises(self):
        for lsb in [None, 0.0, -LSB, numpy.nan, numpy.inf, "0.0125"]:
            with self.assertRaises(ValueError):
                transitions.transition_errors(IDEAL, lsb)


if __name__ == "__main__":
    unittest.main()
