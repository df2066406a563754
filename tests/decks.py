import glob
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from figures import read_values  # noqa: E402

EXPECT = re.compile(r"^\*\s*expect:\s*(.*)$")


def expectations(path):
    rules = []
    with open(path) as handle:
        for line in handle:
            match = EXPECT.match(line.strip())
            if match:
                rules += match.group(1).split()
    return rules


def check(rule, values):
    name, _, wanted = rule.partition("=")
    if name not in values:
        return f"{name} was not printed"
    value = values[name]
    if ".." in wanted:
        low, high = (float(x) for x in wanted.split(".."))
        ok = low <= value <= high
    else:
        ok = value == float(wanted)
    return None if ok else f"{name} = {value:g}, expected {wanted}"


def main():
    root = os.path.join(os.path.dirname(__file__), "..")
    decks = sorted(glob.glob(os.path.join(root, "tests", "cases", "*.sp")))
    passed = failed = 0
    for deck in decks:
        rules = expectations(deck)
        if not rules:
            continue
        # each deck runs in a folder of its own, as a sign-off run does, with the
        # project's folders linked in for its includes
        with tempfile.TemporaryDirectory() as folder:
            for name in ("benches", "build", "circuits", "rtl", "tests"):
                os.symlink(os.path.abspath(os.path.join(root, name)), os.path.join(folder, name))
            run = subprocess.run(["ngspice", "-b", os.path.relpath(deck, root)], cwd=folder,
                                 capture_output=True, text=True, timeout=600)
        values = read_values(run.stdout)
        # any ngspice error voids a run, as in sign-off
        values["ngspice_errors"] = sum(line.startswith("Error") for line in (run.stdout + run.stderr).splitlines())
        values["exit"] = run.returncode
        for default in ("ngspice_errors=0", "exit=0"):
            if not any(rule.startswith(default.split("=")[0] + "=") for rule in rules):
                rules.append(default)
        problems = [p for p in (check(rule, values) for rule in rules) if p]
        name = os.path.basename(deck)
        if problems:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(problems))
        else:
            passed += 1
            print(f"ok   {name}")
    print(f"decks: {passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
