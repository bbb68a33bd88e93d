import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iglint.model import LargeSignalGyrator, ModelError, Network, Shunt, Tank, leeson
from iglint.waveform import NS, Cycles, MeasureError, crossings, find_cycles, peak_to_peak, read_table, window_mean

# OPERATING POINT
# Code 4 at VTUNE = 0.9 V, midway between biasgen's DC bench figures at tt for 0.3 and
# 1.5 V (90.8 and 124.9 uA).
IGYR = 108e-6
IBUF = 20e-6  # biasgen's buffer mirror, twice IREF
IFIX = 20e-6  # biasgen's loop reference for neggm, twice IREF
CENTRE = {0: 425e6, 1: 895e6}  # Hz, middle of each band's range, where frequency-dependent loads are read
OFFSET = 1e6  # Hz, phase-noise offset

# SWEEPS
SPAN = (0.4, 2.0)  # AC and noise sweeps, as fractions of the band centre
AC_POINTS = 161
# Under signoff's ngbehavior=hsa every point of a DC sweep falls back on gmin stepping
# at the ff corners (about 12 ms a point), so the grid is coarse. A 20 mV grid moved the
# model frequency by 0.2% at ff_cold.
GRID_A = (0.15, 1.2)  # V, DC sweeps of A and GP
GRID_B = (0.0, 0.81)  # V, DC sweeps of B
GRID_STEP = 0.03
REFERENCE = 0.66  # V, on the grid, where A and GP are held while the other node sweeps

# TRANSIENT
# The window is measured from SETTLED to the end. Band 0 runs longer to hold as many cycles.
KICK = "pulse(0 50u 1n 20p 20p 200p 1)"
STOP = {0: 120 * NS, 1: 80 * NS}
SETTLED = {0: 60 * NS, 1: 40 * NS}
MAX_STEP = {0: 10e-12, 1: 5e-12}
MIN_CYCLES = 15
STEADY = 0.005

NGSPICE_TIMEOUT = 900  # s

CORE_NODES = ("igyr", "ineg", "ifix", "irep", "pbias", "pcas", "vcg")  # bias nets that take the top level's wire loads
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# SETUP

@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    root: Path
    bands: tuple
    header_band: bool
    wires: dict


def setup(environ):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set (run it through signoff, or set them by hand)")
    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    text = netlist.read_text().lower()
    absent = [cell for cell in ("resonator", "neggm", "cmlbuf") if f".subckt {cell} " not in text]
    if absent:
        raise BenchError(f"the netlist has no {', '.join(absent)} (the bench's cell list must hold resonator, neggm and cmlbuf)")

    header_band = bool(re.search(r"^\s*\.param\s+band\s*=", header.read_text(), re.I | re.M))
    band = environ.get("SIGNOFF_BAND")
    if band is None:
        if header_band:
            raise BenchError("the header sets band but SIGNOFF_BAND is not set")
        bands = (0, 1)
    elif band in ("0", "1"):
        bands = (int(band),)
    else:
        raise BenchError(f"SIGNOFF_BAND is '{band}', expected 0 or 1")

    root = Path.cwd()
    for name in ("benches/resonator_bias.spice", "spice/iglint.spice"):
        if not (root / name).is_file():
            raise BenchError(f"{name} not found, the bench must start in the project's root")
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(folder, header, netlist, root, bands, header_band, wire_loads(root / "spice/iglint.spice"))


def wire_loads(path):
    """Wire capacitors of the top level, by node."""
    loads = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw_") and fields[2].upper() == "VSS":
            loads[fields[1].lower()] = spice_number(fields[3])
    if "tankp" not in loads:
        raise BenchError(f"{path} has no wire capacitor on tankp")
    return loads


# DECKS

def deck_head(run, band, title):
    lines = [f"* Iglint model bench, {title}", f".include {run.header}"]
    if not run.header_band:
        lines.append(f".param band={band}")
    lines += [f".param igyr={IGYR:g}", f".include {run.netlist}"]
    return lines


