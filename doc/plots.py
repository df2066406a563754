import argparse
import csv
import glob
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import figures  # noqa: E402
import iq  # noqa: E402
import samples  # noqa: E402

SETTINGS = range(6)
STEP_DB = 6.0
STEP_LIMIT_DB = 0.3
OFFSET_LIMIT_MV = 20.0
TRIM_COLUMNS = ["trim", "trim_done", "code", "vod", "inp", "inn"]
IQ_CURVES = {"before": "curve_pre_g{}.txt", "after": "trimmed_g{}.txt"}
IQ_DONE = "trimmed_g5.txt"  # the last file a sample writes
IMAGE_REJECTION_DB = 42.0  # 42.8 dB at both limits at once, rounded down
IQ_SHARE = 0.95
DOC = os.path.dirname(os.path.abspath(__file__))


class PlotError(Exception):
    pass


# READERS
def read_table(path, columns):
    # whitespace columns under a header line, as wrdata writes with wr_vecnames
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0]
    for name in columns:
        if name not in header:
            raise PlotError(f"{path}: no column {name} (header: {' '.join(header)})")
    data = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: expected {len(header)} columns, got {len(fields)}")
        for name in columns:
            data[name].append(to_float(fields[header.index(name)], f"{path}:{number}"))
    if len(data[columns[0]]) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return data


def to_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text}")
    return value


def read_values(path, names):
    try:
        with open(path) as handle:
            values = figures.read_values(handle.read())
        return {name: figures.need(values, name) for name in names}
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except figures.FigureError as error:
        raise PlotError(f"{path}: {error}") from None


def read_csv_rows(path, row):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise PlotError(f"{path}: no row, where and value columns")
            rows = [entry for entry in reader if entry["row"] == row]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not rows:
        raise PlotError(f"{path}: no {row} row")
    return rows


def netlist_label(run):
    # signoff heads each cell of cells.spice with "* NAME", or "* NAME, extracted by TOOL"
    path = os.path.join(run, "cells.spice")
    try:
        with open(path) as handle:
            heads = [line[1:].strip() for line in handle if line.startswith("* ")]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    extracted = [head.split(",")[0] for head in heads if ", extracted" in head]
    cells = [head for head in heads if " " not in head]
    if not extracted and not cells:
        raise PlotError(f"{path}: no cell headings")
    if not extracted:
        return "schematic"
    if not cells:
        return f"{', '.join(extracted)} extracted"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def read_response(folder, corner):
    run = os.path.join(folder, "spec", "response", corner)
    curves = {}
    for setting in SETTINGS:
        data = read_table(os.path.join(run, f"response_g{setting}.txt"), ["frequency", "gain_db"])
        curves[setting] = (data["frequency"], data["gain_db"])
    return curves, netlist_label(run)


def read_step_errors(folder):
    # corners in the order of the gain_step rows, each with its five steps less 6 dB
    corners = [entry["where"] for entry in read_csv_rows(os.path.join(folder, "spec", "values.csv"), "gain_step")]
    errors = {}
    labels = set()
    for corner in corners:
        run = os.path.join(folder, "spec", "gain", corner)
        names = [f"step{k}_db" for k in range(1, len(SETTINGS))]
        steps = read_values(os.path.join(run, "post.log"), names)
        errors[corner] = [steps[name] - STEP_DB for name in names]
        labels.add(netlist_label(run))
    if len(labels) != 1:
        raise PlotError(f"{folder}: corners on different netlists: {sorted(labels)}")
    return errors, labels.pop()


def read_offsets(folder):
    # before trim is Vod at code 128, after trim at the code found by the search, both at the corner
    rows = read_csv_rows(os.path.join(folder, "spec", "values.csv"), "trimmed_offset")
    match = re.match(r"^(\w+), mean of (\d+) samples$", rows[0]["where"])
    if len(rows) != 1 or not match:
        raise PlotError(f"{folder}: expected one trimmed_offset row of one corner's samples")
    corner, count = match.group(1), int(match.group(2))
    try:
        rows = samples.collect(folder, "offset", corner, ["pretrim_mv", "offset_mv"])
    except (figures.FigureError, OSError) as error:
        raise PlotError(f"{folder}: {error}") from None
    if [row[0] for row in rows] != list(range(1, count + 1)):
        raise PlotError(f"{folder}: the samples are not 1 to {count}")
    labels = {netlist_label(os.path.join(folder, "spec", "offset", f"{corner}_sample_{number}"))
              for number, _, _ in rows}
    if len(labels) != 1:
        raise PlotError(f"{folder}: samples on different netlists: {sorted(labels)}")
    return corner, [row[1] for row in rows], [row[2] for row in rows], labels.pop()


