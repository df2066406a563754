import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import offset  # noqa: E402
import pair_offset  # noqa: E402
import runs  # noqa: E402
from figures import FigureError  # noqa: E402


def listing(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Nodesets(unittest.TestCase):
    def test_nodes_inside_subcircuits(self):
        path = listing("outp = 9.0e-01\n"
                       "xchain.xloops.xpga1.d1p = 7.3128282350e-01\n"
                       "vdd#branch = -2.7e-03\n"
                       "xchain.xloops.xdac.xbit3.dbar = 1.8\n"
                       "xchain.xloops.xpga2.s2n = -1.5e-02\n")
        try:
            lines = runs.nodesets(path, re.compile(r"\.xbit\d\.dbar$"))
        finally:
            os.unlink(path)
        self.assertEqual(lines, [".nodeset v(xchain.xloops.xpga1.d1p)=0.7312828235",
                                 ".nodeset v(xchain.xloops.xpga2.s2n)=-0.015"])

    def test_garbled_value_fails(self):
        path = listing("xchain.xloops.xpga1.d1p = 0.73\nxchain.xloops.xpga1.d1n = nan(ind)x\n")
        try:
            with self.assertRaises(FigureError):
                runs.nodesets(path)
        finally:
            os.unlink(path)

    def test_unreadable_line_fails(self):
        path = listing("xchain.xloops.xpga1.d1p = 0.73\nNo. of Data Rows : 1\n")
        try:
            with self.assertRaises(FigureError):
                runs.nodesets(path)
        finally:
            os.unlink(path)

    def test_no_inner_node_fails(self):
        path = listing("outp = 0.9\noutn = 0.9\n")
        try:
            with self.assertRaises(FigureError):
                runs.nodesets(path)
        finally:
            os.unlink(path)

    def test_missing_listing_fails(self):
        with self.assertRaises(OSError):
            runs.nodesets("/nonexistent/nodes.txt")


class SignoffRun(unittest.TestCase):
    def test_missing_environment_fails(self):
        saved = {name: os.environ.pop(name, None) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        try:
            os.environ["SIGNOFF_DIR"] = tempfile.gettempdir()
            with self.assertRaises(FigureError):
                runs.signoff_run()
        finally:
            os.environ.pop("SIGNOFF_DIR", None)
            for name, value in saved.items():
                if value is not None:
                    os.environ[name] = value


class SameSample(unittest.TestCase):
    def test_within_tolerance(self):
        offset.same_sample(64.3386, 64.3386, "search")
        offset.same_sample(64.3386, 64.6, "search")
        offset.same_sample(-64.6, -64.3386, "held")

    def test_another_circuit_fails_either_way(self):
        with self.assertRaises(FigureError):
            offset.same_sample(64.3, 65.0, "search")
        with self.assertRaises(FigureError):
            offset.same_sample(65.0, 64.3, "search")
        with self.assertRaises(FigureError):
            offset.same_sample(3.0, -3.0, "held")


class Worse(unittest.TestCase):
    def test_larger_magnitude_keeps_sign(self):
        self.assertEqual(pair_offset.worse(-12.0, 4.0), -12.0)
        self.assertEqual(pair_offset.worse(4.0, -12.0), -12.0)
        self.assertEqual(pair_offset.worse(2.5, -1.0), 2.5)
        self.assertEqual(pair_offset.worse(-1.0, 2.5), 2.5)


if __name__ == "__main__":
    unittest.main()
