import math
import re

import numpy as np
import pytest

from benchdata import write_table
from iglint import stability
from iglint.waveform import MeasureError


def write_port(path, resistance, inductance=200e-9, capacitance=100e-15):
    frequency = np.logspace(8, math.log10(5e9), 800)
    omega = 2 * math.pi * frequency
    impedance = 1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance)
    write_table(path, {"frequency": frequency, "zre": impedance.real, "zim": impedance.imag})


def test_share_from_the_two_q(tmp_path):
    for folder, resistance in (("real", 200.0), ("plain", 600.0)):
        (tmp_path / folder / "tt").mkdir(parents=True)
        write_port(tmp_path / folder / "tt" / "gyrator_ac_b1_i60.txt", resistance)
    rows = stability.corner_cases(tmp_path / "real" / "tt", tmp_path / "plain" / "tt")
    (band, current, frequency, quality, plain_quality, share), = rows
    assert (band, current) == (1, 60)
    # three times the loss gives about a third of the Q, so x is near 2/3
    assert quality == pytest.approx(3 * plain_quality, rel=0.35)
    assert share == pytest.approx(1 - plain_quality / quality)
    assert 0.6 < share < 0.75
    text, misses = stability.report(tmp_path / "real", tmp_path / "plain")
    assert "| tt | 1 | 60 |" in text
    assert misses == 0


def test_negative_q_fails():
    with pytest.raises(MeasureError, match="not a stable resonator"):
        stability.delay_share(-1.0, 1.0)


def test_capacitive_port_is_listed_as_a_miss(tmp_path, capsys):
    for folder in ("real", "plain"):
        (tmp_path / folder / "tt").mkdir(parents=True)
        write_port(tmp_path / folder / "tt" / "gyrator_ac_b1_i60.txt", 200.0)
        write_port(tmp_path / folder / "tt" / "gyrator_ac_b0_i15.txt", 200.0, inductance=2e-6, capacitance=2e-12)
    assert stability.main([str(tmp_path / "real"), str(tmp_path / "plain")]) == 1
    output = capsys.readouterr().out
    assert re.search(r"\| tt \| 0 \| 15 \| .*no: Zin is not inductive", output), output
    assert "| tt | 1 | 60 |" in output
    assert "1 of 2 cases" in output


def test_missing_plain_run_fails(tmp_path, capsys):
    (tmp_path / "real" / "tt").mkdir(parents=True)
    (tmp_path / "plain" / "tt").mkdir(parents=True)
    write_port(tmp_path / "real" / "tt" / "gyrator_ac_b1_i60.txt", 100.0)
    assert stability.main([str(tmp_path / "real"), str(tmp_path / "plain")]) == 1
    assert "gyrator_ac_b1_i60.txt" in capsys.readouterr().err
