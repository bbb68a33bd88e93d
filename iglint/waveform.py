import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NS = 1e-9
US = 1e-6

LOGIC_SWING = 0.1  # V, below this a bench source is taken as stuck


class MeasureError(Exception):
    pass


# READING

def data_paths(bench, argv):
    """Data files of one run: BENCH.txt, or one BENCH_CASE.txt for each case of the deck."""
    if len(argv) > 1:
        raise MeasureError(f"expected at most one argument (a run folder or a data file), got {len(argv)}")
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no data path was given")
        path = Path(folder)
    if not path.is_dir():
        return [path]
    single = path / f"{bench}.txt"
    cases = sorted(path.glob(f"{bench}_*.txt"))
    if single.exists() and cases:
        raise MeasureError(f"both {single.name} and {bench}_*.txt files are in {path}")
    if single.exists() or not cases:
        return [single]
    return cases


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns, axis="time"):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the axis ("time", or "frequency" for an AC
    run) and the requested columns.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError("file not found") from None
    except IsADirectoryError:
        raise MeasureError("is a folder, not a data file") from None
    except OSError as error:
        raise MeasureError(f"cannot read the file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError("not a text table (undecodable bytes)") from None

    if not text.strip():
        raise MeasureError("file is empty")

    # ngspice ends every row with a newline, so a missing one means the write was cut short
    if not text.endswith("\n"):
        raise MeasureError("last line has no newline, the file looks truncated")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]

    # header
    names = [name.lower() for name in lines[0][1]]
    if _is_number(names[0]):
        raise MeasureError("first line holds numbers, not column names (the deck needs 'set wr_vecnames')")
    if names[0] != axis:
        raise MeasureError(f"first column is '{names[0]}', expected '{axis}' (the deck needs 'set wr_singlescale')")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"column names repeat: {' '.join(repeated)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"missing column {', '.join(missing)} (found {' '.join(names)})")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"only {len(rows)} data rows after the header")
    width = len(names)
    for number, fields in rows:
        if len(fields) != width:
            raise MeasureError(f"line {number} has {len(fields)} fields, expected {width} (truncated or garbled)")
    try:
        data = np.array([field for _, fields in rows for field in fields], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"line {number}: '{field}' is not a number") from None
        raise
    data = data.reshape(len(rows), width)

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"line {rows[row][0]}: {names[column]} is {data[row, column]}")

    # time axis
    scale = data[:, 0]
    backwards = np.flatnonzero(np.diff(scale) < 0)
    if len(backwards):
        raise MeasureError(f"{axis} goes backwards at line {rows[backwards[0] + 1][0]}")
    if scale[-1] <= scale[0]:
        raise MeasureError(f"{axis} does not advance")

    return {name: data[:, names.index(name)] for name in (axis, *columns)}


# EDGES AND MEANS

def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in the given direction."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = time[index], time[index + 1]
    before, after = values[index], values[index + 1]
    return start + (level - before) * (stop - start) / (after - before)


def logic_edges(time, values, name, rising):
    """50% edges of a bench source in the given direction, then those in the other."""
    low, high = float(values.min()), float(values.max())
    if high - low < LOGIC_SWING:
        raise MeasureError(f"{name} never switches (stays within {low:.3g} V to {high:.3g} V)")
    middle = (low + high) / 2
    return crossings(time, values, middle, rising), crossings(time, values, middle, not rising)


def single_edge(time, values, name, rising):
    """The one 50% edge of a bench source, with no opposite edge after it."""
    wanted, opposite = logic_edges(time, values, name, rising)
    direction = "rise" if rising else "fall"
    if len(wanted) != 1:
        raise MeasureError(f"{name} must {direction} exactly once, it does {len(wanted)} times")
    if (opposite > wanted[0]).any():
        raise MeasureError(f"{name} switches back at {opposite[opposite > wanted[0]][0] / NS:.3f} ns")
    return float(wanted[0])


def last_edge(time, values, name, rising):
    """The last 50% edge of a bench source, with no opposite edge after it."""
    wanted, opposite = logic_edges(time, values, name, rising)
    direction = "rise" if rising else "fall"
    if not len(wanted):
        raise MeasureError(f"{name} never {direction}s")
    last = float(wanted[-1])
    if (opposite > last).any():
        raise MeasureError(f"{name} switches back at {opposite[opposite > last][0] / NS:.3f} ns")
    return last


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], interpolating at both ends."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def phasor(time, values, start, stop, frequency):
    """Complex amplitude of values at frequency over [start, stop], a whole number of cycles."""
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    product = samples * np.exp(-2j * np.pi * frequency * points)
    return complex(np.sum((product[1:] + product[:-1]) * np.diff(points)) / (stop - start))


# CYCLES

@dataclass
class Cycles:
    start: np.ndarray
    stop: np.ndarray

    def __len__(self):
        return len(self.start)

    @property
    def period(self):
        return self.stop - self.start

    def inside(self, start, stop):
        return (self.start >= start) & (self.stop <= stop)


def find_cycles(time, values, level):
    edges = crossings(time, values, level, rising=True)
    return Cycles(edges[:-1], edges[1:])


def peak_to_peak(time, values, cycles):
    """Peak-to-peak of values within each cycle.

    Peaks are taken from the samples, so the deck's maximum step sets the accuracy.
    """
    first = np.searchsorted(time, cycles.start, "right")
    last = np.searchsorted(time, cycles.stop, "left")
    result = np.zeros(len(cycles))
    for index, (low, high) in enumerate(zip(first, last)):
        if high > low:
            segment = values[low:high]
            result[index] = segment.max() - segment.min()
    return result


# POST COMMAND

def run(bench, columns, measure, argv=None, outside=None):
    """Read the bench data, measure it and print `name = value` lines.

    A deck that runs several cases writes one file a case, and each case's figures are
    printed under the row's names and again with the case's name appended. A case whose
    name starts with outside lies outside the conditions that the rows hold, so it is
    printed with its case's name alone.
    Every case is measured even after one fails, so the error names every failing case.
    Nothing goes to stdout unless every figure was measured, so a failed run never
    leaves partial figures for the sign-off tool to judge.
    """
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        paths = data_paths(bench, argv)
    except MeasureError as error:
        print(f"iglint.{bench}: error: {error}", file=sys.stderr)
        return 1

    lines, failures = [], []
    for path in paths:
        try:
            figures = measure(read_table(path, columns))
            for name, value in figures:
                if not math.isfinite(value):
                    raise MeasureError(f"{name} came out as {value}")
        except MeasureError as error:
            failures.append(f"iglint.{bench}: {path}: error: {error}")
            continue
        case = path.stem[len(bench) + 1:] if path.stem.startswith(f"{bench}_") else ""
        if not (outside and case.startswith(outside)):
            lines += [f"{name} = {value:.6g}" for name, value in figures]
        if case:
            lines += [f"{name}_{case} = {value:.6g}" for name, value in figures]

    if failures:
        print("\n".join(failures), file=sys.stderr)
        print(f"iglint.{bench}: {len(failures)} of {len(paths)} cases failed", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
