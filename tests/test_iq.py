import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import iq  # noqa: E402
from figures import FigureError  # noqa: E402


class GainTrim(unittest.TestCase):
    def test_units(self):
        self.assertEqual(iq.gtrim_units(0), 32)
        self.assertEqual(iq.gtrim_units(31), 63)
        self.assertEqual(iq.gtrim_units(32), 65)
        self.assertEqual(iq.gtrim_units(63), 158)

    def test_ratio_by_hand(self):
        # 3300 Ohm units: Q at code 0 has 103.125 Ohm, I at 63 has 20.886 Ohm
        expected = 20 * math.log10((1000 + 3300 / 158) / (1000 + 3300 / 32))
        self.assertAlmostEqual(iq.trim_ratio_db(0, 3300), expected, places=12)
        self.assertAlmostEqual(iq.trim_ratio_db(63, 3300), -expected, places=12)
        self.assertAlmostEqual(iq.trim_ratio_db(0, 3300), -0.673, delta=0.001)

    def test_ratio_rises_with_code(self):
        ratios = [iq.trim_ratio_db(code, 3300) for code in range(64)]
        self.assertTrue(all(b > a for a, b in zip(ratios, ratios[1:])))

    def test_unit_from_span_inverts(self):
        for unit in (2500.0, 3300.0, 4800.0):
            span = iq.trim_ratio_db(63, unit) - iq.trim_ratio_db(0, unit)
            self.assertAlmostEqual(iq.unit_from_span(span), unit, delta=1e-6 * unit)

    def test_impossible_span_fails(self):
        for span in (0.0, -1.5, 8.0, float("nan")):
            with self.assertRaises(FigureError):
                iq.unit_from_span(span)


class Searches(unittest.TestCase):
    def test_search_finds_the_last_code_that_keeps(self):
        for target in (0, 1, 22, 37, 63):
            self.assertEqual(iq.search(6, lambda code: code <= target), target)

    def test_gain_code_cancels_the_mismatch(self):
        unit = 3300
        for true_code in (5, 31, 32, 47):
            # Q is low by what the trim gives between mid-scale and true_code plus half a step
            half = (iq.trim_ratio_db(true_code + 1, unit) - iq.trim_ratio_db(true_code, unit)) / 2
            pretrim = iq.trim_ratio_db(iq.GAIN_MID, unit) - iq.trim_ratio_db(true_code, unit) - half
            self.assertEqual(iq.gain_code(pretrim, unit), true_code)

    def test_gain_code_direction(self):
        # Q louder than I needs a lower code, Q quieter a higher one
        self.assertLess(iq.gain_code(0.3, 3300), iq.GAIN_MID)
        self.assertGreater(iq.gain_code(-0.3, 3300), iq.GAIN_MID)

    def test_phase_code(self):
        # Q leading by 0.45 degrees with 0.1 degree steps needs 4.5 more codes of lag
        self.assertEqual(iq.phase_code(0.45, 0.1), 20)
        self.assertEqual(iq.phase_code(-0.45, 0.1), 11)
        self.assertEqual(iq.phase_code(5.0, 0.1), 31)
        self.assertEqual(iq.phase_code(-5.0, 0.1), 0)


class ImageRejection(unittest.TestCase):
    def test_known_values(self):
        # 0.1 dB and 0.5 degrees give 42.8 dB, worked by hand; a perfect pair rejects without limit
        self.assertAlmostEqual(iq.image_rejection_db(0.1, 0.5), 42.83, delta=0.02)
        self.assertAlmostEqual(iq.image_rejection_db(0.0, 1.0), 41.2, delta=0.1)
        self.assertAlmostEqual(iq.image_rejection_db(1.0, 0.0), 24.8, delta=0.1)
        self.assertEqual(iq.image_rejection_db(0.0, 0.0), 300.0)

    def test_sign_does_not_matter(self):
        self.assertAlmostEqual(iq.image_rejection_db(-0.2, 0.3), iq.image_rejection_db(0.2, -0.3), delta=0.01)


