import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benchdata import FAULTS, NS, VDD, parse_figures, ramps, rewake_columns, wake_columns, write_faulty, write_table
from iglint import wake

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_wake(tmp_path, capsys, **options):
    write_table(tmp_path / "wake.txt", wake_columns(**options))
    code = wake.main([str(tmp_path)])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


def first_settled(settled):
    """Index of the first cycle from which settled holds for good."""
    bad = np.flatnonzero(~settled)
    return bad[-1] + 1 if len(bad) else 0


# START-UP

@pytest.mark.parametrize(
    "frequency, enable, initial, growth",
    [(430e6, 5 * NS, 0.01, 6 * NS), (900e6, 8 * NS, 0.02, 4 * NS)],
)
def test_start_up_limited_by_swing(tmp_path, capsys, frequency, enable, initial, growth):
    start = enable + 1 * NS
    code, figures, error = run_wake(
        tmp_path, capsys, frequency=frequency, enable=enable, start=start, initial=initial, growth=growth
    )
    assert code == 0, error

    # cycle swing from the envelope at a quarter and three quarters of each cycle
    period = 1 / frequency
    starts = start + period * np.arange(100)
    envelope = np.minimum(1, initial * np.exp(np.add.outer(starts - start, [period / 4, 3 * period / 4]) / growth))
    swing = envelope.mean(axis=1)
    assert np.abs(swing - 0.9).min() > 0.02, "test waveform sits on the 10% boundary"
    assert ((swing > 0.8) & (swing < 0.9)).any(), "test waveform cannot tell a 10% band from a 20% one"
    expected = (starts[first_settled(swing >= 0.9)] - enable) / NS

    assert figures["settle_ns"] == [pytest.approx(expected, abs=0.02)]
    assert figures["swing_mvpp"] == [pytest.approx(600, rel=0.005)]
    assert figures["tank_swing_mvpp"] == [pytest.approx(900, rel=0.005)]
    assert figures["freq_mhz"] == [pytest.approx(frequency / 1e6, rel=1e-4)]
    # the one-cycle mean of the bias reads late by about period**2 / (24 tau)
    lag = (1 / frequency) ** 2 / (24 * 2 * NS) / NS
    assert figures["bias_settle_ns"] == [pytest.approx(2 * math.log(100) + lag, abs=0.05)]


def test_start_up_limited_by_period(tmp_path, capsys):
    enable, start, chirp, chirp_time, frequency = 5 * NS, 6 * NS, 0.1, 3 * NS, 900e6
    code, figures, error = run_wake(
        tmp_path, capsys, enable=enable, start=start, initial=1.0, chirp=chirp, chirp_time=chirp_time
    )
    assert code == 0, error

    # cycle starts from the analytic phase, then four-cycle means against the final period
    after = np.linspace(0, 100 * NS, 200001)
    count = frequency * (after - chirp * chirp_time * (1 - np.exp(-after / chirp_time)))
    starts = start + np.interp(np.arange(80), count, after)
    running = np.convolve(np.diff(starts), np.ones(4) / 4, "valid") * frequency
    assert np.abs(np.abs(running - 1) - 0.01).min() > 2e-4, "test waveform sits on the 1% boundary"
    expected = (starts[first_settled(np.abs(running - 1) <= 0.01)] - enable) / NS

    assert 5 < expected < 10
    assert figures["settle_ns"] == [pytest.approx(expected, abs=0.02)]
    assert figures["freq_mhz"] == [pytest.approx(900, rel=1e-4)]


def test_bias_settle_follows_its_time_constant(tmp_path, capsys):
    code, figures, error = run_wake(tmp_path, capsys, bias_time=5 * NS)
    assert code == 0, error
    assert figures["bias_settle_ns"] == [pytest.approx(5 * math.log(100), abs=0.05)]


def test_bias_ripple_from_the_tank_is_averaged_out(tmp_path, capsys):
    code, figures, error = run_wake(tmp_path, capsys, bias_time=5 * NS, bias_ripple=0.04)
    assert code == 0, error
    assert figures["bias_settle_ns"] == [pytest.approx(5 * math.log(100), abs=0.1)]


def test_slow_bias_under_ripple_still_fails(tmp_path, capsys):
    code, figures, error = run_wake(tmp_path, capsys, bias_time=200 * NS, bias_ripple=0.04)
    assert code == 1
    assert "ibias is still outside 1%" in error


# SECOND WAKE

def test_second_wake_is_measured_from_its_own_enable(tmp_path, capsys):
    write_table(tmp_path / "wake.txt", wake_columns(stop=240 * NS, enable=75 * NS, start=76 * NS))
    assert wake.main([str(tmp_path)]) == 0
    single = parse_figures(capsys.readouterr().out)

    write_table(tmp_path / "wake.txt", rewake_columns())
    assert wake.main([str(tmp_path)]) == 0
    second = parse_figures(capsys.readouterr().out)

    assert 5 < single["settle_ns"][0] < 15
    for name in ("settle_ns", "bias_settle_ns", "swing_mvpp", "freq_mhz"):
        assert second[name] == [pytest.approx(single[name][0], rel=1e-3)], name


