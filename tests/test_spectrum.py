import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def reduction(codes, frequencies, reference_hz):
    signal, step_s = spectrum.baseband(np.array(codes), frequencies, reference_hz)
    peak, _, _ = spectrum.peak_power(signal, step_s)
    return -10 * np.log10(peak)


class Reduction(unittest.TestCase):
    def setUp(self):
        self.frequencies = spectrum.read_frequencies(case("spectrum_frequencies.txt"))

    def test_table(self):
        self.assertEqual(self.frequencies.size, 31)
        self.assertAlmostEqual(self.frequencies[10], 1.915e9)

    def test_pure_tone(self):
        codes = [15] * 12000
        self.assertAlmostEqual(reduction(codes, self.frequencies, self.frequencies[15]), 0.0, places=3)

    def test_pure_tone_off_the_reference(self):
        codes = [0] * 12000
        self.assertAlmostEqual(reduction(codes, self.frequencies, self.frequencies[15]), 0.0, places=2)

    def test_two_levels(self):
        # two lines 105 MHz apart, each held half the time for about 8 us: half the power in each
        codes = ([0] * 1000 + [30] * 1000) * 6
        self.assertAlmostEqual(reduction(codes, self.frequencies, self.frequencies[15]), 10 * np.log10(2), delta=0.1)

    def test_record_too_short(self):
        with self.assertRaises(spectrum.SpectrumError):
            reduction([15] * 50, self.frequencies, self.frequencies[15])


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_frequencies(case("no_such_file.txt"))

    def test_garbled_files(self):
        for name in ("spectrum_missing_code.txt", "spectrum_text_field.txt", "spectrum_short_row.txt"):
            with self.subTest(name=name), self.assertRaises(spectrum.SpectrumError):
                spectrum.read_frequencies(case(name))

    def test_garbled_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("15\n16\nx\n", "15\n31\n", ""):
                path = os.path.join(folder, "codes.txt")
                with open(path, "w") as handle:
                    handle.write(text)
                with self.subTest(text=text), self.assertRaises(spectrum.SpectrumError):
                    spectrum.read_codes(path)

    def test_triangle_bounds(self):
        codes = np.array(([15] * 4 + list(range(16, 31)) + [30] * 4 + list(range(29, 15, -1))) * 4)
        self.assertEqual(spectrum.triangle_rises(codes, 15).size, 4)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.triangle_rises(codes, 8)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
