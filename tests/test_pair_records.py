import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import pair_records  # noqa: E402

NAMES = [f"pretrim_gain_g{setting}_db" for setting in range(6)] + \
        [f"pretrim_phase_g{setting}_deg" for setting in range(6)]
HEADER = "draw setting gain_code phase_code gain_db phase_deg rejection_db"


def table(rows):
    return "noise before\n" + HEADER + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n"


def draw_rows(number, gain_db=0.02, phase_deg=0.1, rejection_db=55.0, codes=(30, 15)):
    return [[number, setting, codes[0], codes[1], gain_db, phase_deg, rejection_db] for setting in range(6)]


class Pretrim(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "iq200.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = ["# generated", "sample," + ",".join(NAMES)]
            for sample in range(1, 4):
                lines.append(f"{sample}," + ",".join(str(sample * (k + 1)) for k in range(12)))
            samples = pair_records.read_pretrim(self.write(folder, "\n".join(lines) + "\n"))
        self.assertEqual(samples.shape, (3, 12))
        self.assertEqual(samples[2][11], 36.0)
        self.assertEqual(samples[0][6], 7.0)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = "sample," + ",".join(NAMES[:-1]) + "\n1," + ",".join("0" for _ in NAMES[:-1]) + "\n" \
                   + "2," + ",".join("1" for _ in NAMES[:-1]) + "\n"
            with self.assertRaises(pair_records.RecordError):
                pair_records.read_pretrim(self.write(folder, text))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = "sample," + ",".join(NAMES) + "\n1," + ",".join("0" for _ in NAMES) + "\n" \
                   + "2," + ",".join("x" for _ in NAMES) + "\n"
            with self.assertRaises(pair_records.RecordError):
                pair_records.read_pretrim(self.write(folder, text))

    def test_missing_file_fails(self):
        with self.assertRaises(pair_records.RecordError):
            pair_records.read_pretrim("/nonexistent/iq200.csv")


class Draws(unittest.TestCase):
    def test_spread_is_kept(self):
        samples = pair_records.numpy.array([[0.1 * k + 0.2 * ((k * 7 + j) % 5) for j in range(12)] for k in range(50)])
        draws = pair_records.draw(samples, 20000, 1)
        self.assertEqual(draws.shape, (20000, 12))
        for column in (0, 7):
            self.assertAlmostEqual(draws[:, column].std() / samples[:, column].std(ddof=1), 1, delta=0.03)
            self.assertAlmostEqual(draws[:, column].mean(), samples[:, column].mean(), delta=0.05)

    def test_fixed_seed(self):
        samples = pair_records.numpy.array([[float(k + j) for j in range(12)] for k in range(5)])
        self.assertTrue((pair_records.draw(samples, 3, 7) == pair_records.draw(samples, 3, 7)).all())


class Results(unittest.TestCase):
    def test_whole_table(self):
        rows = pair_records.read_results(table(draw_rows(0) + draw_rows(1)), 2)
        self.assertEqual(len(rows), 12)
        self.assertEqual(rows[7][:4], [1, 1, 30, 15])

    def test_short_table_fails(self):
        with self.assertRaises(pair_records.RecordError):
            pair_records.read_results(table(draw_rows(0)[:5]), 1)

    def test_garbled_row_fails(self):
        text = table(draw_rows(0)).replace("55.0", "nan?", 1)
        with self.assertRaises(pair_records.RecordError):
            pair_records.read_results(text, 1)

    def test_no_table_fails(self):
        with self.assertRaises(pair_records.RecordError):
            pair_records.read_results("VCD info\n", 1)


class Summary(unittest.TestCase):
    def test_worst_in_both_orders(self):
        good = draw_rows(0)
        bad = draw_rows(1, gain_db=0.15, phase_deg=0.7, rejection_db=38.0)
        for rows in (good + bad, bad + good):
            result = pair_records.summary(rows)
            self.assertEqual(result["within"], 1)
            self.assertEqual(result["gain_db"], 0.15)
            self.assertEqual(result["phase_deg"], 0.7)
            self.assertEqual(result["rejection_db"], 38.0)

    def test_one_setting_out_fails_the_draw(self):
        rows = draw_rows(0)
        rows[3][5] = 0.51
        self.assertEqual(pair_records.summary(rows)["within"], 0)

    def test_code_at_an_end_fails_the_draw(self):
        rows = draw_rows(0)
        rows[2][2] = 63
        result = pair_records.summary(rows)
        self.assertEqual(result["within"], 0)
        self.assertEqual(result["at_an_end"], 1)
        self.assertEqual(result["gain_codes"], (30, 63))


if __name__ == "__main__":
    unittest.main()
