import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from statistics import mean, stdev

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/control.sv", "model/varbic_model.sv", "model/varbic_chip.sv", "model/trim_tb.sv"]
RANGE_CORNERS = ("tt", "ss_cold", "ss_hot")
YIELD_CORNERS = ("ss_cold", "ss_hot")
RANGE_UA = (-7.0, 7.0, 0.01)
DRAWS = 1000
SEED = 20261220
LIMIT_MV = 20.0


class RecordError(Exception):
    pass


# SPREAD OF THE 200-SAMPLE RUNS
def read_columns(path, names):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise RecordError(f"{path} has no rows")
    columns = {}
    for name in names:
        if name not in rows[0]:
            raise RecordError(f"{path} has no column {name}")
        try:
            columns[name] = [float(row[name]) for row in rows]
        except (TypeError, ValueError):
            raise RecordError(f"{path}: a value of {name} is not a number")
    return columns


def spread(path):
    """Spread of the 25 C code, of the drift to the corner and of the DAC's step, from one 200-sample run."""
    columns = read_columns(path, ["code", "offset_mv", "step_25c_mv"])
    step = mean(columns["step_25c_mv"])
    # the trimmed offset holds the residual of one code, uniform, besides the drift
    residual = step / math.sqrt(12)
    offset = stdev(columns["offset_mv"])
    if offset <= residual:
        raise RecordError(f"{path}: the trimmed offset's spread is below one code's residual")
    return {
        "samples": len(columns["code"]),
        "code_sigma": stdev(columns["code"]),
        "drift_sigma_mv": math.sqrt(offset ** 2 - residual ** 2),
        "scale_sigma": stdev(columns["step_25c_mv"]) / step,
    }


# SUMMARIES
def read_table(text, width):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != width:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    if not rows:
        raise RecordError("the testbench printed no rows")
    return rows


def range_summary(rows):
    """Codes reached, monotonicity and worst deviation from a straight fit, from (iin_ua, code) rows."""
    rows = sorted(rows)
    codes = [int(row[1]) for row in rows]
    monotonic = all(b <= a for a, b in zip(codes, codes[1:]))
    inside = [(row[0], code) for row, code in zip(rows, codes) if 0 < code < 255]
    if len(inside) < 2:
        raise RecordError("no code inside the range")
    centre_current = mean([current for current, _ in inside])
    centre_code = mean([code for _, code in inside])
    slope = (sum((current - centre_current) * (code - centre_code) for current, code in inside)
             / sum((current - centre_current) ** 2 for current, _ in inside))
    worst = max(abs(code - centre_code - slope * (current - centre_current)) for current, code in inside)
    return {
        "reached": len(set(codes)),
        "monotonic": monotonic,
        "lsb_na": -1e3 / slope,
        "line_error_lsb": worst,
        "top_ua": inside[0][0],
        "bottom_ua": inside[-1][0],
    }


def yield_summary(offsets_mv, codes, limit_mv=LIMIT_MV):
    railed = sum(1 for code in codes if code in (0, 255))
    within = sum(1 for offset, code in zip(offsets_mv, codes) if abs(offset) <= limit_mv and code not in (0, 255))
    worst = max(offsets_mv, key=abs)
    return {
        "draws": len(codes),
        "within": within,
        "share": within / len(codes),
        "railed": railed,
        "sigma_mv": stdev(offsets_mv),
        "worst_mv": worst,
    }


# RUNS
def compile_bench(build):
    image = os.path.join(build, "trim_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "trim_tb", "-o", image]
                   + [os.path.join(ROOT, source) for source in SOURCES], check=True)
    return image


def simulate(image, arguments):
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"{os.path.basename(image)} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return result.stdout


def output_noise_mv(out, corner):
    path = os.path.join(out, "spec", "noise", corner, "run.log")
    try:
        with open(path) as handle:
            return 1e-3 * figures.need(figures.read_values(handle.read()), "out_rms_uv")
    except OSError:
        raise RecordError(f"{path} is missing: run the noise bench at {corner} first")
    except figures.FigureError as error:
        raise RecordError(f"{path}: {error}")


def parameters(out, corner):
    path = os.path.join(out, "spec", "model", corner, "parameters.txt")
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing: run the model bench at {corner} first")
    return path


