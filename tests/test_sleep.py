import os
import re
import subprocess
import sys

import pytest

from benchdata import FAULTS, NS, US, parse_figures, sleep_columns, write_faulty, write_table
from iglint import sleep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_sleep(tmp_path, capsys, **options):
    write_table(tmp_path / "sleep.txt", sleep_columns(**options))
    code = sleep.main([str(tmp_path)])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


@pytest.mark.parametrize("leakage", [0.35e-6, 20e-9])
def test_sleep_current(tmp_path, capsys, leakage):
    code, figures, error = run_sleep(tmp_path, capsys, leakage=leakage)
    assert code == 0, error
    assert figures == {"idd_ua": [pytest.approx(leakage * 1e6, rel=0.01)]}


def test_sleep_windows_start_from_en_falling(tmp_path, capsys):
    # 10 us after the fall is just enough, whatever the time since the start
    code, figures, error = run_sleep(tmp_path, capsys, stop=30 * US + 10.05 * US, fall=30 * US, tail=0.0)
    assert code == 0, error


def test_sleep_drift_fails(tmp_path, capsys):
    code, figures, error = run_sleep(tmp_path, capsys, tail=1e-6, tail_time=30 * US)
    assert code == 1
    assert figures == {}
    assert re.search(r"idd still drifting: .* uA in the 5 us before the last 5 us against .* uA", error), error


def test_sleep_small_drift_passes(tmp_path, capsys):
    code, figures, error = run_sleep(tmp_path, capsys, tail=0.1e-6, tail_time=30 * US)
    assert code == 0, error


def test_sleep_negative_current_fails(tmp_path, capsys):
    code, figures, error = run_sleep(tmp_path, capsys, leakage=-0.35e-6)
    assert code == 1
    assert "idd is -0.35 uA, the deck must give the current into the IP as positive" in error


@pytest.mark.parametrize("stop, fall", [(9.9 * US, 30 * NS), (40 * US, 30.2 * US)])
def test_sleep_run_too_short(tmp_path, capsys, stop, fall):
    code, figures, error = run_sleep(tmp_path, capsys, stop=stop, fall=fall)
    assert code == 1
    assert "the two 5 us windows need 10 us" in error


@pytest.mark.parametrize("fault", FAULTS)
def test_sleep_refuses_bad_data(tmp_path, capsys, fault):
    column = "en" if fault == "missing column" else "idd"
    write_faulty(tmp_path / "sleep.txt", sleep_columns(), fault, column)
    assert sleep.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(FAULTS[fault].format(column=column), output.err), output.err


def test_sleep_command_fails_on_missing_data(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "iglint.sleep"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"iglint.sleep: {tmp_path / 'sleep.txt'}: error: file not found")
