import math

import numpy as np
import pytest

from benchdata import time_grid, write_table
from iglint import modelbench
from iglint.model import (
    BOLTZMANN,
    Device,
    LargeSignalGyrator,
    ModelError,
    Network,
    Shunt,
    Tank,
    cross_coupled_pair,
    grounded_gyrator,
    leeson,
    main,
)

GM1 = 5e-3
GM2 = 2e-3
C_A = 100e-15
C_B = 2e-12
TINY = 1e-6  # ohm, stands for a short in the device-level gyrator
FREQUENCIES = 2 * math.pi * np.array([100e6, 500e6, 1.5e9])


def ideal_gyrator(c_a=C_A, c_b=C_B, gm1=GM1, gm2=GM2):
    network = Network(("A", "B"))
    network.transistor("B", "A", None, Device(gm=gm1))
    network.transistor("A", None, "B", Device(gm=gm2))
    network.capacitor("A", None, c_a)
    network.capacitor("B", None, c_b)
    return network


def gyrator(m1=Device(gm=GM1), m2=Device(gm=GM2), source=Device(gm=0.0), c_gp=0.0, rf=TINY, r1=TINY, r2=TINY):
    return grounded_gyrator(m1, m2, source, 0.0, c_gp, C_B, rf, r1, r2)


class Inductor:
    def __init__(self, inductance):
        self.inductance = inductance

    def admittance(self, w):
        return 1 / (1j * w * self.inductance)


# GYRATOR

def test_ideal_gyrator_is_a_series_rl():
    tank = Tank(ideal_gyrator(c_a=0.0), Shunt(), Shunt())
    for w in FREQUENCIES:
        inductance, quality = tank.inductor(w)
        assert inductance == pytest.approx(C_B / (GM1 * GM2), rel=1e-9)
        assert quality == pytest.approx(w * C_B / GM2, rel=1e-9)
        assert (1 / ideal_gyrator(c_a=0.0).admittance(w)).real == pytest.approx(1 / GM1, rel=1e-9)


def test_ideal_tank_resonates_as_the_textbook_rlc():
    inductance, resistance = C_B / (GM1 * GM2), 1 / GM1
    expected = math.sqrt(1 / (inductance * C_A) - (resistance / inductance) ** 2)
    tank = Tank(ideal_gyrator(), Shunt(), Shunt(), node_capacitance=C_A)
    assert tank.resonance(1e8, 1e11) == pytest.approx(expected, rel=1e-6)
    assert tank.inductor(expected)[0] == pytest.approx(inductance, rel=1e-9)


def test_doubling_the_capacitors():
    w = FREQUENCIES[1]
    base = Tank(ideal_gyrator(), Shunt(), Shunt(), node_capacitance=C_A).inductor(w)[0]
    doubled = Tank(ideal_gyrator(c_b=2 * C_B), Shunt(), Shunt(), node_capacitance=C_A).inductor(w)[0]
    assert doubled == pytest.approx(2 * base, rel=1e-9)

    # with a lossless inductor doubling C lowers the resonance by exactly root 2
    low = Tank(Inductor(100e-9), Shunt(), Shunt(capacitance=2 * C_A)).resonance(1e8, 1e11)
    high = Tank(Inductor(100e-9), Shunt(), Shunt(capacitance=C_A)).resonance(1e8, 1e11)
    assert high / low == pytest.approx(math.sqrt(2), rel=1e-6)


def test_device_gyrator_with_shorts_is_the_ideal_one():
    for w in FREQUENCIES:
        assert gyrator().admittance(w) == pytest.approx(ideal_gyrator(c_a=0.0).admittance(w), rel=1e-5)


def test_degeneration_body_effect_and_output_conductance():
    w = FREQUENCIES[0]
    r1, gmbs2, gds1 = 50.0, 0.4e-3, 0.3e-3

    degenerated = Tank(gyrator(r1=r1), Shunt(), Shunt()).inductor(w)[0]
    assert degenerated == pytest.approx(C_B * (1 + GM1 * r1) / (GM1 * GM2), rel=1e-5)

    # body effect adds to the common-gate device's gm
    body = Tank(gyrator(m2=Device(gm=GM2, gmbs=gmbs2)), Shunt(), Shunt()).inductor(w)[0]
    assert body == pytest.approx(C_B / (GM1 * (GM2 + gmbs2)), rel=1e-5)

    # gds of M1 loads node B, so it adds series loss and leaves L alone
    impedance = 1 / gyrator(m1=Device(gm=GM1, gds=gds1)).admittance(w)
    assert impedance.real == pytest.approx((GM2 + gds1) / (GM1 * GM2), rel=1e-5)
    assert impedance.imag / w == pytest.approx(C_B / (GM1 * GM2), rel=1e-5)


def test_rf_and_the_gate_capacitor():
    rf, c_gp = 2e3, 90e-15
    network = gyrator(rf=rf, c_gp=c_gp)
    for w in FREQUENCIES:
        delay = 1 + 1j * w * rf * c_gp
        expected = 1j * w * c_gp / delay + GM1 * GM2 / (delay * (GM2 + 1j * w * C_B))
        assert network.admittance(w) == pytest.approx(expected, rel=1e-5)