def read_wrdata(path, vectors):
    # wrdata without wr_singlescale: the scale column before each vector
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    scale = []
    columns = [[] for _ in range(vectors)]
    for number, fields in enumerate(lines, 1):
        where = f"{path}:{number}"
        if len(fields) != 2 * vectors:
            raise PlotError(f"{where}: expected {2 * vectors} columns, got {len(fields)}")
        numbers = [to_float(field, where) for field in fields]
        if any(numbers[k] != numbers[0] for k in range(0, len(numbers), 2)):
            raise PlotError(f"{where}: scale columns differ")
        scale.append(numbers[0])
        for k, column in enumerate(columns):
            column.append(numbers[2 * k + 1])
    if len(scale) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return scale, columns


def read_trim(folder, corner):
    run = os.path.join(folder, "spec", "chain", corner)
    time, columns = read_wrdata(os.path.join(run, "trim_transient.txt"), len(TRIM_COLUMNS))
    data = dict(zip(TRIM_COLUMNS, columns))
    data["time"] = time
    data["code"] = [round(value) for value in data["code"]]
    return data, netlist_label(run)


def read_iq_sample(folder):
    # curves[stage, setting] is (gain dB, phase deg) of Q against I at each frequency
    frequencies = first = None
    curves = {}
    for stage, name in IQ_CURVES.items():
        for setting in SETTINGS:
            path = os.path.join(folder, name.format(setting))
            scale, columns = read_wrdata(path, 2)
            if frequencies is None:
                frequencies, first = scale, path
            elif scale != frequencies:
                raise PlotError(f"{path}: frequencies differ from those of {first}")
            curves[stage, setting] = tuple(columns)
    return frequencies, curves


def read_iq_run(folder, corners, partial=False):
    # A sample folder without its last file is still running or has failed. It stops
    # the plots unless partial is set, to avoid curves over a silently smaller set.
    frequencies = None
    runs = {}
    labels = set()
    for corner in corners:
        found = []
        for path in glob.glob(os.path.join(folder, "spec", "iq", f"{corner}_sample_*")):
            match = re.search(r"_sample_(\d+)$", path)
            if match:
                found.append((int(match.group(1)), path))
        found.sort()
        incomplete = [number for number, path in found if not os.path.exists(os.path.join(path, IQ_DONE))]
        if incomplete:
            listed = " ".join(map(str, incomplete))
            if not partial:
                raise PlotError(f"{folder}: {corner}: {len(incomplete)} samples without {IQ_DONE}: {listed}")
            print(f"plots: {corner}: skipped {len(incomplete)} incomplete samples: {listed}", file=sys.stderr)
        numbers = [number for number, _ in found]
        if not partial and numbers != list(range(1, len(numbers) + 1)):
            raise PlotError(f"{folder}: {corner}: the samples are not 1 to {len(numbers)}")
        taken = []
        for number, path in found:
            if number in incomplete:
                continue
            sample_frequencies, curves = read_iq_sample(path)
            if frequencies is None:
                frequencies = sample_frequencies
            elif sample_frequencies != frequencies:
                raise PlotError(f"{path}: frequencies differ from the other samples")
            labels.add(netlist_label(path))
            taken.append((number, curves))
        if not taken:
            raise PlotError(f"{folder}: no complete sample of iq at {corner}")
        print(f"plots: {corner}: read {len(taken)} of {len(found)} samples", file=sys.stderr)
        runs[corner] = taken
    if len(labels) != 1:
        raise PlotError(f"{folder}: samples on different netlists: {sorted(labels)}")
    return frequencies, runs, labels.pop()


# PAIR MATCHING
def percentile(values, share):
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def gain_mismatch(gain_db, phase_deg):
    return abs(gain_db)


def phase_mismatch(gain_db, phase_deg):
    return abs(phase_deg)


def worst_setting(curves, stage, measure, worst):
    points = [list(zip(*curves[stage, setting])) for setting in SETTINGS]
    return [worst(measure(gain, phase) for gain, phase in row) for row in zip(*points)]


def spread(samples, stage, measure, worst, share):
    """At each frequency, the worst sample and the share of samples, each at its worst setting."""
    rows = [worst_setting(curves, stage, measure, worst) for _, curves in samples]
    columns = list(zip(*rows))
    return [worst(column) for column in columns], [percentile(column, share) for column in columns]