class Range(unittest.TestCase):
    def test_codes_off_the_ends(self):
        good = [(30, 15)] * 6
        self.assertTrue(iq.in_range(good, 1.5, 0.07))
        self.assertFalse(iq.in_range(good[:5] + [(63, 15)], 1.5, 0.07))
        self.assertFalse(iq.in_range([(0, 15)] + good[1:], 1.5, 0.07))
        self.assertFalse(iq.in_range(good[:5] + [(30, 31)], 1.5, 0.07))
        self.assertFalse(iq.in_range([(30, 0)] + good[1:], 1.5, 0.07))

    def test_trim_sizes(self):
        good = [(30, 15)] * 6
        self.assertFalse(iq.in_range(good, 0.7, 0.07))
        self.assertFalse(iq.in_range(good, 3.1, 0.07))
        self.assertFalse(iq.in_range(good, 1.5, 0.03))
        self.assertFalse(iq.in_range(good, 1.5, 0.15))
        self.assertFalse(iq.in_range(good, 1.5, -0.07))


class Trimmed(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_columns(self):
        path = self.write(" 1e6 0.05 1e6 0.01\n 2e6 -0.06 2e6 0.02\n")
        self.assertEqual(iq.read_trimmed(path), [(1e6, 0.05, 0.01), (2e6, -0.06, 0.02)])

    def test_garbled_fails(self):
        for text in (" 1e6 0.05 1e6\n 2e6 0.06 2e6 0.02\n", " 1e6 0.05 1e6 x\n 2e6 0.06 2e6 0.02\n", " 1e6 0.05 1e6 0.01\n"):
            with self.assertRaises(FigureError):
                iq.read_trimmed(self.write(text))


class ChannelsWork(unittest.TestCase):
    POINTS = [("held_g0", 0), ("held_g5", 5)]

    def values(self, **changes):
        values = {"own_q_held_g0_db": 0.1, "own_i_held_g0_db": -0.1, "ocm_q_held_g0_mv": 20, "ocm_i_held_g0_mv": -20,
                  "own_q_held_g5_db": 30.2, "own_i_held_g5_db": 29.9, "ocm_q_held_g5_mv": 19, "ocm_i_held_g5_mv": 21}
        values.update(changes)
        return values

    def test_working_pair(self):
        self.assertTrue(iq.channels_work(self.values(), self.POINTS))

    def test_gain_a_setting_off(self):
        # 30 dB measured at the 0 dB setting, in either channel
        self.assertFalse(iq.channels_work(self.values(own_q_held_g0_db=30.1), self.POINTS))
        self.assertFalse(iq.channels_work(self.values(own_i_held_g0_db=30.1), self.POINTS))
        # half the gain in dB at 30 dB, a railed stage
        self.assertFalse(iq.channels_work(self.values(own_i_held_g5_db=15.0), self.POINTS))

    def test_common_mode_off_either_side(self):
        self.assertFalse(iq.channels_work(self.values(ocm_q_held_g5_mv=101), self.POINTS))
        self.assertFalse(iq.channels_work(self.values(ocm_i_held_g0_mv=-101), self.POINTS))
        self.assertTrue(iq.channels_work(self.values(ocm_i_held_g0_mv=-99), self.POINTS))

    def test_missing_figure_fails_even_after_a_miss(self):
        values = self.values(own_q_held_g0_db=30.1)
        del values["ocm_i_held_g5_mv"]
        with self.assertRaises(FigureError):
            iq.channels_work(values, self.POINTS)

    def test_departures_known_values(self):
        # I's gain at 30 dB is 0.2 dB short of 30.1; I's common mode at 0 dB is 20 mV below
        gain, common = iq.departures(self.values(own_i_held_g5_db=29.9), self.POINTS)
        self.assertAlmostEqual(gain, 0.2, places=9)
        self.assertEqual(common, 21)
        gain, common = iq.departures(self.values(ocm_q_held_g0_mv=-35, own_q_held_g0_db=-0.4), self.POINTS)
        self.assertAlmostEqual(gain, 0.4, places=9)
        self.assertEqual(common, 35)


if __name__ == "__main__":
    unittest.main()