def test_cross_coupled_pair_half_circuit():
    gm, c_couple, c_gate, w = 2e-3, 100e-15, 100e-15, FREQUENCIES[2]
    network = cross_coupled_pair(Device(gm=gm), Device(gm=0.0), c_couple, 1e15, c_gate)
    admittance = network.admittance(w)
    share = c_couple / (c_couple + c_gate)
    assert admittance.real == pytest.approx(-gm * share, rel=1e-9)
    assert admittance.imag / w == pytest.approx(c_couple * (1 - share), rel=1e-9)


# TANK

def test_quality_and_growth_of_a_plain_rlc():
    inductance, capacitance, loss, gain = 100e-9, 300e-15, 0.2e-3, 0.5e-3
    tank = Tank(Inductor(inductance), Shunt(conductance=-gain), Shunt(loss, capacitance))
    w = tank.resonance(1e8, 1e11)
    assert w == pytest.approx(1 / math.sqrt(inductance * capacitance), rel=1e-9)
    assert tank.capacitance(w) == pytest.approx(capacitance, rel=1e-6)
    assert tank.quality(w) == pytest.approx(w * capacitance / loss, rel=1e-6)
    assert tank.growth_rate(w) == pytest.approx((gain - loss) / (2 * capacitance), rel=1e-6)


def test_leeson_matches_the_textbook_form():
    temperature, resistance, amplitude, quality, frequency, offset = 300.0, 2e3, 0.5, 5.0, 915e6, 1e6
    noise = math.sqrt(4 * BOLTZMANN * temperature / resistance)
    power = amplitude ** 2 / (2 * resistance)
    expected = 10 * math.log10(2 * BOLTZMANN * temperature / power * (frequency / (2 * quality * offset)) ** 2)
    assert leeson(noise, amplitude, resistance, quality, frequency, offset) == pytest.approx(expected, abs=1e-9)
    assert leeson(noise, 2 * amplitude, resistance, quality, frequency, offset) == pytest.approx(expected - 6.0206, abs=1e-3)
    assert leeson(noise, amplitude, resistance, 2 * quality, frequency, offset) == pytest.approx(expected - 6.0206, abs=1e-3)


# LARGE SIGNAL

RF = 2e3
A0, B0 = 0.65, 0.25
CONDUCTANCE = np.array([
    [0.66e-3, -1 / RF, -1.9e-3],
    [-1 / RF, 1 / RF, 0.0],
    [-0.14e-3, 3.2e-3, 2.2e-3],
])
CAPACITANCE = np.array([
    [56e-15, 0.0, 3e-15],
    [0.0, 92e-15, -7.6e-15],
    [0.0, -15.6e-15, 372e-15],
])


def linear_currents(cubic=0.0):
    g = CONDUCTANCE

    def current_a(va, vb):
        return (g[0, 0] + g[0, 1]) * (va - A0) + g[0, 2] * (vb - B0)

    def current_b(va, vgp, vb):
        gate = vgp - A0
        return g[2, 0] * (va - A0) + g[2, 1] * gate - cubic * gate ** 3 + g[2, 2] * (vb - B0)

    return current_a, current_b


def test_harmonic_balance_of_linear_currents_is_the_small_signal_network():
    network = Network.from_matrices(("A", "GP", "B"), CONDUCTANCE, CAPACITANCE)
    current_a, current_b = linear_currents()
    large = LargeSignalGyrator(current_a, current_b, CAPACITANCE, RF, (A0, B0))
    for amplitude in (1e-3, 0.3):
        for w in FREQUENCIES:
            state, admittance = large.solve(amplitude, w)
            assert admittance == pytest.approx(network.admittance(w), rel=1e-6)
            assert state[:2] == pytest.approx([A0, B0], abs=1e-9)


def test_cubic_compression_gives_the_describing_function():
    cubic, amplitude, w = 0.05, 0.25, FREQUENCIES[2]
    current_a, current_b = linear_currents(cubic)
    state, admittance = LargeSignalGyrator(current_a, current_b, CAPACITANCE, RF, (A0, B0)).solve(amplitude, w)
    gate = abs(state[2] + 1j * state[3])
    compressed = CONDUCTANCE.copy()
    compressed[2, 1] -= 0.75 * cubic * gate ** 2
    expected = Network.from_matrices(("A", "GP", "B"), compressed, CAPACITANCE).admittance(w)
    assert admittance == pytest.approx(expected, rel=1e-6)

    # a weaker M1 makes a larger L, so the tank runs lower
    small = Tank(LargeSignalGyrator(*linear_currents(cubic), CAPACITANCE, RF, (A0, B0)).at(1e-3), Shunt(), Shunt(0, 20e-15))
    large = Tank(LargeSignalGyrator(*linear_currents(cubic), CAPACITANCE, RF, (A0, B0)).at(amplitude), Shunt(), Shunt(0, 20e-15))
    assert large.resonance(2e9, 2e10, points=40) < 0.99 * small.resonance(2e9, 2e10, points=40)