def iq_summary(frequencies, samples):
    summary = {"samples": len(samples)}
    for stage in IQ_CURVES:
        summary[f"gain_{stage}_db"] = max(spread(samples, stage, gain_mismatch, max, IQ_SHARE)[0])
        summary[f"phase_{stage}_deg"] = max(spread(samples, stage, phase_mismatch, max, IQ_SHARE)[0])
    summary["within_gain"] = summary["within_phase"] = summary["within_both"] = 0
    rejections = []
    for number, curves in samples:
        gain = max(worst_setting(curves, "after", gain_mismatch, max))
        phase = max(worst_setting(curves, "after", phase_mismatch, max))
        summary["within_gain"] += gain <= iq.GAIN_LIMIT_DB
        summary["within_phase"] += phase <= iq.PHASE_LIMIT_DEG
        summary["within_both"] += gain <= iq.GAIN_LIMIT_DB and phase <= iq.PHASE_LIMIT_DEG
        rejections.append(min((iq.image_rejection_db(gain_db, phase_deg), frequency, number, setting)
                              for setting in SETTINGS
                              for frequency, gain_db, phase_deg in zip(frequencies, *curves["after", setting])))
    worst = min(rejections)
    summary.update(rejection_db=worst[0], rejection_hz=worst[1], rejection_sample=worst[2], rejection_setting=worst[3])
    summary["rejection_median_db"] = statistics.median(rejection[0] for rejection in rejections)
    return summary


def print_iq_summary(corner, label, summary):
    count = summary["samples"]
    print(f"iq {corner}, {count} samples, {label}, every setting, 1 to 25 MHz")
    for stage, words in (("before", "before trim at 25 C"), ("after", "after trim at the corner")):
        print(f"  {words}: gain mismatch worst {summary[f'gain_{stage}_db']:.3f} dB,"
              f" phase mismatch worst {summary[f'phase_{stage}_deg']:.3f} deg")
    print(f"  image rejection after trim: worst {summary['rejection_db']:.1f} dB"
          f" at {summary['rejection_hz'] / 1e6:g} MHz (sample {summary['rejection_sample']},"
          f" g = {summary['rejection_setting']}), median sample {summary['rejection_median_db']:.1f} dB")
    print(f"  within {iq.GAIN_LIMIT_DB} dB: {summary['within_gain']} of {count},"
          f" within {iq.PHASE_LIMIT_DEG} deg: {summary['within_phase']} of {count},"
          f" within both: {summary['within_both']} of {count}")


# FIGURES
def figure(rows=1, heights=None, shared=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    fig, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=shared,
                             gridspec_kw={"height_ratios": heights} if heights else None)
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


