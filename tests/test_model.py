import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
from figures import FigureError  # noqa: E402

IDEAL = os.path.join(HERE, "cases", "model_ideal.txt")


def one_pole(corner_hz, points=200):
    rows = []
    for k in range(points):
        frequency = 1e5 * 10 ** (5 * k / (points - 1))
        rows.append((frequency, 3.0 / math.sqrt(1 + (frequency / corner_hz) ** 2)))
    return rows


def binary_dac(unit=50e-9, weights=(1, 2, 4, 8, 16, 32, 64, 128)):
    zero = -127.5 * unit
    currents = {0: zero, 255: zero + unit * sum(weights)}
    for k, weight in enumerate(weights):
        currents[1 << k] = zero + unit * weight
    return currents


class CornerFrequency(unittest.TestCase):
    def test_one_pole(self):
        self.assertAlmostEqual(model.corner_frequency(one_pole(25e6)) / 25e6, 1, delta=0.01)

    def test_two_poles(self):
        rows = [(f, m / math.sqrt(1 + (f / 25e6) ** 2)) for f, m in one_pole(25e6)]
        # two equal poles: -3 dB at 0.6436 of each
        self.assertAlmostEqual(model.corner_frequency(rows) / (0.6436 * 25e6), 1, delta=0.01)

    def test_order_of_rows(self):
        rows = one_pole(40e6)
        self.assertAlmostEqual(model.corner_frequency(rows[::-1]), model.corner_frequency(rows), delta=1)

    def test_flat_response_fails(self):
        with self.assertRaises(FigureError):
            model.corner_frequency([(f, 1.0) for f, _ in one_pole(1e9)])

    def test_reference_out_of_range_fails(self):
        with self.assertRaises(FigureError):
            model.corner_frequency([(f, m) for f, m in one_pole(25e6) if f > 2e6])


class DacWeights(unittest.TestCase):
    def test_binary(self):
        zero, bits, full, dnl = model.dac_weights(binary_dac())
        self.assertAlmostEqual(zero, -6.375e-6)
        self.assertAlmostEqual(bits[5], 1.6e-6)
        self.assertAlmostEqual(full / 255, 50e-9)
        self.assertLess(dnl, 1e-9)

    def test_swapped_bits(self):
        _, bits, _, dnl = model.dac_weights(binary_dac(weights=(1, 2, 4, 8, 16, 64, 32, 128)))
        self.assertAlmostEqual(bits[5], 3.2e-6)
        self.assertAlmostEqual(dnl, 64, delta=1e-6)

    def test_low_and_high_bit(self):
        # a short bit 6 and a long bit 6 give the same size of error
        _, _, _, low = model.dac_weights(binary_dac(weights=(1, 2, 4, 8, 16, 32, 63, 128)))
        _, _, _, high = model.dac_weights(binary_dac(weights=(1, 2, 4, 8, 16, 32, 65, 128)))
        self.assertAlmostEqual(low, high, delta=0.02)
        self.assertAlmostEqual(low, 1, delta=0.02)

    def test_missing_code_fails(self):
        currents = binary_dac()
        del currents[16]
        with self.assertRaises(FigureError):
            model.dac_weights(currents)

    def test_no_range_fails(self):
        with self.assertRaises(FigureError):
            model.dac_weights({code: 1e-6 for code in binary_dac()})


class SmallMeasures(unittest.TestCase):
    def test_slope_sign(self):
        self.assertAlmostEqual(model.slope(-4e-6, 4e-6, 1e-6), -4)
        self.assertAlmostEqual(model.slope(4e-6, -4e-6, 1e-6), 4)

    def test_linear(self):
        self.assertTrue(model.linear(3.2, -20))
        self.assertTrue(model.linear(1.6, 99))
        self.assertFalse(model.linear(1.5, 0))  # half a code's step
        self.assertFalse(model.linear(6.4, 0))  # two codes' step
        self.assertFalse(model.linear(0.0, 0))  # railed: no step
        self.assertFalse(model.linear(3.2, 101))
        self.assertFalse(model.linear(3.2, -101))

    def test_code_error_both_orders(self):
        self.assertEqual(model.code_error([97, 207], [97, 210]), 3)
        self.assertEqual(model.code_error([100, 207], [97, 207]), 3)

    def test_code_error_unpaired_fails(self):
        with self.assertRaises(FigureError):
            model.code_error([97], [97, 207])
        with self.assertRaises(FigureError):
            model.code_error([], [])

    def test_garbled_ac_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac.txt")
            with open(path, "w") as handle:
                handle.write("1e6 2.0\n1e7 2.0 0.1\n")
            with self.assertRaises(FigureError):
                model.read_ac(path)


class Spice(unittest.TestCase):
    def run_deck(self, deck):
        with tempfile.TemporaryDirectory() as folder:
            return model.Runner(ROOT, folder).spice("deck", deck)

    def test_values_read(self):
        values = self.run_deck("divider\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nlet x = v(a)\necho \"x = $&x\"\n.endc\n.end\n")
        self.assertAlmostEqual(values["x"], 1.0)

    def test_error_fails(self):
        with self.assertRaises(FigureError):
            self.run_deck("broken\nr1 a 0 1k\nxbad a b nosuch\n.control\nop\necho \"x = 1\"\n.endc\n.end\n")


class ModelTrim(unittest.TestCase):
    def trim(self, parameters, currents):
        with tempfile.TemporaryDirectory() as folder:
            return model.Runner(ROOT, folder).verilog(currents, parameters)

    def parameters_with(self, folder, changes):
        lines = []
        with open(IDEAL) as handle:
            for line in handle:
                name = line.split()[0]
                if name in changes:
                    if changes[name] is None:
                        continue
                    line = f"{name} {changes[name]}\n"
                lines.append(line)
        path = os.path.join(folder, "parameters.txt")
        with open(path, "w") as handle:
            handle.writelines(lines)
        return path

    def test_known_codes(self):
        # the last code below the crossing: 1.51 uA is 30.2 codes, -3.03 uA is -60.6
        self.assertEqual(self.trim(IDEAL, [1.51, -3.03, 0.01]), [97, 188, 127])

    def test_range_ends(self):
        self.assertEqual(self.trim(IDEAL, [8.0, -8.0]), [0, 255])

    def test_quantizer_threshold_sign(self):
        # 6.272 mV at 62.72 kOhm is 100 nA, two codes up
        with tempfile.TemporaryDirectory() as folder:
            path = self.parameters_with(folder, {"v_quantizer": 6.272e-3})
            self.assertEqual(self.trim(path, [1.51]), [99])

    def test_missing_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.parameters_with(folder, {"dac_bit3": None})
            with self.assertRaises(FigureError):
                self.trim(path, [1.51])

    def test_garbled_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.parameters_with(folder, {"r2_x8": "sixteen"})
            with self.assertRaises(FigureError):
                self.trim(path, [1.51])

    def test_missing_file_fails(self):
        with self.assertRaises(FigureError):
            self.trim(os.path.join(HERE, "cases", "no_such_parameters.txt"), [1.51])


if __name__ == "__main__":
    unittest.main()
