import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")

# benches/figures.py is imported by the same name elsewhere
spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


class Slacks(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.sta_slacks(text("flow_sta_slow.txt")), (17.9171, 0.2707))
        self.assertEqual(flow.sta_slacks(text("flow_sta_fast.txt")), (19.1991, 0.1292))

    def test_negative_kept(self):
        self.assertEqual(flow.sta_slacks(text("flow_sta_negative.txt")), (-0.3125, -0.0480))

    def test_worst_setup_slow_hold_fast(self):
        slow = ("slow", text("flow_sta_slow.txt"))
        fast = ("fast", text("flow_sta_fast.txt"))
        self.assertEqual(flow.worst_slacks([slow, fast]), (17.9171, 0.1292))
        self.assertEqual(flow.worst_slacks([fast, slow]), (17.9171, 0.1292))

    def test_worst_both_at_one_corner(self):
        good = ("good", text("flow_sta_slow.txt"))
        bad = ("bad", text("flow_sta_negative.txt"))
        self.assertEqual(flow.worst_slacks([good, bad]), (-0.3125, -0.0480))
        self.assertEqual(flow.worst_slacks([bad, good]), (-0.3125, -0.0480))

    def test_garbled_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.sta_slacks(text("flow_sta_garbled.txt"))
        with self.assertRaises(flow.ReportError):
            flow.sta_slacks(text("flow_sta_slow.txt").replace("17.9171\n", "17.9I71\n"))

    def test_missing_line_fails(self):
        without_hold = text("flow_sta_slow.txt").replace("worst slack min 0.2707\n", "")
        with self.assertRaises(flow.ReportError):
            flow.sta_slacks(without_hold)
        with self.assertRaises(flow.ReportError):
            flow.sta_slacks("")
        with self.assertRaises(flow.ReportError):
            flow.worst_slacks([])

    def test_two_runs_in_one_report_fail(self):
        with self.assertRaises(flow.ReportError):
            flow.sta_slacks(text("flow_sta_slow.txt") + text("flow_sta_fast.txt"))

    def test_unannotated_net_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.sta_slacks(text("flow_sta_unannotated.txt"))


class Violations(unittest.TestCase):
    def test_drc_and_antennas(self):
        log = text("flow_route.txt")
        self.assertEqual(flow.drc_count(text("flow_drc.txt"), log), 3)
        self.assertEqual(flow.antenna_count(log), 2)

    def test_clean_route(self):
        log = text("flow_route.txt").replace("violations = 3.", "violations = 0.")
        log = log.replace("Found 2 net violations.", "Found 0 net violations.")
        self.assertEqual(flow.drc_count("", log), 0)
        self.assertEqual(flow.antenna_count(log), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(flow.ReportError):
            flow.drc_count("", text("flow_route.txt"))

    def test_no_routing_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.drc_count("", "")
        with self.assertRaises(flow.ReportError):
            flow.antenna_count("")

    def test_antenna_check_before_last_routing_fails(self):
        log = text("flow_route.txt") + "[INFO DRT-0199]   Number of violations = 0.\n"
        with self.assertRaises(flow.ReportError):
            flow.antenna_count(log)


class Command(unittest.TestCase):
    def arguments(self, drc="flow_drc.txt"):
        return ["--sta", case("flow_sta_slow.txt"), case("flow_sta_negative.txt"),
                "--drc", case(drc), "--route-log", case("flow_route.txt")]

    def test_three_figures(self):
        result = run(*self.arguments())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["setup_slack_ns = -0.3125", "hold_slack_ns = -0.0480", "violations = 5"])

    def test_missing_report_fails(self):
        result = run(*self.arguments(drc="flow_drc_absent.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_empty_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = os.path.join(folder, "empty.rpt")
            open(empty, "w").close()
            result = run("--sta", empty, "--drc", case("flow_drc.txt"),
                         "--route-log", case("flow_route.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
