import re

import pytest

from benchdata import FAULTS, NS, parse_figures, tuning_columns, write_faulty, write_table
from iglint import mismatch

LEVELS = (0.3, 1.5)
ORDER = [(code, 0.3) for code in range(8)] + [(code, 1.5) for code in reversed(range(8))]


def points_for(bottom, step, span, shift=None):
    """Every code spans span Hz from bottom + code * step, plus any shift of whole codes."""
    shift = shift or {}
    return {
        (code, level): {
            "frequency": bottom + step * code + span * index + shift.get(code, 0.0),
            "swing": 0.5,
            "current": 2e-3,
        }
        for code in range(8)
        for index, level in enumerate(LEVELS)
    }


def run_mismatch(tmp_path, capsys, points, **options):
    options.setdefault("length", 38 * NS)
    write_table(tmp_path / "mismatch.txt", tuning_columns(points, order=options.pop("order", ORDER), **options))
    code = mismatch.main([str(tmp_path / "mismatch.txt")])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


# FREQUENCY

@pytest.mark.parametrize("bottom", [290e6, 820e6], ids=["low_band", "high_band"])
def test_every_point_reads_its_frequency(tmp_path, capsys, bottom):
    points = points_for(bottom, step=0.06 * bottom, span=0.08 * bottom)
    code, figures, error = run_mismatch(tmp_path, capsys, points)
    assert code == 0, error
    for (code_value, level), point in points.items():
        name = f"freq_mhz_c{code_value}_v{round(level * 1000)}"
        assert figures[name] == [pytest.approx(point["frequency"] / 1e6, rel=2e-4)]

    # every code overlaps the next by two points of the fine-tune span
    share = 0.02 * bottom / (bottom + 0.06 * bottom * 1)
    assert figures["overlap_pct_c0_c1"] == [pytest.approx(share * 100, rel=1e-3)]
    assert figures["overlap_mhz"] == [pytest.approx(0.02 * bottom / 1e6, rel=1e-3)]


@pytest.mark.parametrize("narrow", [2, 5])
def test_smallest_overlap_is_reported(tmp_path, capsys, narrow):
    bottom = 850e6
    points = points_for(bottom, step=40e6, span=60e6, shift={code: 15e6 for code in range(narrow + 1, 8)})
    code, figures, error = run_mismatch(tmp_path, capsys, points)
    assert code == 0, error
    assert figures["overlap_mhz"] == [pytest.approx(5, rel=1e-3)]
    expected = 5e6 / (bottom + 40e6 * (narrow + 1) + 15e6) * 100
    assert figures["overlap_pct"] == [pytest.approx(expected, rel=1e-3)]
    assert figures[f"overlap_pct_c{narrow}_c{narrow + 1}"] == figures["overlap_pct"]


def test_gap_between_codes_is_negative(tmp_path, capsys):
    points = points_for(850e6, step=40e6, span=30e6)
    code, figures, error = run_mismatch(tmp_path, capsys, points)
    assert code == 0, error
    assert figures["overlap_mhz"] == [pytest.approx(-10, rel=1e-3)]
    assert figures["overlap_pct"][0] < 0


# FAILURES

def test_drifting_point_fails(tmp_path, capsys):
    points = points_for(850e6, step=40e6, span=60e6)
    code, _, error = run_mismatch(tmp_path, capsys, points, drift={(4, 1.5): 0.03})
    assert code == 1
    assert "code 4 at vtune 1.5 V" in error and "not settled" in error


def test_every_failing_point_is_named(tmp_path, capsys):
    points = points_for(850e6, step=40e6, span=60e6)
    points[0, 0.3]["swing"] = 0.005
    code, figures, error = run_mismatch(tmp_path, capsys, points, drift={(6, 1.5): 0.03})
    assert code == 1
    assert figures == {}
    assert "code 0 at vtune 0.3 V" in error and "no oscillation (swing 4.99 mVpp)" in error
    assert "code 6 at vtune 1.5 V" in error and "not settled" in error


def test_short_points_fail(tmp_path, capsys):
    points = points_for(850e6, step=40e6, span=60e6)
    code, _, error = run_mismatch(tmp_path, capsys, points, length=25 * NS)
    assert code == 1
    assert "needed" in error


def test_missing_point_fails(tmp_path, capsys):
    points = points_for(850e6, step=40e6, span=60e6)
    order = [key for key in ORDER if key != (3, 1.5)]
    code, _, error = run_mismatch(tmp_path, capsys, points, order=order)
    assert code == 1
    assert "code 3 at 1.5 V" in error


@pytest.mark.parametrize("fault", FAULTS)
def test_garbled_input_fails(tmp_path, capsys, fault):
    columns = tuning_columns(points_for(850e6, step=40e6, span=60e6), order=ORDER, length=38 * NS)
    path = write_faulty(tmp_path / "mismatch.txt", columns, fault, "vtune")
    code = mismatch.main([str(path)])
    error = capsys.readouterr().err
    assert code == 1
    assert re.search(FAULTS[fault].format(column="vtune"), error), error


# HELD POINT

@pytest.mark.parametrize("key", [(0, 0.3), (7, 1.5)])
def test_held_point_reads_its_frequency(tmp_path, capsys, key):
    points = points_for(850e6, step=40e6, span=60e6)
    write_table(tmp_path / "mismatch.txt", tuning_columns(points, order=[key], length=100 * NS))
    code = mismatch.main(["--held", str(tmp_path / "mismatch.txt")])
    output = capsys.readouterr()
    assert code == 0, output.err
    figures = parse_figures(output.out)
    assert figures == {f"freq_mhz_c{key[0]}_v{round(key[1] * 1000)}": [pytest.approx(points[key]["frequency"] / 1e6, rel=2e-4)]}


def test_held_run_with_a_code_step_fails(tmp_path, capsys):
    points = points_for(850e6, step=40e6, span=60e6)
    write_table(tmp_path / "mismatch.txt", tuning_columns(points, order=[(0, 0.3), (1, 0.3)], length=50 * NS))
    code = mismatch.main(["--held", str(tmp_path / "mismatch.txt")])
    assert code == 1
    assert "a CODE bit switches" in capsys.readouterr().err