def main(out, runs):
    build = os.path.join(out, "records")
    os.makedirs(build, exist_ok=True)
    image = compile_bench(build)
    first, last, step = RANGE_UA
    spreads = {corner: spread(os.path.join(runs, f"offset200_{corner}.csv")) for corner in YIELD_CORNERS}
    noises = {corner: output_noise_mv(out, corner) for corner in YIELD_CORNERS}

    with ThreadPoolExecutor(max_workers=len(RANGE_CORNERS) + len(YIELD_CORNERS)) as pool:
        ranges = {corner: pool.submit(simulate, image, [
            f"+parameters={parameters(out, corner)}", f"+first_ua={first}", f"+last_ua={last}", f"+step_ua={step}"])
            for corner in RANGE_CORNERS}
        yields = {corner: pool.submit(simulate, image, [
            f"+parameters={parameters(out, corner)}", f"+draws={DRAWS}", f"+seed={SEED}"]
            + [f"+{name}={spreads[corner][name]:.6g}" for name in ("code_sigma", "drift_sigma_mv", "scale_sigma")]
            + [f"+noise_mv={noises[corner]:.6g}"])
            for corner in YIELD_CORNERS}
        ranges = {corner: future.result() for corner, future in ranges.items()}
        yields = {corner: future.result() for corner, future in yields.items()}

    # TRIM OVER THE INPUT RANGE
    lines = [f"Generated by make model-records: model/trim_tb.sv with the model bench's parameters from {out},",
             f"one trim at 30 dB every {step} uA from {first} to {last} uA.", ""]
    for corner in RANGE_CORNERS:
        rows = read_table(ranges[corner], 3)
        summary = range_summary([row[:2] for row in rows])
        lines.append(f"{corner}: {summary['reached']} of 256 codes reached, "
                     f"{'monotonic' if summary['monotonic'] else 'NOT monotonic'}, "
                     f"{summary['lsb_na']:.2f} nA a code, code 254 at {summary['top_ua']:.2f} uA and code 1 at "
                     f"{summary['bottom_ua']:.2f} uA, worst {summary['line_error_lsb']:.2f} LSB from a straight fit")
        with open(os.path.join(runs, f"model_trim_range_{corner}.csv"), "w") as handle:
            handle.write(f"# generated by make model-records at {corner}\niin_ua,code\n")
            for row in rows:
                handle.write(f"{row[0]:.4f},{int(row[1])}\n")
    with open(os.path.join(runs, "model_trim_range.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # TRIMMED OFFSET OVER DRAWS
    lines = [f"Generated by make model-records: model/trim_tb.sv, {DRAWS} draws with seed {SEED}, the model bench's",
             f"parameters from {out}, and the spread of runs/offset200_CORNER.csv. Each draw takes a 25 C",
             "offset, a drift to the corner and a DAC scale from normal distributions with those sigmas, trims",
             "at 30 dB with the noise bench's rms output noise (10 kHz to 25 MHz, an estimate from .noise) added",
             f"to every decision, and reads the output offset with the code held. A draw counts when it is within",
             f"{LIMIT_MV:g} mV and not at code 0 or 255.", ""]
    for corner in YIELD_CORNERS:
        rows = read_table(yields[corner], 6)
        summary = yield_summary([row[5] for row in rows], [int(row[4]) for row in rows])
        source = spreads[corner]
        lines.append(f"{corner}: from {source['samples']} samples, code sigma {source['code_sigma']:.2f}, drift sigma "
                     f"{source['drift_sigma_mv']:.2f} mV, DAC scale sigma {100 * source['scale_sigma']:.2f} %, "
                     f"noise {noises[corner]:.2f} mV rms at each decision")
        lines.append(f"{corner}: {summary['within']} of {summary['draws']} within ({100 * summary['share']:.1f} %), "
                     f"{summary['railed']} at a rail, sigma {summary['sigma_mv']:.2f} mV, worst {summary['worst_mv']:.2f} mV")
    with open(os.path.join(runs, "model_offset1000.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: records.py MODEL_RUN_OUT RUNS", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (RecordError, OSError, subprocess.CalledProcessError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
