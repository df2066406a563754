import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")
LABEL = "pga1 extracted, other blocks schematic"


class CaseCopy(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = os.path.join(self.folder.name, "plots")
        shutil.copytree(CASES, self.root)

    def tearDown(self):
        self.folder.cleanup()

    def path(self, *parts):
        return os.path.join(self.root, *parts)

    def rewrite(self, path, old, new):
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))


class Response(CaseCopy):
    def test_known_curves(self):
        curves, label = plots.read_response(self.path("response"), "tt")
        self.assertEqual(sorted(curves), [0, 1, 2, 3, 4, 5])
        freqs, gains = curves[3]
        self.assertEqual(freqs, [1e5, 1e6, 1e7])
        self.assertEqual(gains, [18.5, 18.25, 8.5])
        self.assertEqual(label, LABEL)

    def test_missing_setting_fails(self):
        os.remove(self.path("response", "spec", "response", "tt", "response_g4.txt"))
        with self.assertRaises(plots.PlotError):
            plots.read_response(self.path("response"), "tt")

    def test_missing_column_fails(self):
        self.rewrite(self.path("response", "spec", "response", "tt", "response_g2.txt"), "gain_db", "vdb")
        with self.assertRaises(plots.PlotError):
            plots.read_response(self.path("response"), "tt")

    def test_garbled_row_fails(self):
        self.rewrite(self.path("response", "spec", "response", "tt", "response_g0.txt"), "2.5000000000e-01 -2.5", "2.5OOe-01 -2.5")
        with self.assertRaises(plots.PlotError):
            plots.read_response(self.path("response"), "tt")

    def test_other_corner_is_missing(self):
        with self.assertRaises(plots.PlotError):
            plots.read_response(self.path("response"), "ss_hot")


class StepErrors(CaseCopy):
    def test_known_errors_in_row_order(self):
        errors, label = plots.read_step_errors(self.path("gain"))
        self.assertEqual(list(errors), ["ss_cold", "tt"])
        expected = {"tt": [0.1, -0.05, 0.0, 0.02, -0.3], "ss_cold": [-0.25, 0.2, 0.0, 0.0, 0.0]}
        for corner, steps in expected.items():
            for got, want in zip(errors[corner], steps):
                self.assertAlmostEqual(got, want, places=9)
        self.assertEqual(label, LABEL)

    def test_missing_step_fails(self):
        self.rewrite(self.path("gain", "spec", "gain", "tt", "post.log"), "step3_db = 6.0\n", "")
        with self.assertRaises(plots.PlotError):
            plots.read_step_errors(self.path("gain"))

    def test_missing_log_fails(self):
        os.remove(self.path("gain", "spec", "gain", "ss_cold", "post.log"))
        with self.assertRaises(plots.PlotError):
            plots.read_step_errors(self.path("gain"))

    def test_no_step_rows_fails(self):
        self.rewrite(self.path("gain", "spec", "values.csv"), "gain_step,", "gain_steps,")
        with self.assertRaises(plots.PlotError):
            plots.read_step_errors(self.path("gain"))

    def test_missing_value_column_fails(self):
        self.rewrite(self.path("gain", "spec", "values.csv"), "row,where,value,", "row,where,worst,")
        with self.assertRaises(plots.PlotError):
            plots.read_step_errors(self.path("gain"))


class Offsets(CaseCopy):
    def test_known_samples(self):
        corner, before, after, label = plots.read_offsets(self.path("offset"))
        self.assertEqual(corner, "ss_hot")
        self.assertEqual(before, [-50.5, 12.25, 80.0])
        self.assertEqual(after, [3.5, -1.25, 19.0])
        self.assertEqual(label, LABEL)

    def test_missing_sample_fails(self):
        shutil.rmtree(self.path("offset", "spec", "offset", "ss_hot_sample_2"))
        with self.assertRaises(plots.PlotError):
            plots.read_offsets(self.path("offset"))

    def test_missing_figure_fails(self):
        self.rewrite(self.path("offset", "spec", "offset", "ss_hot_sample_3", "run.log"), "offset_mv = 19.0", "offset_mv = nan")
        with self.assertRaises(plots.PlotError):
            plots.read_offsets(self.path("offset"))

    def test_no_sampled_row_fails(self):
        self.rewrite(self.path("offset", "spec", "values.csv"), "mean of 3 samples", "tt")
        with self.assertRaises(plots.PlotError):
            plots.read_offsets(self.path("offset"))


