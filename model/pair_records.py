import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/control.sv", "rtl/control_iq.sv", "model/varbic_model.sv", "model/varbic_pair_chip.sv",
           "model/pair_trim_tb.sv"]
CORNERS = ("tt", "ss_cold", "ss_hot")
SETTINGS = range(6)
DRAWS = 1000
SEED = 20261221
GAIN_LIMIT_DB = 0.1
PHASE_LIMIT_DEG = 0.5
COLUMNS = ["draw", "setting", "gain_code", "phase_code", "gain_db", "phase_deg", "rejection_db"]


class RecordError(Exception):
    pass


# SPREAD OF THE 200-SAMPLE RUN
def read_pretrim(path):
    """Each sample's gain (dB, 1 MHz) and phase (deg, 10 MHz) of Q against I before trim at every
    setting, as rows of twelve."""
    names = [f"pretrim_gain_g{setting}_db" for setting in SETTINGS] + \
            [f"pretrim_phase_g{setting}_deg" for setting in SETTINGS]
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 2:
        raise RecordError(f"{path} has fewer than two samples")
    table = []
    for number, row in enumerate(rows, 1):
        values = []
        for name in names:
            if row.get(name) in (None, ""):
                raise RecordError(f"{path}: sample row {number} has no {name}")
            try:
                values.append(float(row[name]))
            except ValueError:
                raise RecordError(f"{path}: sample row {number}, {name} is not a number")
        table.append(values)
    return numpy.array(table)


def draw(samples, count, seed):
    """Draws from a normal distribution with the samples' means and covariance, all twelve figures
    together, so that the settings keep their correlation."""
    generator = numpy.random.default_rng(seed)
    return generator.multivariate_normal(samples.mean(axis=0), numpy.cov(samples, rowvar=False), count)


def write_draws(path, draws):
    with open(path, "w") as handle:
        for number, row in enumerate(draws):
            for setting in SETTINGS:
                handle.write(f"{number} {setting} {row[setting]:.6f} {row[6 + setting]:.6f}\n")


# RESULTS
def read_results(text, count):
    """The testbench's rows, one a draw and setting, checked to be whole."""
    rows = []
    started = False
    for line in text.splitlines():
        if line.split() == COLUMNS:
            started = True
            continue
        if not started or not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise RecordError(f"unreadable row from the testbench: {line!r}")
        try:
            rows.append([int(field) for field in fields[:4]] + [float(field) for field in fields[4:]])
        except ValueError:
            raise RecordError(f"unreadable row from the testbench: {line!r}")
    if not started:
        raise RecordError("the testbench printed no table")
    if len(rows) != count * len(SETTINGS):
        raise RecordError(f"the testbench printed {len(rows)} rows, {count * len(SETTINGS)} expected")
    return rows


def summary(rows):
    """Per draw, worst over the settings: within both limits, codes off the ends, worst figures."""
    draws = {}
    for number, setting, gain_code, phase_code, gain_db, phase_deg, rejection_db in rows:
        entry = draws.setdefault(number, {"gain": 0.0, "phase": 0.0, "rejection": 300.0, "inside": True})
        entry["gain"] = max(entry["gain"], gain_db)
        entry["phase"] = max(entry["phase"], phase_deg)
        entry["rejection"] = min(entry["rejection"], rejection_db)
        entry["inside"] &= 0 < gain_code < 63 and 0 < phase_code < 31
    within = [entry for entry in draws.values()
              if entry["inside"] and entry["gain"] <= GAIN_LIMIT_DB and entry["phase"] <= PHASE_LIMIT_DEG]
    return {
        "draws": len(draws),
        "within": len(within),
        "at_an_end": sum(1 for entry in draws.values() if not entry["inside"]),
        "gain_db": max(entry["gain"] for entry in draws.values()),
        "phase_deg": max(entry["phase"] for entry in draws.values()),
        "rejection_db": min(entry["rejection"] for entry in draws.values()),
        "gain_codes": (min(row[2] for row in rows), max(row[2] for row in rows)),
        "phase_codes": (min(row[3] for row in rows), max(row[3] for row in rows)),
    }


