import numpy as np
import pytest

from benchdata import FAULTS, NS, VDD, parse_figures, ramps, time_grid, write_faulty, write_table
from iglint import core

IGYR = 70.2e-6
R2 = 150.0  # ohm, away from the schematic's 136 so that a fixed value would show
REFERENCE = 100e-6
TARGET = 3.75 * IGYR


def core_columns(
    stop=100 * NS,
    frequency=900e6,
    swing=0.4,
    enable=5 * NS,
    start=6 * NS,
    initial=0.01,
    growth=3 * NS,
    departure=(0.05, -0.08),
    until=(60 * NS, 70 * NS),
    offset=(0.01, -0.03),
    chirp=0.0,
):
    """A tank growing from start and limited at swing Vpp, with M2 currents off target.

    Side P's M2 current departs from 3.75 IGYR by departure[0] until until[0] and by
    offset[0] after it, and side N likewise. chirp lowers the frequency by that
    fraction over the last 40 ns.
    """
    time = time_grid(stop, 5e-12, seed=5)
    after = np.clip(time - start, 0, None)
    envelope = np.where(time > start, np.minimum(1, initial * np.exp(after / growth)), 0.0)
    late = np.clip(time - (stop - 40 * NS), 0, None)
    phase = 2 * np.pi * frequency * (after - chirp * late**2 / (2 * 40 * NS))
    tank = swing / 2 * envelope * np.sin(phase)
    igyr = ramps(time, [0, IGYR], [enable + 0.5 * NS], edge=1 * NS)
    columns = {
        "time": time,
        "en": ramps(time, [0, VDD], [enable]),
        "tankp": 1.0 + tank / 2,
        "tankn": 1.0 - tank / 2,
        "igyr": igyr,
    }
    for name, early, late_offset, switch in zip(("r2p", "r2n"), departure, offset, until):
        share = np.where(time < switch, early, late_offset)
        columns[name] = R2 * 3.75 * igyr * (1 + share) * (1 + 0.1 * np.sin(2 * phase))
    columns["rref"] = np.full_like(time, R2 * REFERENCE)
    columns["iref"] = np.full_like(time, REFERENCE)
    return columns


def run_core(tmp_path, capsys, columns):
    write_table(tmp_path / "core.txt", columns)
    code = core.main([str(tmp_path)])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


def expected_settle(frequency, enable, start, initial, growth):
    """First cycle from which the tank swing stays within 10% of its final value."""
    period = 1 / frequency
    starts = start + period * np.arange(200)
    quarter = np.minimum(1, initial * np.exp((starts - start + period / 4) / growth))
    three = np.minimum(1, initial * np.exp((starts - start + 3 * period / 4) / growth))
    settled = (quarter + three) / 2 >= 0.9
    first = np.flatnonzero(~settled)[-1] + 1
    return (starts[first] - (enable + 0.5 * NS)) / NS


# KNOWN ANSWERS

@pytest.mark.parametrize("frequency, growth", [(430e6, 4 * NS), (900e6, 3 * NS)])
def test_settle_time_from_the_bias_step(tmp_path, capsys, frequency, growth):
    code, figures, error = run_core(tmp_path, capsys, core_columns(frequency=frequency, growth=growth))
    assert code == 0, error
    expected = expected_settle(frequency, 5 * NS, 6 * NS, 0.01, growth)
    assert 10 < expected < 30
    # half a nanosecond separates the bias step from the EN edge
    assert figures["settle_ns"] == [pytest.approx(expected, abs=0.05)]
    assert figures["tank_swing_mvpp"] == [pytest.approx(400, rel=0.005)]
    assert figures["freq_mhz"] == [pytest.approx(frequency / 1e6, rel=1e-4)]


def test_slower_growth_settles_later(tmp_path, capsys):
    _, fast, _ = run_core(tmp_path, capsys, core_columns(growth=2 * NS))
    _, slow, _ = run_core(tmp_path, capsys, core_columns(growth=4 * NS))
    assert slow["settle_ns"][0] == pytest.approx(2 * fast["settle_ns"][0] - 0.5, rel=0.1)


@pytest.mark.parametrize(
    "departure, offset",
    [((0.05, -0.08), (0.01, -0.03)), ((-0.08, 0.05), (-0.03, 0.01))],
)
def test_m2_current_reports_the_worse_side(tmp_path, capsys, departure, offset):
    code, figures, error = run_core(tmp_path, capsys, core_columns(departure=departure, offset=offset))
    assert code == 0, error
    assert figures["m2_departure_pct"] == [pytest.approx(8.0, abs=0.05)]
    assert figures["m2_ua"] == [pytest.approx(TARGET * 0.97 * 1e6, rel=1e-3)]


def test_m2_departure_before_settling_is_ignored(tmp_path, capsys):
    columns = core_columns(departure=(0.3, 0.3), until=(12 * NS, 12 * NS), offset=(0.02, 0.0))
    code, figures, error = run_core(tmp_path, capsys, columns)
    assert code == 0, error
    assert figures["m2_departure_pct"] == [pytest.approx(2.0, abs=0.05)]


def test_m2_current_uses_the_reference_resistance(tmp_path, capsys):
    columns = core_columns()
    columns["rref"] = columns["rref"] * 2
    code, figures, error = run_core(tmp_path, capsys, columns)
    assert code == 0, error
    assert figures["m2_ua"] == [pytest.approx(TARGET * 0.97 * 1e6 / 2, rel=1e-3)]


# FAILURES

def test_swapped_current_sign_fails(tmp_path, capsys):
    columns = core_columns()
    columns["r2n"] = -columns["r2n"]
    code, figures, error = run_core(tmp_path, capsys, columns)
    assert code == 1
    assert not figures
    assert "no current through M2 on side N" in error


def test_no_oscillation_fails(tmp_path, capsys):
    code, figures, error = run_core(tmp_path, capsys, core_columns(initial=1e-9, growth=1000 * NS))
    assert code == 1
    assert not figures
    assert "no oscillation" in error


def test_unsettled_end_fails(tmp_path, capsys):
    code, figures, error = run_core(tmp_path, capsys, core_columns(chirp=0.05))
    assert code == 1
    assert not figures
    assert "not settled" in error


def test_bias_that_never_steps_fails(tmp_path, capsys):
    columns = core_columns()
    columns["igyr"] = np.zeros_like(columns["igyr"])
    code, figures, error = run_core(tmp_path, capsys, columns)
    assert code == 1
    assert "never steps on" in error


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_garbled_input_fails(tmp_path, capsys, fault):
    column = "r2p"
    write_faulty(tmp_path / "core.txt", core_columns(), fault, column, rows=2000)
    code = core.main([str(tmp_path / "core.txt")])
    output = capsys.readouterr()
    assert code == 1
    assert output.out == ""
    assert __import__("re").search(FAULTS[fault].format(column=column), output.err)
