"""Tests of the SNDR, SFDR and ENOB measurement."""
import math
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import spectrum  # noqa: E402

N = spectrum.POINTS
SAMPLES = numpy.arange(N)
FULL_SCALE = 16.0
IDEAL_SNDR = 6.02 * 5 + 1.76
CYCLES_23M = 943
CYCLES_49M = 2007


def sine(amplitude, cycles, phase=0.3):
    return amplitude * numpy.sin(2 * numpy.pi * cycles * SAMPLES / N + phase)


def quantize(signal):
    """Ideal 5-bit quantizer with transitions at whole LSB, code centres at (c - 15.5) LSB."""
    return numpy.clip(numpy.floor(signal + FULL_SCALE), 0, 31)


def fitted_sndr(record, cycles):
    """SNDR from a least-squares sine fit in time, which equals the FFT figure for a coherent record."""
    phase = 2 * numpy.pi * cycles * SAMPLES / N
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones(N)])
    coefficients = numpy.linalg.lstsq(basis, record, rcond=None)[0]
    residual = record - basis @ coefficients
    signal = (coefficients[0] ** 2 + coefficients[1] ** 2) / 2
    return 10 * math.log10(signal / numpy.mean(residual ** 2))


class CoherentCyclesTest(unittest.TestCase):

    def test_project_frequencies(self):
        # 23 MHz is 942.08 cycles and 49 MHz is 2007.04 cycles of 4096 at 100 MS/s
        self.assertEqual(spectrum.coherent_cycles(23e6, 100e6), CYCLES_23M)
        self.assertEqual(spectrum.coherent_cycles(49e6, 100e6), CYCLES_49M)
        self.assertAlmostEqual(spectrum.coherent_frequency(CYCLES_23M, 100e6), 23.0224609375e6, places=3)

    def test_nearest_odd_either_side(self):
        self.assertEqual(spectrum.coherent_cycles(941.9 / N * 100e6, 100e6), 941)
        self.assertEqual(spectrum.coherent_cycles(942.1 / N * 100e6, 100e6), 943)
        self.assertEqual(spectrum.coherent_cycles(942.0 / N * 100e6, 100e6), 941)
        self.assertEqual(spectrum.coherent_cycles(0.2 / N * 100e6, 100e6), 1)
        self.assertEqual(spectrum.coherent_cycles(2047.9 / N * 100e6, 100e6), 2047)

    def test_bad_frequency_raises(self):
        for frequency, rate in [(0, 100e6), (-23e6, 100e6), (50e6, 100e6), (60e6, 100e6), (numpy.nan, 100e6),
                                (23e6, 0), (23e6, numpy.inf), ("23e6", 100e6), (None, 100e6), (True, 100e6)]:
            with self.subTest(frequency=frequency, rate=rate), self.assertRaises(ValueError):
                spectrum.coherent_cycles(frequency, rate)


class FoldedBinTest(unittest.TestCase):

    def test_harmonics_fold(self):
        self.assertEqual(spectrum.folded_bin(CYCLES_23M, 1), 943)
        self.assertEqual(spectrum.folded_bin(CYCLES_23M, 2), 1886)
        self.assertEqual(spectrum.folded_bin(CYCLES_23M, 3), 4096 - 2829)
        self.assertEqual(spectrum.folded_bin(CYCLES_49M, 2), 4096 - 4014)
        self.assertEqual(spectrum.folded_bin(CYCLES_49M, 3), 6021 - 4096)

    def test_bad_order_raises(self):
        for order in (0, -1, 2.0, None, True):
            with self.assertRaises(ValueError):
                spectrum.folded_bin(CYCLES_23M, order)


