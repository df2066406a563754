import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402


def two_pole_probe(freq, k0=1000.0, p1=1e5, p2=1e8, yx=1e-4, yy=1e-3):
    # what a Tian probe reads on a unilateral loop whose gain is K / (Yx + Yy)
    s = 1j * freq
    k = k0 * (yx + yy) / ((1 + s / p1) * (1 + s / p2))
    a = -yx / (k + yx + yy)
    b = yy * a
    c = 1 / (k + yx + yy)
    d = yy * c - 1
    return a, b, c, d


def write_probe(path, **loop):
    with open(path, "w") as handle:
        for n in range(801):
            f = 10 ** (3 + n / 100)
            row = []
            for value in two_pole_probe(f, **loop):
                row += [f, value.real, value.imag]
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


class GainSteps(unittest.TestCase):
    def test_exact_steps(self):
        values = {f"gain_g{g}": 6.0 * g + 0.1 for g in range(6)}
        figures_out = figures.gain_steps(values)
        self.assertAlmostEqual(figures_out["step_error_db"], 0.0, places=9)
        self.assertAlmostEqual(figures_out["gain30_db"], 30.1, places=9)

    def test_worst_first_step(self):
        gains = [0.0, 6.25, 12.3, 18.3, 24.3, 30.3]
        values = {f"gain_g{g}": x for g, x in enumerate(gains)}
        self.assertAlmostEqual(figures.gain_steps(values)["step_error_db"], 0.25, places=9)

    def test_worst_last_step(self):
        gains = [0.0, 6.05, 12.1, 18.15, 24.2, 29.9]
        values = {f"gain_g{g}": x for g, x in enumerate(gains)}
        self.assertAlmostEqual(figures.gain_steps(values)["step_error_db"], 0.3, places=9)

    def test_short_step_counts(self):
        # a step of 3 dB (a ratio of 1.41, not 2) is 3 dB off
        gains = [0.0, 3.0, 9.0, 15.0, 21.0, 27.0]
        values = {f"gain_g{g}": x for g, x in enumerate(gains)}
        self.assertAlmostEqual(figures.gain_steps(values)["step_error_db"], 3.0, places=9)

    def test_missing_setting_fails(self):
        values = {f"gain_g{g}": 6.0 * g for g in range(6) if g != 3}
        with self.assertRaises(figures.FigureError):
            figures.gain_steps(values)

    def test_garbled_line_fails(self):
        text = "\n".join(f"gain_g{g} = {6 * g}" for g in range(5)) + "\ngain_g5 = 3O.1\n"
        with self.assertRaises(figures.FigureError):
            figures.gain_steps(figures.read_values(text))

    def test_nan_fails(self):
        values = {f"gain_g{g}": 6.0 * g for g in range(6)}
        values["gain_g2"] = float("nan")
        with self.assertRaises(figures.FigureError):
            figures.gain_steps(values)


