import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, need, read_values  # noqa: E402
from iq import NOMINAL_GAIN_SPAN_DB, NOMINAL_PHASE_STEP_DEG, search_deck, trim_ratio_db, unit_from_span  # noqa: E402
from model import (INPUT_HZ, OUTPUT_CURRENT, PIN_CAPACITANCE, STAGE1_SETTINGS, STAGE2_SETTINGS, TEST_CURRENT,  # noqa: E402
                   characterise, code_error, preamble)
from runs import Runner  # noqa: E402

R_SOURCE = 2000.0
SETTINGS = (5,)  # compared with the transistors, the entry in use during the offset search
GAIN_HZ = 1e6
PHASE_HZ = 10e6

# STATED IMBALANCE
# applied the same way to the transistors and to the model
Q_SCALE_DB = 0.3  # Q's tone over I's
C_EXTRA_Q = 100e-15  # more on each of Q's outputs

GAIN_CODES = (0, 1, 2, 4, 8, 16, 32, 33, 34, 36, 40, 48)
GAIN_CHECK_CODES = (21, 31, 42, 63)
PHASE_CODES = (0, 1, 2, 4, 8, 16)
PHASE_CHECK_CODES = (21, 31)

SOURCES = ["rtl/control.sv", "rtl/control_iq.sv", "model/varbic_model.sv", "model/varbic_pair_chip.sv",
           "model/pair_trim_tb.sv"]


