from pathlib import Path

import numpy as np

NS = 1e-9
US = 1e-6
VDD = 1.8
EDGE = 200e-12
CASES = Path(__file__).resolve().parent / "cases"


# WRITING

def write_table(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            file.write("".join(f" {value: .8e}" for value in row) + " \n")
    return path


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


# TIME AXIS AND SOURCES

def time_grid(stop, step, seed=1, start=0.0):
    """Non-uniform time points, as a transient with step control gives."""
    rng = np.random.default_rng(seed)
    count = int((stop - start) / step * 1.5) + 10
    time = start + np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.3, 1.7, count))))
    return np.append(time[time < stop], stop)


def ramps(time, levels, switch_times, edge=EDGE):
    """Piecewise-linear source stepping to levels[i + 1] at switch_times[i]."""
    value = np.full_like(time, levels[0], dtype=float)
    for before, after, at in zip(levels[:-1], levels[1:], switch_times):
        value += (after - before) * np.clip((time - at + edge / 2) / edge, 0, 1)
    return value


# WAKE

def wake_columns(
    stop=160 * NS,
    frequency=900e6,
    swing=0.6,
    enable=5 * NS,
    start=6 * NS,
    initial=1e-3,
    growth=2 * NS,
    chirp=0.0,
    chirp_time=3 * NS,
    drift=0.0,
    drift_frequency=0.0,
    bias_time=2 * NS,
    bias_ripple=0.0,
    compression=0.02,
):
    """A start-up from EN: growing then limited sine at the outputs and the tank.

    The output is swing mVpp differential once limited, and the tank carries
    1.5 times that, shifted by one radian. The frequency may start low by a
    fraction chirp and settle with chirp_time. drift and drift_frequency make the
    swing and the frequency creep by that fraction over the run. bias_ripple puts a
    ripple of that peak-to-peak fraction at twice the oscillation frequency on ibias.
    The replay copies' currents follow a port admittance whose reactive part is larger
    by the fraction compression in the whole copy than in the tenth-scale one.
    """
    time = time_grid(stop, 20e-12)
    after = np.clip(time - start, 0, None)
    envelope = np.where(time > start, np.minimum(1, initial * np.exp(after / growth)), 0.0)
    envelope *= 1 + drift * time / stop
    cycles = frequency * (after - chirp * chirp_time * (1 - np.exp(-after / chirp_time)))
    cycles += frequency * drift_frequency * after**2 / (2 * stop)
    phase = 2 * np.pi * cycles
    output = swing / 2 * envelope * np.sin(phase)
    tank = 1.5 * swing / 2 * envelope * np.sin(phase - 1.0)
    bias = np.where(time > enable, 0.5 * (1 - np.exp(-(time - enable) / bias_time)), 0.0)
    bias *= 1 + bias_ripple / 2 * envelope * np.sin(2 * phase)
    # port admittance 0.2 mS + j1 mS, as current = G v + (B / w) dv/dt
    conductance, susceptance = 0.2e-3, -1e-3
    slope = np.gradient(tank, time)
    omega = 2 * np.pi * frequency
    large = conductance * tank + susceptance * (1 + compression) / omega * slope
    small = 0.1 * (conductance * tank + susceptance / omega * slope)
    return {
        "time": time,
        "en": ramps(time, [0, VDD], [enable]),
        "lop": 0.9 + output / 2,
        "lon": 0.9 - output / 2,
        "tankp": 0.9 + tank / 2,
        "tankn": 0.9 - tank / 2,
        "ibias": bias,
        "ilarge": large,
        "ismall": small,
    }


def rewake_columns(first=5 * NS, fall=60 * NS, enable=75 * NS, stop=240 * NS, **options):
    """A first wake at a steady swing from first to fall, a sleep, then wake_columns' start-up from enable.

    The first wake runs 10% faster than the second and its bias sits at the final value,
    so a measurement that mixes the two wakes reads a wrong start-up.
    """
    columns = wake_columns(stop=stop, enable=enable, start=enable + 1 * NS, **options)
    time = columns["time"]
    frequency = options.get("frequency", 900e6)
    awake = (time > first + 1 * NS) & (time < fall)
    first_wake = np.where(awake, 0.3 * np.sin(2 * np.pi * 1.1 * frequency * time), 0.0)
    columns["lop"] = columns["lop"] + first_wake / 2
    columns["lon"] = columns["lon"] - first_wake / 2
    columns["tankp"] = columns["tankp"] + 0.75 * first_wake
    columns["tankn"] = columns["tankn"] - 0.75 * first_wake
    columns["ibias"] = np.where(awake, 0.5, columns["ibias"])
    columns["en"] = ramps(time, [0, VDD, 0, VDD], [first, fall, enable])
    return columns


