import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

RUNNER = os.path.join(ROOT, "benches", "logic.py")
FAULT = os.path.join(HERE, "faults", "control_search_gain_dropped.patch")
BENCH_FILES = ["rtl/control.sv", "model/varbic_model.sv", "model/varbic_chip.sv", "model/typical.txt",
               "benches/logic_tb.sv", "benches/logic_checks.svh", "benches/logic.py"]
PAIR_FILES = ["rtl/control.sv", "rtl/control_iq.sv", "model/varbic_model.sv", "model/varbic_pair_chip.sv",
              "benches/logic_iq_tb.sv", "benches/logic_checks.svh", "benches/logic.py"]
PAIR_PARAMETERS = "model/typical_pair.txt"


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ReadFigures(unittest.TestCase):
    def test_clean_run(self):
        found, messages = logic.read_figures(case("logic_clean.log"))
        self.assertEqual(found, {"failures": 0, "unknown_outputs": 0})
        self.assertEqual(messages, [])

    def test_failed_checks_read_back(self):
        found, messages = logic.read_figures(case("logic_failed.log"))
        self.assertEqual(found["failures"], 3)
        self.assertEqual(found["unknown_outputs"], 2)
        self.assertEqual(len(messages), 5)
        self.assertTrue(messages[2].startswith("FAIL at 4701 ns"))

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "unknown_outputs"):
            logic.read_figures(case("logic_no_unknown.log"))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "not a count"):
            logic.read_figures(case("logic_garbled.log"))

    def test_figure_twice_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "twice"):
            logic.read_figures(case("logic_twice.log"))

    def test_stray_figure_fails(self):
        with self.assertRaisesRegex(logic.BenchError, "unexpected"):
            logic.read_figures(case("logic_stray.log"))

    def test_empty_output_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.read_figures("")