class IdealQuantizerTest(unittest.TestCase):

    def check(self, amplitude, cycles):
        record = quantize(sine(amplitude, cycles))
        result = spectrum.measure(record, cycles)
        self.assertAlmostEqual(result["sndr_db"], fitted_sndr(record, cycles), places=6)
        self.assertAlmostEqual(result["enob"], (result["sndr_db"] - 1.76) / 6.02, places=12)
        return result

    def test_full_scale(self):
        for cycles in (CYCLES_23M, CYCLES_49M):
            with self.subTest(cycles=cycles):
                result = self.check(FULL_SCALE, cycles)
                self.assertAlmostEqual(result["sndr_db"], IDEAL_SNDR, delta=0.3)
                self.assertAlmostEqual(result["enob"], 5.0, delta=0.05)
                self.assertGreater(result["sfdr_dbc"], result["sndr_db"])

    def test_half_db_below_full_scale(self):
        amplitude = FULL_SCALE * 10 ** (-0.5 / 20)
        for cycles in (CYCLES_23M, CYCLES_49M):
            with self.subTest(cycles=cycles):
                full = self.check(FULL_SCALE, cycles)["sndr_db"]
                reduced = self.check(amplitude, cycles)["sndr_db"]
                self.assertAlmostEqual(full - reduced, 0.5, delta=0.3)

    def test_half_amplitude_loses_six_db(self):
        full = spectrum.measure(quantize(sine(FULL_SCALE, CYCLES_23M)), CYCLES_23M)["sndr_db"]
        half = spectrum.measure(quantize(sine(FULL_SCALE / 2, CYCLES_23M)), CYCLES_23M)["sndr_db"]
        self.assertAlmostEqual(full - half, 20 * math.log10(2), delta=0.3)

        # Fixed noise without quantization moves by exactly 6.02 dB
        noise = numpy.random.default_rng(5).normal(0, 0.3, N)
        full = spectrum.measure(15.5 + sine(12, CYCLES_23M) + noise, CYCLES_23M)["sndr_db"]
        half = spectrum.measure(15.5 + sine(6, CYCLES_23M) + noise, CYCLES_23M)["sndr_db"]
        self.assertAlmostEqual(full - half, 20 * math.log10(2), delta=0.01)

    def test_inverted_input_keeps_sndr(self):
        for cycles in (CYCLES_23M, CYCLES_49M):
            upright = spectrum.measure(quantize(sine(FULL_SCALE, cycles)), cycles)
            inverted = spectrum.measure(quantize(-sine(FULL_SCALE, cycles)), cycles)
            self.assertAlmostEqual(upright["sndr_db"], inverted["sndr_db"], places=9)
            self.assertAlmostEqual(upright["sfdr_dbc"], inverted["sfdr_dbc"], places=9)

    def test_wrong_cycles_lose_the_signal(self):
        record = quantize(sine(FULL_SCALE, CYCLES_23M))
        self.assertLess(spectrum.measure(record, 941)["sndr_db"], -20)


class SpurTest(unittest.TestCase):

    def record(self, cycles, spurs):
        """Unquantized sine of 15 codes around mid-scale plus spurs given as (bin, dBc)."""
        values = 15.5 + sine(15.0, cycles)
        for position, dbc in spurs:
            values += sine(15.0 * 10 ** (-dbc / 20), position, phase=1.1)
        return values

    def test_one_harmonic(self):
        for cycles in (CYCLES_23M, CYCLES_49M):
            position = spectrum.folded_bin(cycles, 3)
            with self.subTest(cycles=cycles):
                result = spectrum.measure(self.record(cycles, [(position, 45.0)]), cycles)
                self.assertAlmostEqual(result["sfdr_dbc"], 45.0, delta=0.1)
                self.assertAlmostEqual(result["sndr_db"], 45.0, delta=0.1)

    def test_worst_spur_in_either_order(self):
        second = spectrum.folded_bin(CYCLES_49M, 2)
        third = spectrum.folded_bin(CYCLES_49M, 3)
        expected = -10 * math.log10(10 ** (-4.4) + 10 ** (-5.2))
        for spurs in ([(second, 44.0), (third, 52.0)], [(second, 52.0), (third, 44.0)]):
            with self.subTest(spurs=spurs):
                result = spectrum.measure(self.record(CYCLES_49M, spurs), CYCLES_49M)
                self.assertAlmostEqual(result["sfdr_dbc"], 44.0, delta=0.1)
                self.assertAlmostEqual(result["sndr_db"], expected, delta=0.1)

    def test_spur_at_nyquist(self):
        # A tone in bin N/2 has no image, so its power is h^2 rather than h^2/2
        height = 0.05
        values = self.record(CYCLES_23M, []) + height * (-1.0) ** SAMPLES
        expected = 10 * math.log10(15.0 ** 2 / 2 / height ** 2)
        result = spectrum.measure(values, CYCLES_23M)
        self.assertAlmostEqual(result["sfdr_dbc"], expected, delta=0.01)
        self.assertAlmostEqual(result["sndr_db"], expected, delta=0.01)

    def test_dc_is_not_a_spur(self):
        low = spectrum.measure(self.record(CYCLES_23M, [(5, 40.0)]) - 0.3, CYCLES_23M)
        high = spectrum.measure(self.record(CYCLES_23M, [(5, 40.0)]) + 0.3, CYCLES_23M)
        self.assertAlmostEqual(low["sfdr_dbc"], 40.0, delta=0.1)
        self.assertAlmostEqual(high["sfdr_dbc"], 40.0, delta=0.1)


