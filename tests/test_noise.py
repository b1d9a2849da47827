"""Tests of the noise integration and the latch's time constants."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import noise_spectra  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.0


def decades(start, stop, per_decade):
    return numpy.geomspace(start, stop, int(round(math.log10(stop / start) * per_decade)) + 1)


def single_pole(frequency, white, pole):
    """Density in V/sqrt(Hz) of white noise through one pole."""
    return numpy.sqrt(white / (1 + (frequency / pole) ** 2))


class IntegrationTest(unittest.TestCase):

    def test_single_pole_between_limits(self):
        # integral of S0 / (1 + (f/fp)^2) from f1 to f2 is S0 fp (atan(f2/fp) - atan(f1/fp))
        white, pole, start, stop = 4e-16, 2e8, 1e3, 1e11
        expected = math.sqrt(white * pole * (math.atan(stop / pole) - math.atan(start / pole)))
        for per_decade in (5, 10, 20):
            with self.subTest(per_decade=per_decade):
                f = decades(start, stop, per_decade)
                self.assertAlmostEqual(noise_spectra.rms(f, single_pole(f, white, pole)) / expected, 1, delta=0.005)

    def test_resistor_into_capacitor_gives_kt_over_c(self):
        resistance, capacitance = 1e3, 1e-12
        f = decades(1, 1e15, 10)
        density = single_pole(f, 4 * BOLTZMANN * KELVIN * resistance, 1 / (2 * math.pi * resistance * capacitance))
        expected = math.sqrt(BOLTZMANN * KELVIN / capacitance)
        self.assertAlmostEqual(noise_spectra.rms(f, density) / expected, 1, delta=0.005)

    def test_weight_scales_power(self):
        f = decades(1e3, 1e9, 10)
        density = numpy.full(f.size, 1e-8)
        self.assertAlmostEqual(noise_spectra.rms(f, density, numpy.full(f.size, 0.25)) / noise_spectra.rms(f, density), 0.5, places=12)

    def test_gain_from_output_over_input(self):
        f = decades(1e3, 1e6, 5)
        source = numpy.full(f.size, 2e-9)
        self.assertAlmostEqual(noise_spectra.low_frequency_gain(9.5 * source, source), 9.5)

    def test_lsb_conversion(self):
        self.assertAlmostEqual(noise_spectra.in_lsb(165e-6, 0.0125), 0.0132)
        for volts, lsb in ((-1e-6, 0.0125), (1e-6, 0), (float("nan"), 0.0125), ("1e-6", 0.0125)):
            with self.subTest(volts=volts, lsb=lsb), self.assertRaises(ValueError):
                noise_spectra.in_lsb(volts, lsb)

    def test_root_sum_square(self):
        self.assertAlmostEqual(noise_spectra.root_sum_square(3e-6, 4e-6), 5e-6)
        self.assertAlmostEqual(noise_spectra.root_sum_square(56.4e-6, 134e-6, 58.2e-6),
                               math.sqrt(56.4 ** 2 + 134 ** 2 + 58.2 ** 2) * 1e-6)


class WindowTest(unittest.TestCase):

    def test_window_is_one_at_dc(self):
        self.assertAlmostEqual(float(noise_spectra.window_power([1.0], 250e-12, 35e-12)[0]), 1, places=9)

    def test_white_noise_through_window(self):
        # a boxcar of T followed by exp(-t / tau) passes (T + tau / 2) / (2 (T + tau)^2) of white noise
        integration, regeneration, white = 250e-12, 35e-12, 1e-16
        expected = (integration + regeneration / 2) / (2 * (integration + regeneration) ** 2)
        self.assertAlmostEqual(noise_spectra.noise_bandwidth(integration, regeneration) / expected, 1, places=12)
        f = decades(1e3, 1e15, 10)
        measured = noise_spectra.windowed_rms(f, numpy.full(f.size, math.sqrt(white)), integration, regeneration)
        self.assertAlmostEqual(measured / math.sqrt(white * expected), 1, delta=0.01)

    def test_pure_integration_limit(self):
        self.assertAlmostEqual(noise_spectra.noise_bandwidth(1e-9, 1e-15) * 2e-9, 1, places=5)


def latch(time, slope, integration, regeneration, start):
    """Linear integration from `start` before time 0, then regeneration from the knee on, with the
    integrating current still flowing."""
    elapsed = time + start
    knee = integration - start
    growth = slope * integration + slope * regeneration
    after = growth * numpy.exp((time - knee) / regeneration) - slope * regeneration
    return numpy.where(time < knee, slope * elapsed, after)


class TimeConstantsTest(unittest.TestCase):

    def test_recovers_model_constants(self):
        t = numpy.arange(0, 1e-9, 1e-12)
        d = latch(t, 2e6, 250e-12, 35e-12, 50e-12)
        integration, regeneration, knee = noise_spectra.time_constants(t, d, 5e-3)
        self.assertAlmostEqual(integration / 250e-12, 1, delta=0.01)
        self.assertAlmostEqual(regeneration / 35e-12, 1, delta=0.03)
        self.assertAlmostEqual(knee, 200e-12, delta=2e-12)

    def test_no_regeneration_raises(self):
        t = numpy.arange(0, 1e-9, 1e-12)
        with self.assertRaises(ValueError):
            noise_spectra.time_constants(t, 2e6 * (t + 50e-12), 5e-3)

    def test_bad_waveform_raises(self):
        t = numpy.arange(0, 1e-9, 1e-12)
        d = latch(t, 2e6, 250e-12, 35e-12, 50e-12)
        for name, time, difference in [("sign", t, -d), ("length", t[:-1], d), ("order", t[::-1], d),
                                       ("nan", t, numpy.where(t > 5e-10, numpy.nan, d))]:
            with self.subTest(name), self.assertRaises(ValueError):
                noise_spectra.time_constants(time, difference, 5e-3)


class ReadSpectraTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "spectrum.txt"

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines):
        self.path.write_text("\n".join(lines) + "\n")

    def good_lines(self):
        return [f" {f:.6e}\t {9e-8:.6e}\t {f:.6e}\t {1e-8:.6e}" for f in decades(1e3, 1e9, 5)]

    def test_reads_wrdata_pairs(self):
        self.write(self.good_lines())
        frequency, output, source = noise_spectra.read_spectra(self.path)
        self.assertEqual(frequency.size, 31)
        self.assertAlmostEqual(noise_spectra.low_frequency_gain(output, source), 9.0)

    def test_missing_file_raises(self):
        with self.assertRaisesRegex(ValueError, "missing"):
            noise_spectra.read_spectra(self.path)

    def test_garbled_input_raises(self):
        good = self.good_lines()
        cases = {"text": good[:3] + ["Error: no such vector onoise_spectrum"] + good[4:],
                 "columns": good[:3] + [" 1e5 2e-8 1e5"] + good[4:],
                 "frequencies differ": good[:3] + [" 1e5 2e-8 2e5 1e-9"] + good[4:],
                 "falling frequency": list(reversed(good)),
                 "negative density": good[:3] + [" 1e5 -2e-8 1e5 1e-9"] + good[4:],
                 "nan": good[:3] + [" 1e5 nan 1e5 1e-9"] + good[4:],
                 "one line": good[:1],
                 "empty": []}
        for name, lines in cases.items():
            with self.subTest(name):
                self.write(lines)
                with self.assertRaises(ValueError):
                    noise_spectra.read_spectra(self.path)

    def test_bad_numbers_raise(self):
        f = decades(1e3, 1e9, 5)
        density = numpy.full(f.size, 1e-8)
        for call in (lambda: noise_spectra.rms(f, density[:-1]),
                     lambda: noise_spectra.rms(f, None),
                     lambda: noise_spectra.low_frequency_gain(numpy.zeros(3), numpy.ones(3)),
                     lambda: noise_spectra.windowed_rms(f, density, 0, 35e-12),
                     lambda: noise_spectra.windowed_rms(f, numpy.zeros(f.size), 250e-12, 35e-12),
                     lambda: noise_spectra.root_sum_square(1e-6, -1e-6)):
            with self.subTest(call=call), self.assertRaises(ValueError):
                call()


if __name__ == "__main__":
    unittest.main()