# BAD INPUT

@pytest.mark.parametrize("values, message", [
    ({"gm": float("nan")}, "gm is nan"),
    ({"gm": "3m"}, "gm must be a number"),
    ({"gm": 1e-3, "cgs": -1e-15}, "cgs must be at least 0"),
    ({"gm": None}, "gm must be a number"),
])
def test_garbled_device(values, message):
    with pytest.raises(ModelError, match=message):
        Device(**values)


def test_missing_device_value():
    with pytest.raises(TypeError, match="gm"):
        Device(gds=1e-4)


def test_network_refuses_bad_shapes_nodes_and_values():
    with pytest.raises(ModelError, match=r"conductance matrix is \(2, 2\), expected 3 x 3"):
        Network.from_matrices(("A", "GP", "B"), np.zeros((2, 2)), np.zeros((3, 3)))
    with pytest.raises(ModelError, match="non-finite"):
        Network.from_matrices(("A", "B"), [[np.nan, 0], [0, 1]], np.zeros((2, 2)))
    with pytest.raises(ModelError, match="unknown node 'C'"):
        ideal_gyrator().capacitor("C", None, 1e-15)
    with pytest.raises(ModelError, match="resistance must be positive"):
        gyrator(r1=0.0)
    with pytest.raises(ModelError, match="singular"):
        Network(("A", "B")).admittance(1e9)


def test_no_resonance_is_reported():
    tank = Tank(Inductor(100e-9), Shunt(), Shunt(capacitance=100e-15))
    with pytest.raises(ModelError, match="no resonance"):
        tank.resonance(1e8, 1e9)
    with pytest.raises(ModelError, match="tank has no loss"):
        tank.quality(1e9)


def test_leeson_refuses_a_dead_oscillator():
    with pytest.raises(ModelError, match="amplitude must be positive"):
        leeson(1e-11, 0.0, 2e3, 5.0, 915e6, 1e6)


def test_large_signal_refuses_bad_setup():
    current_a, current_b = linear_currents()
    with pytest.raises(ModelError, match="3 x 3"):
        LargeSignalGyrator(current_a, current_b, np.zeros((2, 2)), RF, (A0, B0))
    with pytest.raises(ModelError, match="bias must hold"):
        LargeSignalGyrator(current_a, current_b, CAPACITANCE, RF, (A0,))


# BENCH HELPERS

def test_spice_numbers_and_wire_loads(tmp_path):
    assert modelbench.spice_number("12f") == pytest.approx(12e-15)
    assert modelbench.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(modelbench.BenchError, match="not a SPICE number"):
        modelbench.spice_number("twelve")
    top = tmp_path / "iglint.spice"
    top.write_text("cw_tankp tankp VSS 12f\ncw_vcg vcg VSS 10f\n")
    assert modelbench.wire_loads(top) == {"tankp": pytest.approx(12e-15), "vcg": pytest.approx(10e-15)}
    top.write_text("cw_vcg vcg VSS 10f\n")
    with pytest.raises(modelbench.BenchError, match="no wire capacitor on tankp"):
        modelbench.wire_loads(top)


def test_surface_refuses_a_swing_outside_the_sweep():
    axis = np.linspace(0.0, 1.0, 11)
    surface = modelbench.Surface(axis, axis, np.add.outer(axis, axis), "A and B")
    assert surface(np.array([0.25]), np.array([0.5])) == pytest.approx([0.75])
    with pytest.raises(ModelError, match="leaves the DC sweep of A and B"):
        surface(np.array([1.2]), np.array([0.5]))


def test_operating_point_must_be_complete():
    log = "op_tankp = 0.68\nop_intp = 0.26\nop_pair = 2e-05\n"
    with pytest.raises(modelbench.BenchError, match="lacks load"):
        modelbench.operating_point(log, "small_b1")
    with pytest.raises(modelbench.BenchError, match="garbled"):
        modelbench.operating_point(log + "op_load = 1.2.3\n", "small_b1")


def test_transient_frequency_and_amplitude(tmp_path):
    frequency, amplitude = 915e6, 0.46
    time = time_grid(80e-9, 5e-12)
    wave = amplitude / 2 * np.sin(2 * math.pi * frequency * time)
    path = write_table(tmp_path / "tran.txt", {"time": time, "vp": 0.65 + wave, "vn": 0.65 - wave})
    oscillation = modelbench.measure_tran(path, 40e-9)
    assert oscillation.frequency == pytest.approx(frequency, rel=1e-4)
    assert oscillation.amplitude == pytest.approx(amplitude, rel=1e-3)
    assert oscillation.swing == pytest.approx(2 * amplitude, rel=5e-3)

    flat = write_table(tmp_path / "flat.txt", {"time": time, "vp": 0.65 + 0 * time, "vn": 0.65 + 0 * time})
    with pytest.raises(modelbench.BenchError, match="no oscillation"):
        modelbench.measure_tran(flat, 40e-9)


def test_bench_without_signoff_fails_clearly(capsys):
    assert main.__module__ == "iglint.model"
    assert modelbench.main(environ={}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in captured.err
