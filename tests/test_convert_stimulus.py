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

    def test_range_toggles_once_between_decisions(self):
        points = convert_stimulus.range_pwl()
        self.assertEqual([value for _, value in points], [0, 0, 1])
        first_wide = next(edge for edge, pin, _, _ in convert_stimulus.samples() if pin == 1)
        last_narrow = max(edge for edge, pin, _, _ in convert_stimulus.samples() if pin == 0)
        start = points[1][0]
        # after the last fine-range decision (falling edge), before the next one
        self.assertGreater(start, last_narrow + convert_stimulus.PERIOD_NS / 2)
        self.assertLess(points[2][0], first_wide + convert_stimulus.PERIOD_NS / 2)


class PostTest(unittest.TestCase):

    def write(self, rows):
        folder = Path(self.id().replace(".", "_"))
        path = ROOT / "build" / "tests" / folder / "codes.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")
        return path

    def waveform(self, codes, supply=1.8):
        rows = []
        for index, code in enumerate(codes):
            time = index * 10e-9
            bits = [(code >> shift) & 1 for shift in range(4, -1, -1)]
            rows.append([value for bit in bits for value in (time, bit * supply)])
        return rows

    def test_codes_read_msb_first(self):
        path = self.write(self.waveform([0, 1, 16, 31, 5, 26, 10, 21, 3, 30]))
        _, codes = convert_post.read_codes(path, 1.8)
        self.assertEqual(list(codes), [0, 1, 16, 31, 5, 26, 10, 21, 3, 30])

    def test_counts_wrong_codes(self):
        path = self.write(self.waveform([0, 1, 16, 31, 5, 26, 10, 21, 3, 30]))
        time, codes = convert_post.read_codes(path, 1.8)
        checks = [(1.0, 0), (11.0, 1), (21.0, 17), (31.0, 31), (41.0, 4)]
        errors = convert_post.code_errors(time, codes, checks)
        self.assertEqual([(when, want, got) for when, want, got in errors], [(21.0, 17, 16), (41.0, 4, 5)])

    def test_check_after_run_raises(self):
        path = self.write(self.waveform([0] * 10))
        time, codes = convert_post.read_codes(path, 1.8)
        with self.assertRaises(ValueError):
            convert_post.code_errors(time, codes, [(200.0, 0)])

    def test_garbled_file_raises(self):
        path = self.write([[0, 1, 2]] * 12)
        with self.assertRaises(ValueError):
            convert_post.read_codes(path, 1.8)
        path.write_text("")
        with self.assertRaises(Exception):
            convert_post.read_codes(path, 1.8)


if __name__ == "__main__":
    unittest.main()
