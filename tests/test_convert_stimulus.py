import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import convert_stimulus  # noqa: E402
import convert_post  # noqa: E402


class StimulusTest(unittest.TestCase):

    def test_committed_deck_is_current(self):
        self.assertEqual((ROOT / "benches/convert.sp").read_text(), convert_stimulus.deck())

    def test_every_code_once_in_each_range(self):
        samples = convert_stimulus.samples()
        for range_pin in (0, 1):
            codes = sorted(code for _, pin, _, code in samples if pin == range_pin)
            self.assertEqual(codes, list(range(32)))

    def test_centres(self):
        for _, range_pin, millivolts, code in convert_stimulus.samples():
            lsb = 12.5 if range_pin == 0 else 25.0
            self.assertAlmostEqual(millivolts, (code - 15.5) * lsb)

    def test_full_scale_steps(self):
        samples = convert_stimulus.samples()
        self.assertEqual([code for _, _, _, code in samples[:2]], [0, 31])
        steps = [abs(b[3] - a[3]) for a, b in zip(samples, samples[1:]) if a[1] == b[1]]
        self.assertGreaterEqual(min(steps), 1)
        self.assertEqual(max(steps), 31)

    def test_input_settled_at_each_edge(self):
        points = convert_stimulus.input_pwl()
        for edge, _, millivolts, _ in convert_stimulus.samples():
            before = [value for time, value in points if time <= edge]
            self.assertAlmostEqual(before[-1], millivolts)

    def test_toggles_at_three_phases_both_ways(self):
        toggles = convert_stimulus.toggle_times()
        seen = {(name, level) for _, level, name in toggles}
        self.assertEqual(seen, {(name, level) for name in ("after_sampling_edge", "before_falling_edge", "late_in_track")
                                for level in (0, 1)})

    def test_toggle_phase_against_the_last_old_sample(self):
        """Each change lands where its name says, relative to the sampling edge of the last old-range
        sample, and the range pin waveform follows the changes."""
        samples = convert_stimulus.samples()
        period = convert_stimulus.PERIOD_NS
        for time, level, name in convert_stimulus.toggle_times():
            last_old = max(edge for edge, pin, _, _ in samples if edge < time + period and pin != level)
            first_new = min(edge for edge, pin, _, _ in samples if edge > last_old and pin == level)
            self.assertAlmostEqual(first_new - last_old, period)
            offset = time - last_old
            if name == "after_sampling_edge":
                self.assertTrue(0 < offset < 1)
            elif name == "before_falling_edge":
                self.assertTrue(period / 2 - 1 < offset < period / 2)
            else:
                self.assertTrue(-2 < offset < 0)
        levels = [value for _, value in convert_stimulus.range_pwl()]
        self.assertEqual(levels[0], 0)
        self.assertEqual(levels[1::2], [0, 1, 0, 1, 0, 1])
        self.assertEqual(levels[2::2], [1, 0, 1, 0, 1, 0])

    def test_codes_next_to_each_toggle_tell_the_ranges_apart(self):
        samples = convert_stimulus.samples()
        for a, b in zip(samples, samples[1:]):
            if a[1] != b[1]:
                for _, pin, millivolts, code in (a, b):
                    other = convert_stimulus.code_of(millivolts - 0.01, 1 - pin), convert_stimulus.code_of(
                        millivolts + 0.01, 1 - pin)
                    self.assertNotIn(code, other)

    def test_code_of(self):
        self.assertEqual(convert_stimulus.code_of(0.0, 0), 16)
        self.assertEqual(convert_stimulus.code_of(-0.1, 0), 15)
        self.assertEqual(convert_stimulus.code_of(156.0, 0), 28)
        self.assertEqual(convert_stimulus.code_of(156.0, 1), 22)
        self.assertEqual(convert_stimulus.code_of(-400.0, 1), 0)
        self.assertEqual(convert_stimulus.code_of(400.0, 0), 31)
        self.assertFalse(convert_stimulus.telling(15, 0))
        self.assertFalse(convert_stimulus.telling(31, 1))
        self.assertTrue(convert_stimulus.telling(28, 0))

    def test_checks_carry_the_range(self):
        checks = convert_stimulus.check_times()
        self.assertEqual(len(checks), 64)
        self.assertEqual(sorted(rng for _, _, rng in checks), [0] * 32 + [1] * 32)


class PostTest(unittest.TestCase):

    def write(self, rows):
        folder = Path(self.id().replace(".", "_"))
        path = ROOT / "build" / "tests" / folder / "codes.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
        return path

    def waveform(self, codes, ranges=None, supply=1.8):
        ranges = ranges or [0] * len(codes)
        rows = []
        for index, (code, range_bit) in enumerate(zip(codes, ranges)):
            time = index * 10e-9
            bits = [(code >> shift) & 1 for shift in range(4, -1, -1)] + [range_bit]
            rows.append([value for bit in bits for value in (time, bit * supply)])
        return rows

    def test_codes_read_msb_first(self):
        path = self.write(self.waveform([0, 1, 16, 31, 5, 26, 10, 21, 3, 30], [0, 1, 1, 0, 0, 0, 1, 0, 0, 1]))
        _, codes, ranges = convert_post.read_codes(path, 1.8)
        self.assertEqual(list(codes), [0, 1, 16, 31, 5, 26, 10, 21, 3, 30])
        self.assertEqual(list(ranges), [0, 1, 1, 0, 0, 0, 1, 0, 0, 1])

    def test_counts_wrong_codes_and_ranges(self):
        path = self.write(self.waveform([0, 1, 16, 31, 5, 26, 10, 21, 3, 30], [0, 0, 0, 1, 1, 1, 0, 0, 0, 0]))
        time, codes, ranges = convert_post.read_codes(path, 1.8)
        checks = [(1.0, 0, 0), (11.0, 1, 1), (21.0, 17, 0), (31.0, 31, 1), (41.0, 4, 0)]
        errors = convert_post.code_errors(time, codes, ranges, checks)
        self.assertEqual(errors, [(11.0, "code_range", 1, 0), (21.0, "code", 17, 16), (41.0, "code", 4, 5),
                                  (41.0, "code_range", 0, 1)])

    def test_check_after_run_raises(self):
        path = self.write(self.waveform([0] * 10))
        time, codes, ranges = convert_post.read_codes(path, 1.8)
        with self.assertRaises(ValueError):
            convert_post.code_errors(time, codes, ranges, [(200.0, 0, 0)])

    def test_garbled_file_raises(self):
        path = self.write([[0, 1, 2]] * 12)
        with self.assertRaises(ValueError):
            convert_post.read_codes(path, 1.8)
        path.write_text("")
        with self.assertRaises(Exception):
            convert_post.read_codes(path, 1.8)


if __name__ == "__main__":
    unittest.main()