def core(run, buffer):
    """Resonator and neggm with ideal bias, and the buffer and wires on ammeters."""
    lines = [
        f".include {run.root / 'benches/resonator_bias.spice'}",
        "ineg 0 ineg {igyr}",
        f"iifix ifix 0 {IFIX:g}",
        "xneg vdd 0 negp negn ineg ifix pcas pbias neggm",
        "vnegp tankp negp 0",
        "vnegn tankn negn 0",
        "vloadp tankp loadp 0",
        "vloadn tankn loadn 0",
    ]
    # The buffer is a shunt C with a conductance behind a DC block, so the tank's DC levels stay put.
    for side in "pn":
        lines += [
            f"cbuf{side} load{side} 0 {buffer.capacitance:.6g}",
            f"rbuf{side} load{side} kbuf{side} {1 / buffer.conductance:.6g}",
            f"ckbuf{side} kbuf{side} 0 10p",
            f"cwire{side} load{side} 0 {run.wires['tank' + side]:.6g}",
        ]
    for node in CORE_NODES:
        if node in run.wires:
            lines.append(f"cw_{node} {node} 0 {run.wires[node]:.6g}")
    return lines


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end"]


def sweep(band):
    return f"lin {AC_POINTS} {CENTRE[band] * SPAN[0]:.6g} {CENTRE[band] * SPAN[1]:.6g}"


def buffer_deck(run):
    lines = deck_head(run, run.bands[0], "buffer input admittance")
    lines += [
        "vdd vdd 0 {vdd}",
        f"ibuf 0 ibuf {IBUF:g}",
        "vinp inp 0 dc 0.65 ac 1",
        "vinn inn 0 dc 0.65 ac 1 180",
        "xbuf vdd 0 inp inn ibuf vdd lop lon cmlbuf",
        # mixer switch gates as in benches/frontend.spice
        "xmixp 0 lop 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' "
        "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
        "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0",
        "xmixn 0 lon 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=68 nf=17 ad='int((nf+1)/2) * W/nf * 0.29' "
        "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
        "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0",
    ]
    for node in ("lop", "lon"):
        if node in run.wires:
            lines.append(f"cw_{node} {node} 0 {run.wires[node]:.6g}")
    low = min(CENTRE.values()) * SPAN[0]
    high = max(CENTRE.values()) * SPAN[1]
    lines += control([
        "op",
        f"ac lin {AC_POINTS * 2} {low:.6g} {high:.6g}",
        "let y = (i(vinn) - i(vinp)) / 2",
        "let yr = real(y)",
        "let yi = imag(y)",
        "wrdata buffer.txt yr yi",
    ])
    return lines


DRIVES = ("ia", "ig", "ib")
AC_COLUMNS = ("var", "vai", "vgr", "vgi", "vbr", "vbi", "ipr", "ipi", "ilr", "ili")


def small_deck(run, band, buffer):
    lines = deck_head(run, band, f"small signal, band {band}")
    lines += core(run, buffer)
    # GP is reached by its schematic net name, so no device is named
    lines += [
        "ia tankn tankp dc 0 ac 0",
        "ig xres.gn xres.gp dc 0 ac 0",
        "ib intn intp dc 0 ac 0",
    ]
    steps = [
        "op",
        "let pair_current = i(vnegp)",
        "let load_current = i(vloadp)",
        "echo op_tankp = $&v(tankp)",
        "echo op_intp = $&v(intp)",
        "echo op_pair = $&pair_current",
        "echo op_load = $&load_current",
    ]
    for drive in DRIVES:
        steps += [f"alter @{each}[acmag] = {1 if each == drive else 0}" for each in DRIVES]
        steps += [
            f"ac {sweep(band)}",
            "let va = (v(tankp) - v(tankn)) / 2",
            "let vg = (v(xres.gp) - v(xres.gn)) / 2",
            "let vb = (v(intp) - v(intn)) / 2",
            "let ip = (i(vnegp) - i(vnegn)) / 2",
            "let il = (i(vloadp) - i(vloadn)) / 2",
        ]
        steps += [f"let {name}r = real({name})\nlet {name}i = imag({name})" for name in ("va", "vg", "vb", "ip", "il")]
        steps.append(f"wrdata small_b{band}_{drive}.txt {' '.join(AC_COLUMNS)}")
    steps += [
        f"noise v(tankp,tankn) ia {sweep(band)}",
        "setplot previous",
        "let inoise = inoise_spectrum",
        f"wrdata noise_b{band}.txt inoise",
    ]
    return lines + control(steps)