class GarbledRecordTest(unittest.TestCase):

    def test_bad_records_raise(self):
        good = quantize(sine(FULL_SCALE, CYCLES_23M))
        with_nan = good.copy()
        with_nan[100] = numpy.nan
        cases = [None, [], good[:-1], numpy.append(good, 0), good.reshape(2, -1), with_nan, good - 1,
                 good + 1, numpy.where(SAMPLES == 7, numpy.inf, good), ["a"] * N, numpy.full(N, 15.0)]
        for index, record in enumerate(cases):
            with self.subTest(case=index), self.assertRaises(ValueError):
                spectrum.measure(record, CYCLES_23M)

    def test_integer_and_float_codes_agree(self):
        good = quantize(sine(FULL_SCALE, CYCLES_23M))
        as_integers = spectrum.measure(good.astype(int).tolist(), CYCLES_23M)
        as_floats = spectrum.measure(good, CYCLES_23M)
        self.assertEqual(as_integers, as_floats)

    def test_bad_cycles_raise(self):
        good = quantize(sine(FULL_SCALE, CYCLES_23M))
        for cycles in (0, -943, 942, 2048, 2049, 943.0, "943", None, True):
            with self.subTest(cycles=cycles), self.assertRaises(ValueError):
                spectrum.measure(good, cycles)


class ShortRecordTest(unittest.TestCase):

    def test_1024_points(self):
        # 23 MHz is 235.52 cycles and 49 MHz is 501.76 cycles of 1024 at 100 MS/s
        self.assertEqual(spectrum.coherent_cycles(23e6, 100e6, 1024), 235)
        self.assertEqual(spectrum.coherent_cycles(49e6, 100e6, 1024), 501)
        self.assertAlmostEqual(spectrum.coherent_frequency(235, 100e6, 1024), 22.94921875e6, places=3)
        self.assertEqual(spectrum.folded_bin(501, 2, 1024), 1024 - 1002)

        samples = numpy.arange(1024)
        record = numpy.clip(numpy.floor(FULL_SCALE * numpy.sin(2 * numpy.pi * 235 * samples / 1024 + 0.3) + FULL_SCALE), 0, 31)
        result = spectrum.measure(record, 235)
        self.assertAlmostEqual(result["sndr_db"], IDEAL_SNDR, delta=0.5)

        # a spur 40 dB down in a 1024-point record
        values = 15.5 + 15.0 * numpy.sin(2 * numpy.pi * 501 * samples / 1024 + 0.3)
        values += 0.15 * numpy.sin(2 * numpy.pi * 22 * samples / 1024 + 1.1)
        self.assertAlmostEqual(spectrum.measure(values, 501)["sfdr_dbc"], 40.0, delta=0.01)

    def test_bad_lengths_raise(self):
        for points in (1000, 32, 0, -1024, 1024.0, True, None):
            with self.subTest(points=points), self.assertRaises(ValueError):
                spectrum.coherent_cycles(23e6, 100e6, points)
        record = quantize(sine(FULL_SCALE, CYCLES_23M))[:1000]
        with self.assertRaises(ValueError):
            spectrum.measure(record, 235)
        # cycles that fit 4096 points but not 1024
        with self.assertRaises(ValueError):
            spectrum.measure(quantize(sine(FULL_SCALE, CYCLES_23M))[:1024], 943)


if __name__ == "__main__":
    unittest.main()
