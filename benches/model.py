import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, need, read_values  # noqa: E402
from runs import Runner as SpiceRunner, chain_circuit  # noqa: E402

STAGE1_SETTINGS = {"x1": (0, 0), "x2": (1, 0), "x4": (0, 1)}  # sel1_x2, sel1_x4
STAGE2_SETTINGS = {"x1": (0, 0, 0), "x2": (1, 0, 0), "x4": (0, 1, 0), "x8": (0, 0, 1)}
TEST_CURRENT = 1e-6  # first stage, each side of zero
TEST_CURRENT2 = 2e-6  # second stage, 32 mV at x8
SWING_CURRENT = 30e-6  # drives the output well past its swing
OUTPUT_CURRENT = 5e-6  # into the outputs, about 10 mV of Vod
INPUT_HZ = 10e6  # where the first stage's input impedance is taken
PIN_CAPACITANCE = 0.53e-12  # mixer and wire on each pin of the stage run
NOMINAL_SINK = 150e-6  # first stage output current, each side
INPUTS_UA = (1.5, -4.0)  # chain bench's input, and one that exercises the upper bits
NOMINAL_STEP_MV = 3.16  # one 50 nA code at 30 dB


# MEASUREMENTS
def slope(value_plus, value_minus, step):
    return (value_plus - value_minus) / (2 * step)


def corner_frequency(data, reference_hz=1e6):
    """-3 dB frequency of a low-pass magnitude, log-interpolated, from (frequency, magnitude) rows."""
    rows = sorted(data)
    if len(rows) < 2:
        raise FigureError("no AC data")
    frequencies = [row[0] for row in rows]
    if not frequencies[0] <= reference_hz <= frequencies[-1]:
        raise FigureError(f"AC data does not reach {reference_hz:g} Hz")
    reference = None
    for (f0, m0), (f1, m1) in zip(rows, rows[1:]):
        if f0 <= reference_hz <= f1:
            share = math.log(reference_hz / f0) / math.log(f1 / f0)
            reference = m0 + share * (m1 - m0)
            break
    edge = reference / math.sqrt(2)
    for (f0, m0), (f1, m1) in zip(rows, rows[1:]):
        if f1 <= reference_hz:
            continue
        if m0 >= edge > m1:
            share = (m0 - edge) / (m0 - m1)
            return f0 * (f1 / f0) ** share
    raise FigureError("the response never falls 3 dB")


def dac_weights(currents):
    """Code-0 current, bit currents, full range and worst major-carry DNL in LSB."""
    for code in [0, 255] + [1 << k for k in range(8)]:
        if code not in currents:
            raise FigureError(f"no DAC current at code {code}")
    zero = currents[0]
    bits = [currents[1 << k] - zero for k in range(8)]
    full = currents[255] - zero
    lsb = full / 255
    if lsb == 0:
        raise FigureError("the DAC has no range")
    dnl = 0.0
    for k in range(1, 8):
        step = bits[k] - sum(bits[:k])
        dnl = max(dnl, abs(step / lsb - 1))
    return zero, bits, full, dnl