class Trim(CaseCopy):
    def test_known_columns(self):
        data, label = plots.read_trim(self.path("chain"), "tt")
        self.assertEqual(data["time"], [0.0, 3e-6, 6.7e-6, 7.5e-6])
        self.assertEqual(data["trim"], [0.0, 1.8, 1.8, 0.0])
        self.assertEqual(data["trim_done"], [0.0, 0.0, 1.8, 1.8])
        self.assertEqual(data["code"], [0, 128, 97, 98])
        self.assertEqual(data["vod"], [-0.002, 0.095, -0.001, 0.002])
        self.assertEqual(data["inp"], [0.3, 1.2, 1.2, 1.2])
        self.assertEqual(data["inn"], [0.31, 1.21, 1.19, 1.2])
        self.assertEqual(label, LABEL)

    def test_codes_rounded(self):
        path = self.path("chain", "spec", "chain", "tt", "trim_transient.txt")
        self.rewrite(path, "9.7000000000e+01", "9.6999600000e+01")
        data, _ = plots.read_trim(self.path("chain"), "tt")
        self.assertEqual(data["code"], [0, 128, 97, 98])

    def test_short_row_fails(self):
        path = self.path("chain", "spec", "chain", "tt", "trim_transient.txt")
        with open(path, "a") as handle:
            handle.write(" 8e-6 0 8e-6 1.8 8e-6 99 8e-6 0.002 8e-6 1.2\n")
        with self.assertRaises(plots.PlotError):
            plots.read_trim(self.path("chain"), "tt")

    def test_time_columns_differ_fails(self):
        path = self.path("chain", "spec", "chain", "tt", "trim_transient.txt")
        self.rewrite(path, "7.5000000000e-06  2.0000000000e-03", "7.6000000000e-06  2.0000000000e-03")
        with self.assertRaises(plots.PlotError):
            plots.read_trim(self.path("chain"), "tt")

    def test_missing_file_fails(self):
        os.remove(self.path("chain", "spec", "chain", "tt", "trim_transient.txt"))
        with self.assertRaises(plots.PlotError):
            plots.read_trim(self.path("chain"), "tt")


class Netlist(CaseCopy):
    def test_all_schematic(self):
        path = self.path("chain", "spec", "chain", "tt", "cells.spice")
        self.rewrite(path, "* pga1, extracted by Magic\n", "* pga1\n")
        self.assertEqual(plots.netlist_label(os.path.dirname(path)), "schematic")

    def test_missing_cells_fails(self):
        os.remove(self.path("chain", "spec", "chain", "tt", "cells.spice"))
        with self.assertRaises(plots.PlotError):
            plots.read_trim(self.path("chain"), "tt")


class PairSamples(CaseCopy):
    def sample(self, number):
        return self.path("iq", "spec", "iq", f"ss_hot_sample_{number}")

    def test_known_curves(self):
        frequencies, curves = plots.read_iq_sample(self.sample(1))
        self.assertEqual(frequencies, [1e6, 13e6, 25e6])
        self.assertEqual(sorted(curves), [(stage, g) for stage in ("after", "before") for g in range(6)])
        self.assertEqual(curves["after", 3], ([-0.15, 0.01, 0.01], [0.2, 0.1, 0.1]))
        self.assertEqual(curves["before", 3], ([0.3, 0.3, 0.3], [0.4, 0.4, 0.4]))

    def test_missing_file_fails(self):
        os.remove(os.path.join(self.sample(2), "curve_pre_g4.txt"))
        with self.assertRaises(plots.PlotError):
            plots.read_iq_sample(self.sample(2))

    def test_garbled_line_fails(self):
        self.rewrite(os.path.join(self.sample(1), "trimmed_g3.txt"), "-1.5000000000e-01", "-1.5OOOOOOOOOe-01")
        with self.assertRaises(plots.PlotError):
            plots.read_iq_sample(self.sample(1))

    def test_three_columns_fail(self):
        self.rewrite(os.path.join(self.sample(1), "trimmed_g0.txt"), "2.5000000000e+07  1.0000000000e-01 ", "2.5000000000e+07 ")
        with self.assertRaises(plots.PlotError):
            plots.read_iq_sample(self.sample(1))

    def test_other_frequencies_fail(self):
        self.rewrite(os.path.join(self.sample(2), "trimmed_g5.txt"), "1.3000000000e+07", "1.2000000000e+07")
        with self.assertRaises(plots.PlotError):
            plots.read_iq_sample(self.sample(2))


