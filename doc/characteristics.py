import csv
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# parameter, rows of values.csv, limit, unit, digits, how samples are reduced, where the figure comes from
TABLE = [
    ("Gain at the 30 dB setting", ["gain_30db"], "", "dB", 2, None, "chain"),
    ("Worst 6 dB step error", ["gain_step"], "at most 0.3", "dB", 3, None, "chain"),
    ("-3 dB bandwidth at 30 dB", ["bandwidth", "bandwidth_typical"], "at least 25 (ss)", "MHz", 1, None, "chain"),
    ("THD at 0.4 Vppd, 2 MHz, 30 dB", ["thd"], "at most -40", "dBc", 1, None, "chain"),
    ("Supply power, most drawing setting", ["power"], "at most 6", "mW", 2, None, "chain"),
    ("Output offset before trim, sigma of 40 samples", ["pretrim_spread"], "", "mV", 1, None, "chain"),
    ("Samples within 20 mV after trim, share of 40", ["trimmed_offset"], "at least 0.95", "", 2, None, "chain"),
    ("Offset after trim with a 1.6 kOhm source, sigma", ["offset_source_low"], "", "mV", 1, None, "chain"),
    ("Offset after trim with a 2.4 kOhm source, sigma", ["offset_source_high"], "", "mV", 1, None, "chain"),
    ("Output offset after the circuit's own trim", ["chain_offset"], "at most 20", "mV", 2, None, "chain"),
    ("Trim time", ["trim_cycles"], "at most 40", "cycles", 0, None, "chain"),
    ("Output common mode less VDD/2", ["output_cm"], "within 50", "mV", 1, None, "chain"),
    ("DAC excursion beyond the rails at start-up", ["dac_excursion"], "at most 300", "mV", 0, None, "chain"),
    ("Input-referred noise, 10 kHz to 25 MHz (estimate)", ["input_noise"], "", "nA rms", 1, None, "chain"),
    ("Phase margin, common-mode loop, no load to 1 pF", ["cm_phase_margin"], "at least 55", "deg", 1, None, "chain"),
    ("Phase margin, first stage, no load to 1 pF", ["pga1_phase_margin"], "at least 45", "deg", 1, None, "chain"),
    ("Phase margin, second stage, no load to 1 pF", ["pga2_phase_margin"], "at least 45", "deg", 1, None, "chain"),
    ("Quantizer offset after auto-zero, worst of 10 samples", ["quantizer_offset"], "at most 1.6", "mV", 2,
     "largest", "block"),
    ("Trim DAC worst major-carry error", ["dac_dnl"], "at most 0.5", "LSB", 3, None, "block"),
    ("Model's trim code less the transistors' code", ["model_code"], "at most 2", "LSB", 0, None, "model"),
]

