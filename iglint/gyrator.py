import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from iglint.waveform import MeasureError, read_table

COLUMNS = ("zre", "zim")
LOW_FREQUENCY = 200e6  # L and Q of the inductor are read here, well below the port's resonance
NAME = re.compile(r"gyrator_ac_b([01])_i(\d+)\.txt$")


def inductor(table, frequency=LOW_FREQUENCY):
    """L = Im(Zin)/w and Q = Im/Re at one frequency."""
    axis = table["frequency"]
    if not axis[0] <= frequency <= axis[-1]:
        raise MeasureError(f"{frequency / 1e6:.0f} MHz is outside the sweep")
    real = np.interp(frequency, axis, table["zre"])
    imag = np.interp(frequency, axis, table["zim"])
    if imag <= 0:
        raise MeasureError(f"Zin is not inductive at {frequency / 1e6:.0f} MHz (Im = {imag:.3g} ohm)")
    return imag / (2 * math.pi * frequency), imag / real


def resonance(table):
    """Port resonance (Im Zin falls through zero) and its Q from the phase slope."""
    axis = table["frequency"]
    imag = table["zim"]
    falling = np.flatnonzero((imag[:-1] > 0) & (imag[1:] <= 0))
    if not len(falling):
        raise MeasureError("Im(Zin) never falls through zero, so the port has no resonance in the sweep")
    index = falling[0]
    if index == 0 or index + 2 >= len(axis):
        raise MeasureError("resonance sits at the edge of the sweep")
    span = slice(index - 1, index + 3)
    frequency = float(np.interp(0.0, -imag[span], axis[span]))
    phase = np.unwrap(np.arctan2(imag, table["zre"]))
    slope = np.interp(frequency, axis[1:], np.diff(phase) / np.diff(axis))
    return frequency, -frequency * slope / 2


def fit_alpha(currents, frequencies):
    """Slope of ln f against ln I."""
    if len(currents) < 3:
        raise MeasureError(f"{len(currents)} bias points, the fit needs at least 3")
    slope, _ = np.polyfit(np.log(currents), np.log(frequencies), 1)
    return float(slope)


def measure(paths):
    cases = {}
    for path in paths:
        match = NAME.search(path.name)
        band, current = int(match.group(1)), float(match.group(2))
        try:
            table = read_table(path, COLUMNS, axis="frequency")
            inductance, quality = inductor(table)
            frequency, tank_quality = resonance(table)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        cases[band, current] = (frequency, tank_quality, inductance, quality)

    figures = []
    for (band, current), (frequency, tank_quality, inductance, quality) in sorted(cases.items()):
        tag = f"b{band}_i{current:.0f}"
        figures += [
            (f"f0_mhz_{tag}", frequency / 1e6),
            (f"tank_q_{tag}", tank_quality),
            (f"l_nh_{tag}", inductance * 1e9),
            (f"q_{tag}", quality),
        ]

    ratios = []
    for band in (0, 1):
        currents = sorted(current for (each, current) in cases if each == band)
        figures.append((f"alpha_b{band}", fit_alpha(currents, [cases[band, current][0] for current in currents])))
    for (band, current) in cases:
        if band == 1 and (0, current) in cases:
            ratios.append(cases[0, current][0] / cases[1, current][0])
    if not ratios:
        raise MeasureError("no bias point was run in both bands, so r is unknown")
    figures.append(("band_ratio", float(np.mean(ratios))))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not argv and not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")
        paths = sorted(path for path in folder.glob("gyrator_ac_b*_i*.txt") if NAME.search(path.name))
        if not paths:
            raise MeasureError(f"no gyrator_ac_b*_i*.txt files in {folder}")
        figures = measure(paths)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"iglint.gyrator: {folder}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
