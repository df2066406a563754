import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, need  # noqa: E402
from offset import FIGURES, prepare, trimmed  # noqa: E402
from runs import signoff_run  # noqa: E402

# A channel's offset depends on its own devices and its own bias lines, so each
# sample is one channel of the pair, on the bias with the other channel's lines
# open. With the gain code at 0 and at 63 it takes the trim state of Q at one
# end of the table and of I at the other.
GAIN_CODES = (0, 63)

# The DAC's bit drivers and the gain trim's gates flip between runs, so they start free.
DIGITAL = re.compile(r"\.xbit\d\.(dbar|dtrue)$|\.xgtrim\.")

CIRCUIT = """VARBIC pair channel, trimmed offset at 30 dB, {part}
.include HEADER
.include NETLIST
.include circuits/pair.spice
.include benches/lib/fixture.inc
.include benches/lib/static.inc
.include benches/lib/code.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* TRIM CODES
* the gain code of the 30 dB entry on node gtcode, the phase code at mid-scale
vgtcode gtcode 0 0
xgtcode gtcode gt_unused7 gt_unused6 t5 t4 t3 t2 t1 t0 code_bits
vptcode ptcode 0 16
xptcode ptcode pt_unused7 pt_unused6 pt_unused5 u4 u3 u2 u1 u0 code_bits

* ONE CHANNEL OF THE PAIR
xbias vdd 0 iref en ib_pga1 ib_pga2 ib_cmfb ib_dac ib_quant
+ open_pga1 open_pga2 open_cmfb open_dac open_quant bias
xchannel vdd 0 inp inn outp outn en ib_pga1 ib_pga2 ib_cmfb ib_dac ib_quant
+ d0 d1 d2 d3 d4 d5 d6 d7 sel1_x2 sel1_x4 sel2_x2 sel2_x4 sel2_x8 az strobe q
+ t0 t1 t2 t3 t4 t5 u0 u1 u2 u3 u4
+ x1p x1n xp xn x1p x1n xp xn vcmfb vcmfb channel
"""


def worse(first, second):
    """The value of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def main():
    runner, header, netlist = signoff_run()
    circuit = CIRCUIT.replace("HEADER", header).replace("NETLIST", netlist)
    first = prepare(runner, circuit, DIGITAL)

    # SEARCH AND HOLD AT EACH END OF THE GAIN TRIM
    # Each run first checks the state of the first run (gain code 0), then sets its code.
    ends = {}
    for code in GAIN_CODES:
        ends[code] = trimmed(runner, circuit, first, f"alter vgtcode dc={code}", f"_c{code}")

    print(f"pretrim_mv = {need(first, 'pretrim_mv'):.6g}")
    for code, held in ends.items():
        for name in FIGURES:
            print(f"{name}_c{code} = {need(held, name):.6g}")
    low, high = (ends[code] for code in GAIN_CODES)
    print(f"code_shift = {need(high, 'code') - need(low, 'code'):.6g}")
    print(f"offset_mv = {worse(need(low, 'offset_mv'), need(high, 'offset_mv')):.6g}")
    print(f"linear = {int(need(low, 'linear') == 1 and need(high, 'linear') == 1)}")
    print(f"within = {int(need(low, 'within') == 1 and need(high, 'within') == 1)}")
    print(f"failed_ops = {need(low, 'failed_ops') + need(high, 'failed_ops'):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError) as error:
        print(f"pair_offset: {error}", file=sys.stderr)
        sys.exit(1)