def read_ac(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise FigureError(f"{path}: unreadable line {line.strip()!r}")
            rows.append((float(fields[0]), float(fields[1])))
    return rows


def linear(step_mv, ocm_mv, nominal_step_mv=NOMINAL_STEP_MV):
    """A code step of 0.5 to 2 times its nominal size and the output common mode within 100 mV."""
    return 0.5 * nominal_step_mv <= step_mv <= 2 * nominal_step_mv and abs(ocm_mv) <= 100


def code_error(model_codes, transistor_codes):
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise FigureError("model and transistor codes do not pair up")
    return max(abs(m - t) for m, t in zip(model_codes, transistor_codes))


# DECKS
def preamble(title, header, netlist):
    return f"""VARBIC model: {title}
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
iiref vdd iref 10u
ven en 0 {{vdd}}
xbias vdd 0 iref en ib_pga1 ib_pga2 ib_cmfb ib_dac ib_quant
+ open_pga1 open_pga2 open_cmfb open_dac open_quant bias
"""


POINTS = (("plus", 1), ("minus", -1), ("zero", 0))  # zero last, where the levels are read


def stage1_points(name):
    lines = []
    for label, sign in POINTS:
        lines.append(f"""alter iin dc={sign * TEST_CURRENT}
op
let sink = (i(vxn) - i(vxp))/2
let common = -(i(vxp) + i(vxn))/2
let across = v(inp) - v(inn)
echo "sink_{name}_{label} = $&sink"
echo "common_{name}_{label} = $&common"
echo "across_{name}_{label} = $&across"
""")
    return "".join(lines)


def stage2_points(name, sink, current):
    lines = []
    for label, sign in POINTS:
        lines.append(f"""alter isp dc={sink + sign * current}
alter isn dc={sink - sign * current}
op
let vod = v(outp) - v(outn)
echo "vod_{name}_{label} = $&vod"
""")
    return "".join(lines)


def output_points(name, current):
    """A differential current into the outputs, for the output resistance of one side."""
    lines = []
    for label, sign in POINTS[:2]:
        lines.append(f"""alter iout dc={sign * current}
op
let vod = v(outp) - v(outn)
echo "vod_out_{name}_{label} = $&vod"
""")
    lines.append("alter iout dc=0\n")
    return "".join(lines)


def stage1_deck(header, netlist, vdd, vx, settings=STAGE1_SETTINGS, ac=True):
    lines = [preamble("first stage with the trim DAC at mid-scale", header, netlist), f"""
* MIXER
rsrc inp inn 2k
csrcp inp 0 0.5p
csrcn inn 0 0.5p
cw_inp inp 0 30f
cw_inn inn 0 30f
iin inn inp dc 0 ac 1

* DAC AT MID-SCALE
.include benches/lib/bits.inc
vcode dcode 0 128
xcode dcode d7 d6 d5 d4 d3 d2 d1 d0 code_bits
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 inp inn idac en ib_dac dac

* FIRST STAGE
* the second stage's input nodes held at their level, so the outputs are read as currents
vsel12 sel1_x2 0 0
vsel14 sel1_x4 0 0
xpga1 vdd 0 inp inn inp inn xp xn sel1_x2 sel1_x4 en ib_pga1 idac pga1
vxp xp 0 {vx}
vxn xn 0 {vx}

.control
option reltol=1e-4
"""]
    for name, (x2, x4) in settings.items():
        lines.append(f"""
* SETTING {name}
alter vsel12 dc={x2 * vdd}
alter vsel14 dc={x4 * vdd}
{stage1_points(name)}
let level_inp = v(inp)
let level_inn = v(inn)
let level_idac = v(idac)
echo "v_inp_{name} = $&level_inp"
echo "v_inn_{name} = $&level_inn"
echo "v_idac_{name} = $&level_idac"
""")
        if ac:
            lines.append(f"""ac dec 20 1e5 1e10
let response = mag((i(vxn) - i(vxp))/2)
wrdata stage1_{name}.txt response
ac lin 1 {INPUT_HZ} {INPUT_HZ}
let across_re = real(v(inp) - v(inn))
let across_im = imag(v(inp) - v(inn))
echo "across_re_{name} = $&across_re"
echo "across_im_{name} = $&across_im"
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def dac_deck(header, netlist, v_inp, v_inn, v_idac):
    codes = " ".join(str(code) for code in [0, 255] + [1 << k for k in range(8)])
    return preamble("trim DAC into the first stage's input levels", header, netlist) + f"""
* DAC
.include benches/lib/bits.inc
vcode dcode 0 0
xcode dcode d7 d6 d5 d4 d3 d2 d1 d0 code_bits
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 inp inn idac en ib_dac dac
vip inp 0 {v_inp}
vin inn 0 {v_inn}
vret idac 0 {v_idac}

.control
option reltol=1e-4
foreach code {codes}
  alter vcode dc=$code
  op
  let current = (i(vip) - i(vin))/2
  echo "dac_$code = $&current"
end
.endc
.end
"""


def stage2_deck(header, netlist, vdd, sink, full=True):
    lines = [preamble("second stage with its common-mode loop and the quantizer as load", header, netlist), f"""
* FIRST STAGE OUTPUT CURRENTS
isp xp 0 dc {sink} ac 1
isn xn 0 dc {sink} ac 1 180
cw_xp xp 0 40f
cw_xn xn 0 40f

* SECOND STAGE AND LOAD
vsel22 sel2_x2 0 0
vsel24 sel2_x4 0 0
vsel28 sel2_x8 0 {vdd}
xpga2 vdd 0 xp xn xp xn outp outn ocm vcmfb sel2_x2 sel2_x4 sel2_x8 en ib_pga2 pga2
xcmfb vdd 0 ocm vcmfb en ib_cmfb cmfb
vaz az 0 0
vstrobe strobe 0 0
xquant vdd 0 outp outn ocm az strobe q en ib_quant quantizer
clp outp 0 1p
cln outn 0 1p
cw_outp outp 0 50f
cw_outn outn 0 50f
cw_ocm ocm 0 20f
cw_vcmfb vcmfb 0 20f
iout outn outp dc 0

.control
option reltol=1e-4
op
let level = (v(xp) + v(xn))/2
let output_level = (v(outp) + v(outn))/2
echo "v_x = $&level"
echo "v_out = $&output_level"
"""]
    if full:
        for name, (x2, x4, x8) in STAGE2_SETTINGS.items():
            lines.append(f"""
* SETTING {name}
alter vsel22 dc={x2 * vdd}
alter vsel24 dc={x4 * vdd}
alter vsel28 dc={x8 * vdd}
{stage2_points(name, sink, TEST_CURRENT2)}
alter isp dc={sink}
alter isn dc={sink}
{output_points(name, OUTPUT_CURRENT)}
ac dec 20 1e5 1e10
let response = mag(v(outp) - v(outn))
wrdata stage2_{name}.txt response
""")
        lines.append(f"""
* SWING AT x8
{stage2_points("swing", sink, SWING_CURRENT)}
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def quantizer_deck(root, header, netlist):
    with open(os.path.join(root, "benches", "quantizer.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    return f"VARBIC model: quantizer threshold after auto-zero\n.include {header}\n.include {netlist}\n" + body


def search_deck(header, netlist, iin, temp):
    return chain_circuit("VARBIC model: eight-step DC search on the transistors", header, netlist) + f"""iin inn inp dc {iin}

.control
set num_threads=1
option klu itl1=10 reltol=1e-4 rshunt=1e12
set search_temp = {temp}
op
.endc

.include benches/lib/search.inc

.control
echo "code = $code"
echo "failed_ops = $failed_ops"

* LINEARITY AT THE CODE FOUND
dc temp {temp} {temp} 1
let vod_found = 1000*(v(outp) - v(outn))
let ocm_mv = 1000*((v(outp) + v(outn))/2 - v(vdd)/2)
echo "ocm_mv = $&ocm_mv"
* the next analysis starts a new plot, so the vectors above go into variables
set vod_found = "$&vod_found"
let neighbour = $code + 1
if $code eq 255
  let neighbour = 254
end
alter vcode dc=$&neighbour
dc temp {temp} {temp} 1
let step_mv = abs(1000*(v(outp) - v(outn)) - $vod_found)
echo "step_mv = $&step_mv"
.endc
.end
"""


# RUNS
class Runner(SpiceRunner):
    def verilog(self, inputs_ua, parameters):
        image = os.path.join(self.folder, "trim.vvp")
        sources = ["rtl/control.sv", "model/varbic_model.sv", "model/varbic_chip.sv", "model/trim_tb.sv"]
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "trim_tb", "-o", image]
                       + [os.path.join(self.root, source) for source in sources], check=True)
        codes = []
        for current in inputs_ua:
            result = subprocess.run(["vvp", "-n", image, f"+parameters={parameters}", f"+iin_ua={current}"],
                                    cwd=self.folder, capture_output=True, text=True)
            if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
                raise FigureError(f"model trim at {current} uA failed: {result.stdout}{result.stderr}")
            codes.append(int(need(read_values(result.stdout), "code")))
        return codes


def dac_run(runner, header, netlist, stage1):
    """The DAC alone into the first stage's input levels at x4: its code-0 and bit currents."""
    dac = runner.spice("dac", dac_deck(header, netlist, need(stage1, "v_inp_x4"), need(stage1, "v_inn_x4"),
                                       need(stage1, "v_idac_x4")))
    currents = {}
    for code in [0, 255] + [1 << k for k in range(8)]:
        currents[code] = need(dac, f"dac_{code}")
    zero, bits, full, dnl = dac_weights(currents)
    parameters = {"dac_zero": zero}
    for k, current in enumerate(bits):
        parameters[f"dac_bit{k}"] = current
    figures = {"dac_lsb_na": 1e9 * full / 255, "dac_range_ua": 1e6 * full, "dac_dnl_lsb": dnl}
    return parameters, figures


def characterise(runner, header, netlist, vdd):
    figures = {}
    parameters = {}

    # SECOND STAGE INPUT LEVEL
    level = runner.spice("stage2_level", stage2_deck(header, netlist, vdd, NOMINAL_SINK, full=False))
    vx = need(level, "v_x")

    # FIRST STAGE
    stage1 = runner.spice("stage1", stage1_deck(header, netlist, vdd, vx))
    for name in STAGE1_SETTINGS:
        plus = need(stage1, f"sink_{name}_plus")
        minus = need(stage1, f"sink_{name}_minus")
        parameters[f"a1_{name}"] = slope(plus, minus, TEST_CURRENT)
        data = read_ac(os.path.join(runner.folder, f"stage1_{name}.txt"))
        parameters[f"f1_{name}"] = corner_frequency(data)
    parameters["i_offset1"] = need(stage1, "sink_x4_zero") / parameters["a1_x4"]
    common = need(stage1, "common_x4_zero")

    # DAC
    dac_parameters, dac_figures = dac_run(runner, header, netlist, stage1)
    parameters.update(dac_parameters)
    figures.update(dac_figures)

    # SECOND STAGE
    stage2 = runner.spice("stage2", stage2_deck(header, netlist, vdd, common))
    for name in STAGE2_SETTINGS:
        plus = need(stage2, f"vod_{name}_plus")
        minus = need(stage2, f"vod_{name}_minus")
        gain = slope(plus, minus, TEST_CURRENT2)
        parameters[f"r2_{name}"] = gain
        parameters[f"i_offset2_{name}"] = need(stage2, f"vod_{name}_zero") / gain
        data = read_ac(os.path.join(runner.folder, f"stage2_{name}.txt"))
        parameters[f"f2_{name}"] = corner_frequency(data)
    swing_high = need(stage2, "vod_swing_plus")
    swing_low = need(stage2, "vod_swing_minus")
    parameters["v_swing"] = min(abs(swing_high), abs(swing_low))

    # QUANTIZER
    quantizer = runner.spice("quantizer", quantizer_deck(runner.root, header, netlist))
    parameters["v_quantizer"] = 1e-3 * need(quantizer, "offset_mv")

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FigureError(f"parameter {name} is {value}")
    figures["gain30_db"] = 20 * math.log10(abs(parameters["a1_x4"] * parameters["r2_x8"]) / 2000)
    figures["stage1_x4_mhz"] = parameters["f1_x4"] / 1e6
    figures["stage2_x8_mhz"] = parameters["f2_x8"] / 1e6
    figures["offset_input_na"] = 1e9 * (parameters["i_offset1"] + parameters["i_offset2_x8"] / parameters["a1_x4"])
    figures["quantizer_mv"] = 1e3 * parameters["v_quantizer"]
    return parameters, figures, {"stage1": stage1, "stage2": stage2}


def write_parameters(path, parameters, corner):
    with open(path, "w") as handle:
        handle.write(f"# chain model parameters from the block runs of benches/model.py at {corner}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temp = os.environ.get("SIGNOFF_TEMP")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    if not all([folder, header, netlist, temp, vdd]):
        raise FigureError("run under signoff: SIGNOFF_DIR, _HEADER, _NETLIST, _TEMP and _VDD are needed")
    runner = Runner(root, folder)

    # DAC ALONE
    # The short form for the DAC's own row: the first stage's input levels at x4, with the second
    # stage's input taken at its nominal 0.35 V below vdd, then the DAC's currents.
    if "--dac" in sys.argv[1:]:
        levels = runner.spice("stage1_levels", stage1_deck(header, netlist, float(vdd), float(vdd) - 0.35,
                                                           {"x4": STAGE1_SETTINGS["x4"]}, ac=False))
        _, figures = dac_run(runner, header, netlist, levels)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    parameters, figures, _ = characterise(runner, header, netlist, float(vdd))
    path = os.path.join(folder, "parameters.txt")
    write_parameters(path, parameters, corner)

    # TRIM, MODEL AND TRANSISTORS
    model_codes = runner.verilog(INPUTS_UA, path)
    transistor_codes = []
    for index, current in enumerate(INPUTS_UA):
        search = runner.spice(f"search{index}", search_deck(header, netlist, current * 1e-6, temp))
        if need(search, "failed_ops") != 0:
            raise FigureError(f"the search at {current} uA had operating points that failed")
        step, ocm = need(search, "step_mv"), need(search, "ocm_mv")
        figures[f"transistor_step{index}_mv"] = step
        figures[f"transistor_ocm{index}_mv"] = ocm
        if not linear(step, ocm):
            raise FigureError(f"the chain is not linear at the code found for {current} uA: "
                              f"a code moves Vod by {step:.3g} mV, output common mode {ocm:.3g} mV from VDD/2")
        transistor_codes.append(int(need(search, "code")))

    for index, current in enumerate(INPUTS_UA):
        figures[f"model_code{index}"] = model_codes[index]
        figures[f"transistor_code{index}"] = transistor_codes[index]
    figures["code_error_lsb"] = code_error(model_codes, transistor_codes)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
