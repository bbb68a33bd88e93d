import numpy as np
import pytest

from benchdata import NS, parse_figures, ramps, time_grid, write_table
from iglint import amplitude_step


def step_columns(
    stop=170 * NS,
    step=80 * NS,
    before=0.50,
    after=0.57,
    overshoot=0.3,
    settle=6 * NS,
    frequency=850e6,
    pull=-0.01,
    wander=0.0,
):
    """A settled tank whose swing steps from before to after Vpp at step.

    The envelope is a damped ring that peaks overshoot times the step beyond
    after, and the frequency moves by the fraction pull across the step. wander
    lets the swing drift by that fraction over the 40 ns before the step.
    """
    time = time_grid(stop, 10e-12, seed=7)
    since = np.clip(time - step, 0, None)
    ring = 1 - np.exp(-since / settle) * np.cos(np.pi * since / (2 * settle))
    # scale the ring so that its first peak is exactly the wanted overshoot
    grid = np.linspace(0, 20 * settle, 20001)
    peak = (1 - np.exp(-grid / settle) * np.cos(np.pi * grid / (2 * settle))).max() - 1
    ring = 1 + (ring - 1) * overshoot / peak if overshoot > 0 else 1 - np.exp(-since / settle)
    envelope = before + (after - before) * np.where(time > step, ring, 0.0)
    envelope *= 1 + wander * np.clip((time - (step - 40 * NS)) / (40 * NS), 0, 1) * (time < step)
    rate = frequency * (1 + pull * np.where(time > step, 1 - np.exp(-since / settle), 0.0))
    phase = 2 * np.pi * np.cumsum(np.concatenate(([0.0], np.diff(time) * rate[1:])))
    tank = envelope / 2 * np.sin(phase)
    return {
        "time": time,
        "tankp": 0.7 + tank / 2,
        "tankn": 0.7 - tank / 2,
        "mark": ramps(time, [0, 1], [step]),
    }


def run_step(tmp_path, capsys, columns):
    write_table(tmp_path / "step.txt", columns)
    code = amplitude_step.main([str(tmp_path)])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


# KNOWN ANSWERS

@pytest.mark.parametrize("overshoot", [0.15, 0.35])
def test_overshoot_as_a_share_of_the_step(tmp_path, capsys, overshoot):
    code, figures, error = run_step(tmp_path, capsys, step_columns(overshoot=overshoot))
    assert code == 0, error
    assert figures["step_pct"] == [pytest.approx(14.0, abs=0.3)]
    assert figures["overshoot_pct"] == [pytest.approx(overshoot * 100, abs=2)]
    assert figures["tank_swing_mvpp"] == [pytest.approx(570, rel=0.005)]


def test_step_down_overshoots_below(tmp_path, capsys):
    code, figures, error = run_step(tmp_path, capsys, step_columns(before=0.57, after=0.50, overshoot=0.25))
    assert code == 0, error
    assert figures["step_pct"] == [pytest.approx(-12.3, abs=0.3)]
    assert figures["overshoot_pct"] == [pytest.approx(25, abs=2)]


def test_no_overshoot_reads_zero(tmp_path, capsys):
    code, figures, error = run_step(tmp_path, capsys, step_columns(overshoot=0))
    assert code == 0, error
    assert figures["overshoot_pct"] == [pytest.approx(0, abs=0.5)]


@pytest.mark.parametrize("pull", [-0.01, 0.02])
def test_frequency_sensitivity_keeps_its_sign(tmp_path, capsys, pull):
    code, figures, error = run_step(tmp_path, capsys, step_columns(pull=pull))
    assert code == 0, error
    expected = np.log(1 + pull) / np.log(0.57 / 0.50)
    assert figures["dlnf_dlna"] == [pytest.approx(expected, rel=0.03)]
    assert figures["freq_mhz"] == [pytest.approx(850 * (1 + pull), rel=1e-3)]


# FAILURES

def test_small_step_fails(tmp_path, capsys):
    code, figures, error = run_step(tmp_path, capsys, step_columns(after=0.505))
    assert code == 1
    assert not figures
    assert "moved the tank swing by only" in error


def test_unsettled_start_fails(tmp_path, capsys):
    code, figures, error = run_step(tmp_path, capsys, step_columns(wander=0.05))
    assert code == 1
    assert not figures
    assert "not settled before the step" in error


def test_late_step_fails(tmp_path, capsys):
    code, figures, error = run_step(tmp_path, capsys, step_columns(step=130 * NS))
    assert code == 1
    assert "needs 40 ns before it and 60 ns after it" in error


def test_missing_column_fails(tmp_path, capsys):
    columns = step_columns()
    del columns["mark"]
    code, figures, error = run_step(tmp_path, capsys, columns)
    assert code == 1
    assert not figures


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "step.txt").write_text(" time tankp tankn mark\n 0 0.7 0.7 nonsense\n")
    code = amplitude_step.main([str(tmp_path)])
    assert code == 1
    assert not capsys.readouterr().out
