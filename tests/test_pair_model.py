import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pair_model  # noqa: E402
from figures import FigureError, read_values  # noqa: E402
from model import INPUT_HZ, PIN_CAPACITANCE, TEST_CURRENT  # noqa: E402

UNIT = 1 / 3700  # one gain trim branch, S
IDEAL_PAIR = os.path.join(HERE, "cases", "pair_model_ideal.txt")
IDEAL_CHAIN = os.path.join(HERE, "cases", "model_ideal.txt")


def branch_units(code):
    low = code & 31
    return 32 + low if code < 32 else 65 + 3 * low


def ideal_conductance(codes=pair_model.GAIN_CODES):
    return {code: UNIT * branch_units(code) for code in codes}


class InputResistance(unittest.TestCase):
    def across(self, r_in):
        parallel = 2 * r_in * 2000 / (2 * r_in + 2000)
        return parallel * TEST_CURRENT, -parallel * TEST_CURRENT

    def test_known_answer(self):
        self.assertAlmostEqual(pair_model.input_resistance(*self.across(20.0)), 20.0, places=6)

    def test_swapped_points_fail(self):
        plus, minus = self.across(20.0)
        with self.assertRaises(FigureError):
            pair_model.input_resistance(minus, plus)

    def test_open_input_fails(self):
        with self.assertRaises(FigureError):
            pair_model.input_resistance(2000 * TEST_CURRENT, -2000 * TEST_CURRENT)


class InputInductance(unittest.TestCase):
    def across(self, r_in, l_in):
        omega = 2 * math.pi * INPUT_HZ
        admittance = 1 / 2000 + 1j * omega * PIN_CAPACITANCE / 2 + 1 / (2 * (r_in + 1j * omega * l_in))
        return 1 / admittance

    def test_known_answer(self):
        across = self.across(1.0, 400e-9)
        self.assertAlmostEqual(pair_model.input_inductance(across.real, across.imag) / 400e-9, 1, places=6)

    def test_capacitive_input_is_negative(self):
        omega = 2 * math.pi * INPUT_HZ
        across = self.across(1.0, -1 / (omega ** 2 * 1e-12))
        self.assertLess(pair_model.input_inductance(across.real, across.imag), 0)

    def test_no_voltage_fails(self):
        with self.assertRaises(FigureError):
            pair_model.input_inductance(0.0, 0.0)


class GainTrim(unittest.TestCase):
    def test_branches_of_an_ideal_trim(self):
        parameters = pair_model.gain_trim_parameters(ideal_conductance())
        self.assertAlmostEqual(parameters["g_base"] / UNIT, 32)
        self.assertAlmostEqual(parameters["g_bit3"] / UNIT, 8)
        self.assertAlmostEqual(parameters["g_bit5"] / UNIT, 33)
        self.assertAlmostEqual(parameters["g_extra4"] / UNIT, 32)

    def test_resistance_at_every_code(self):
        parameters = pair_model.gain_trim_parameters(ideal_conductance())
        for code in range(64):
            self.assertAlmostEqual(pair_model.trim_resistance(parameters, code) * UNIT * branch_units(code), 1)

    def test_swapped_bits_are_seen(self):
        conductance = ideal_conductance()
        conductance[8], conductance[16] = conductance[16], conductance[8]
        parameters = pair_model.gain_trim_parameters(conductance)
        self.assertAlmostEqual(parameters["g_bit3"] / UNIT, 16)

    def test_missing_code_fails(self):
        conductance = ideal_conductance()
        del conductance[33]
        with self.assertRaises(FigureError):
            pair_model.gain_trim_parameters(conductance)

    def test_dead_branch_fails(self):
        conductance = ideal_conductance()
        conductance[4] = conductance[0]
        with self.assertRaises(FigureError):
            pair_model.gain_trim_parameters(conductance)


class PhaseTrim(unittest.TestCase):
    def capacitance(self, unit=10e-15, off=12e-15):
        return {code: off + unit * code for code in pair_model.PHASE_CODES + pair_model.PHASE_CHECK_CODES}

    def test_bits_and_sum(self):
        measured = self.capacitance()
        parameters = pair_model.phase_trim_parameters(measured)
        self.assertAlmostEqual(parameters["c_trim_bit4"] / 160e-15, 1)
        self.assertAlmostEqual(pair_model.trim_capacitance(parameters, 21) / measured[21], 1)

    def test_missing_code_fails(self):
        measured = self.capacitance()
        del measured[16]
        with self.assertRaises(FigureError):
            pair_model.phase_trim_parameters(measured)


