import sys

import numpy as np

from iglint.waveform import MeasureError, data_paths, read_table

BENCH = "biasgen_mismatch"
COLUMNS = ("igyr", "ineg", "ibuf", "irep", "ifix")
CODES = range(8)
LEVELS = (0.3, 1.5)  # VTUNE ends, V
LEVEL_TOLERANCE = 1e-3  # V
UA = 1e-6


def code_tables(paths):
    """One table a code, keyed by the code in the file name (BENCH_cN.txt)."""
    tables = {}
    for path in paths:
        suffix = path.stem[len(BENCH) + 1:]
        if not path.stem.startswith(f"{BENCH}_c") or not suffix[1:].isdigit():
            raise MeasureError(f"{path.name}: expected a name {BENCH}_cN.txt")
        code = int(suffix[1:])
        if code not in CODES:
            raise MeasureError(f"{path.name}: code {code} is outside 0 to 7")
        tables[code] = read_table(path, COLUMNS, axis="v-sweep")
    missing = [str(code) for code in CODES if code not in tables]
    if missing:
        raise MeasureError(f"no table for code {', '.join(missing)}")
    return tables


def at_level(table, name, level):
    sweep = table["v-sweep"]
    index = np.flatnonzero(np.abs(sweep - level) <= LEVEL_TOLERANCE)
    if len(index) != 1:
        raise MeasureError(f"vtune = {level} V appears {len(index)} times in the sweep")
    return float(table[name][index[0]])


def measure(tables):
    """Output currents at both VTUNE ends of every code, and the margin of each code step.

    The margin of step c is IGYR(c, 1.5 V) - IGYR(c + 1, 0.3 V), the current by which
    code c's span reaches past the start of code c + 1, as a share of the latter.
    """
    gyrator = {}
    figures = []
    for code in CODES:
        for level in LEVELS:
            label = f"c{code}_v{round(level * 1000)}"
            current = {name: at_level(tables[code], name, level) for name in COLUMNS}
            if current["igyr"] <= 0 or current["ineg"] <= 0:
                raise MeasureError(f"code {code} at vtune {level} V: IGYR or INEG is not positive")
            gyrator[code, level] = current["igyr"]
            figures += [
                (f"igyr_ua_{label}", current["igyr"] / UA),
                (f"ineg_ua_{label}", current["ineg"] / UA),
            ]
        if gyrator[code, LEVELS[1]] <= gyrator[code, LEVELS[0]]:
            raise MeasureError(f"code {code}: IGYR does not rise with VTUNE")

    figures += [
        ("ibuf_ua", at_level(tables[0], "ibuf", LEVELS[0]) / UA),
        ("irep_ua", at_level(tables[0], "irep", LEVELS[0]) / UA),
        ("ifix_ua", at_level(tables[0], "ifix", LEVELS[0]) / UA),
    ]

    margins = []
    for code in CODES[:-1]:
        start = gyrator[code + 1, LEVELS[0]]
        margin = (gyrator[code, LEVELS[1]] - start) / start
        margins.append(margin)
        figures.append((f"step_margin_pct_c{code}_c{code + 1}", margin * 100))
    figures.append(("step_margin_pct", min(margins) * 100))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        paths = data_paths(BENCH, argv)
        figures = measure(code_tables(paths))
    except MeasureError as error:
        print(f"iglint.bias_mismatch: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
