import argparse
import collections
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")  # as signoff reads them


# name: its image and log in the run folder; plusargs: one for each channel's parameter file
Bench = collections.namedtuple("Bench", "name top sources parameters plusargs")

CHANNEL = Bench("logic", "logic_tb",
                ["rtl/control.sv", "model/varbic_model.sv", "model/varbic_chip.sv", "benches/logic_tb.sv"],
                "model/typical.txt", ["parameters"])
PAIR = Bench("logic_iq", "logic_iq_tb",
             ["rtl/control.sv", "rtl/control_iq.sv", "model/varbic_model.sv", "model/varbic_pair_chip.sv",
              "benches/logic_iq_tb.sv"],
             "model/typical_pair.txt", ["parameters_i", "parameters_q"])


class BenchError(Exception):
    pass


def read_figures(text):
    """Both figures of the bench's output, and its other lines (the failed checks)."""
    found = {}
    messages = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            messages.append(line)
            continue
        name, value = match[1], match[2]
        if name not in FIGURES:
            raise BenchError(f"unexpected figure line from the bench: {line}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {' or '.join(missing)} line")
    return found, messages


def run(folder, bench=CHANNEL, parameters=None):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{bench.name}.vvp")
    iverilog = os.environ.get("IVERILOG", "iverilog")
    vvp = os.environ.get("VVP", "vvp")

    # COMPILE
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", os.path.join(ROOT, "benches"), "-s", bench.top,
               "-o", image]
    compiled = subprocess.run(command + [os.path.join(ROOT, source) for source in bench.sources],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")

    # SIMULATE
    # The bench ends with exit code 0 whatever it found, so any other code means it could not run.
    parameters = os.path.abspath(parameters) if parameters else os.path.join(ROOT, bench.parameters)
    plusargs = [f"+{plusarg}={parameters}" for plusarg in bench.plusargs]
    done = subprocess.run([vvp, "-n", image, *plusargs], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{bench.name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise BenchError(f"vvp failed with exit code {done.returncode}")
    return read_figures(done.stdout)


def main():
    parser = argparse.ArgumentParser(description="Self-checking logic bench around the chain model, in Icarus.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, $SIGNOFF_DIR under signoff")
    parser.add_argument("--check", action="store_true", help="exit 1 unless both figures are 0")
    parser.add_argument("--pair", action="store_true", help="the I/Q pair's logic around two channel models")
    parser.add_argument("--parameters", metavar="FILE",
                        help=f"parameter file of every channel, {CHANNEL.parameters} or {PAIR.parameters} if not given")
    arguments = parser.parse_args()
    if not arguments.folder:
        sys.exit("logic.py: no folder given and SIGNOFF_DIR is not set")
    try:
        found, messages = run(arguments.folder, PAIR if arguments.pair else CHANNEL, arguments.parameters)
    except (BenchError, OSError) as error:
        sys.exit(f"logic.py: {error}")
    for line in messages:
        print(line)
    for name in FIGURES:
        print(f"{name} = {found[name]}")

    # Under signoff the figures carry the verdict, and --check makes them the exit code for make.
    if arguments.check and any(found.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
