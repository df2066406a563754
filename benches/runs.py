import os
import re
import subprocess

from figures import FigureError, read_values

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

LISTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class Runner:
    """ngspice decks of a command bench, each run in the bench's own folder with signoff's start-up lines."""

    def __init__(self, root, folder):
        self.root = root
        self.folder = folder
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT.format(root=root))

    def spice(self, name, deck):
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                capture_output=True, text=True)
        with open(os.path.join(self.folder, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        text = result.stdout + result.stderr
        if result.returncode != 0:
            raise FigureError(f"ngspice failed on {name}.sp, exit {result.returncode}")
        for line in text.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "singular matrix" in lowered or "timestep too small" in lowered:
                raise FigureError(f"{name}.sp: {line.strip()}")
        return read_values(text)

    def path(self, name):
        return os.path.join(self.folder, name)


def signoff_run():
    """The runner of a command bench in signoff's run folder, with its header and netlist."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not all([folder, header, netlist]):
        raise FigureError("run under signoff: SIGNOFF_DIR, _HEADER and _NETLIST are needed")
    return Runner(os.getcwd(), folder), header, netlist


# THE CHANNEL'S DC BENCHES
def chain_circuit(title, header, netlist):
    """The title line, then the channel with the DC fixture and the code and gain-code sources."""
    return f"""{title}
.include {header}
.include {netlist}
.include circuits/chain.spice
.include benches/lib/fixture.inc
.include benches/lib/chain.inc
.include benches/lib/static.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5
"""


# SOLVED OPERATING POINTS
def nodesets(listing, skip=None):
    """.nodeset lines for the nodes inside subcircuits from ngspice's `print all` listing.

    Branch currents and top-level nodes are left out: KLU cannot hold a nodeset on a node
    that only sources drive. Nodes whose name matches skip are left free too, so that the
    digital nodes a run is about to flip do not hold Newton back.
    """
    lines = []
    with open(listing) as handle:
        for number, line in enumerate(handle, 1):
            match = LISTED.match(line)
            if not match:
                raise FigureError(f"{listing}:{number}: unreadable line {line.strip()!r}")
            name, value = match.groups()
            if "#" in name or "." not in name:
                continue
            if skip is not None and skip.search(name):
                continue
            try:
                volts = float(value)
            except ValueError:
                raise FigureError(f"{listing}:{number}: {value!r} is not a number") from None
            lines.append(f".nodeset v({name})={volts:.10g}")
    if not lines:
        raise FigureError(f"{listing} holds no node inside a subcircuit")
    return lines
