"""Histogram of one figure over the samples of a signoff sim run, as text and as an SVG file.

Reads each sample's command.log (or run.log) under a spec/BENCH folder that signoff sim left, takes the
'name = value' lines of one figure, and counts them in bins of a given width. A sample that printed the figure
as failed is counted apart; a sample without the figure, or a line that is not a number or 'failed', stops it.

    python3 benches/mc_hist.py SPEC_BENCH_FOLDER FIGURE --bin 2 [--scale 1] [--svg OUT.svg]
"""
import argparse
import math
import re
import sys
from pathlib import Path

LOGS = ("command.log", "run.log")
WIDTH, HEIGHT, MARGIN = 480, 240, 40


class HistError(Exception):
    pass


def read_values(folder, figure):
    folder = Path(folder)
    samples = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not samples:
        raise HistError(f"no sample folders in {folder}")
    values, failed = [], 0
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", re.M)
    for sample in samples:
        log = next((sample / name for name in LOGS if (sample / name).is_file()), None)
        if log is None:
            raise HistError(f"{sample.name} has no run log")
        found = pattern.findall(log.read_text())
        if len(found) != 1:
            raise HistError(f"{sample.name} prints {figure} {len(found)} times, not once")
        if found[0] == "failed":
            failed += 1
            continue
        try:
            value = float(found[0])
        except ValueError:
            raise HistError(f"{sample.name}: {figure} is {found[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise HistError(f"{sample.name}: {figure} is not finite")
        values.append(value)
    return values, failed


def bins(values, width):
    if width <= 0:
        raise HistError("the bin width must be above zero")
    if not values:
        raise HistError("no sample has a value")
    first = math.floor(min(values) / width) * width
    count = int(math.floor((max(values) - first) / width)) + 1
    counts = [0] * count
    for value in values:
        counts[min(int((value - first) // width), count - 1)] += 1
    return [(first + i * width, first + (i + 1) * width, n) for i, n in enumerate(counts)]


def text(rows, label):
    lines = [label]
    lines += [f"  {low:8.4g} to {high:8.4g}  {n:4d}  {'#' * n}" for low, high, n in rows]
    return "\n".join(lines)


def svg(rows, label):
    tallest = max(n for _, _, n in rows)
    step = (WIDTH - 2 * MARGIN) / len(rows)
    bars = []
    for i, (low, _, n) in enumerate(rows):
        h = (HEIGHT - 2 * MARGIN) * n / tallest
        x, y = MARGIN + i * step, HEIGHT - MARGIN - h
        bars.append(f'<rect x="{x:.1f}" y="{y:.1f}" width="{step * 0.9:.1f}" height="{h:.1f}" fill="#4a6fa5"/>')
        bars.append(f'<text x="{x:.1f}" y="{HEIGHT - MARGIN + 14}" font-size="9">{low:.4g}</text>')
    return (f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}">'
            f'<text x="{MARGIN}" y="20" font-size="12">{label}</text>{"".join(bars)}</svg>\n')


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mc_hist")
    parser.add_argument("folder", type=Path)
    parser.add_argument("figure")
    parser.add_argument("--bin", type=float, required=True)
    parser.add_argument("--svg", type=Path)
    args = parser.parse_args(argv)
    try:
        values, failed = read_values(args.folder, args.figure)
        rows = bins(values, args.bin)
    except HistError as err:
        print(f"mc_hist: FAILED: {err}", file=sys.stderr)
        return 1
    label = f"{args.figure}, {len(values)} samples with a value, {failed} failed"
    print(text(rows, label))
    if args.svg:
        args.svg.write_text(svg(rows, label))
    return 0


if __name__ == "__main__":
    sys.exit(main())