# DECKS
def gtrim_deck(header, netlist, vdd, level, codes):
    """One gain trim with both leads at X1's level: lead p driven at its pin, X1 side AC-grounded."""
    lines = [preamble("gain trim alone at the first stage's input level", header, netlist), f"""
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xgtrim vdd 0 pinp pinn x1p x1n t0 t1 t2 t3 t4 t5 en gtrim
vpinp pinp 0 dc {level} ac 1
vx1p x1p 0 dc {level} ac 0
vpinn pinn 0 dc {level}
vx1n x1n 0 dc {level}

.control
option reltol=1e-4
"""]
    for code in codes:
        for bit in range(6):
            lines.append(f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}\n")
        lines.append(f"""ac lin 1 {GAIN_HZ} {GAIN_HZ}
let conductance = real(i(vx1p))
let pin_capacitance = imag(-i(vpinp) - i(vx1p))/(2*pi*{GAIN_HZ})
echo "g_code{code} = $&conductance"
echo "c_pin_code{code} = $&pin_capacitance"
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def ptrim_deck(header, netlist, vdd, level, codes):
    """One phase trim with both outputs at the output common mode and driven, each output's
    capacitance taken from its own source."""
    lines = [preamble("phase trim alone at the output common mode", header, netlist), f"""
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xptrim vdd 0 outp outn t0 t1 t2 t3 t4 en ptrim
voutp outp 0 dc {level} ac 1
voutn outn 0 dc {level} ac 1

.control
option reltol=1e-4
"""]
    for code in codes:
        for bit in range(5):
            lines.append(f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}\n")
        lines.append(f"""ac lin 1 {PHASE_HZ} {PHASE_HZ}
let capacitance = imag(-i(voutp) - i(voutn))/2/(2*pi*{PHASE_HZ})
echo "c_code{code} = $&capacitance"
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def imbalance_lines():
    q_scale = 10 ** (Q_SCALE_DB / 20)
    return f"""
* IMBALANCE
* Q's tone {Q_SCALE_DB} dB above I's and {C_EXTRA_Q * 1e15:.0f} fF more on each of Q's outputs
iimb_q inn_q inp_q dc 0 ac {q_scale - 1:.9f}
cimb_qp outp_q 0 {C_EXTRA_Q:.6g}
cimb_qn outn_q 0 {C_EXTRA_Q:.6g}
"""


# TRIM PARAMETERS
def input_resistance(across_plus, across_minus):
    """pga1's input resistance of one lead, from the voltage across the pins with the 2 kOhm source."""
    parallel = (across_plus - across_minus) / (2 * TEST_CURRENT)
    if not 0 < parallel < R_SOURCE:
        raise FigureError(f"the pins show {parallel:.4g} Ohm, not a resistance below the source's")
    return parallel * R_SOURCE / (R_SOURCE - parallel) / 2


def input_inductance(across_re, across_im):
    """The rise of pga1's input impedance of one lead with frequency, as an inductance, from the
    voltage across the pins per ampere at INPUT_HZ, less the source and the pins' capacitance."""
    omega = 2 * math.pi * INPUT_HZ
    across = complex(across_re, across_im)
    if across == 0:
        raise FigureError("no voltage across the pins")
    admittance = 1 / across - 1 / R_SOURCE - 1j * omega * PIN_CAPACITANCE / 2
    if admittance == 0:
        raise FigureError("the first stage draws no current from the pins")
    return (1 / admittance).imag / 2 / omega


def gain_trim_parameters(conductance):
    """Branch conductances of one lead from its conductance at code 0, at each bit alone, and with
    bit 5 and each low bit."""
    for code in GAIN_CODES:
        if code not in conductance:
            raise FigureError(f"no gain trim conductance at code {code}")
    parameters = {"g_base": conductance[0]}
    for bit in range(6):
        parameters[f"g_bit{bit}"] = conductance[1 << bit] - conductance[0]
    for bit in range(5):
        parameters[f"g_extra{bit}"] = conductance[32 | 1 << bit] - conductance[32] - parameters[f"g_bit{bit}"]
    for name, value in parameters.items():
        if not value > 0:
            raise FigureError(f"gain trim {name} is {value:.4g} S, not a conductance")
    return parameters


def trim_resistance(parameters, code):
    """R_T of one lead at a code, the model's sum of branches."""
    conductance = parameters["g_base"]
    for bit in range(6):
        if code >> bit & 1:
            conductance += parameters[f"g_bit{bit}"]
    if code & 32:
        for bit in range(5):
            if code >> bit & 1:
                conductance += parameters[f"g_extra{bit}"]
    return 1 / conductance


def phase_trim_parameters(capacitance):
    for code in PHASE_CODES:
        if code not in capacitance:
            raise FigureError(f"no phase trim capacitance at code {code}")
    parameters = {"c_trim_off": capacitance[0]}
    for bit in range(5):
        parameters[f"c_trim_bit{bit}"] = capacitance[1 << bit] - capacitance[0]
    for name, value in parameters.items():
        if not value > 0:
            raise FigureError(f"phase trim {name} is {value:.4g} F, not a capacitance")
    return parameters


def trim_capacitance(parameters, code):
    return parameters["c_trim_off"] + sum(parameters[f"c_trim_bit{bit}"] for bit in range(5) if code >> bit & 1)


def fit_error_pct(model, measured):
    """Largest error of the model's figure against the measured one, in per cent."""
    if not measured or set(model) != set(measured):
        raise FigureError("model and block run do not pair up")
    return max(100 * abs(model[code] / measured[code] - 1) for code in measured)


def trims(runner, header, netlist, vdd, runs):
    """The trims' parameters at the levels the channel's stage runs found."""
    stage1, stage2 = runs["stage1"], runs["stage2"]
    parameters = {}
    for name in STAGE1_SETTINGS:
        parameters[f"r_in1_{name}"] = input_resistance(need(stage1, f"across_{name}_plus"),
                                                       need(stage1, f"across_{name}_minus"))
        parameters[f"l_in1_{name}"] = input_inductance(need(stage1, f"across_re_{name}"),
                                                       need(stage1, f"across_im_{name}"))
    for name in STAGE2_SETTINGS:
        plus, minus = need(stage2, f"vod_out_{name}_plus"), need(stage2, f"vod_out_{name}_minus")
        parameters[f"r_out_{name}"] = (plus - minus) / (2 * OUTPUT_CURRENT) / 2
        if not parameters[f"r_out_{name}"] > 0:
            raise FigureError(f"second stage output resistance at {name} is not positive")

    # GAIN TRIM
    level = need(stage1, "v_inp_x4")
    codes = GAIN_CODES + GAIN_CHECK_CODES
    gtrim = runner.spice("gtrim", gtrim_deck(header, netlist, vdd, level, codes))
    conductance = {code: need(gtrim, f"g_code{code}") for code in codes}
    parameters.update(gain_trim_parameters(conductance))
    # The pin's capacitance grows with the branches on, by their switches' channels.
    pin = {code: need(gtrim, f"c_pin_code{code}") for code in codes}
    parameters["c_pin_stage"] = PIN_CAPACITANCE
    parameters["c_pin"] = PIN_CAPACITANCE + pin[0]
    parameters["c_pin_slope"] = (pin[63] - pin[0]) / (conductance[63] - conductance[0])

    # PHASE TRIM
    level = need(stage2, "v_out")
    codes = PHASE_CODES + PHASE_CHECK_CODES
    ptrim = runner.spice("ptrim", ptrim_deck(header, netlist, vdd, level, codes))
    capacitance = {code: need(ptrim, f"c_code{code}") for code in codes}
    parameters.update(phase_trim_parameters(capacitance))

    figures = {
        "gtrim_fit_error_pct": fit_error_pct({code: trim_resistance(parameters, code) for code in GAIN_CHECK_CODES},
                                             {code: 1 / conductance[code] for code in GAIN_CHECK_CODES}),
        "ptrim_fit_error_pct": fit_error_pct({code: trim_capacitance(parameters, code) for code in PHASE_CHECK_CODES},
                                             {code: capacitance[code] for code in PHASE_CHECK_CODES}),
        "c_pin_fit_error_pct": fit_error_pct(
            {code: parameters["c_pin"] - PIN_CAPACITANCE + parameters["c_pin_slope"]
             * (1 / trim_resistance(parameters, code) - parameters["g_base"]) for code in (21, 31, 32, 42)},
            {code: pin[code] for code in (21, 31, 32, 42)}),
        "r_t_code0_ohm": trim_resistance(parameters, 0),
        "r_t_code63_ohm": trim_resistance(parameters, 63),
        "c_trim_unit_ff": 1e15 * parameters["c_trim_bit0"],
        "r_in1_x4_ohm": parameters["r_in1_x4"],
        "l_in1_x4_nh": 1e9 * parameters["l_in1_x4"],
        "c_pin_code0_pf": 1e12 * parameters["c_pin"],
        "r_out_x8_ohm": parameters["r_out_x8"],
    }
    return parameters, figures


def write_parameters(path, parameters, corner, channel):
    with open(path, "w") as handle:
        handle.write(f"# {channel} channel model parameters from the block runs of benches/pair_model.py at {corner}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")


# MODEL RUNS
def run_model(runner, name, path_i, path_q, options):
    """The pair model's testbench in Icarus, with both channels' parameter files."""
    image = os.path.join(runner.folder, "pair_trim.vvp")
    if not os.path.exists(image):
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "pair_trim_tb", "-o", image]
                       + [os.path.join(runner.root, source) for source in SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", image, f"+parameters_i={path_i}", f"+parameters_q={path_q}"] + options,
                            cwd=runner.folder, capture_output=True, text=True)
    with open(os.path.join(runner.folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FigureError(f"the pair model's {name} run failed: {result.stdout}{result.stderr}")
    return read_values(result.stdout)


def model_codes(runner, path_i, path_q):
    """The tester's search in the model at every setting, with the stated imbalance."""
    return run_model(runner, "model_search", path_i, path_q,
                     [f"+q_scale={10 ** (Q_SCALE_DB / 20):.9f}", f"+c_extra_q={C_EXTRA_Q:.6g}"])


def trim_steps(values, kind, codes, unit, rising):
    """Largest and smallest step of Q against I over a trim's codes; a step against the search's
    direction is negative."""
    curve = [need(values, f"{kind}_code{code}_{unit}") for code in range(codes)]
    steps = [(after - before) if rising else (before - after) for before, after in zip(curve, curve[1:])]
    return max(steps), min(steps)


def model_steps(runner, path_i, path_q):
    """The model's trim pair steps at 30 dB: gain at 1 MHz rising with the code, phase at 10 MHz
    falling with it."""
    values = run_model(runner, "model_steps", path_i, path_q, ["+steps"])
    gain_max, gain_min = trim_steps(values, "gain", 64, "db", rising=True)
    phase_max, phase_min = trim_steps(values, "phase", 32, "deg", rising=False)
    return {
        "gain_step_max_db": gain_max,
        "gain_step_min_db": gain_min,
        "gain_span_db": need(values, "gain_code63_db") - need(values, "gain_code0_db"),
        "phase_step_max_deg": phase_max,
        "phase_step_min_deg": phase_min,
        "phase_span_deg": need(values, "phase_code0_deg") - need(values, "phase_code31_deg"),
    }


def linear(search, setting, gain, phase):
    """Both channels working at mid-scale, and the first step of each search of the right size."""
    working = True
    for channel in ("q", "i"):
        working &= abs(need(search, f"own_{channel}_g{setting}_db") - 6.02 * setting) <= 2.0
        working &= abs(need(search, f"ocm_{channel}_g{setting}_mv")) <= 100
    unit = unit_from_span(NOMINAL_GAIN_SPAN_DB)
    second = (gain & 32) | 16
    nominal = abs(trim_ratio_db(second, unit) - trim_ratio_db(32, unit))
    step = abs(need(search, f"gain_trial_g{setting}_w16") - need(search, f"gain_trial_g{setting}_w32"))
    working &= 0.5 * nominal <= step <= 2 * nominal
    step = abs(need(search, f"phase_trial_g{setting}_w8") - need(search, f"phase_trial_g{setting}_w16"))
    working &= 0.5 * 8 * NOMINAL_PHASE_STEP_DEG <= step <= 2 * 8 * NOMINAL_PHASE_STEP_DEG
    return working


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    if not all([folder, header, netlist, vdd]):
        raise FigureError("run under signoff: SIGNOFF_DIR, _HEADER, _NETLIST and _VDD are needed")
    runner = Runner(root, folder)

    # BLOCK RUNS
    chain, figures, runs = characterise(runner, header, netlist, float(vdd))
    trim_parameters, trim_figures = trims(runner, header, netlist, float(vdd), runs)
    figures.update(trim_figures)
    parameters = {**chain, **trim_parameters}
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FigureError(f"parameter {name} is {value}")
    path_i = os.path.join(folder, "parameters_i.txt")
    path_q = os.path.join(folder, "parameters_q.txt")
    write_parameters(path_i, parameters, corner, "I")
    write_parameters(path_q, parameters, corner, "Q")

    # MODEL'S TRIMS
    # The short form for the trims' own rows ends here.
    figures.update(model_steps(runner, path_i, path_q))
    if "--trims" in sys.argv[1:]:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    # MODEL AND TRANSISTORS
    model = model_codes(runner, path_i, path_q)
    search = runner.spice("search", search_deck(header, netlist, SETTINGS, imbalance_lines(), temperature=None))
    model_found, transistor_found = [], []
    working = True
    for setting in SETTINGS:
        for kind in ("gain", "phase"):
            name = f"{kind}_code_g{setting}"
            figures[f"model_{name}"] = need(model, name)
            figures[f"transistor_{name}"] = need(search, name)
            model_found.append(figures[f"model_{name}"])
            transistor_found.append(figures[f"transistor_{name}"])
        working &= linear(search, setting, int(need(search, f"gain_code_g{setting}")),
                          int(need(search, f"phase_code_g{setting}")))
        figures[f"model_pretrim_gain_g{setting}_db"] = need(model, f"pretrim_gain_g{setting}_db")
        figures[f"model_pretrim_phase_g{setting}_deg"] = need(model, f"pretrim_phase_g{setting}_deg")
        figures[f"transistor_pretrim_gain_g{setting}_db"] = need(search, f"gain_trial_g{setting}_w32")
    figures["linear"] = int(working)
    figures["code_error_lsb"] = code_error(model_found, transistor_found)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, subprocess.CalledProcessError) as error:
        print(f"pair_model: {error}", file=sys.stderr)
        sys.exit(1)