PAIR_TABLE = [
    ("Gain of I at 30 dB, gain and phase codes 0", ["pair_gain_30db_i_code0"], "", "dB", 2, None, "chain"),
    ("Gain of I at 30 dB, gain and phase codes 63 and 31", ["pair_gain_30db_i_code63"], "", "dB", 2, None, "chain"),
    ("Worst 6 dB step error, either channel, trims at both ends", ["pair_gain_step"], "at most 0.3", "dB", 3, None,
     "chain"),
    ("-3 dB bandwidth at 30 dB, either channel", ["pair_bandwidth", "pair_bandwidth_typical"], "at least 25 (ss)",
     "MHz", 1, None, "chain"),
    ("THD at 0.4 Vppd, 2 MHz, 30 dB, either channel", ["pair_thd"], "at most -40", "dBc", 1, None, "chain"),
    ("Supply power of the pair", ["pair_power"], "at most 12", "mW", 2, None, "chain"),
    ("Gain mismatch before trim, 30 dB, 1 MHz, sigma of 8 samples", ["iq_pretrim_gain"], "", "dB", 3, None, "chain"),
    ("Phase mismatch before trim, 30 dB, 10 MHz, sigma of 8 samples", ["iq_pretrim_phase"], "", "deg", 3, None,
     "chain"),
    ("Samples within 0.1 dB after trim, share of 8", ["iq_gain"], "at least 0.95", "", 3, None, "chain"),
    ("Samples within 0.5 deg after trim, share of 8", ["iq_phase"], "at least 0.95", "", 3, None, "chain"),
    ("Image rejection after trim, 1 to 25 MHz, worst of 8 samples", ["iq_image_rejection"], "", "dB", 1, "least",
     "chain"),
    ("Offset samples within 20 mV at both gain code ends, share of 10", ["pair_offset"], "at least 0.95", "", 2, None,
     "chain"),
    ("Output offset of I after the pair's own trim", ["pair_offset_i"], "at most 20", "mV", 2, None, "chain"),
    ("Output offset of Q after the pair's own trim", ["pair_offset_q"], "at most 20", "mV", 2, None, "chain"),
    ("Trim time, both channels", ["pair_trim_cycles"], "at most 40", "cycles", 0, None, "chain"),
    ("Output common mode less VDD/2, I", ["pair_output_cm_i"], "within 50", "mV", 1, None, "chain"),
    ("Output common mode less VDD/2, Q", ["pair_output_cm_q"], "within 50", "mV", 1, None, "chain"),
    ("Gain trim, largest pair step", ["gtrim_step"], "at most 0.05", "dB", 3, None, "block"),
    ("Gain trim, range either side of balance", ["gtrim_span"], "at least 0.56", "dB", 2, None, "block"),
    ("Gain trim, largest R_T", ["gtrim_resistance"], "at most 150", "Ohm", 1, None, "block"),
    ("Phase trim, largest pair step at 10 MHz", ["ptrim_step"], "at most 0.12", "deg", 3, None, "block"),
    ("Phase trim, range either side of balance at 10 MHz", ["ptrim_span"], "at least 0.6", "deg", 2, None, "block"),
    ("Input-referred noise of Q, gain code 0 (estimate)", ["pair_noise_code0"], "", "nA rms", 1, None, "chain"),
    ("Input-referred noise of Q, gain code 63 (estimate)", ["pair_noise_code63"], "", "nA rms", 1, None, "chain"),
    ("Phase margin, first stage's loops", ["pair_pga1_phase_margin"], "at least 45", "deg", 1, None, "chain"),
    ("Phase margin, second stage's loops", ["pair_pga2_phase_margin"], "at least 45", "deg", 1, None, "chain"),
    ("Phase margin, common-mode loop, no load to 1 pF", ["pair_cm_phase_margin"], "at least 55", "deg", 1, None,
     "chain"),
    ("Model's gain and phase codes less the transistors'", ["pair_model_code"], "at most 2", "LSB", 0, None, "model"),
]

SOURCES = {
    "chain": "schematic, pga1 extracted",
    "block": "schematic",
    "model": "model against schematic, pga1 extracted",
}

SAMPLE = re.compile(r"^(\w+) sample \d+$")
STATISTIC = re.compile(r"^(\w+), \w+ of \d+ samples$")


class TableError(Exception):
    pass


def read_values(path):
    """Figures by row and corner; per-sample figures are kept apart as lists."""
    single, samples = {}, {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for entry in reader:
                if entry["value"] == "":
                    continue
                try:
                    value = float(entry["value"])
                except ValueError:
                    raise TableError(f"{path}: {entry['row']} at {entry['where']} is {entry['value']!r}")
                where = entry["where"]
                match = SAMPLE.match(where) or STATISTIC.match(where)
                if SAMPLE.match(where):
                    samples.setdefault((entry["row"], match.group(1)), []).append(value)
                elif match:
                    single[(entry["row"], match.group(1))] = value
                else:
                    single[(entry["row"], where)] = value
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    return single, samples


def figure(single, samples, rows, corner, reduce):
    for row in rows:
        if reduce == "largest" and (row, corner) in samples:
            return max(samples[(row, corner)], key=abs)
        if reduce == "least" and (row, corner) in samples:
            return min(samples[(row, corner)])
        if (row, corner) in single:
            return single[(row, corner)]
    return None


def table(single, samples, rows_of_table=TABLE):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Unit", "     - From"]
    for name, rows, limit, unit, digits, reduce, source in rows_of_table:
        values = [figure(single, samples, rows, corner, reduce) for corner in CORNERS]
        if all(value is None for value in values):
            raise TableError(f"no figure for {name} ({', '.join(rows)})")
        lines += [f"   * - {name}", f"     - {limit}"]
        for value in values:
            lines.append(f"     - {'' if value is None else f'{value:.{digits}f}'}")
        lines += [f"     - {unit}", f"     - {SOURCES[source]}"]
    return "\n".join(lines) + "\n"


def main(argv):
    pair = argv[1:2] == ["--pair"]
    arguments = argv[2:] if pair else argv[1:]
    if len(arguments) != 2:
        raise TableError("usage: characteristics.py [--pair] VALUES_CSV RUN_NAME")
    single, samples = read_values(arguments[0])
    print(f"Generated by doc/characteristics.py from the spec values of {arguments[1]}.\n")
    print(table(single, samples, PAIR_TABLE if pair else TABLE))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        sys.exit(1)
