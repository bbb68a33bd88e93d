import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from iglint.waveform import MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


def read_figures(path):
    """Figures of one post.log, which must hold only 'name = number' lines."""
    figures = {}
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path}: empty, the post printed nothing")
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}, line {number}: not a 'name = number' line: {line.strip()!r}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {name} is {value}")
        if name in figures and figures[name] != value:
            raise MeasureError(f"{path}, line {number}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def gather(folder):
    """Figures of every sample under a signoff run folder, by corner.

    Returns {corner: [figures, ...]} and {corner: {sample: error}}, where a sample whose
    run or post failed holds None in the first and its error in the second.
    """
    folder = Path(folder)
    runs = {}
    for path in sorted(folder.rglob("*_sample_*")):
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            runs.setdefault(match.group(1), []).append((int(match.group(2)), path))
    if not runs:
        raise MeasureError(f"no *_sample_N run folders under {folder}")
    corners, failures = {}, {}
    for corner, found in runs.items():
        numbers = sorted(number for number, _ in found)
        if numbers != list(range(1, len(numbers) + 1)):
            raise MeasureError(f"{corner}: samples {numbers} are not 1 to {len(numbers)}, some runs are missing")
        corners[corner], failures[corner] = [], {}
        for number, path in sorted(found):
            log = path / "post.log"
            try:
                if not log.exists():
                    raise MeasureError(f"{log}: no post.log, the run stopped before its post")
                reported = [line.split(": error: ", 1)[1] for line in log.read_text().splitlines() if ": error: " in line]
                if reported:
                    raise MeasureError(f"post failed: {'; '.join(reported)}")
                corners[corner].append(read_figures(log))
            except MeasureError as error:
                corners[corner].append(None)
                failures[corner][number] = str(error)
    return corners, failures


def column(samples, name):
    """Values of one figure over the samples that ran, and the sample number of each."""
    numbers = [index + 1 for index, figures in enumerate(samples) if figures is not None]
    missing = [number for number in numbers if name not in samples[number - 1]]
    if missing:
        raise MeasureError(f"{name} is missing from sample {', '.join(map(str, missing))}")
    return np.array([samples[number - 1][name] for number in numbers]), numbers


def spread(samples, name):
    """Sample mean and the sigma of one figure over samples, as a share of the mean."""
    values, _ = column(samples, name)
    if len(values) < 2:
        raise MeasureError(f"{name}: a spread needs at least two samples, got {len(values)}")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError(f"{name}: mean is {mean:.6g}, not a frequency")
    return mean, values.std(ddof=1) / mean


def report(corners, failures, spreads, worsts, highests=()):
    lines = []
    for corner, samples in corners.items():
        ran = [figures for figures in samples if figures is not None]
        lines += [f"samples_{corner} = {len(samples)}", f"failed_samples_{corner} = {len(failures[corner])}"]
        for name in spreads:
            if not any(name in figures for figures in ran):
                continue
            mean, share = spread(samples, name)
            lines += [f"{name}_mean_{corner} = {mean:.6g}", f"{name}_sigma_pct_{corner} = {share * 100:.4g}"]
        for name in worsts:
            if not any(name in figures for figures in ran):
                continue
            values, numbers = column(samples, name)
            worst = int(values.argmin())
            lines += [f"{name}_worst_{corner} = {values[worst]:.6g}", f"{name}_worst_sample_{corner} = {numbers[worst]}"]
        for name in highests:
            if not any(name in figures for figures in ran):
                continue
            values, numbers = column(samples, name)
            highest = int(values.argmax())
            lines += [
                f"{name}_highest_{corner} = {values[highest]:.6g}",
                f"{name}_highest_sample_{corner} = {numbers[highest]}",
            ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spread of figures over the mismatch samples of signoff sim runs")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders")
    parser.add_argument("--spread", nargs="*", default=[], help="figures whose sigma/mean is printed")
    parser.add_argument("--worst", nargs="*", default=[], help="figures whose smallest sample is printed")
    parser.add_argument("--highest", nargs="*", default=[], help="figures whose largest sample is printed")
    options = parser.parse_args(argv)
    lines, errors = [], []
    try:
        for folder in options.folders:
            corners, failures = gather(folder)
            printed = {name for samples in corners.values() for figures in samples if figures for name in figures}
            absent = sorted(set(options.spread + options.worst + options.highest) - printed)
            if absent:
                raise MeasureError(f"{folder}: no sample prints {', '.join(absent)}")
            lines += report(corners, failures, options.spread, options.worst, options.highest)
            errors += [
                f"{corner} sample {number}: {error.splitlines()[0] if error else 'failed'}"
                for corner, failed in failures.items()
                for number, error in sorted(failed.items())
            ]
    except MeasureError as error:
        print(f"iglint.samples: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))

    # Figures of the samples that ran are printed first, and every failed sample still fails the run.
    if errors:
        print("\n".join(f"iglint.samples: failed: {error}" for error in errors), file=sys.stderr)
        print(f"iglint.samples: {len(errors)} samples failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