# TUNING

LEVELS = (0.3, 0.9, 1.5)


def tuning_table(shift=None):
    """Frequency, swing and supply current of every (code, vtune) point.

    Each code spans 15 MHz and starts 12 MHz above the one below, so adjacent
    codes overlap by 3 MHz. shift adds MHz to whole codes.
    """
    shift = shift or {}
    points = {}
    for code in range(8):
        for index, level in enumerate(LEVELS):
            points[code, level] = {
                "frequency": (850 + 12 * code + 7.5 * index + shift.get(code, 0)) * 1e6,
                "swing": 0.5 + 0.02 * code + 0.01 * index,
                "current": 2e-3 + 0.1e-3 * code + 0.05e-3 * index,
            }
    return points


def default_order():
    return [(code, level) for code in range(8) for level in LEVELS]


def tuning_columns(points, order=None, length=44 * NS, skew=150e-12, drift=None):
    """The tuning run stepping through order, length per point.

    CODE bits switch skewed by skew per bit, so short wrong codes appear at
    every change as they do on a real bench. drift maps a point to a fractional
    frequency creep over that point.
    """
    order = order or default_order()
    drift = drift or {}
    stop = length * len(order)
    time = time_grid(stop, 25e-12, seed=2)
    switch = [length * index for index in range(1, len(order))]

    # bench sources
    columns = {"time": time}
    for bit in range(3):
        levels = [VDD * ((code >> bit) & 1) for code, _ in order]
        columns[f"code{bit}"] = ramps(time, levels, [at + bit * skew for at in switch])
    columns["vtune"] = ramps(time, [level for _, level in order], switch)

    # oscillator
    index = np.minimum((time // length).astype(int), len(order) - 1)
    target = np.array([points[key]["frequency"] for key in order])
    swing = np.array([points[key]["swing"] for key in order])
    current = np.array([points[key]["current"] for key in order])
    since = time - index * length
    previous = target[np.maximum(index - 1, 0)]
    frequency = target[index] + (previous - target[index]) * np.exp(-since / NS)
    creep = np.array([drift.get(key, 0.0) for key in order])
    frequency *= 1 + creep[index] * since / length
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    output = swing[index] / 2 * np.sin(phase)
    columns["lop"] = 0.9 + output / 2
    columns["lon"] = 0.9 - output / 2
    columns["idd"] = current[index] * (1 + 0.05 * np.sin(2 * phase))
    return columns


# SLEEP

def sleep_columns(stop=60 * US, fall=30 * NS, leakage=0.35e-6, tail=50e-6, tail_time=1 * US):
    """EN high from the start, falling at fall, and idd decaying to leakage."""
    time = np.concatenate((time_grid(50 * NS, 10e-12, seed=3)[:-1], time_grid(stop, 20 * NS, seed=4, start=50 * NS)))
    on = ramps(time, [0, VDD, 0], [EDGE, fall])
    after = np.clip(time - fall, 0, None)
    idd = np.where(time < fall, 2e-3, leakage + tail * np.exp(-after / tail_time))
    return {"time": time, "en": on, "idd": idd}


# FAULTS

FAULTS = {
    "missing file": "file not found",
    "empty file": "file is empty",
    "missing column": "missing column {column}",
    "truncated file": "looks truncated",
    "truncated line": r"line \d+ has \d+ fields, expected",
    "nan": r"line \d+: {column} is nan",
}


def write_faulty(path, columns, fault, column, rows=200):
    """Write the first rows of columns to path with one fault in them."""
    columns = {name: values[:rows] for name, values in columns.items()}
    if fault == "missing file":
        return path
    if fault == "empty file":
        path.write_text("")
        return path
    if fault == "missing column":
        return write_table(path, {name: values for name, values in columns.items() if name != column})

    lines = write_table(path, columns).read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    if fault == "truncated file":
        lines = lines[:middle] + [lines[middle][:30]]
    elif fault == "truncated line":
        lines[middle] = lines[middle][:30] + "\n"
    elif fault == "nan":
        fields = lines[middle].split()
        fields[list(columns).index(column)] = "nan"
        lines[middle] = " " + "  ".join(fields) + "\n"
    path.write_text("".join(lines))
    return path