def test_enable_that_falls_again_fails(tmp_path, capsys):
    columns = wake_columns(stop=240 * NS)
    columns["en"] = ramps(columns["time"], [0, VDD, 0, VDD, 0], [5 * NS, 60 * NS, 75 * NS, 200 * NS])
    write_table(tmp_path / "wake.txt", columns)
    assert wake.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "en switches back at 200.000 ns" in output.err, output.err


def test_wake_after_a_short_sleep_is_printed_under_its_case_alone(tmp_path, capsys):
    write_table(tmp_path / "wake_c4_v900.txt", wake_columns())
    write_table(tmp_path / "wake_short_sleep5.txt", rewake_columns(initial=1e-5))
    assert wake.main([str(tmp_path)]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert len(figures["settle_ns"]) == 1
    assert figures["settle_ns"] == figures["settle_ns_c4_v900"]
    assert figures["settle_ns_short_sleep5"][0] > figures["settle_ns"][0] + 5
    assert len(figures) == 21


# FAILURES

@pytest.mark.parametrize(
    "options, message",
    [
        ({"drift": 0.05}, r"not settled: mean swing of the last 20 ns differs by 0\.[56]\d%"),
        ({"drift_frequency": 0.05}, r"not settled: mean period of the last 20 ns differs by 0\.[56]\d%"),
        ({"stop": 140 * NS}, "run ends at 140.0 ns, the bench needs at least 150 ns"),
        ({"swing": 0.0}, "no oscillation: 0 cycles"),
        ({"swing": 0.005}, "no oscillation: final swing is 5 mVpp"),
        ({"bias_time": 200 * NS}, "ibias is still outside 1%"),
    ],
)
def test_wake_fails(tmp_path, capsys, options, message):
    code, figures, error = run_wake(tmp_path, capsys, **options)
    assert code == 1
    assert figures == {}
    assert error.startswith("iglint.wake: ")
    assert re.search(message, error), error



def test_every_failing_case_is_named(tmp_path, capsys):
    write_table(tmp_path / "wake_c0_v300.txt", wake_columns(swing=0.0))
    write_table(tmp_path / "wake_c4_v900.txt", wake_columns())
    write_table(tmp_path / "wake_c7_v1500.txt", wake_columns(stop=140 * NS))
    code = wake.main([str(tmp_path)])
    output = capsys.readouterr()
    assert code == 1
    assert output.out == ""
    assert re.search(r"wake_c0_v300\.txt: error: no oscillation", output.err), output.err
    assert re.search(r"wake_c7_v1500\.txt: error: run ends at 140\.0 ns", output.err), output.err
    assert "wake_c4_v900" not in output.err
    assert "2 of 3 cases failed" in output.err

@pytest.mark.parametrize("options", [{"drift": 0.03}, {"drift_frequency": 0.03}, {"stop": 150 * NS}])
def test_wake_passes_near_the_limits(tmp_path, capsys, options):
    code, figures, error = run_wake(tmp_path, capsys, **options)
    assert code == 0, error
    assert len(figures) == 7


@pytest.mark.parametrize("fault", FAULTS)
def test_wake_refuses_bad_data(tmp_path, capsys, fault):
    column = "tankn" if fault == "missing column" else "lop"
    write_faulty(tmp_path / "wake.txt", wake_columns(stop=150 * NS), fault, column)
    assert wake.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(FAULTS[fault].format(column=column), output.err), output.err


# COMMAND LINE

def test_wake_command_reads_signoff_dir(tmp_path):
    write_table(tmp_path / "wake.txt", wake_columns())
    result = subprocess.run(
        [sys.executable, "-m", "iglint.wake"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [
        "settle_ns", "swing_mvpp", "bias_settle_ns", "tank_swing_mvpp", "tank_compression_pct", "tank_linear_mvpp", "freq_mhz"
    ]


# LINEAR RANGE

@pytest.mark.parametrize("compression", [0.02, 0.2])
def test_linear_range_from_the_replay_copies(tmp_path, capsys, compression):
    code, figures, error = run_wake(tmp_path, capsys, compression=compression)
    assert code == 0, error
    # the whole copy's susceptance is larger by the fraction compression, against |0.2 + j1| mS
    change = compression * 1.0 / abs(0.2 + 1j)
    assert figures["tank_compression_pct"] == [pytest.approx(100 * change, rel=0.02)]
    assert figures["tank_linear_mvpp"] == [pytest.approx(900 * math.sqrt(0.1 / change), rel=0.02)]


def test_replay_copies_that_agree_exactly_fail(tmp_path, capsys):
    code, figures, error = run_wake(tmp_path, capsys, compression=0.0)
    assert code == 1
    assert "replay copies agree exactly" in error
