import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, need  # noqa: E402
from runs import chain_circuit, nodesets, signoff_run  # noqa: E402

# Every operating point of the chain ends in gmin stepping when it starts from
# scratch, so Newton's first try is cut short; KLU is faster per step. The chain
# turns 0.3 uA of error at its input into 20 mV at its output, which the default
# reltol allows on a 300 uA branch, so reltol is ten times tighter; a hundred
# times tighter left some operating points with no solution at all. A 1 TOhm
# shunt on every node holds the nodes that no device holds at DC, with 2 pA at
# most, 4e-5 of one DAC unit.
OPTIONS = "option klu itl1=10 reltol=1e-4 rshunt=1e12"

# The trial codes flip the DAC's bit drivers, so those nodes start free.
DIGITAL = re.compile(r"\.xbit\d\.(dbar|dtrue)$")

# Two runs of one sample solve the same circuit, so the first operating point of
# a later run must land where the first run's did.
SAME_SAMPLE_MV = 0.5

STATE = ("code", "neighbour", "direction", "failed_ops", "step_25c_mv", "ocm_25c_mv", "iref_pin_25c_mv")


def prepare_deck(circuit):
    return circuit.replace("{part}", "operating points from scratch") + f"""
.control
{OPTIONS}
op
let pretrim_mv = 1000*(v(outp)-v(outn))
echo "pretrim_mv = $&pretrim_mv"
print all > nodes_corner.txt
option temp=25
op
let vod_25c_mv = 1000*(v(outp)-v(outn))
echo "vod_25c_mv = $&vod_25c_mv"
print all > nodes_25c.txt
.endc
.end
"""


def search_deck(circuit, setup):
    return circuit.replace("{part}", "search and step at 25 C") + f"""
.include nodes_25c.inc

.control
{OPTIONS}
dc temp 25 25 1
let vod_check_mv = 1000*(v(outp)-v(outn))
echo "vod_check_mv = $&vod_check_mv"
{setup}
set search_temp = 25
.endc

.include benches/lib/search.inc
.include benches/lib/held_25c.inc

.control
""" + "".join(f'echo "{name} = {{${name}}}"\n' for name in STATE) + """.endc
.end
"""


def held_deck(circuit, setup, state):
    settings = "".join(f"set {name} = {state[name]:.10g}\n" for name in STATE)
    return circuit.replace("{part}", "code held at the corner") + f"""
.include nodes_corner.inc

.control
{OPTIONS}
op
let vod_check_mv = 1000*(v(outp)-v(outn))
echo "vod_check_mv = $&vod_check_mv"
{setup}
{settings}.endc

.include benches/lib/held.inc
.end
"""


def same_sample(first_mv, again_mv, run):
    if abs(first_mv - again_mv) > SAME_SAMPLE_MV:
        raise FigureError(f"the {run} run starts at {again_mv:.4g} mV where the first run found {first_mv:.4g} mV, "
                          "so it is not the same circuit")


def write_nodesets(runner, listing, include, skip):
    with open(runner.path(include), "w") as handle:
        handle.write("* solved operating point of the first run, as a starting point\n")
        handle.write("\n".join(nodesets(runner.path(listing), skip)) + "\n")


def prepare(runner, circuit, skip=DIGITAL):
    """Operating points from scratch at the corner and at 25 C, kept as nodesets for the runs that follow.

    The search changes only the DAC code and the held checks only the code and the source, so
    those runs start from these solutions instead of stepping gmin at every point.
    """
    first = runner.spice("prepare", prepare_deck(circuit))
    write_nodesets(runner, "nodes_corner.txt", "nodes_corner.inc", skip)
    write_nodesets(runner, "nodes_25c.txt", "nodes_25c.inc", skip)
    return first


def trimmed(runner, circuit, first, setup="", label=""):
    """Search at 25 C, then the code held at the corner; setup lines run after each run's check."""
    search = runner.spice("search" + label, search_deck(circuit, setup))
    same_sample(need(first, "vod_25c_mv"), need(search, "vod_check_mv"), "search")
    state = {name: need(search, name) for name in STATE}
    held = runner.spice("held" + label, held_deck(circuit, setup, state))
    same_sample(need(first, "pretrim_mv"), need(held, "vod_check_mv"), "held")
    return held


FIGURES = ("code", "iref_pin_25c_mv", "iref_pin_mv", "step_25c_mv", "step_mv", "ocm_25c_mv", "ocm_mv",
           "failed_ops", "linear", "offset_mv", "within", "at_rail", "offset_src1k6_mv", "offset_src2k4_mv")


def main():
    runner, header, netlist = signoff_run()
    circuit = chain_circuit("VARBIC trimmed offset at 30 dB, {part}", header, netlist)
    first = prepare(runner, circuit)
    held = trimmed(runner, circuit, first)
    print(f"pretrim_mv = {need(first, 'pretrim_mv'):.6g}")
    for name in FIGURES:
        print(f"{name} = {need(held, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
