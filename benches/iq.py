import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, need, read_columns  # noqa: E402
from runs import signoff_run  # noqa: E402

SETTINGS = range(6)
GAIN_BITS = 6
PHASE_BITS = 5
GAIN_MID = 32
PHASE_MID = 16
NOMINAL_GAIN_SPAN_DB = 1.46  # Q against I from code 0 to 63, gtrim bench at tt
NOMINAL_PHASE_STEP_DEG = 0.069  # one phase code at 10 MHz, ptrim bench at tt
GAIN_LIMIT_DB = 0.1
PHASE_LIMIT_DEG = 0.5
CM_LIMIT_MV = 100
GAIN_WINDOW_DB = 2.0  # each channel's own gain about 6.02 dB a setting

# itl2: each gmin step of an operating point gives up after 15 iterations, not 50,
# and takes a smaller step: about half the iterations on the pair, the same solution
OPTIONS = "option klu rshunt=1e12 keepopinfo itl2=15"

CIRCUIT = """VARBIC I/Q pair, {part}
.include {header}
.include {netlist}
.include circuits/pair.spice
.include benches/lib/pair_fixture.inc
.include benches/lib/pair.inc
.include benches/lib/static.inc
.include benches/lib/idle_pair.inc
.include benches/lib/pair_codes.inc
.include benches/lib/gaincode.inc
vgcode gcode 0 5

* TONE
* the same current into both channels, in phase
iin_i inn_i inp_i dc 0 ac 1
iin_q inn_q inp_q dc 0 ac 1
{imbalance}"""


# GAIN TRIM CODE TO RESISTANCE
def gtrim_units(code):
    """Units on in a gain trim lead: 32 + j below code 32, 65 + 3 j from there, j the low five bits."""
    low = code & 31
    return 32 + low if code < 32 else 65 + 3 * low


def trim_ratio_db(code, unit_ohm):
    """Q over I from the two gain trims alone, Q at code and I at its complement, into a 2 kOhm source."""
    r_q = unit_ohm / gtrim_units(code)
    r_i = unit_ohm / gtrim_units(63 - code)
    return 20 * math.log10((1000 + r_i) / (1000 + r_q))


def unit_from_span(span_db):
    """The unit resistance whose trim pair spans span_db from code 0 to 63, by bisection."""
    if not 0 < span_db < 6:
        raise FigureError(f"a gain trim span of {span_db:.4g} dB has no unit resistance")
    low, high = 1.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if trim_ratio_db(63, middle) - trim_ratio_db(0, middle) < span_db:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# SEARCHES