class FitError(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(pair_model.fit_error_pct({1: 1.02, 2: 0.99}, {1: 1.0, 2: 1.0}), 2.0)
        self.assertAlmostEqual(pair_model.fit_error_pct({1: 0.99, 2: 1.02}, {1: 1.0, 2: 1.0}), 2.0)

    def test_unpaired_fails(self):
        with self.assertRaises(FigureError):
            pair_model.fit_error_pct({1: 1.0}, {2: 1.0})


class TrimSteps(unittest.TestCase):
    def values(self, curve, kind="phase", unit="deg"):
        return {f"{kind}_code{code}_{unit}": value for code, value in enumerate(curve)}

    def test_falling_phase(self):
        curve = [1.0 - 0.07 * code for code in range(32)]
        curve[9] -= 0.03
        largest, smallest = pair_model.trim_steps(self.values(curve), "phase", 32, "deg", rising=False)
        self.assertAlmostEqual(largest, 0.10)
        self.assertAlmostEqual(smallest, 0.04)

    def test_flat_step_is_zero(self):
        curve = [1.0 - 0.07 * code for code in range(32)]
        curve[8] = curve[7]
        _, smallest = pair_model.trim_steps(self.values(curve), "phase", 32, "deg", rising=False)
        self.assertAlmostEqual(smallest, 0.0)

    def test_wrong_direction_is_negative(self):
        curve = [0.02 * code for code in range(64)]
        largest, smallest = pair_model.trim_steps(self.values(curve, "gain", "db"), "gain", 64, "db", rising=False)
        self.assertLess(largest, 0)
        self.assertAlmostEqual(smallest, -0.02)

    def test_missing_code_fails(self):
        values = self.values([0.02 * code for code in range(64)], "gain", "db")
        del values["gain_code40_db"]
        with self.assertRaises(FigureError):
            pair_model.trim_steps(values, "gain", 64, "db", rising=True)


class Linear(unittest.TestCase):
    def search(self, own_q=30.0, ocm=5.0, gain_step=None, phase_step=0.55):
        if gain_step is None:
            unit = pair_model.unit_from_span(pair_model.NOMINAL_GAIN_SPAN_DB)
            gain_step = pair_model.trim_ratio_db(48, unit) - pair_model.trim_ratio_db(32, unit)
        return {
            "own_q_g5_db": own_q, "own_i_g5_db": 30.1, "ocm_q_g5_mv": ocm, "ocm_i_g5_mv": 4.0,
            "gain_trial_g5_w32": 0.1, "gain_trial_g5_w16": 0.1 + gain_step,
            "phase_trial_g5_w16": -0.3, "phase_trial_g5_w8": -0.3 + phase_step,
        }

    def test_working(self):
        self.assertTrue(pair_model.linear(self.search(), 5, 40, 20))

    def test_railed_output(self):
        self.assertFalse(pair_model.linear(self.search(ocm=150.0), 5, 40, 20))

    def test_dead_channel(self):
        self.assertFalse(pair_model.linear(self.search(own_q=-20.0), 5, 40, 20))

    def test_stuck_trims(self):
        self.assertFalse(pair_model.linear(self.search(gain_step=0.0), 5, 40, 20))
        self.assertFalse(pair_model.linear(self.search(phase_step=2.0), 5, 40, 20))

    def test_missing_figure_fails(self):
        search = self.search()
        del search["ocm_i_g5_mv"]
        with self.assertRaises(FigureError):
            pair_model.linear(search, 5, 40, 20)


class Imbalance(unittest.TestCase):
    def test_tone_adds_to_q(self):
        lines = pair_model.imbalance_lines()
        extra = float(lines.split("iimb_q inn_q inp_q dc 0 ac ")[1].split()[0])
        self.assertAlmostEqual(20 * math.log10(1 + extra), pair_model.Q_SCALE_DB, places=6)
        self.assertIn("cimb_qp outp_q 0 1e-13", lines)
        self.assertIn("cimb_qn outn_q 0 1e-13", lines)


class PairModel(unittest.TestCase):
    """The pair model's trims against their equations, with the ideal parameters of the case file."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="pair_model_")
        cls.image = os.path.join(cls.folder, "pair_trim.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "pair_trim_tb", "-o", cls.image]
                       + [os.path.join(ROOT, source) for source in pair_model.SOURCES], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, path_i, path_q, *options):
        return subprocess.run(["vvp", "-n", self.image, f"+parameters_i={path_i}", f"+parameters_q={path_q}",
                               *options], cwd=self.folder, capture_output=True, text=True)

    def values(self, *options):
        result = self.run_model(IDEAL_PAIR, IDEAL_PAIR, *options)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return read_values(result.stdout)

    def test_gain_trim_is_the_divider(self):
        values = self.values("+steps")

        def divider(code):
            return 2000 / (2000 + 2 * (1 / (UNIT * branch_units(code)) + 10))

        for code in (0, 20, 31, 32, 63):
            expected = 20 * math.log10(divider(code) / divider(63 - code))
            self.assertAlmostEqual(values[f"gain_code{code}_db"], expected, places=4)

    def test_phase_trim_is_the_output_pole(self):
        values = self.values("+steps")
        omega = 2 * math.pi * 10e6

        def lag(code):
            tau = 1 / (2 * math.pi * 70e6) + 1000 * (12e-15 + 10e-15 * code)
            return math.degrees(math.atan(omega * tau))

        for code in (0, 9, 16, 31):
            self.assertAlmostEqual(values[f"phase_code{code}_deg"], lag(31 - code) - lag(code), places=5)

    def test_search_finds_the_stated_imbalance(self):
        # Q 0.3 dB up and 100 fF more: the gain code lands where the divider takes 0.3 dB off Q,
        # and the phase code where Q's trim has 10 units less than I's, 10 f(2p - 31) = -100 f
        values = self.values("+q_scale=1.035142167", "+c_extra_q=1e-13")
        for setting in range(6):
            self.assertIn(values[f"gain_code_g{setting}"], (17, 18))
            self.assertEqual(values[f"phase_code_g{setting}"], 10)

    def test_chain_parameters_alone_fail(self):
        result = self.run_model(IDEAL_PAIR, IDEAL_CHAIN, "+steps")
        self.assertIn("parameters missing", result.stdout + result.stderr)

    def test_missing_file_fails(self):
        result = self.run_model(IDEAL_PAIR, os.path.join(self.folder, "none.txt"), "+steps")
        self.assertIn("cannot open", result.stdout + result.stderr)


class Main(unittest.TestCase):
    """The bench's main steps with the simulations replaced by known figures."""

    def run_main(self, transistor_phase):
        search = {"gain_code_g5": 18, "phase_code_g5": transistor_phase, "own_q_g5_db": 30.0,
                  "own_i_g5_db": 30.1, "ocm_q_g5_mv": 4.0, "ocm_i_g5_mv": 4.0, "gain_trial_g5_w32": 0.3,
                  "gain_trial_g5_w16": -0.05, "phase_trial_g5_w16": -0.45, "phase_trial_g5_w8": 0.1}
        model = {"gain_code_g5": 18, "phase_code_g5": 9, "pretrim_gain_g5_db": 0.31, "pretrim_phase_g5_deg": -0.38}
        saved = {name: getattr(pair_model, name) for name in ("characterise", "trims", "Runner", "model_steps",
                                                              "model_codes")}

        class Runner:
            def __init__(self, root, folder):
                self.root, self.folder = root, folder

            def spice(self, name, deck):
                return search

        pair_model.characterise = lambda runner, header, netlist, vdd: ({"a1_x1": 1.0}, {}, {})
        pair_model.trims = lambda runner, header, netlist, vdd, runs: ({"g_base": 0.01}, {})
        pair_model.Runner = Runner
        pair_model.model_steps = lambda runner, path_i, path_q: {"gain_step_max_db": 0.03}
        pair_model.model_codes = lambda runner, path_i, path_q: model
        environment = {"SIGNOFF_DIR": tempfile.mkdtemp(), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                       "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
        saved_environment = dict(os.environ)
        os.environ.update(environment)
        printed = []
        try:
            import builtins
            original = builtins.print
            builtins.print = lambda *args, **kwargs: printed.append(" ".join(str(a) for a in args))
            try:
                pair_model.main()
            finally:
                builtins.print = original
        finally:
            for name, value in saved.items():
                setattr(pair_model, name, value)
            os.environ.clear()
            os.environ.update(saved_environment)
            shutil.rmtree(environment["SIGNOFF_DIR"])
        return read_values("\n".join(printed))

    def test_codes_compared(self):
        figures = self.run_main(transistor_phase=12)
        self.assertEqual(figures["code_error_lsb"], 3)
        self.assertEqual(figures["model_phase_code_g5"], 9)
        self.assertEqual(figures["transistor_phase_code_g5"], 12)
        self.assertEqual(figures["linear"], 1)

    def test_equal_codes(self):
        self.assertEqual(self.run_main(transistor_phase=9)["code_error_lsb"], 0)


if __name__ == "__main__":
    unittest.main()