class PairRun(CaseCopy):
    def test_both_samples(self):
        frequencies, runs, label = plots.read_iq_run(self.path("iq"), ["ss_hot"])
        self.assertEqual(frequencies, [1e6, 13e6, 25e6])
        self.assertEqual([number for number, _ in runs["ss_hot"]], [1, 2])
        self.assertEqual(label, "schematic")

    def test_corner_without_samples_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_iq_run(self.path("iq"), ["ss_hot", "ss_cold"])

    def test_incomplete_sample_fails_unless_partial(self):
        os.remove(self.path("iq", "spec", "iq", "ss_hot_sample_1", "trimmed_g5.txt"))
        with self.assertRaises(plots.PlotError):
            plots.read_iq_run(self.path("iq"), ["ss_hot"])
        _, runs, _ = plots.read_iq_run(self.path("iq"), ["ss_hot"], partial=True)
        self.assertEqual([number for number, _ in runs["ss_hot"]], [2])

    def test_gap_in_samples_fails(self):
        os.rename(self.path("iq", "spec", "iq", "ss_hot_sample_2"), self.path("iq", "spec", "iq", "ss_hot_sample_3"))
        with self.assertRaises(plots.PlotError):
            plots.read_iq_run(self.path("iq"), ["ss_hot"])


class PairMatching(CaseCopy):
    def setUp(self):
        super().setUp()
        self.frequencies, runs, _ = plots.read_iq_run(self.path("iq"), ["ss_hot"])
        self.samples = runs["ss_hot"]

    def test_image_rejection_known_answer(self):
        self.assertAlmostEqual(plots.iq.image_rejection_db(0.1, 0.5), 42.8254, places=3)
        self.assertAlmostEqual(plots.iq.image_rejection_db(-0.1, -0.5), 42.8254, places=3)
        ratio, angle = 10 ** (-0.15 / 20), math.radians(0.2)
        expected = 10 * math.log10((1 + 2 * ratio * math.cos(angle) + ratio ** 2)
                                   / (1 - 2 * ratio * math.cos(angle) + ratio ** 2))
        self.assertAlmostEqual(expected, 41.1014, places=3)
        worst, _ = plots.spread(self.samples, "after", plots.iq.image_rejection_db, min, 0.05)
        self.assertAlmostEqual(worst[0], expected, places=9)

    def test_percentile(self):
        self.assertEqual(plots.percentile([4, 1, 3, 2], 0.5), 2.5)
        self.assertAlmostEqual(plots.percentile([0, 10], 0.95), 9.5)
        self.assertAlmostEqual(plots.percentile([10, 0], 0.95), 9.5)

    def test_envelope_in_both_orders(self):
        for samples in (self.samples, self.samples[::-1]):
            gains, _ = plots.spread(samples, "after", plots.gain_mismatch, max, 0.95)
            phases, _ = plots.spread(samples, "after", plots.phase_mismatch, max, 0.95)
            before, _ = plots.spread(samples, "before", plots.gain_mismatch, max, 0.95)
            for got, want in zip(gains + phases + before, [0.15, 0.08, 0.02, 0.45, 0.1, 0.6, 0.3, 0.3, 0.5]):
                self.assertAlmostEqual(got, want, places=12)

    def test_summary(self):
        for samples in (self.samples, self.samples[::-1]):
            summary = plots.iq_summary(self.frequencies, samples)
            self.assertEqual(summary["samples"], 2)
            self.assertAlmostEqual(summary["gain_before_db"], 0.5, places=12)
            self.assertAlmostEqual(summary["phase_before_deg"], 0.4, places=12)
            self.assertAlmostEqual(summary["gain_after_db"], 0.15, places=12)
            self.assertAlmostEqual(summary["phase_after_deg"], 0.6, places=12)
            self.assertAlmostEqual(summary["rejection_db"], 41.1014, places=3)
            self.assertEqual((summary["rejection_hz"], summary["rejection_sample"], summary["rejection_setting"]),
                             (1e6, 1, 3))
            self.assertEqual((summary["within_gain"], summary["within_phase"], summary["within_both"]), (1, 1, 1))


class CommandLine(CaseCopy):
    def arguments(self):
        return ["plots.py", "--response", self.path("response"), "--gain", self.path("gain"),
                "--chain", self.path("chain"), "--offset", self.path("offset"), "--out", self.folder.name]

    def test_pair_alone_needs_no_channel_runs(self):
        arguments = ["plots.py", "--iq", self.path("iq"), "--iq-corners", "ss_cold", "--out", self.folder.name]
        self.assertEqual(plots.main(arguments), 1)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "iq_mismatch.png")))

    def test_channel_runs_go_together(self):
        with self.assertRaises(SystemExit):
            plots.main(["plots.py", "--iq", self.path("iq"), "--gain", self.path("gain")])

    def test_missing_folder_exits_nonzero(self):
        shutil.rmtree(self.path("gain"))
        self.assertEqual(plots.main(self.arguments()), 1)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "gain_response.png")))


if __name__ == "__main__":
    unittest.main()
