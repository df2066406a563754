import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import records  # noqa: E402


def staircase(lsb_ua=0.05, step_ua=0.01):
    rows = []
    for k in range(-700, 701):
        current = k * step_ua
        code = min(255, max(0, math.floor(127.5 - current / lsb_ua)))
        rows.append([current, code])
    return rows


class Spread(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "offset200.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_spread(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "# generated\nsample,code,offset_mv,step_25c_mv\n"
                                      "1,120,4,3.0\n2,130,-4,3.4\n3,125,0,3.2\n")
            result = records.spread(path)
        self.assertEqual(result["samples"], 3)
        self.assertAlmostEqual(result["code_sigma"], 5.0)
        self.assertAlmostEqual(result["drift_sigma_mv"], math.sqrt(16 - 3.2 ** 2 / 12))
        self.assertAlmostEqual(result["scale_sigma"], 0.2 / 3.2)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "sample,code,offset_mv\n1,120,4\n2,130,-4\n")
            with self.assertRaises(records.RecordError):
                records.spread(path)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "sample,code,offset_mv,step_25c_mv\n1,120,4,3.0\n2,x,-4,3.4\n")
            with self.assertRaises(records.RecordError):
                records.spread(path)


class RangeSummary(unittest.TestCase):
    def test_ideal_staircase(self):
        summary = records.range_summary(staircase())
        self.assertEqual(summary["reached"], 256)
        self.assertTrue(summary["monotonic"])
        self.assertAlmostEqual(summary["lsb_na"], 50, delta=0.5)
        self.assertLess(summary["line_error_lsb"], 0.7)

    def test_rows_in_any_order(self):
        self.assertEqual(records.range_summary(staircase()[::-1]), records.range_summary(staircase()))

    def test_missing_codes_and_a_step_back(self):
        rows = staircase(step_ua=0.1)
        rows[300][1] = rows[300][1] - 3
        summary = records.range_summary(rows)
        self.assertLess(summary["reached"], 256)
        self.assertFalse(summary["monotonic"])
        self.assertGreater(summary["line_error_lsb"], 2)


class YieldSummary(unittest.TestCase):
    def test_counts(self):
        summary = records.yield_summary([5, -25, 19.9, 1, -3], [100, 120, 140, 255, 0])
        self.assertEqual(summary["within"], 2)
        self.assertEqual(summary["railed"], 2)
        self.assertAlmostEqual(summary["share"], 0.4)
        self.assertEqual(summary["worst_mv"], -25)

    def test_worst_in_both_orders(self):
        self.assertEqual(records.yield_summary([30, -2], [100, 100])["worst_mv"], 30)
        self.assertEqual(records.yield_summary([-2, 30], [100, 100])["worst_mv"], 30)


class OutputNoise(unittest.TestCase):
    def write(self, root, text):
        folder = os.path.join(root, "spec", "noise", "ss_hot")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(text)

    def test_known_noise(self):
        with tempfile.TemporaryDirectory() as root:
            self.write(root, "in_rms_na = 64.686\nout_rms_uv = 4560.3\n")
            self.assertAlmostEqual(records.output_noise_mv(root, "ss_hot"), 4.5603)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as root:
            self.write(root, "in_rms_na = 64.686\nout_rms_uv = nothing\n")
            with self.assertRaises(records.RecordError):
                records.output_noise_mv(root, "ss_hot")

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(records.RecordError):
                records.output_noise_mv(root, "ss_hot")


class Table(unittest.TestCase):
    def test_header_skipped(self):
        self.assertEqual(records.read_table("iin_ua code vod_mv\n1.5 97 -0.1\n", 3), [[1.5, 97, -0.1]])

    def test_nothing_fails(self):
        with self.assertRaises(records.RecordError):
            records.read_table("iin_ua code vod_mv\n", 3)


if __name__ == "__main__":
    unittest.main()
