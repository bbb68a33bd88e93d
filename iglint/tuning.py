import math
import sys
from dataclasses import dataclass

import numpy as np

from iglint.waveform import (
    LOGIC_SWING,
    NS,
    Cycles,
    MeasureError,
    crossings,
    peak_to_peak,
    run,
    window_mean,
)

COLUMNS = ("lop", "lon", "code0", "code1", "code2", "vtune", "idd")

CODES = range(8)
LEVELS = (0.3, 0.9, 1.5)  # VTUNE steps, V
LEVEL_TOLERANCE = 0.05  # V
RAIL_BAND = 0.1  # of the CODE high level
MIN_POINT = 10 * NS
MEASURE = 30 * NS  # the end of each point, two cycles a half at 140 MHz; what comes before it is settling
MIN_SETTLE = 5 * NS
MIN_HALF_CYCLES = 2  # per half of the measured window
MIN_SWING = 10e-3  # V
STEADY = 0.005


@dataclass
class Point:
    code: int
    vtune: float
    start: float
    stop: float
    frequency: float = math.nan
    swing: float = math.nan
    current: float = math.nan

    @property
    def label(self):
        return f"c{self.code}_v{round(self.vtune * 1000):04d}"

    @property
    def title(self):
        return f"code {self.code} at vtune {self.vtune} V ({self.start / NS:.1f} to {self.stop / NS:.1f} ns)"


def find_points(table):
    """Split the run into intervals of steady CODE and VTUNE.

    A sample is steady when every CODE bit is within RAIL_BAND of a rail and vtune is
    within LEVEL_TOLERANCE of a level, so the edges between points fall outside them.
    """
    time = table["time"]
    bits = np.stack([table[f"code{bit}"] for bit in range(3)])
    high = bits.max()
    if high < LOGIC_SWING:
        raise MeasureError(f"CODE bits never go high (highest {high:.3g} V)")
    code = ((bits > high / 2) * np.array([[1], [2], [4]])).sum(axis=0)
    distance = np.abs(table["vtune"][:, np.newaxis] - np.array(LEVELS))
    level = distance.argmin(axis=1)
    on_rail = (bits < RAIL_BAND * high) | (bits > (1 - RAIL_BAND) * high)
    steady = on_rail.all(axis=0) & (distance.min(axis=1) <= LEVEL_TOLERANCE)

    state = np.where(steady, code * len(LEVELS) + level, -1)
    change = np.flatnonzero(np.diff(state)) + 1
    firsts = np.concatenate(([0], change))
    lasts = np.append(change - 1, len(time) - 1)

    # short intervals are wrong codes seen while skewed CODE bits switch
    return [
        Point(int(code[first]), LEVELS[level[first]], float(time[first]), float(time[last]))
        for first, last in zip(firsts, lasts)
        if state[first] >= 0 and time[last] - time[first] >= MIN_POINT
    ]


def check_coverage(points):
    seen = set()
    for point in points:
        key = (point.code, point.vtune)
        if key in seen:
            raise MeasureError(f"{point.title} repeats a point visited earlier")
        seen.add(key)
    gaps = []
    for code in CODES:
        absent = [str(level) for level in LEVELS if (code, level) not in seen]
        if absent:
            gaps.append(f"code {code} at vtune {', '.join(absent)} V")
    if gaps:
        raise MeasureError(
            f"missing points: {'; '.join(gaps)} (intervals shorter than {MIN_POINT / NS:.0f} ns, "
            f"or with vtune more than {LEVEL_TOLERANCE * 1e3:.0f} mV off its levels, are dropped)"
        )


def rate(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def measure_point(time, output, current, point):
    """Measure one point over the last MEASURE of its interval."""
    if point.stop - point.start < MEASURE + MIN_SETTLE:
        raise MeasureError(
            f"{point.title}: {(point.stop - point.start) / NS:.1f} ns long, at least "
            f"{(MEASURE + MIN_SETTLE) / NS:.0f} ns needed to settle and measure"
        )
    start = point.stop - MEASURE
    middle = (start + point.stop) / 2

    low = max(np.searchsorted(time, start) - 1, 0)
    high = np.searchsorted(time, point.stop, "right") + 1
    window = slice(low, high)

    level = window_mean(time, output, start, point.stop)
    edges = crossings(time[window], output[window], level)
    edges = edges[(edges >= start) & (edges <= point.stop)]
    first_half = edges[edges <= middle]
    second_half = edges[edges >= middle]
    if min(len(first_half), len(second_half)) < MIN_HALF_CYCLES + 1:
        raise MeasureError(
            f"{point.title}: no oscillation ({max(len(edges) - 1, 0)} cycles in the measured window, "
            f"at least {MIN_HALF_CYCLES} in each half needed)"
        )

    swing = peak_to_peak(time, output, Cycles(edges[:-1], edges[1:])).mean()
    if swing < MIN_SWING:
        raise MeasureError(f"{point.title}: no oscillation (swing {swing * 1e3:.3g} mVpp)")

    early, late = rate(first_half), rate(second_half)
    frequency = rate(edges)
    change = abs(late - early) / frequency
    if change > STEADY:
        raise MeasureError(
            f"{point.title}: not steady, frequency moves {change:.2%} between the halves "
            f"of the measured window (limit {STEADY:.1%})"
        )

    point.frequency = frequency
    point.swing = swing
    point.current = window_mean(time, current, start, point.stop)
    if point.current <= 0:
        raise MeasureError(
            f"{point.title}: idd is {point.current * 1e3:.3g} mA, "
            "the deck must give the current into the IP as positive"
        )


def measure(table):
    time = table["time"]
    output = table["lop"] - table["lon"]
    points = find_points(table)
    check_coverage(points)
    failures = []
    for point in points:
        try:
            measure_point(time, output, table["idd"], point)
        except MeasureError as error:
            failures.append(str(error))
    if failures:
        raise MeasureError(f"{len(failures)} of {len(points)} points failed: " + "; ".join(failures))

    figures = []

    # per point
    for point in points:
        figures += [
            (f"freq_mhz_{point.label}", point.frequency / 1e6),
            (f"swing_mvpp_{point.label}", point.swing * 1e3),
            (f"idd_ma_{point.label}", point.current * 1e3),
            ("swing_mvpp", point.swing * 1e3),
            ("idd_ma", point.current * 1e3),
        ]

    # per code
    spans = {}
    for code in CODES:
        own = [point for point in points if point.code == code]
        frequencies = [point.frequency for point in own]
        swings = [point.swing for point in own]
        spans[code] = (min(frequencies), max(frequencies))
        figures += [
            (f"f_low_mhz_c{code}", spans[code][0] / 1e6),
            (f"f_high_mhz_c{code}", spans[code][1] / 1e6),
            ("flatness_db", 20 * math.log10(max(swings) / min(swings))),
        ]

    # adjacent codes, negative is a gap
    overlaps = []
    for code in CODES[:-1]:
        (low, high), (next_low, next_high) = spans[code], spans[code + 1]
        overlap = min(high, next_high) - max(low, next_low)
        overlaps.append(overlap)
        figures.append((f"overlap_mhz_c{code}_c{code + 1}", overlap / 1e6))

    frequencies = [point.frequency for point in points]
    figures += [
        ("f_bottom_mhz", min(frequencies) / 1e6),
        ("f_top_mhz", max(frequencies) / 1e6),
        ("overlap_mhz", min(overlaps) / 1e6),
    ]
    return figures


def main(argv=None):
    return run("tuning", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
