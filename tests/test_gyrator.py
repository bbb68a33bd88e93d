import math

import numpy as np
import pytest

from benchdata import CASES, write_table
from iglint import gyrator
from iglint.waveform import MeasureError

CAPACITANCE = 100e-15
INDUCTANCE = 200e-9
RESISTANCE = 300.0  # series loss of the inductor


def port_impedance(frequency, inductance=INDUCTANCE, capacitance=CAPACITANCE, resistance=RESISTANCE):
    """Series R-L in parallel with C, the gyrator's port."""
    omega = 2 * math.pi * frequency
    branch = resistance + 1j * omega * inductance
    return 1 / (1 / branch + 1j * omega * capacitance)


def write_case(folder, band, current, inductance, resistance=RESISTANCE):
    frequency = np.logspace(8, math.log10(5e9), 800)
    impedance = port_impedance(frequency, inductance, resistance=resistance)
    return write_table(
        folder / f"gyrator_ac_b{band}_i{current}.txt",
        {"frequency": frequency, "zre": impedance.real, "zim": impedance.imag},
    )


def run(folder, capsys):
    assert gyrator.main([str(folder)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_inductor_and_resonance_of_a_known_tank(tmp_path, capsys):
    for current in (20, 40, 80):
        write_case(tmp_path, 1, current, INDUCTANCE)
        write_case(tmp_path, 0, current, 4 * INDUCTANCE)
    figures = run(tmp_path, capsys)

    expected = math.sqrt(1 / (INDUCTANCE * CAPACITANCE) - (RESISTANCE / INDUCTANCE) ** 2) / (2 * math.pi)
    assert figures["f0_mhz_b1_i20"] == pytest.approx(expected / 1e6, rel=2e-3)
    assert figures["l_nh_b1_i20"] == pytest.approx(INDUCTANCE * 1e9, rel=0.02)
    # the port's own C lifts Im(Zin) a few percent at the reading frequency
    low = port_impedance(gyrator.LOW_FREQUENCY)
    assert figures["q_b1_i20"] == pytest.approx(low.imag / low.real, rel=1e-3)
    assert figures["q_b1_i20"] == pytest.approx(2 * math.pi * gyrator.LOW_FREQUENCY * INDUCTANCE / RESISTANCE, rel=0.1)
    assert figures["band_ratio"] == pytest.approx(0.5, rel=0.02)


def test_alpha_follows_the_current_law(tmp_path, capsys):
    # f goes as I^0.5 when L goes as 1/I and the loss is small
    for current in (20, 40, 80, 160):
        write_case(tmp_path, 1, current, INDUCTANCE * 20 / current, resistance=5.0)
        write_case(tmp_path, 0, current, 4 * INDUCTANCE * 20 / current, resistance=5.0)
    figures = run(tmp_path, capsys)
    assert figures["alpha_b1"] == pytest.approx(0.5, abs=0.03)
    assert figures["alpha_b0"] == pytest.approx(0.5, abs=0.03)


def test_tank_q_is_lower_with_more_loss(tmp_path):
    frequency = np.logspace(8, math.log10(5e9), 800)
    qualities = []
    for resistance in (100.0, 400.0):
        impedance = port_impedance(frequency, resistance=resistance)
        table = {"frequency": frequency, "zre": impedance.real, "zim": impedance.imag}
        qualities.append(gyrator.resonance(table)[1])
    assert qualities[0] > 2 * qualities[1]


def test_capacitive_port_fails(tmp_path):
    frequency = np.logspace(8, math.log10(5e9), 100)
    impedance = 1 / (1j * 2 * math.pi * frequency * CAPACITANCE)
    table = {"frequency": frequency, "zre": np.full_like(frequency, 1.0), "zim": impedance.imag}
    with pytest.raises(MeasureError, match="not inductive"):
        gyrator.inductor(table)


def test_missing_and_garbled_runs_fail(tmp_path, capsys):
    assert gyrator.main([str(tmp_path)]) == 1
    assert "no gyrator_ac" in capsys.readouterr().err

    write_case(tmp_path, 1, 20, INDUCTANCE)
    (tmp_path / "gyrator_ac_b0_i20.txt").write_text((CASES / "nan.txt").read_text())
    assert gyrator.main([str(tmp_path)]) == 1
    assert "gyrator_ac_b0_i20.txt" in capsys.readouterr().err


def test_too_few_points_for_the_fit(tmp_path, capsys):
    write_case(tmp_path, 1, 20, INDUCTANCE)
    write_case(tmp_path, 0, 20, 4 * INDUCTANCE)
    assert gyrator.main([str(tmp_path)]) == 1
    assert "at least 3" in capsys.readouterr().err