def dc_deck(run, band):
    """The resonator alone with A, GP and B forced on one side."""
    lines = deck_head(run, band, f"static currents, band {band}")
    lines += [
        f".include {run.root / 'benches/resonator_bias.spice'}",
        f"vsa tankp 0 {REFERENCE}",
        f"vsg xres.gp 0 {REFERENCE}",
        "vsb intp 0 0.3",
    ]
    grid_a = f"{GRID_A[0]} {GRID_A[1]} {GRID_STEP}"
    grid_b = f"{GRID_B[0]} {GRID_B[1]} {GRID_STEP}"
    steps = []
    for name, outer in (("gate", "vsg"), ("tank", "vsa")):
        steps += [
            f"dc {outer} {grid_a} vsb {grid_b}",
            "let step = vector(length(v(intp)))",
            "let va = v(tankp)",
            "let vg = v(xres.gp)",
            "let vb = v(intp)",
            "let ia = i(vsa)",
            "let ig = i(vsg)",
            "let ib = i(vsb)",
            "setscale step",
            f"wrdata static_b{band}_{name}.txt va vg vb ia ig ib",
        ]
    return lines + control(steps)


def tran_deck(run, band, buffer):
    lines = deck_head(run, band, f"transient, band {band}")
    lines += core(run, buffer)
    lines.append(f"ikick tankn tankp {KICK}")
    lines += control([
        f"tran {MAX_STEP[band]:g} {STOP[band]:g} 0 {MAX_STEP[band]:g}",
        "let vp = v(tankp)",
        "let vn = v(tankn)",
        f"wrdata tran_b{band}.txt vp vn",
    ])
    return lines