def search(bits, keep):
    """Successive approximation from the top bit: a trial bit stays where keep(trial) holds."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if keep(trial):
            code = trial
    return code


def gain_code(pretrim_db, unit_ohm):
    """Six decisions on the sign of |Vod_q| - |Vod_i|: a trial stays while Q is still the smaller."""
    return search(GAIN_BITS, lambda code: pretrim_db + trim_ratio_db(code, unit_ohm)
                  - trim_ratio_db(GAIN_MID, unit_ohm) < 0)


def phase_code(pretrim_deg, step_deg):
    """Five decisions on the sign of the phase of Q against I: a trial stays while Q still leads."""
    return search(PHASE_BITS, lambda code: pretrim_deg - (code - PHASE_MID) * step_deg > 0)


def image_rejection_db(gain_db, phase_deg):
    ratio = 10 ** (gain_db / 20)
    cross = 2 * ratio * math.cos(math.radians(phase_deg))
    rejected = 1 - cross + ratio ** 2
    if rejected <= 0:
        return 300.0
    return 10 * math.log10((1 + cross + ratio ** 2) / rejected)


def departures(values, points):
    """The largest departure of either channel's own gain from 6.02 dB a setting (dB) and of its
    output common mode from VDD/2 (mV, magnitude) over the (label, setting) points of a run."""
    gain = [abs(need(values, f"own_{channel}_{label}_db") - 6.02 * setting)
            for label, setting in points for channel in ("q", "i")]
    common = [abs(need(values, f"ocm_{channel}_{label}_mv")) for label, _ in points for channel in ("q", "i")]
    return max(gain), max(common)


def channels_work(values, points):
    """Both channels working at each point: own gain within GAIN_WINDOW_DB, common mode within
    CM_LIMIT_MV."""
    gain, common = departures(values, points)
    return gain <= GAIN_WINDOW_DB and common <= CM_LIMIT_MV


def in_range(codes, gain_span_db, phase_step_deg):
    """Codes off both ends, and each trim moving by 0.5 to 2 times its nominal size in this sample."""
    inside = all(0 < gain < 63 and 0 < phase < 31 for gain, phase in codes)
    gain_ok = 0.5 * NOMINAL_GAIN_SPAN_DB <= gain_span_db <= 2 * NOMINAL_GAIN_SPAN_DB
    phase_ok = 0.5 * NOMINAL_PHASE_STEP_DEG <= phase_step_deg <= 2 * NOMINAL_PHASE_STEP_DEG
    return inside and gain_ok and phase_ok


# DECKS
def own_and_common_mode(label):
    """ngspice lines after an AC run from 1 MHz: each channel's own gain at 1 MHz and its output
    common mode from the run's operating point (op plot number $runs), then the run counted."""
    return f"""let own_q_db = db(v(outp_q)[0]-v(outn_q)[0]) - db(2000)
let own_i_db = db(v(outp_i)[0]-v(outn_i)[0]) - db(2000)
echo "own_q_{label}_db = $&own_q_db"
echo "own_i_{label}_db = $&own_i_db"
let ocm_q_mv = 1000*((op{{$runs}}.v(outp_q) + op{{$runs}}.v(outn_q))/2 - op{{$runs}}.v(vdd)/2)
let ocm_i_mv = 1000*((op{{$runs}}.v(outp_i) + op{{$runs}}.v(outn_i))/2 - op{{$runs}}.v(vdd)/2)
echo "ocm_q_{label}_mv = $&ocm_q_mv"
echo "ocm_i_{label}_mv = $&ocm_i_mv"
let runs = $runs + 1
set runs = "$&runs"
"""


def measure(label, setting, gain, phase):
    """One AC run from 1 to 25 MHz with the codes given: Q against I at 1 and 10 MHz, each channel's
    own gain and its output common mode from the run's operating point, and the curve of Q against
    I for the datasheet."""
    return f"""
alter vgcode dc={setting}
alter vgtcode dc={gain}
alter vptcode dc={phase}
ac lin 25 1e6 25e6
let vod_q = v(outp_q)-v(outn_q)
let vod_i = v(outp_i)-v(outn_i)
let ratio = vod_q/vod_i
let gain_db = db(ratio[0])
let phase_deg = 180/pi*cph(ratio)
let phase10_deg = phase_deg[9]
echo "gain_{label}_db = $&gain_db"
echo "phase_{label}_deg = $&phase10_deg"
let curve_db = db(ratio)
wrdata curve_{label}.txt curve_db phase_deg
""" + own_and_common_mode(label)


def trim_deck(header, netlist):
    """At 25 C: the pair before trim at every setting, and the trims' own sizes at 30 dB."""
    lines = [CIRCUIT.format(part="before trim at 25 C", header=header, netlist=netlist, imbalance=""),
             f".control\n{OPTIONS}\noption temp=25\nset runs = 1\n"]
    for setting in SETTINGS:
        lines.append(measure(f"pre_g{setting}", setting, GAIN_MID, PHASE_MID))
    lines.append(measure("c63", 5, 63, PHASE_MID))
    lines.append(measure("c0", 5, 0, PHASE_MID))
    lines.append(measure("p0", 5, GAIN_MID, 0))
    lines.append(".endc\n.end\n")
    return "".join(lines)


