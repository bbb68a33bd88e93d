import sys

import numpy as np

from iglint.tuning import LEVEL_TOLERANCE, MIN_SWING, Point, find_points
from iglint.waveform import LOGIC_SWING, NS, Cycles, MeasureError, crossings, peak_to_peak, run, window_mean

COLUMNS = ("lop", "lon", "code0", "code1", "code2", "vtune")

CODES = range(8)
LEVELS = (0.3, 1.5)  # VTUNE ends, V
SETTLING = 13 * NS  # least time from a point's steady start to its measuring window
MEASURING = 24 * NS
MIN_EDGES = 4  # rising and falling crossings in each half of the measuring window
STEADY = 0.005


def measure_frequency(time, output, point):
    """Frequency over the last MEASURING of a point, after SETTLING from its start.

    Both edge directions count, so a half window of two cycles still gives four edges.
    """
    if point.stop - point.start < SETTLING + MEASURING:
        raise MeasureError(
            f"{point.title}: lasts {(point.stop - point.start) / NS:.1f} ns, "
            f"{(SETTLING + MEASURING) / NS:.0f} ns needed"
        )
    start = point.stop - MEASURING
    middle = (start + point.stop) / 2
    low = max(np.searchsorted(time, start) - 1, 0)
    high = np.searchsorted(time, point.stop, "right") + 1
    level = window_mean(time, output, start, point.stop)
    edges = {}
    for rising in (True, False):
        found = crossings(time[low:high], output[low:high], level, rising)
        edges[rising] = found[(found >= start) & (found <= point.stop)]
    halves = [
        {rising: found[found <= middle] for rising, found in edges.items()},
        {rising: found[found >= middle] for rising, found in edges.items()},
    ]
    fewest = min(len(found) for half in halves for found in half.values())
    if fewest < MIN_EDGES // 2:
        raise MeasureError(
            f"{point.title}: no oscillation ({fewest} edges of one direction in half the measuring window, "
            f"at least {MIN_EDGES // 2} needed)"
        )

    rising = edges[True]
    swing = peak_to_peak(time, output, Cycles(rising[:-1], rising[1:])).mean()
    if swing < MIN_SWING:
        raise MeasureError(f"{point.title}: no oscillation (swing {swing * 1e3:.3g} mVpp)")

    def rate(directions):
        return np.mean([(len(found) - 1) / (found[-1] - found[0]) for found in directions.values()])

    early, late = rate(halves[0]), rate(halves[1])
    frequency = rate(edges)
    change = abs(late - early) / frequency
    if change > STEADY:
        raise MeasureError(
            f"{point.title}: not settled, frequency moves {change:.2%} between the halves "
            f"of the measuring window (limit {STEADY:.1%})"
        )
    return frequency


def measure(table):
    time = table["time"]
    output = table["lop"] - table["lon"]
    points = [point for point in find_points(table) if point.vtune in LEVELS]

    # every point is tried, so a failed sample names all its failing points
    frequencies, visited, failures = {}, set(), []
    for point in points:
        key = (point.code, point.vtune)
        if key in visited:
            raise MeasureError(f"{point.title} repeats a point visited earlier")
        visited.add(key)
        try:
            frequencies[key] = measure_frequency(time, output, point)
        except MeasureError as error:
            failures.append(str(error))
    missing = [f"code {code} at {level} V" for code in CODES for level in LEVELS if (code, level) not in visited]
    if missing:
        failures.append(f"missing points: {', '.join(missing)}")
    if failures:
        raise MeasureError("; ".join(failures))

    figures = [
        (f"freq_mhz_c{code}_v{round(level * 1000)}", frequencies[code, level] / 1e6)
        for code in CODES
        for level in LEVELS
    ]

    # adjacent codes, negative is a gap
    overlaps = []
    for code in CODES[:-1]:
        low, high = sorted(frequencies[code, level] for level in LEVELS)
        next_low, next_high = sorted(frequencies[code + 1, level] for level in LEVELS)
        overlap = min(high, next_high) - max(low, next_low)
        share = overlap / max(low, next_low)
        overlaps.append((overlap, share))
        figures.append((f"overlap_pct_c{code}_c{code + 1}", share * 100))
    figures += [
        ("overlap_mhz", min(overlap for overlap, _ in overlaps) / 1e6),
        ("overlap_pct", min(share for _, share in overlaps) * 100),
    ]
    return figures


def measure_held(table):
    """Frequency at the end of a run that holds one code and fine-tune point from its wake."""
    time = table["time"]
    bits = np.stack([table[f"code{bit}"] for bit in range(3)])
    high = bits.max()
    if np.ptp(bits, axis=1).max() > LOGIC_SWING:
        raise MeasureError("a CODE bit switches during the run, the held point needs them steady")
    code = int(((bits[:, 0] > high / 2) * np.array([1, 2, 4])).sum()) if high >= LOGIC_SWING else 0
    vtune = table["vtune"]
    matches = [level for level in LEVELS if np.abs(vtune - level).max() <= LEVEL_TOLERANCE]
    if len(matches) != 1:
        raise MeasureError(f"vtune is not held at 0.3 or 1.5 V (from {vtune.min():.3g} to {vtune.max():.3g} V)")
    point = Point(code, matches[0], float(time[0]), float(time[-1]))
    frequency = measure_frequency(time, table["lop"] - table["lon"], point)
    return [(f"freq_mhz_c{point.code}_v{round(point.vtune * 1000)}", frequency / 1e6)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["--held"]:
        return run("mismatch", COLUMNS, measure_held, argv[1:])
    return run("mismatch", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