def draw_response(curves, label, corner, path):
    plt, fig, axis = figure()
    for setting, (freqs, gains) in curves.items():
        axis.semilogx(freqs, gains, label=f"g = {setting} ({STEP_DB * setting:.0f} dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Vod / (Iin x 2 kOhm) (dB)")
    axis.set_title(f"Gain against frequency at each setting\n{corner}, {label}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=7)
    save(plt, fig, path)


def draw_step_errors(errors, label, path):
    plt, fig, axis = figure()
    corners = list(errors)
    for k in range(len(SETTINGS) - 1):
        xs = [n + 0.1 * (k - 2) for n in range(len(corners))]
        axis.plot(xs, [errors[corner][k] for corner in corners], "o", markersize=4,
                  label=f"step {k + 1}: g = {k} to {k + 1}")
    for limit in (-STEP_LIMIT_DB, STEP_LIMIT_DB):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.axhline(0.0, color="grey", linewidth=0.5)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("step - 6 dB (dB)")
    reach = max(1.5 * STEP_LIMIT_DB, 1.1 * max(abs(error) for steps in errors.values() for error in steps))
    axis.set_ylim(-reach, reach)
    axis.set_title(f"Gain step error at each corner\n{label}")
    axis.legend(loc="lower right", fontsize=7, ncol=2)
    fig.text(0.01, 0.01, f"dashed: limit of {STEP_LIMIT_DB} dB", fontsize=7)
    save(plt, fig, path)


def draw_offsets(runs, label, path):
    plt, fig, (before_axis, after_axis) = figure(rows=2)
    for corner, before, after in runs:
        sigma = statistics.stdev(before)
        before_axis.hist(before, bins=30, histtype="step", label=f"{corner}, sigma {sigma:.1f} mV")
        after_axis.hist(after, bins=30, histtype="step", label=f"{corner}, worst {max(map(abs, after)):.1f} mV")
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        after_axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    count = len(runs[0][1])
    fig.suptitle(f"Output offset at 30 dB, {count} mismatch samples at each corner\n{label}", fontsize=9)
    before_axis.set_title("before trim, code 128", fontsize=8)
    after_axis.set_title(f"after trim, code found at 25 C, dashed: {OFFSET_LIMIT_MV:.0f} mV limit", fontsize=8)
    for axis in (before_axis, after_axis):
        axis.set_ylabel("samples")
        axis.legend(loc="upper right", fontsize=7)
    after_axis.set_xlabel("Vod (mV)")
    save(plt, fig, path)


def draw_trim(data, label, corner, path):
    plt, fig, (vod_axis, code_axis, logic_axis) = figure(rows=3, heights=[3, 1.5, 1.2], shared=True)
    time_us = [t * 1e6 for t in data["time"]]
    vod_axis.plot(time_us, [v * 1e3 for v in data["vod"]], linewidth=0.7)
    vod_axis.set_ylabel("Vod (mV)")
    vod_axis.set_title(f"Trim transient, whole chain with the logic in d_cosim\n{corner}, {label}")
    code_axis.step(time_us, data["code"], where="post", linewidth=0.8)
    code_axis.set_ylabel("code read")
    code_axis.set_ylim(-20, 280)
    for start, end, code in plateaus(data["time"], data["code"]):
        if end - start >= 0.2e-6:
            code_axis.annotate(str(code), (start * 1e6, code), textcoords="offset points", xytext=(3, 3), fontsize=7)
    logic_axis.plot(time_us, data["trim"], label="trim", linewidth=0.8)
    logic_axis.plot(time_us, data["trim_done"], label="trim_done", linewidth=0.8)
    logic_axis.set_ylabel("V")
    logic_axis.set_xlabel("time (us)")
    logic_axis.legend(loc="upper left", fontsize=7)
    for axis in (vod_axis, code_axis, logic_axis):
        axis.grid(True, linewidth=0.3)
    save(plt, fig, path)


def run_caption(runs, label):
    counts = {len(samples) for samples in runs.values()}
    corners = " and ".join(runs)
    if len(counts) == 1:
        return f"{counts.pop()} mismatch samples at {corners}, {label}"
    return ", ".join(f"{corner} {len(samples)} samples" for corner, samples in runs.items()) + f", {label}"


def iq_legend(axis, runs, styles, place):
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=f"C{k}", label=corner) for k, corner in enumerate(runs)]
    handles += [Line2D([], [], color="grey", label=text, **style) for text, style in styles]
    axis.legend(handles=handles, loc=place, fontsize=6, ncol=2)


def draw_iq_mismatch(frequencies, runs, label, path):
    plt, fig, (gain_axis, phase_axis) = figure(rows=2, shared=True)
    megahertz = [f / 1e6 for f in frequencies]
    percent = f"{100 * IQ_SHARE:.0f} % of samples within"
    styles = [("before trim, worst", {"linestyle": "--", "linewidth": 1.0}),
              (f"before trim, {percent}", {"linestyle": ":", "linewidth": 1.0}),
              ("after trim, worst", {"linestyle": "-", "linewidth": 1.4}),
              (f"after trim, {percent}", {"linestyle": "-", "linewidth": 0.6})]
    for axis, measure, limit in ((gain_axis, gain_mismatch, iq.GAIN_LIMIT_DB),
                                 (phase_axis, phase_mismatch, iq.PHASE_LIMIT_DEG)):
        for k, (corner, samples) in enumerate(runs.items()):
            for stage, (_, worst_style), (_, share_style) in (("before", *styles[:2]), ("after", *styles[2:])):
                worst, share = spread(samples, stage, measure, max, IQ_SHARE)
                axis.plot(megahertz, worst, color=f"C{k}", **worst_style)
                axis.plot(megahertz, share, color=f"C{k}", **share_style)
        axis.axhline(limit, color="black", linestyle="-.", linewidth=0.8)
        axis.set_ylim(bottom=0)
        axis.grid(True, linewidth=0.3)
    gain_axis.set_ylabel("|gain mismatch| (dB)")
    phase_axis.set_ylabel("|phase mismatch| (deg)")
    phase_axis.set_xlabel("frequency (MHz)")
    iq_legend(phase_axis, runs, styles, "upper left")
    fig.suptitle(f"Mismatch of Q against I, every setting, before trim at 25 C and after trim at the corner\n"
                 f"{run_caption(runs, label)}", fontsize=9)
    fig.text(0.01, 0.01, f"dash-dot: limits of {iq.GAIN_LIMIT_DB} dB and {iq.PHASE_LIMIT_DEG} deg", fontsize=7)
    save(plt, fig, path)


