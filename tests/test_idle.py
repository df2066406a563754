"""The benches that hold the quantizers idle hold the right nodes.

A voltage source on a node name that the circuit does not have makes a new node of
its own and holds nothing, and ngspice says nothing of it. These tests walk each
hold's node path through the bench's instances and the circuits' subcircuits.
"""
import glob
import os
import re
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import iq  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I | re.M)
IDLE = re.compile(r"benches/lib/idle_\w+\.inc$")
HELD_NODES = ("armed", "state")


def logical_lines(text):
    """Netlist lines with their + continuations joined, comments left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits():
    """name -> (ports, instances {name: subcircuit}, nodes) of every subcircuit in circuits/."""
    found = {}
    for path in glob.glob(os.path.join(ROOT, "circuits", "*.spice")):
        current = None
        with open(path) as handle:
            for line in logical_lines(handle.read()):
                words = line.split()
                if words[0].lower() == ".subckt":
                    current = (words[2:], {}, set(words[2:]))
                    found[words[1]] = current
                elif words[0].lower() == ".ends":
                    current = None
                elif current is not None and words[0][0].lower() in "xm":
                    plain = [w for w in words[1:] if "=" not in w]
                    current[2].update(plain[:-1])
                    if words[0][0].lower() == "x":
                        current[1][words[0].lower()] = plain[-1]
    return found


def deck_instances(text, root=ROOT):
    """Top-level instance name -> subcircuit, through the deck's own includes."""
    instances = {}
    for line in logical_lines(text):
        if line.lower().startswith(".include"):
            path = os.path.join(root, line.split()[1])
            if os.path.exists(path) and path.endswith(".inc"):
                with open(path) as handle:
                    instances.update(deck_instances(handle.read(), root))
        elif line[0].lower() == "x":
            plain = [w for w in line.split() if "=" not in w]
            instances[plain[0].lower()] = plain[-1]
    return instances


def resolve(path, instances, cells):
    """The subcircuit whose node the dotted path names, or an error message."""
    parts = path.split(".")
    if parts[0] not in instances:
        return None, f"no instance {parts[0]} in the bench"
    cell = instances[parts[0]]
    for name in parts[1:-1]:
        if cell not in cells:
            return None, f"no subcircuit {cell}"
        if name not in cells[cell][1]:
            return None, f"no instance {name} in {cell}"
        cell = cells[cell][1][name]
    if cell not in cells or parts[-1] not in cells[cell][2]:
        return None, f"no node {parts[-1]} in {cell}"
    return cell, None


def held_paths(include):
    with open(os.path.join(ROOT, include)) as handle:
        return [line.split()[1].lower() for line in logical_lines(handle.read()) if line[0].lower() == "v"]


def problems(text, cells):
    """What is wrong with a bench's holds: each hold names a quantizer's latch node."""
    found = []
    instances = deck_instances(text)
    for include in [i for i in INCLUDE.findall(text) if IDLE.search(i)]:
        paths = held_paths(include)
        if not paths:
            found.append(f"{include} holds nothing")
        for path in paths:
            cell, error = resolve(path, instances, cells)
            if error:
                found.append(f"{include}: {path}: {error}")
            elif cell != "quantizer" or path.rsplit(".", 1)[1] not in HELD_NODES:
                found.append(f"{include}: {path} is not a quantizer's latch node")
    return found


def quantizers(instances, cells):
    """How many quantizers the bench's top-level instances hold."""
    def count(cell):
        if cell == "quantizer":
            return 1
        return sum(count(sub) for sub in cells.get(cell, ((), {}, ()))[1].values())
    return sum(count(cell) for cell in instances.values())


def static_benches():
    """(name, text) of each deck that holds the quantizers' inputs static."""
    benches = []
    for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))):
        with open(path) as handle:
            text = handle.read()
        if "benches/lib/static.inc" in text:
            benches.append((os.path.basename(path), text))
    benches.append(("iq.py", iq.CIRCUIT.format(part="", header="HEADER", netlist="NETLIST", imbalance="")))
    return benches


class Holds(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.cells = subcircuits()

    def test_every_static_bench_holds_each_quantizer(self):
        for name, text in static_benches():
            with self.subTest(bench=name):
                self.assertEqual(problems(text, self.cells), [])
                held = sum(len(held_paths(i)) for i in INCLUDE.findall(text) if IDLE.search(i))
                self.assertEqual(held, 2 * quantizers(deck_instances(text), self.cells))

    def test_chain_hold_on_the_open_chain_is_caught(self):
        text = ".include benches/lib/idle_chain.inc\nxchain vdd 0 a b chain_open\n"
        self.assertEqual(problems(text, self.cells),
                         ["benches/lib/idle_chain.inc: xchain.xloops.xquant.armed: no instance xloops in chain_open",
                          "benches/lib/idle_chain.inc: xchain.xloops.xquant.state: no instance xloops in chain_open"])

    def test_missing_instance_is_caught(self):
        text = ".include benches/lib/idle_pair.inc\n"
        self.assertEqual(len(problems(text, self.cells)), 4)

    def test_node_outside_the_latches_is_caught(self):
        self.assertEqual(resolve("xchain.xquant.nowhere", {"xchain": "chain_open"}, self.cells)[1],
                         "no node nowhere in quantizer")

    def test_pair_holds_two_quantizers(self):
        self.assertEqual(quantizers({"xpair": "pair"}, self.cells), 2)
        self.assertEqual(quantizers({"xchain": "chain"}, self.cells), 1)


if __name__ == "__main__":
    unittest.main()
