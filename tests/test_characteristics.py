import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import characteristics  # noqa: E402


def values_file(folder, lines):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


class ReadValues(unittest.TestCase):
    def test_corners_statistics_and_samples(self):
        with tempfile.TemporaryDirectory() as folder:
            single, samples = characteristics.read_values(values_file(folder, [
                "gain_step,ff_hot,0.1305,dB,schematic",
                'pretrim_spread,"ss_cold, sigma of 40 samples",68.7,mV,schematic',
                "quantizer_offset,ss_hot sample 1,0.2,mV,schematic",
                "quantizer_offset,ss_hot sample 2,-0.6,mV,schematic",
                "model_code,tt,,LSB,",
            ]))
        self.assertEqual(single[("gain_step", "ff_hot")], 0.1305)
        self.assertEqual(single[("pretrim_spread", "ss_cold")], 68.7)
        self.assertEqual(samples[("quantizer_offset", "ss_hot")], [0.2, -0.6])
        self.assertNotIn(("model_code", "tt"), single)

    def test_largest_sample_in_both_orders(self):
        for order in ([0.2, -0.6], [-0.6, 0.2]):
            samples = {("quantizer_offset", "ss_hot"): order}
            self.assertEqual(characteristics.figure({}, samples, ["quantizer_offset"], "ss_hot", "largest"), -0.6)

    def test_least_sample_in_both_orders(self):
        for order in ([41.3, 55.0], [55.0, 41.3]):
            samples = {("iq_image_rejection", "ss_cold"): order}
            self.assertEqual(characteristics.figure({}, samples, ["iq_image_rejection"], "ss_cold", "least"), 41.3)

    def test_pair_table_takes_the_pair_rows(self):
        single = {(rows[0], "tt"): 1.0 for _, rows, *_ in characteristics.PAIR_TABLE}
        text = characteristics.table(single, {}, characteristics.PAIR_TABLE)
        self.assertIn("Model's gain and phase codes less the transistors'", text)
        self.assertNotIn("Trim DAC worst major-carry error", text)
        with self.assertRaises(characteristics.TableError):
            characteristics.table(single, {})

    def test_first_row_that_has_the_corner(self):
        single = {("bandwidth", "ss_hot"): 32.7, ("bandwidth_typical", "tt"): 44.3}
        rows = ["bandwidth", "bandwidth_typical"]
        self.assertEqual(characteristics.figure(single, {}, rows, "tt", None), 44.3)
        self.assertEqual(characteristics.figure(single, {}, rows, "ss_hot", None), 32.7)
        self.assertIsNone(characteristics.figure(single, {}, rows, "ff_cold", None))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(characteristics.TableError):
                characteristics.read_values(values_file(folder, ["gain_step,tt,0.1.3,dB,schematic"]))

    def test_missing_file_fails(self):
        with self.assertRaises(characteristics.TableError):
            characteristics.read_values("/nonexistent/values.csv")

    def test_row_without_figures_fails(self):
        with self.assertRaises(characteristics.TableError):
            characteristics.table({("gain_30db", "tt"): 30.05}, {})


if __name__ == "__main__":
    unittest.main()