def draw_image_rejection(frequencies, runs, label, path):
    plt, fig, axis = figure()
    megahertz = [f / 1e6 for f in frequencies]
    styles = [("worst", {"linestyle": "-", "linewidth": 1.4}),
              (f"{100 * IQ_SHARE:.0f} % of samples above", {"linestyle": "--", "linewidth": 1.0})]
    for k, (corner, samples) in enumerate(runs.items()):
        worst, share = spread(samples, "after", iq.image_rejection_db, min, 1 - IQ_SHARE)
        axis.plot(megahertz, worst, color=f"C{k}", **styles[0][1])
        axis.plot(megahertz, share, color=f"C{k}", **styles[1][1])
    axis.axhline(IMAGE_REJECTION_DB, color="black", linestyle="-.", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("image rejection (dB)")
    axis.set_title(f"Image rejection after trim, every setting\n{run_caption(runs, label)}")
    axis.grid(True, linewidth=0.3)
    iq_legend(axis, runs, styles, "best")
    fig.text(0.01, 0.01, f"dash-dot: {IMAGE_REJECTION_DB:.0f} dB", fontsize=7)
    save(plt, fig, path)


def plateaus(times, values):
    start = 0
    for k in range(1, len(values) + 1):
        if k == len(values) or values[k] != values[start]:
            yield times[start], times[k - 1], values[start]
            start = k


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Draws the datasheet's curves from signoff runs.")
    parser.add_argument("--response", help="signoff sim --out folder of the response bench")
    parser.add_argument("--gain", help="signoff sim --out folder of the gain bench over corners")
    parser.add_argument("--chain", help="signoff sim --out folder of the chain bench")
    parser.add_argument("--offset", nargs="+", help="--out folders of sampled offset runs")
    parser.add_argument("--corner", default="tt", help="corner of the response and chain runs")
    parser.add_argument("--iq", help="--out folder of a sampled iq run, for the pair's matching curves")
    parser.add_argument("--iq-corners", nargs="+", default=["ss_cold", "ss_hot"], help="corners of the iq run")
    parser.add_argument("--partial", action="store_true", help="skip the iq run's incomplete samples")
    parser.add_argument("--out", default=DOC, help="folder for the PNGs")
    args = parser.parse_args(argv[1:])
    channel = [args.response, args.gain, args.chain, args.offset]
    if not all(channel) and (any(channel) or not args.iq):
        parser.error("give --response, --gain, --chain and --offset together, --iq, or both")
    try:
        if all(channel):
            curves, response_label = read_response(args.response, args.corner)
            errors, gain_label = read_step_errors(args.gain)
            offsets = [read_offsets(folder) for folder in args.offset]
            offset_labels = {run[3] for run in offsets}
            if len(offset_labels) != 1 or len({len(run[1]) for run in offsets}) != 1:
                raise PlotError("the offset runs differ in netlist or in sample count")
            trim, trim_label = read_trim(args.chain, args.corner)
        if args.iq:
            frequencies, runs, iq_label = read_iq_run(args.iq, args.iq_corners, args.partial)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if args.iq:
        for corner, taken in runs.items():
            print_iq_summary(corner, iq_label, iq_summary(frequencies, taken))
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plots: matplotlib is not installed; make plots installs it in build/venv", file=sys.stderr)
        return 1
    if all(channel):
        draw_response(curves, response_label, args.corner, os.path.join(args.out, "gain_response.png"))
        draw_step_errors(errors, gain_label, os.path.join(args.out, "step_error.png"))
        draw_offsets([run[:3] for run in offsets], offset_labels.pop(), os.path.join(args.out, "offset_trim.png"))
        draw_trim(trim, trim_label, args.corner, os.path.join(args.out, "trim_transient.png"))
    if args.iq:
        draw_iq_mismatch(frequencies, runs, iq_label, os.path.join(args.out, "iq_mismatch.png"))
        draw_image_rejection(frequencies, runs, iq_label, os.path.join(args.out, "image_rejection.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
