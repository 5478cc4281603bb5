#!/usr/bin/env python3
"""Back-end reference tests"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import make_backend_vectors as vectors  # noqa: E402
from model.backend import (  # noqa: E402
    CODE_MAX, TEMPERATURE_MAX, n_sum, read_constants, temperature_code)

SLOPE = 614400
OFFSET = 279552
N_SUM = 3126250


# Formulas with one slip each
def flipped_trim(code, trim, slope, offset, n_conv=2500):
    divisor = n_sum(n_conv) * 8192 - trim * code
    return min(TEMPERATURE_MAX, slope * code * 8192 // divisor - offset)


def rounded(code, trim, slope, offset, n_conv=2500):
    divisor = n_sum(n_conv) * 8192 + trim * code
    return min(TEMPERATURE_MAX, (slope * code * 8192 + divisor // 2) // divisor - offset)


def short_sum(code, trim, slope, offset, n_conv=2500):
    return temperature_code(code, trim, slope, offset, n_conv - 1)


class KnownAnswers(unittest.TestCase):

    def test_sum(self):
        self.assertEqual(n_sum(2500), N_SUM)

    def test_half_scale(self):
        # mu = 0.5 gives 600 * 0.5 - 273 = 27 degC
        self.assertEqual(temperature_code(N_SUM // 2, 0, SLOPE, OFFSET), 27 * 1024)

    def test_trim(self):
        # k = 1/8 at mu = 0.5 gives 614400 * 8/17 - 279552 = 9577.4, and k = -1/8 gives
        # 614400 * 8/15 - 279552 = 48128 exactly
        self.assertEqual(temperature_code(N_SUM // 2, 1024, SLOPE, OFFSET), 9577)
        self.assertEqual(temperature_code(N_SUM // 2, -1024, SLOPE, OFFSET), 48128)
        self.assertEqual(temperature_code(N_SUM // 2 + 1, -1024, SLOPE, OFFSET), 48128)

    def test_zero_code(self):
        self.assertEqual(temperature_code(0, 2047, SLOPE, OFFSET), -OFFSET)

    def test_floor_of_negative_result(self):
        # 614400 / 3126250 = 0.1965 LSB, so code 1 gives floor(0.1965) - OFFSET
        self.assertEqual(temperature_code(1, 0, SLOPE, OFFSET), -OFFSET)
        self.assertEqual(temperature_code(6, 0, SLOPE, OFFSET), 1 - OFFSET)

    def test_saturation(self):
        self.assertEqual(temperature_code(CODE_MAX, -2048, SLOPE, OFFSET), TEMPERATURE_MAX)
        self.assertEqual(temperature_code(CODE_MAX, 0, 1, 10 ** 7), -(1 << 19))

    def test_small_conversion(self):
        # N_sum = 10 for 4 cycles: code 5 is mu = 0.5
        self.assertEqual(temperature_code(5, 0, SLOPE, OFFSET, n_conv=4), 27 * 1024)
        self.assertEqual(temperature_code(CODE_MAX, -2048, SLOPE, OFFSET, n_conv=4),
                         TEMPERATURE_MAX)

    def test_range(self):
        for code, trim in ((-1, 0), (CODE_MAX + 1, 0), (0, -2049), (0, 2048)):
            with self.assertRaises(ValueError):
                temperature_code(code, trim, SLOPE, OFFSET)
        with self.assertRaises(ValueError):
            temperature_code(1, 0, 0, OFFSET)


class Vectors(unittest.TestCase):

    def setUp(self):
        self.slope, self.offset = read_constants()
        self.rows = vectors.vectors(self.slope, self.offset)

    def test_reference_agrees(self):
        print(f"\n  {len(self.rows)} vectors at slope {self.slope}, offset {self.offset}")
        self.assertEqual(vectors.check(self.rows, self.slope, self.offset), [])

    def test_wrong_formulas_are_caught(self):
        for formula in (flipped_trim, rounded, short_sum):
            rows = vectors.vectors(self.slope, self.offset, formula=formula)
            problems = vectors.check(rows, self.slope, self.offset)
            print(f"\n  {formula.__name__}: {len(problems)} vectors caught")
            self.assertGreater(len(problems), 0, formula.__name__)

    def test_coverage(self):
        total = n_sum(vectors.N_CONV)
        codes = {code for code, _, _ in self.rows}
        trims = {trim for _, trim, _ in self.rows}
        self.assertGreaterEqual(len(self.rows), 200)
        self.assertTrue({0, total - 1, CODE_MAX} <= codes)
        self.assertTrue({-2048, 0, 2047} <= trims)
        for mu in (0.43, 0.70):
            self.assertTrue(any(abs(code / total - mu) < 1e-6 for code in codes), mu)
        self.assertIn(TEMPERATURE_MAX, {temperature for _, _, temperature in self.rows})

    def test_committed_vectors_are_current(self):
        text = vectors.render(self.rows, self.slope, self.offset)
        self.assertEqual(vectors.VECTORS.read_text(encoding="utf-8"), text,
                         "rerun tests/make_backend_vectors.py")


class Constants(unittest.TestCase):

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "constants.svh"
            path.write_text(text, encoding="utf-8")
            return read_constants(path)

    def test_committed_header(self):
        slope, offset = read_constants()
        self.assertGreater(slope, 0)
        self.assertIsInstance(offset, int)

    def test_values(self):
        text = "`define HIMTHERM_SLOPE 614401\n`define HIMTHERM_OFFSET -3  // below zero\n"
        self.assertEqual(self.read(text), (614401, -3))

    def test_missing_file(self):
        with self.assertRaises(OSError):
            read_constants(ROOT / "build" / "nokit" / "constants.svh")

    def test_garbled(self):
        for text in ("`define HIMTHERM_SLOPE 6144o0\n`define HIMTHERM_OFFSET 279552\n",
                     "`define HIMTHERM_SLOPE\n`define HIMTHERM_OFFSET 279552\n",
                     "`define HIMTHERM_SLOPE 614400\n",
                     "`define HIMTHERM_SLOPE 0\n`define HIMTHERM_OFFSET 279552\n",
                     "`define HIMTHERM_SLOPE 614400\n`define HIMTHERM_SLOPE 614400\n"
                     "`define HIMTHERM_OFFSET 279552\n",
                     ""):
            with self.subTest(text=text), self.assertRaises(ValueError):
                self.read(text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
