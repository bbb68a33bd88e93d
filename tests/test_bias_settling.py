import math
import re

import numpy as np
import pytest

from benchdata import EDGE, FAULTS, NS, VDD, parse_figures, ramps, time_grid, write_faulty, write_table
from iglint import bias_settling

UA = 1e-6
OUTPUTS = bias_settling.OUTPUTS


def wake_currents(taus, enable=5 * NS, stop=100 * NS, overshoot=None):
    """EN rising at enable and each output rising from zero to its final value with its own time constant."""
    overshoot = overshoot or {}
    time = time_grid(stop, 20e-12, seed=5)
    columns = {"time": time, "en": ramps(time, [0, VDD], [enable])}
    finals = {"igyr": 20 * UA, "ineg": 20 * UA, "ibuf": 20 * UA, "irep": 40 * UA, "ifix": 20 * UA}
    since = np.clip(time - enable, 0, None)
    for name, final in finals.items():
        sign = -1 if overshoot.get(name) else 1
        columns[name] = final * (1 - sign * np.exp(-since / taus[name]))
        columns[name][time < enable] = 0
    return columns


def run_post(tmp_path, capsys, columns):
    write_table(tmp_path / "biasgen.txt", columns)
    code = bias_settling.main([str(tmp_path)])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


@pytest.mark.parametrize("slowest", ["igyr", "irep", "ifix"])
def test_settling_of_known_exponentials(tmp_path, capsys, slowest):
    taus = {output: 1 * NS for output in OUTPUTS}
    taus[slowest] = 3 * NS
    code, figures, error = run_post(tmp_path, capsys, wake_currents(taus))
    assert code == 0, error
    # 1% of final is reached after tau * ln(100), counted from the middle of the EN edge
    assert figures[f"{slowest}_settle_ns"] == [pytest.approx(3 * math.log(100), abs=0.05)]
    assert figures["bias_settle_ns"] == figures[f"{slowest}_settle_ns"]
    assert figures["irep_ua"] == [pytest.approx(40, rel=1e-3)]


def test_overshoot_is_judged_from_above(tmp_path, capsys):
    taus = {output: 1 * NS for output in OUTPUTS}
    taus["ineg"] = 2 * NS
    code, figures, error = run_post(tmp_path, capsys, wake_currents(taus, overshoot={"ineg": True}))
    assert code == 0, error
    assert figures["ineg_settle_ns"] == [pytest.approx(2 * math.log(100), abs=0.05)]


def test_output_still_moving_fails(tmp_path, capsys):
    taus = {output: 1 * NS for output in OUTPUTS}
    taus["ibuf"] = 40 * NS
    code, _, error = run_post(tmp_path, capsys, wake_currents(taus))
    assert code == 1
    assert "still outside 1%" in error


@pytest.mark.parametrize("name, direction", [("igyr", "out of"), ("ifix", "into")])
def test_reversed_output_fails(tmp_path, capsys, name, direction):
    columns = wake_currents({output: 1 * NS for output in OUTPUTS})
    columns[name] = -columns[name]
    code, _, error = run_post(tmp_path, capsys, columns)
    assert code == 1
    assert f"{name} ends at" in error and f"must flow {direction} the block" in error


@pytest.mark.parametrize("fault", FAULTS)
def test_garbled_input_fails(tmp_path, capsys, fault):
    columns = wake_currents({output: 1 * NS for output in OUTPUTS})
    path = write_faulty(tmp_path / "biasgen.txt", columns, fault, "irep")
    code = bias_settling.main([str(path)])
    error = capsys.readouterr().err
    assert code == 1
    assert re.search(FAULTS[fault].format(column="irep"), error), error
