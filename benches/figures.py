import cmath
import glob
import math
import os
import re
import sys

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class FigureError(Exception):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, name):
    if name not in values:
        raise FigureError(f"{name} was not printed")
    value = values[name]
    if not math.isfinite(value):
        raise FigureError(f"{name} is {value}")
    return value


# GAIN STEPS
def gain_steps(values, settings=6, nominal_db=6.0):
    gains = [need(values, f"gain_g{g}") for g in range(settings)]
    steps = [b - a for a, b in zip(gains, gains[1:])]
    figures = {f"step{k + 1}_db": step for k, step in enumerate(steps)}
    figures["step_error_db"] = max(abs(step - nominal_db) for step in steps)
    figures["gain30_db"] = gains[-1]
    return figures


# WRDATA FILES
def read_columns(path, columns, least=2):
    """Rows of floats from a wrdata file of exactly this many columns, at least `least` rows."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise FigureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise FigureError(f"{path}:{number}: {error}") from None
    if len(rows) < least:
        raise FigureError(f"{path}: {len(rows)} rows, fewer than {least}")
    return rows


# LOOP GAIN
def loop_gain(a, b, c, d):
    # Middlebrook's combination of the voltage and current return ratios of a
    # Tian probe: a, b are the loop input's voltage and the probe current with
    # voltage injection, c, d the same with current injection
    tv = -(a + 1) / a
    ti = -d / (d + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def phase_margin(freqs, gains):
    if abs(gains[0]) <= 1:
        raise FigureError("loop gain is below 1 at the lowest frequency")
    margins = []
    for k in range(1, len(freqs)):
        m0, m1 = abs(gains[k - 1]), abs(gains[k])
        if (m0 - 1) * (m1 - 1) > 0 or m0 == m1:
            continue
        x0, x1 = math.log(m0), math.log(m1)
        share = x0 / (x0 - x1)
        p0, p1 = cmath.phase(gains[k - 1]), cmath.phase(gains[k])
        delta = wrap_degrees(math.degrees(p1 - p0))
        phase = math.degrees(p0) + share * delta
        margins.append(wrap_degrees(phase + 180.0))
    if not margins:
        raise FigureError("loop gain never crosses 1")
    return min(margins)


def loop_margins(paths):
    if not paths:
        raise FigureError("no loop data")
    figures = {}
    for path in sorted(paths):
        rows = read_columns(path, 12)  # four complex vectors, each frequency, real, imaginary
        freqs = [row[0] for row in rows]
        gains = []
        for row in rows:
            a, b, c, d = (complex(row[3 * k + 1], row[3 * k + 2]) for k in range(4))
            gains.append(loop_gain(a, b, c, d))
        name = os.path.splitext(os.path.basename(path))[0]
        if not re.fullmatch(r"\w+", name):
            raise FigureError(f"{path}: not a figure name")
        figures[f"pm_{name}"] = phase_margin(freqs, gains)
    figures["pm_deg"] = min(figures.values())
    return figures


# DISTORTION
def harmonic(times, samples, frequency):
    # one bin of a DFT over whole periods, by the trapezoid rule on a uniform grid
    span = times[-1] - times[0]
    real = imag = 0.0
    for k in range(len(times) - 1):
        dt = times[k + 1] - times[k]
        for t, v in ((times[k], samples[k]), (times[k + 1], samples[k + 1])):
            angle = 2 * math.pi * frequency * t
            real += 0.5 * dt * v * math.cos(angle)
            imag += 0.5 * dt * v * math.sin(angle)
    return 2 * math.hypot(real, imag) / span


def thd(times, samples, fundamental, harmonics=5):
    periods = (times[-1] - times[0]) * fundamental
    if periods < 1 or abs(periods - round(periods)) > 1e-3:
        raise FigureError(f"record is {periods:.4f} periods, not a whole number")
    first = harmonic(times, samples, fundamental)
    if first <= 1e-6 * max(abs(x) for x in samples):
        raise FigureError("no fundamental")
    rest = math.sqrt(sum(harmonic(times, samples, k * fundamental) ** 2 for k in range(2, harmonics + 1)))
    return {"thd_dbc": 20 * math.log10(rest / first) if rest > 0 else -300.0,
            "fundamental_vpk": first}


def read_wave(path):
    rows = read_columns(path, 2, least=16)
    return [row[0] for row in rows], [row[1] for row in rows]


# PAIR
# each channel at the two trim ends, gain and phase codes at 0 and 0 or 63 and 31
CHANNELS = ("i", "q")
TRIM_ENDS = (0, 63)


def pair_gain_steps(values, settings=6, nominal_db=6.0):
    figures = {}
    errors = []
    for channel in CHANNELS:
        for code in TRIM_ENDS:
            prefix = f"gain_{channel}_code{code}_g"
            gains = {f"gain_g{g}": need(values, f"{prefix}{g}") for g in range(settings)}
            one = gain_steps(gains, settings, nominal_db)
            figures[f"step_error_{channel}_code{code}_db"] = one["step_error_db"]
            figures[f"gain30_{channel}_code{code}_db"] = one["gain30_db"]
            errors.append(one["step_error_db"])
    figures["step_error_db"] = max(errors)
    return figures


def pair_thd(folder, fundamental):
    figures = {}
    levels = []
    for channel in CHANNELS:
        for code in TRIM_ENDS:
            path = os.path.join(folder, f"wave_{channel}_code{code}.txt")
            if not os.path.isfile(path):
                raise FigureError(f"{path}: no record")
            one = thd(*read_wave(path), fundamental)
            figures[f"thd_{channel}_code{code}_dbc"] = one["thd_dbc"]
            figures[f"fundamental_{channel}_code{code}_vpk"] = one["fundamental_vpk"]
            levels.append(one["thd_dbc"])
    figures["thd_dbc"] = max(levels)
    return figures


def main(argv):
    if len(argv) < 2 or argv[1] not in ("gain", "loop", "thd", "pair_gain", "pair_thd"):
        print("usage: figures.py gain|loop|thd|pair_gain|pair_thd [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "gain":
            with open(os.path.join(folder, "run.log")) as handle:
                figures = gain_steps(read_values(handle.read()))
        elif argv[1] == "pair_gain":
            with open(os.path.join(folder, "run.log")) as handle:
                figures = pair_gain_steps(read_values(handle.read()))
        elif argv[1] == "loop":
            figures = loop_margins(glob.glob(os.path.join(folder, "loop_*.txt")))
        elif argv[1] == "pair_thd":
            with open(os.path.join(folder, "run.log")) as handle:
                fundamental = need(read_values(handle.read()), "tone_hz")
            figures = pair_thd(folder, fundamental)
        else:
            with open(os.path.join(folder, "run.log")) as handle:
                fundamental = need(read_values(handle.read()), "tone_hz")
            figures = thd(*read_wave(os.path.join(folder, "wave.txt")), fundamental)
    except (OSError, FigureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