def ngspice(run, name, lines, outputs):
    deck = run.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    for output in outputs:
        (run.folder / output).unlink(missing_ok=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=run.folder, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (run.folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|aborted|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({first}), see {name}.log")
    absent = [output for output in outputs if not (run.folder / output).is_file()]
    if absent:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(absent)}, see {name}.log")
    return log


def operating_point(log, name):
    values = dict(re.findall(r"^op_(\w+) = (\S+)", log, re.M))
    needed = ("tankp", "intp", "pair", "load")
    missing = [each for each in needed if each not in values]
    if missing:
        raise BenchError(f"{name}: the operating point lacks {', '.join(missing)}")
    try:
        return {each: float(values[each]) for each in needed}
    except ValueError as error:
        raise BenchError(f"{name}: garbled operating point ({error})") from None


# EXTRACTION

class Tabulated:
    """Admittance read off an AC table."""

    def __init__(self, frequency, admittance):
        self.omega = 2 * math.pi * np.asarray(frequency)
        self.values = np.asarray(admittance)

    def admittance(self, w):
        if not self.omega[0] <= w <= self.omega[-1]:
            raise ModelError(f"{w / 2e6 / math.pi:.4g} MHz is outside the AC sweep")
        return complex(np.interp(w, self.omega, self.values.real), np.interp(w, self.omega, self.values.imag))


def at_frequency(frequency, values, target):
    values = np.asarray(values)
    real = np.apply_along_axis(lambda column: np.interp(target, frequency, column), 0, values.real)
    imag = np.apply_along_axis(lambda column: np.interp(target, frequency, column), 0, values.imag)
    return real + 1j * imag


def read_buffer(path):
    table = read_table(path, ("yr", "yi"), axis="frequency")
    return table["frequency"], table["yr"] + 1j * table["yi"]


def buffer_load(frequency, admittance, band):
    value = at_frequency(frequency, admittance, CENTRE[band])
    shunt = Shunt(float(value.real), float(value.imag / (2 * math.pi * CENTRE[band])))
    if shunt.conductance <= 0 or shunt.capacitance <= 0:
        raise BenchError(f"the buffer's input admittance at {CENTRE[band] / 1e6:.0f} MHz is {value:.3g} S, not a lossy capacitor")
    return shunt


@dataclass
class SmallSignal:
    frequency: np.ndarray
    resonator: np.ndarray  # (points, 3, 3) on A, GP, B
    pair: np.ndarray


def read_small(folder, band):
    columns = {}
    frequency = None
    for drive in DRIVES:
        path = folder / f"small_b{band}_{drive}.txt"
        try:
            table = read_table(path, AC_COLUMNS, axis="frequency")
        except MeasureError as error:
            raise BenchError(f"{path.name}: {error}") from None
        if frequency is not None and not np.array_equal(frequency, table["frequency"]):
            raise BenchError(f"{path.name}: the AC runs differ in frequency")
        frequency = table["frequency"]
        columns[drive] = {name: table[name + "r"] + 1j * table[name + "i"] for name in ("va", "vg", "vb", "ip", "il")}

    # Y = I V^-1, one drive a column; only A also feeds the pair and the load
    points = len(frequency)
    voltage = np.zeros((points, 3, 3), complex)
    current = np.zeros((points, 3, 3), complex)
    for column, drive in enumerate(DRIVES):
        data = columns[drive]
        voltage[:, :, column] = np.stack([data["va"], data["vg"], data["vb"]], axis=1)
        current[:, column, column] = 1.0
        current[:, 0, column] -= data["ip"] + data["il"]
    if np.any(np.abs(np.linalg.det(voltage)) < 1e-30):
        raise BenchError(f"band {band}: the three AC drives are not independent")
    resonator = current @ np.linalg.inv(voltage)
    tank = columns["ia"]
    return SmallSignal(frequency, resonator, tank["ip"] / tank["va"])


def port_admittance(matrix):
    """Admittance at A of a measured (A, GP, B) matrix with GP and B left free."""
    return matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(matrix[1:, 1:], matrix[1:, 0])


class Surface:
    """Bilinear interpolation on a regular grid, refusing points outside it."""

    def __init__(self, x, y, values, name):
        self.x, self.y, self.values, self.name = x, y, values, name

    def __call__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.broadcast_to(np.asarray(y, dtype=float), x.shape)
        if x.min() < self.x[0] or x.max() > self.x[-1] or y.min() < self.y[0] or y.max() > self.y[-1]:
            raise ModelError(
                f"the swing leaves the DC sweep of {self.name} ({x.min():.3f} to {x.max():.3f} V, "
                f"{y.min():.3f} to {y.max():.3f} V)"
            )
        i = np.clip(np.searchsorted(self.x, x) - 1, 0, len(self.x) - 2)
        k = np.clip(np.searchsorted(self.y, y) - 1, 0, len(self.y) - 2)
        tx = (x - self.x[i]) / (self.x[i + 1] - self.x[i])
        ty = (y - self.y[k]) / (self.y[k + 1] - self.y[k])
        v = self.values
        return (v[k, i] * (1 - tx) * (1 - ty) + v[k, i + 1] * tx * (1 - ty)
                + v[k + 1, i] * (1 - tx) * ty + v[k + 1, i + 1] * tx * ty)


def read_static(folder, band):
    """Static currents of the gyrator from the two DC sweeps.

    In the gate sweep A is held and GP and B move, in the tank sweep GP is held and A and
    B move. With I1 = M1's current and I2 = M2's, the B currents of the two sweeps are
    I1(gp, b) - I2(a_ref, b) and I1(gp_ref, b) - I2(a, b), so their sum less the gate sweep
    at gp_ref is I1(gp, b) - I2(a, b).
    """
    surfaces = {}
    for name, axis in (("gate", "vg"), ("tank", "va")):
        path = folder / f"static_b{band}_{name}.txt"
        try:
            table = read_table(path, ("va", "vg", "vb", "ia", "ig", "ib"), axis="step")
        except MeasureError as error:
            raise BenchError(f"{path.name}: {error}") from None
        x = np.unique(np.round(table[axis], 6))
        y = np.unique(np.round(table["vb"], 6))
        if len(x) * len(y) != len(table["step"]):
            raise BenchError(f"{path.name}: {len(table['step'])} points do not fill a {len(x)} x {len(y)} grid")
        shape = (len(y), len(x))
        surfaces[name] = {column: table[column].reshape(shape) for column in ("ia", "ig", "ib")}
        surfaces[name]["x"], surfaces[name]["y"] = x, y

    gate, tank = surfaces["gate"], surfaces["tank"]
    # source currents are positive out of the circuit, so the circuit's own currents are their negatives
    into_b_gate = Surface(gate["x"], gate["y"], -gate["ib"], "GP and B")
    into_b_tank = Surface(tank["x"], tank["y"], -tank["ib"], "A and B")
    into_a = Surface(tank["x"], tank["y"], -tank["ia"] - tank["ig"], "A and B")

    def current_a(va, vb):
        return into_a(va, vb)

    def current_b(va, vgp, vb):
        return into_b_gate(vgp, vb) + into_b_tank(va, vb) - into_b_gate(np.full_like(vb, REFERENCE), vb)

    return current_a, current_b


# TRANSIENT

@dataclass
class Oscillation:
    frequency: float
    swing: float  # differential peak to peak
    amplitude: float  # differential fundamental, peak


def measure_tran(path, settled):
    try:
        table = read_table(path, ("vp", "vn"))
    except MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None
    time_axis = table["time"]
    difference = table["vp"] - table["vn"]
    stop = time_axis[-1]
    if stop <= settled:
        raise BenchError(f"{path.name}: the run ends at {stop / NS:.1f} ns, before the window")
    level = window_mean(time_axis, difference, settled, stop)
    edges = crossings(time_axis, difference, level)
    edges = edges[edges >= settled]
    if len(edges) < MIN_CYCLES + 1:
        raise BenchError(f"{path.name}: no oscillation ({max(len(edges) - 1, 0)} cycles after {settled / NS:.0f} ns)")
    half = len(edges) // 2
    early = (half - 1) / (edges[half - 1] - edges[0])
    late = (len(edges) - half - 1) / (edges[-1] - edges[half])
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    if abs(late - early) / frequency > STEADY:
        raise BenchError(f"{path.name}: not settled, the frequency moves {abs(late - early) / frequency:.2%} within the window")
    cycles = find_cycles(time_axis, difference, level)
    cycles = Cycles(cycles.start[cycles.start >= settled], cycles.stop[cycles.start >= settled])
    swing = float(peak_to_peak(time_axis, difference, cycles).mean())
    uniform = np.linspace(edges[0], edges[-1], 64 * (len(edges) - 1), endpoint=False)
    samples = np.interp(uniform, time_axis, difference)
    amplitude = abs(2 * np.mean(samples * np.exp(-2j * math.pi * frequency * (uniform - edges[0]))))
    return Oscillation(frequency, swing, float(amplitude))


# FIGURES

def band_figures(run, band, buffer, log):
    small = read_small(run.folder, band)
    point = operating_point(log, f"small_b{band}")
    centre = 2 * math.pi * CENTRE[band]

    # equivalent network at the band centre
    at_centre = at_frequency(small.frequency, small.resonator, CENTRE[band])
    conductance, capacitance = at_centre.real, at_centre.imag / centre
    resonator = Network.from_matrices(("A", "GP", "B"), conductance, capacitance)
    pair = Tabulated(small.frequency, small.pair)
    load = Shunt(buffer.conductance, buffer.capacitance + run.wires["tankp"])
    tank = Tank(resonator, pair, load, node_capacitance=capacitance[0, 0])
    rf = -1 / conductance[0, 1]

    omega = 2 * math.pi * small.frequency
    omega_small = tank.resonance(omega[0], omega[-1])
    pair_value = pair.admittance(omega_small)

    # the same tank straight from the AC tables
    ports = np.array([port_admittance(matrix) for matrix in small.resonator])
    tabulated = Tank(Tabulated(small.frequency, ports), pair, load)
    omega_ac = tabulated.resonance(omega[0], omega[-1])

    # large signal at the transistor swing
    oscillation = measure_tran(run.folder / f"tran_b{band}.txt", SETTLED[band])
    current_a, current_b = read_static(run.folder, band)
    gyrator = LargeSignalGyrator(
        current_a, current_b, capacitance, rf,
        bias=(point["tankp"], point["intp"]),
        port_current=-(point["pair"] + point["load"]),
    )
    amplitude = oscillation.amplitude / 2
    large = Tank(gyrator.at(amplitude), pair, load)
    omega_model = large.resonance(0.5 * omega_small, 1.1 * omega_small, points=40)

    inductance, inductor_q = tank.inductor(omega_small)
    sigma = tank.growth_rate(omega_small)
    frequency_model = omega_model / (2 * math.pi)
    figures = [
        ("gm1_ms", conductance[2, 1] * 1e3),
        ("gm2_ms", -conductance[0, 2] * 1e3),
        ("rf_kohm", rf / 1e3),
        ("c_a_ff", capacitance[0, 0] * 1e15),
        ("c_gp_ff", capacitance[1, 1] * 1e15),
        ("c_b_ff", capacitance[2, 2] * 1e15),
        ("g_pair_ms", pair_value.real * 1e3),
        ("c_pair_ff", pair_value.imag / omega_small * 1e15),
        ("c_load_ff", load.capacitance * 1e15),
        ("l_nh", inductance * 1e9),
        ("inductor_q", inductor_q),
        ("tank_q", tank.quality(omega_small)),
        ("sigma_per_ns", sigma * NS),
        ("freq_small_mhz", omega_small / 2e6 / math.pi),
        ("freq_ac_mhz", omega_ac / 2e6 / math.pi),
        ("tank_swing_mvpp", oscillation.swing * 1e3),
        ("freq_model_mhz", frequency_model / 1e6),
        ("freq_tran_mhz", oscillation.frequency / 1e6),
        ("compression_pct", 100 * (omega_small / 2 / math.pi - oscillation.frequency) / (omega_small / 2 / math.pi)),
        ("freq_err_pct", 100 * abs(frequency_model - oscillation.frequency) / oscillation.frequency),
    ]

    if band == 1:
        noise = read_table(run.folder / f"noise_b{band}.txt", ("inoise",), axis="frequency")
        noise_current = float(np.interp(frequency_model, noise["frequency"], noise["inoise"]))
        resistance = 2 / tank.loss(omega_model)
        figures += [
            ("noise_pa_rthz", noise_current * 1e12),
            ("pn_dbc_hz", leeson(
                noise_current, oscillation.amplitude, resistance, tank.quality(omega_model), frequency_model, OFFSET
            )),
        ]
    return figures


def measure(run):
    ngspice(run, "buffer", buffer_deck(run), ["buffer.txt"])
    frequency, admittance = read_buffer(run.folder / "buffer.txt")
    buffers = {band: buffer_load(frequency, admittance, band) for band in run.bands}

    logs = {}
    for band in run.bands:
        logs[band] = ngspice(
            run, f"small_b{band}", small_deck(run, band, buffers[band]),
            [f"small_b{band}_{drive}.txt" for drive in DRIVES] + [f"noise_b{band}.txt"],
        )
        ngspice(run, f"static_b{band}", dc_deck(run, band), [f"static_b{band}_gate.txt", f"static_b{band}_tank.txt"])
        ngspice(run, f"tran_b{band}", tran_deck(run, band, buffers[band]), [f"tran_b{band}.txt"])

    lines = []
    for band in run.bands:
        for name, value in band_figures(run, band, buffers[band], logs[band]):
            if not math.isfinite(value):
                raise BenchError(f"band {band}: {name} came out as {value}")
            lines += [f"{name} = {value:.6g}", f"{name}_b{band} = {value:.6g}"]
    return lines


def main(environ=None):
    environ = os.environ if environ is None else environ
    start = time.monotonic()
    try:
        run = setup(environ)
        lines = measure(run)
    except (BenchError, ModelError, MeasureError) as error:
        print(f"iglint.model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"iglint.model: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
