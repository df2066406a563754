import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import samples  # noqa: E402
from figures import FigureError  # noqa: E402


def sample_run(root, number, text, corner="ss_cold", log="run.log"):
    folder = os.path.join(root, "spec", "offset", f"{corner}_sample_{number}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(text)


class Collect(unittest.TestCase):
    def test_rows_in_sample_order(self):
        with tempfile.TemporaryDirectory() as root:
            sample_run(root, 10, "pretrim_mv = -40.5\noffset_mv = 2\n")
            sample_run(root, 2, "pretrim_mv = 12.25\noffset_mv = -3.5\nnote = x\n")
            sample_run(root, 1, "pretrim_mv = 7\noffset_mv = 0.5\n")
            sample_run(root, 3, "pretrim_mv = 1\noffset_mv = 1\n", corner="ss_hot")
            rows = samples.collect(root, "offset", "ss_cold", ["offset_mv", "pretrim_mv"])
        self.assertEqual(rows, [[1, 0.5, 7.0], [2, -3.5, 12.25], [10, 2.0, -40.5]])

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as root:
            sample_run(root, 1, "pretrim_mv = 7\noffset_mv = 0.5\n")
            sample_run(root, 2, "pretrim_mv = 7\noffset_mv = garbled\n")
            with self.assertRaises(FigureError):
                samples.collect(root, "offset", "ss_cold", ["offset_mv"])

    def test_no_samples_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(FigureError):
                samples.collect(root, "offset", "ss_cold", ["offset_mv"])

    def test_command_bench_log(self):
        with tempfile.TemporaryDirectory() as root:
            sample_run(root, 1, "pretrim_mv = 7\noffset_mv = 0.5\n", log="command.log")
            sample_run(root, 2, "pretrim_mv = 8\noffset_mv = -1.5\n")
            rows = samples.collect(root, "offset", "ss_cold", ["offset_mv"])
        self.assertEqual(rows, [[1, 0.5], [2, -1.5]])

    def test_post_figures_join(self):
        with tempfile.TemporaryDirectory() as root:
            sample_run(root, 1, "gain_g0 = 0.5\n")
            sample_run(root, 1, "step1_db = 5.75\n", log="post.log")
            rows = samples.collect(root, "offset", "ss_cold", ["step1_db", "gain_g0"])
        self.assertEqual(rows, [[1, 5.75, 0.5]])

    def test_two_logs_fail(self):
        with tempfile.TemporaryDirectory() as root:
            sample_run(root, 1, "offset_mv = 0.5\n", log="command.log")
            sample_run(root, 1, "offset_mv = 0.7\n")
            with self.assertRaises(FigureError):
                samples.collect(root, "offset", "ss_cold", ["offset_mv"])

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "spec", "offset", "ss_cold_sample_1"))
            with self.assertRaises(FigureError):
                samples.collect(root, "offset", "ss_cold", ["offset_mv"])


if __name__ == "__main__":
    unittest.main()