class LoopMargin(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def test_two_pole_loop(self):
        # 1000 / ((1 + s/p1)(1 + s/p2)) with p2 = 1000 p1 crosses at 0.786 p2
        write_probe(self.path("loop_g0_cm.txt"))
        expected = 90 - math.degrees(math.atan(0.78615))
        self.assertAlmostEqual(figures.loop_margins([self.path("loop_g0_cm.txt")])["pm_deg"], expected, delta=0.3)

    def test_double_gain_moves_margin(self):
        write_probe(self.path("loop_g0_cm.txt"), k0=2000.0)
        margin = figures.loop_margins([self.path("loop_g0_cm.txt")])["pm_deg"]
        self.assertLess(margin, 45.0)
        self.assertGreater(margin, 30.0)

    def test_worst_in_either_order(self):
        write_probe(self.path("loop_g0_cm.txt"), p2=3e8)
        write_probe(self.path("loop_g5_cm.txt"), p2=5e7)
        worst = figures.loop_margins([self.path("loop_g5_cm.txt")])["pm_deg"]
        both = [self.path("loop_g0_cm.txt"), self.path("loop_g5_cm.txt")]
        self.assertAlmostEqual(figures.loop_margins(both)["pm_deg"], worst, places=9)
        self.assertAlmostEqual(figures.loop_margins(both[::-1])["pm_deg"], worst, places=9)
        write_probe(self.path("loop_g0_cm.txt"), p2=5e7)
        write_probe(self.path("loop_g5_cm.txt"), p2=3e8)
        self.assertAlmostEqual(figures.loop_margins(both)["pm_deg"], worst, places=9)

    def test_positive_feedback_has_negative_margin(self):
        write_probe(self.path("loop_g0_cm.txt"), k0=-1000.0)
        self.assertLess(figures.loop_margins([self.path("loop_g0_cm.txt")])["pm_deg"], 0.0)

    def test_no_crossing_fails(self):
        write_probe(self.path("loop_g0_cm.txt"), k0=0.5)
        with self.assertRaises(figures.FigureError):
            figures.loop_margins([self.path("loop_g0_cm.txt")])

    def test_garbled_file_fails(self):
        write_probe(self.path("loop_g0_cm.txt"))
        with open(self.path("loop_g0_cm.txt"), "a") as handle:
            handle.write("1e12 0.5 nan?\n")
        with self.assertRaises(figures.FigureError):
            figures.loop_margins([self.path("loop_g0_cm.txt")])

    def test_bad_name_fails(self):
        write_probe(self.path("loop_g0_h-1.txt"))
        with self.assertRaises(figures.FigureError):
            figures.loop_margins([self.path("loop_g0_h-1.txt")])

    def test_no_files_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.loop_margins([])


class Distortion(unittest.TestCase):
    def wave(self, third, periods=2.0, points=2000, amplitude=0.2):
        f = 2e6
        times = [2e-6 + periods / f * n / points for n in range(points + 1)]
        samples = [amplitude * math.sin(2 * math.pi * f * t) + third * amplitude * math.sin(6 * math.pi * f * t + 0.3)
                   + 0.01 for t in times]
        return times, samples, f

    def test_one_percent_third(self):
        self.assertAlmostEqual(figures.thd(*self.wave(0.01))["thd_dbc"], -40.0, delta=0.05)

    def test_two_percent_third(self):
        self.assertAlmostEqual(figures.thd(*self.wave(0.02))["thd_dbc"], -33.98, delta=0.05)

    def test_amplitude(self):
        self.assertAlmostEqual(figures.thd(*self.wave(0.0, amplitude=0.2))["fundamental_vpk"], 0.2, delta=1e-4)

    def test_partial_period_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.thd(*self.wave(0.01, periods=1.5))

    def test_silence_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.thd(*self.wave(0.0, amplitude=0.0))

    def test_garbled_wave_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("1e-9 0.1\n2e-9 0.1 0.2\n")
        try:
            with self.assertRaises(figures.FigureError):
                figures.read_wave(handle.name)
        finally:
            os.unlink(handle.name)


def pair_gains(offset_db=0.0):
    return {f"gain_{channel}_code{code}_g{g}": 6.0 * g + offset_db
            for channel in figures.CHANNELS for code in figures.TRIM_ENDS for g in range(6)}


class PairGainSteps(unittest.TestCase):
    def test_exact_steps(self):
        values = pair_gains(-0.4)
        values.update({f"gain_q_code63_g{g}": 6.0 * g + 0.3 for g in range(6)})
        figures_out = figures.pair_gain_steps(values)
        self.assertAlmostEqual(figures_out["step_error_db"], 0.0, places=9)
        self.assertAlmostEqual(figures_out["gain30_q_code63_db"], 30.3, places=9)
        self.assertAlmostEqual(figures_out["gain30_i_code63_db"], 29.6, places=9)

    def test_worst_in_either_order(self):
        values = pair_gains()
        values["gain_i_code0_g2"] = 12.2
        values["gain_q_code63_g5"] = 29.75
        self.assertAlmostEqual(figures.pair_gain_steps(values)["step_error_db"], 0.25, places=9)
        values = pair_gains()
        values["gain_i_code0_g5"] = 29.75
        values["gain_q_code63_g2"] = 12.2
        figures_out = figures.pair_gain_steps(values)
        self.assertAlmostEqual(figures_out["step_error_db"], 0.25, places=9)
        self.assertAlmostEqual(figures_out["step_error_q_code63_db"], 0.2, places=9)

    def test_short_step_counts(self):
        values = pair_gains()
        values.update({f"gain_q_code0_g{g}": 3.0 * g for g in range(6)})
        self.assertAlmostEqual(figures.pair_gain_steps(values)["step_error_db"], 3.0, places=9)

    def test_falling_gain_counts(self):
        values = pair_gains()
        values.update({f"gain_i_code63_g{g}": 30.0 - 6.0 * g for g in range(6)})
        self.assertAlmostEqual(figures.pair_gain_steps(values)["step_error_db"], 12.0, places=9)

    def test_missing_end_fails(self):
        values = pair_gains()
        del values["gain_q_code63_g4"]
        with self.assertRaises(figures.FigureError):
            figures.pair_gain_steps(values)

    def test_garbled_line_fails(self):
        text = "\n".join(f"{name} = {value}" for name, value in pair_gains().items())
        text = text.replace("gain_i_code0_g2 = 12.0", "gain_i_code0_g2 = 1l.9")
        with self.assertRaises(figures.FigureError):
            figures.pair_gain_steps(figures.read_values(text))


class PairDistortion(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, channel, code, third, points=500):
        f = 2e6
        with open(os.path.join(self.folder.name, f"wave_{channel}_code{code}.txt"), "w") as handle:
            for n in range(points + 1):
                t = 2e-6 + 2 / f * n / points
                v = 0.2 * math.sin(2 * math.pi * f * t) + third * 0.2 * math.sin(6 * math.pi * f * t + 0.3)
                handle.write(f"{t:.9e} {v:.9e}\n")

    def write_all(self, thirds):
        for (channel, code), third in zip([(c, k) for c in figures.CHANNELS for k in figures.TRIM_ENDS], thirds):
            self.write(channel, code, third)

    def test_worst_in_either_order(self):
        self.write_all([0.01, 0.002, 0.002, 0.005])
        figures_out = figures.pair_thd(self.folder.name, 2e6)
        self.assertAlmostEqual(figures_out["thd_dbc"], -40.0, delta=0.05)
        self.assertAlmostEqual(figures_out["thd_q_code63_dbc"], -46.02, delta=0.05)
        self.write_all([0.005, 0.002, 0.002, 0.01])
        figures_out = figures.pair_thd(self.folder.name, 2e6)
        self.assertAlmostEqual(figures_out["thd_dbc"], -40.0, delta=0.05)
        self.assertAlmostEqual(figures_out["thd_i_code0_dbc"], -46.02, delta=0.05)

    def test_double_third(self):
        self.write_all([0.002, 0.02, 0.002, 0.002])
        figures_out = figures.pair_thd(self.folder.name, 2e6)
        self.assertAlmostEqual(figures_out["thd_dbc"], -33.98, delta=0.05)
        self.assertAlmostEqual(figures_out["fundamental_i_code63_vpk"], 0.2, delta=1e-3)

    def test_missing_record_fails(self):
        self.write_all([0.01, 0.01, 0.01])
        with self.assertRaises(figures.FigureError):
            figures.pair_thd(self.folder.name, 2e6)

    def test_garbled_record_fails(self):
        self.write_all([0.01] * 4)
        with open(os.path.join(self.folder.name, "wave_q_code0.txt"), "a") as handle:
            handle.write("3e-6 0.1 0.2\n")
        with self.assertRaises(figures.FigureError):
            figures.pair_thd(self.folder.name, 2e6)

    def test_command_line(self):
        self.write_all([0.01] * 4)
        with open(os.path.join(self.folder.name, "run.log"), "w") as handle:
            handle.write("tone_hz = 2e6\n")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(figures.main(["figures.py", "pair_thd", self.folder.name]), 0)
            os.unlink(os.path.join(self.folder.name, "wave_i_code63.txt"))
            self.assertEqual(figures.main(["figures.py", "pair_thd", self.folder.name]), 1)
        self.assertIn("thd_dbc = -40", printed.getvalue())


class CommandLine(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(figures.main(["figures.py", "gain", folder]), 1)

    def test_pair_gain_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(figures.main(["figures.py", "pair_gain", folder]), 1)

    def test_unknown_figure_fails(self):
        self.assertEqual(figures.main(["figures.py", "noise"]), 2)


if __name__ == "__main__":
    unittest.main()
