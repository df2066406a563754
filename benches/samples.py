import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, read_values  # noqa: E402

SAMPLE = re.compile(r"_sample_(\d+)$")


def collect(out, bench, corner, names):
    """One row of the named figures for each mismatch sample of a signoff run, by sample number."""
    folders = glob.glob(os.path.join(out, "spec", bench, f"{corner}_sample_*"))
    samples = []
    for folder in folders:
        match = SAMPLE.search(folder)
        if match:
            samples.append((int(match.group(1)), folder))
    if not samples:
        raise FigureError(f"no samples of {bench} at {corner} under {out}")
    rows = []
    for number, folder in sorted(samples):
        # a deck's figures are in run.log and its post script's in post.log, a command
        # bench's in command.log
        logs = [os.path.join(folder, name) for name in ("run.log", "command.log")]
        present = [log for log in logs if os.path.exists(log)]
        if len(present) != 1:
            raise FigureError(f"{folder} holds {len(present)} of run.log and command.log, not one")
        post = os.path.join(folder, "post.log")
        values = {}
        for path in present + ([post] if os.path.exists(post) else []):
            with open(path) as handle:
                values.update(read_values(handle.read()))
        missing = [name for name in names if name not in values]
        if missing:
            raise FigureError(f"sample {number} printed no {', '.join(missing)}")
        rows.append([number] + [values[name] for name in names])
    return rows


def main(argv):
    if len(argv) < 5:
        raise FigureError("usage: samples.py OUT BENCH CORNER FIGURE...")
    out, bench, corner, names = argv[1], argv[2], argv[3], argv[4:]
    print("sample," + ",".join(names))
    for row in collect(out, bench, corner, names):
        print(",".join(f"{value:g}" for value in row))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FigureError, OSError) as error:
        print(f"samples: {error}", file=sys.stderr)
        sys.exit(1)