class Runner(unittest.TestCase):
    """The runner with stand-ins for iverilog and vvp, which print a case and exit as told."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        for tool in ("iverilog", "vvp"):
            path = os.path.join(self.folder, tool)
            with open(path, "w") as handle:
                handle.write(f'#!/bin/sh\n[ -n "$CASE_{tool.upper()}" ] && cat "$CASE_{tool.upper()}"\n'
                             f'exit "${{STATUS_{tool.upper()}:-0}}"\n')
            os.chmod(path, 0o755)
        # vvp needs the image that iverilog wrote, as the real tools do; both note their arguments
        self.call_log = os.path.join(self.folder, "calls")
        with open(os.path.join(self.folder, "vvp"), "w") as handle:
            handle.write(f'#!/bin/sh\necho "vvp $*" >> {self.call_log}\n'
                         '[ -f "$2" ] || { echo "$2: Unable to open input file." >&2; exit 255; }\n'
                         '[ -n "$CASE_VVP" ] && cat "$CASE_VVP"\nexit "${STATUS_VVP:-0}"\n')
        with open(os.path.join(self.folder, "iverilog"), "w") as handle:
            handle.write(f'#!/bin/sh\necho "iverilog $*" >> {self.call_log}\n'
                         'while [ "$1" != "-o" ]; do shift; done\ntouch "$2"\n'
                         'exit "${STATUS_IVERILOG:-0}"\n')

    def run_runner(self, vvp_case="logic_failed.log", options=(), folder=None, **status):
        environment = dict(os.environ, IVERILOG=os.path.join(self.folder, "iverilog"),
                           VVP=os.path.join(self.folder, "vvp"),
                           CASE_VVP=os.path.join(HERE, "cases", vvp_case))
        environment.pop("SIGNOFF_DIR", None)
        environment.update({f"STATUS_{tool.upper()}": str(code) for tool, code in status.items()})
        return subprocess.run([sys.executable, RUNNER, *options, folder or os.path.join(self.folder, "run")],
                              env=environment, capture_output=True, text=True, cwd=self.folder)

    def test_relative_folder(self):
        done = self.run_runner("logic_clean.log", folder="run")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("failures = 0", done.stdout)

    def test_figures_printed(self):
        done = self.run_runner()
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual(lines[-2:], ["failures = 3", "unknown_outputs = 2"])
        self.assertIn("FAIL at 8301 ns, iin 1.50 uA, g 0, first trim: code 96, 97 expected from the transfer", lines)

    def test_check_passes_clean_run(self):
        done = self.run_runner("logic_clean.log", options=["--check"])
        self.assertEqual(done.returncode, 0, done.stderr)

    def test_check_fails_on_failures(self):
        done = self.run_runner(options=["--check"])
        self.assertEqual(done.returncode, 1)
        self.assertIn("failures = 3", done.stdout)

    def test_compile_failure_fails(self):
        done = self.run_runner(iverilog=2)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)

    def test_simulation_failure_fails(self):
        done = self.run_runner(vvp=1)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)

    def test_missing_figure_fails(self):
        done = self.run_runner("logic_no_unknown.log")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)

    def calls(self):
        with open(self.call_log) as handle:
            return [line.split() for line in handle]

    def test_channel_command_lines(self):
        done = self.run_runner("logic_clean.log")
        self.assertEqual(done.returncode, 0, done.stderr)
        iverilog, vvp = self.calls()
        self.assertEqual(iverilog[iverilog.index("-s") + 1], "logic_tb")
        self.assertEqual([os.path.relpath(path, ROOT) for path in iverilog[-4:]],
                         ["rtl/control.sv", "model/varbic_model.sv", "model/varbic_chip.sv", "benches/logic_tb.sv"])
        self.assertEqual(vvp[2:], [os.path.join(self.folder, "run", "logic.vvp"),
                                   "+parameters=" + os.path.join(ROOT, "model", "typical.txt")])

    def test_pair_command_lines(self):
        done = self.run_runner("logic_clean.log", options=["--pair"])
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(), ["failures = 0", "unknown_outputs = 0"])
        iverilog, vvp = self.calls()
        self.assertEqual(iverilog[iverilog.index("-s") + 1], "logic_iq_tb")
        self.assertEqual([os.path.relpath(path, ROOT) for path in iverilog[-5:]], PAIR_FILES[:5])
        parameters = os.path.join(ROOT, PAIR_PARAMETERS)
        self.assertEqual(vvp[2:], [os.path.join(self.folder, "run", "logic_iq.vvp"), "+parameters_i=" + parameters,
                                   "+parameters_q=" + parameters])

    def test_pair_parameters_option(self):
        done = self.run_runner("logic_clean.log", options=["--pair", "--parameters", "estimates.txt"])
        self.assertEqual(done.returncode, 0, done.stderr)
        parameters = os.path.join(os.path.realpath(self.folder), "estimates.txt")
        self.assertEqual(self.calls()[1][-2:], ["+parameters_i=" + parameters, "+parameters_q=" + parameters])

    def test_pair_simulation_failure_fails(self):
        done = self.run_runner(options=["--pair"], vvp=1)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)

    def test_no_folder_fails(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        done = subprocess.run([sys.executable, RUNNER], env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


class Bench(unittest.TestCase):
    """The real bench in Icarus, on a copy of the files that it compiles."""

    def setUp(self):
        self.copy = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.copy)
        for path in BENCH_FILES:
            os.makedirs(os.path.join(self.copy, os.path.dirname(path)), exist_ok=True)
            shutil.copy(os.path.join(ROOT, path), os.path.join(self.copy, path))

    def run_bench(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        return subprocess.run([sys.executable, os.path.join(self.copy, "benches", "logic.py"),
                               os.path.join(self.copy, "run")], env=environment, capture_output=True, text=True)

    def test_missing_parameters_fail(self):
        os.remove(os.path.join(self.copy, "model", "typical.txt"))
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)

    def test_planted_fault_caught(self):
        with open(FAULT) as handle:
            subprocess.run(["patch", "-p1", "-s"], stdin=handle, cwd=self.copy, check=True)
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        found, _ = logic.read_figures(done.stdout)
        self.assertGreater(found["failures"], 0)
        self.assertIn("during the search", done.stdout)


class PairBench(unittest.TestCase):
    """The pair's bench in Icarus, on a copy of the files that it compiles."""

    def setUp(self):
        self.copy = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.copy)
        for path in PAIR_FILES + [PAIR_PARAMETERS]:
            os.makedirs(os.path.join(self.copy, os.path.dirname(path)), exist_ok=True)
            shutil.copy(os.path.join(ROOT, path), os.path.join(self.copy, path))

    def run_bench(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        return subprocess.run([sys.executable, os.path.join(self.copy, "benches", "logic.py"), "--pair",
                               os.path.join(self.copy, "run")], env=environment, capture_output=True, text=True)

    def test_clean_tree_passes(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(), ["failures = 0", "unknown_outputs = 0"])

    def test_missing_parameters_fail(self):
        parameters = os.path.join(self.copy, PAIR_PARAMETERS)
        os.remove(parameters)
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)
        self.assertIn("cannot open " + parameters, done.stderr)

    def test_missing_source_fails(self):
        os.remove(os.path.join(self.copy, "rtl", "control_iq.sv"))
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)
        self.assertIn("iverilog failed", done.stderr)


if __name__ == "__main__":
    unittest.main()