def search_deck(header, netlist, settings=SETTINGS, imbalance="", temperature=25):
    """The six and five decisions of the procedure, each on an AC run of the pair, with each
    trial's figure. The first run of a setting also gives each channel's own gain and output
    common mode at mid-scale."""
    part = "searched one decision at a time" + (", with an imbalance" if imbalance else "")
    lines = [CIRCUIT.format(part=part, header=header, netlist=netlist, imbalance=imbalance),
             f".control\n{OPTIONS}\nset runs = 1\n"]
    if temperature is not None:
        lines.append(f"option temp={temperature}\n")
    for setting in settings:
        lines.append(f"""
alter vgcode dc={setting}
alter vptcode dc={PHASE_MID}
set gain = 0
foreach weight 32 16 8 4 2 1
  let trial = $gain + $weight
  alter vgtcode dc=$&trial
  ac lin 1 1e6 1e6
  let ratio_db = db((v(outp_q)-v(outn_q))/(v(outp_i)-v(outn_i)))
  echo "gain_trial_g{setting}_w$weight = $&ratio_db"
  if $weight eq 32
    let own_q_db = db(v(outp_q)-v(outn_q)) - db(2000)
    let own_i_db = db(v(outp_i)-v(outn_i)) - db(2000)
    let ocm_q_mv = 1000*((op{{$runs}}.v(outp_q) + op{{$runs}}.v(outn_q))/2 - op{{$runs}}.v(vdd)/2)
    let ocm_i_mv = 1000*((op{{$runs}}.v(outp_i) + op{{$runs}}.v(outn_i))/2 - op{{$runs}}.v(vdd)/2)
    echo "own_q_g{setting}_db = $&own_q_db"
    echo "own_i_g{setting}_db = $&own_i_db"
    echo "ocm_q_g{setting}_mv = $&ocm_q_mv"
    echo "ocm_i_g{setting}_mv = $&ocm_i_mv"
  end
  let runs = $runs + 1
  set runs = "$&runs"
  if ratio_db lt 0
    set gain = "$&trial"
  end
end
alter vgtcode dc=$gain
set phase = 0
foreach weight 16 8 4 2 1
  let trial = $phase + $weight
  alter vptcode dc=$&trial
  ac lin 1 10e6 10e6
  let phase_deg = 180/pi*ph((v(outp_q)-v(outn_q))/(v(outp_i)-v(outn_i)))
  echo "phase_trial_g{setting}_w$weight = $&phase_deg"
  let runs = $runs + 1
  set runs = "$&runs"
  if phase_deg gt 0
    set phase = "$&trial"
  end
end
echo "gain_code_g{setting} = $gain"
echo "phase_code_g{setting} = $phase"
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def check_deck(header, netlist, codes, temperature=None):
    """At the corner's temperature (or the one given) with the codes held: Q against I from 1 to
    25 MHz at every setting, and each channel's own gain at 1 MHz and output common mode."""
    lines = [CIRCUIT.format(part="trimmed at the corner", header=header, netlist=netlist, imbalance=""),
             f".control\n{OPTIONS}\nset runs = 1\n"]
    if temperature is not None:
        lines.append(f"option temp={temperature}\n")
    for setting, (gain, phase) in zip(SETTINGS, codes):
        lines.append(f"""
alter vgcode dc={setting}
alter vgtcode dc={gain}
alter vptcode dc={phase}
ac lin 25 1e6 25e6
{own_and_common_mode(f"held_g{setting}")}let ratio = (v(outp_q)-v(outn_q))/(v(outp_i)-v(outn_i))
let gain_db = db(ratio)
let phase_deg = 180/pi*cph(ratio)
let gain_worst_db = vecmax(abs(gain_db))
let phase_worst_deg = vecmax(abs(phase_deg))
echo "gain_g{setting}_db = $&gain_worst_db"
echo "phase_g{setting}_deg = $&phase_worst_deg"
wrdata trimmed_g{setting}.txt gain_db phase_deg
""")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def read_trimmed(path):
    """(frequency, gain dB, phase deg) rows of wrdata's columns for two real vectors."""
    return [(frequency, gain, phase) for frequency, gain, _, phase in read_columns(path, 4)]


def main():
    runner, header, netlist = signoff_run()
    figures = {}

    # BEFORE TRIM, 25 C
    before = runner.spice("trim", trim_deck(header, netlist))
    trim_points = [(f"pre_g{setting}", setting) for setting in SETTINGS] \
        + [(label, 5) for label in ("c63", "c0", "p0")]
    working = channels_work(before, trim_points)
    figures["trim_gain_error_db"], figures["trim_ocm_mv"] = departures(before, trim_points)
    gain_span = need(before, "gain_c63_db") - need(before, "gain_c0_db")
    phase_step = (need(before, "phase_p0_deg") - need(before, "phase_pre_g5_deg")) / PHASE_MID
    unit_ohm = unit_from_span(gain_span)

    # SEARCHES
    # The trims carry no DC current, so a code changes only the switches' gates and the
    # pair's response at a code follows from the run before trim and the trims' own sizes
    # measured in this sample. The gain trim's phase at 10 MHz (R_T against the pin's
    # capacitance) is interpolated between its ends, in proportion to its gain.
    codes = []
    trim_span = trim_ratio_db(63, unit_ohm) - trim_ratio_db(0, unit_ohm)
    for setting in SETTINGS:
        pre_gain = need(before, f"gain_pre_g{setting}_db")
        pre_phase = need(before, f"phase_pre_g{setting}_deg")
        gain = gain_code(pre_gain, unit_ohm)
        share = (trim_ratio_db(gain, unit_ohm) - trim_ratio_db(GAIN_MID, unit_ohm)) / trim_span
        gain_phase = share * (need(before, "phase_c63_deg") - need(before, "phase_c0_deg"))
        phase = phase_code(pre_phase + gain_phase, phase_step)
        codes.append((gain, phase))
        figures[f"gain_code_g{setting}"] = gain
        figures[f"phase_code_g{setting}"] = phase
        figures[f"pretrim_gain_g{setting}_db"] = pre_gain
        figures[f"pretrim_phase_g{setting}_deg"] = pre_phase

    # ONE DECISION AT A TIME
    # A record's cross-check of the searches above: the same decisions, each on its own
    # AC run of the pair, at about 66 operating points a sample.
    if "--literal" in sys.argv[1:]:
        literal = runner.spice("search", search_deck(header, netlist))
        for setting in SETTINGS:
            figures[f"computed_gain_code_g{setting}"] = codes[setting][0]
            figures[f"computed_phase_code_g{setting}"] = codes[setting][1]
        codes = [(int(need(literal, f"gain_code_g{setting}")), int(need(literal, f"phase_code_g{setting}")))
                 for setting in SETTINGS]
        for setting, (gain, phase) in zip(SETTINGS, codes):
            figures[f"gain_code_g{setting}"] = gain
            figures[f"phase_code_g{setting}"] = phase

    # TRIMMED, AT THE CORNER
    # A record can judge at 25 C instead, to part the trims' residue from the drift.
    at_25c = "--at-25c" in sys.argv[1:]
    after = runner.spice("check", check_deck(header, netlist, codes, 25 if at_25c else None))
    worst_gain = worst_phase = 0.0
    rejection = 300.0
    for setting in SETTINGS:
        for _, gain_db, phase_deg in read_trimmed(runner.path(f"trimmed_g{setting}.txt")):
            worst_gain = max(worst_gain, abs(gain_db))
            worst_phase = max(worst_phase, abs(phase_deg))
            rejection = min(rejection, image_rejection_db(gain_db, phase_deg))
        figures[f"gain_g{setting}_db"] = need(after, f"gain_g{setting}_db")
        figures[f"phase_g{setting}_deg"] = need(after, f"phase_g{setting}_deg")

    # the pair at the corner with the codes held is as linear as before trim
    held_points = [(f"held_g{setting}", setting) for setting in SETTINGS]
    held = channels_work(after, held_points)
    figures["held_gain_error_db"], figures["held_ocm_mv"] = departures(after, held_points)
    ranged = in_range(codes, gain_span, phase_step) and working and held
    figures.update({
        "pretrim_gain_db": need(before, "gain_pre_g5_db"),
        "pretrim_phase_deg": need(before, "phase_pre_g5_deg"),
        "gain_span_db": gain_span,
        "phase_step_deg": phase_step,
        "working": int(working),
        "working_held": int(held),
        "in_range": int(ranged),
        "gain_db": worst_gain,
        "phase_deg": worst_phase,
        "image_rejection_db": rejection,
        "within_gain": int(ranged and worst_gain <= GAIN_LIMIT_DB),
        "within_phase": int(ranged and worst_phase <= PHASE_LIMIT_DEG),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError) as error:
        print(f"iq: {error}", file=sys.stderr)
        sys.exit(1)