# RUNS
def compile_bench(build):
    image = os.path.join(build, "pair_trim.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "pair_trim_tb", "-o", image]
                   + [os.path.join(ROOT, source) for source in SOURCES], check=True)
    return image


def parameters(out, corner, channel):
    path = os.path.join(out, "spec", "pair_model_trims", corner, f"parameters_{channel}.txt")
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing: run the pair_model_trims bench at {corner} first")
    return path


def simulate(image, corner, out, draws_path):
    result = subprocess.run(["vvp", "-n", image, f"+parameters_i={parameters(out, corner, 'i')}",
                             f"+parameters_q={parameters(out, corner, 'q')}", f"+draws={draws_path}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"the draws at {corner} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return result.stdout


def main(out, spread_path, runs):
    build = os.path.join(out, "records")
    os.makedirs(build, exist_ok=True)
    samples = read_pretrim(spread_path)
    draws = draw(samples, DRAWS, SEED)
    draws_path = os.path.join(build, "draws.txt")
    write_draws(draws_path, draws)
    image = compile_bench(build)
    for corner in CORNERS:
        parameters(out, corner, "i")

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        outputs = {corner: pool.submit(simulate, image, corner, out, draws_path) for corner in CORNERS}
        outputs = {corner: future.result() for corner, future in outputs.items()}

    sigmas = samples.std(axis=0, ddof=1)
    lines = [f"Generated by make pair-model-records: model/pair_trim_tb.sv, {DRAWS} draws with seed {SEED} from the",
             f"means and covariance of the {len(samples)} samples of {os.path.basename(spread_path)} (Q against I",
             "before trim at 25 C, at every setting), with the pair_model_trims bench's parameters from",
             f"{out}. Each draw's gain goes into Q's tone and its phase into Q's output load. The tester's",
             "search then runs in the model through the table port, and the residue is judged from 1 to 25 MHz",
             "in the same model at the same corner, so the drift from 25 C to the corner is not in it.",
             f"A draw counts when, at every setting, its codes are off the ends, its gain mismatch is within",
             f"{GAIN_LIMIT_DB:g} dB and its phase mismatch within {PHASE_LIMIT_DEG:g} degrees.",
             "Spread drawn from, sigma by setting 0 to 5: gain "
             + " ".join(f"{value:.3f}" for value in sigmas[:6]) + " dB, phase "
             + " ".join(f"{value:.3f}" for value in sigmas[6:]) + " deg", ""]
    for corner in CORNERS:
        rows = read_results(outputs[corner], DRAWS)
        with open(os.path.join(runs, f"pair_model_draws_{corner}.csv"), "w") as handle:
            handle.write(f"# Generated by make pair-model-records at {corner}, the run of runs/pair_model_draws.txt\n")
            handle.write(",".join(COLUMNS) + "\n")
            for row in rows:
                handle.write(",".join(str(value) for value in row) + "\n")
        result = summary(rows)
        lines.append(f"{corner}: {result['within']} of {result['draws']} within both limits at every setting, "
                     f"{result['at_an_end']} with a code at an end; worst residue {result['gain_db']:.4f} dB and "
                     f"{result['phase_deg']:.4f} deg, worst image rejection {result['rejection_db']:.1f} dB; gain codes "
                     f"{result['gain_codes'][0]} to {result['gain_codes'][1]}, phase codes {result['phase_codes'][0]} "
                     f"to {result['phase_codes'][1]}")
    with open(os.path.join(runs, "pair_model_draws.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: pair_records.py PAIR_MODEL_RUN_OUT IQ200_CSV RUNS", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (RecordError, OSError, subprocess.CalledProcessError) as error:
        print(f"pair_records: {error}", file=sys.stderr)
        sys.exit(1)
