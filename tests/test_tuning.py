import math
import re

import pytest

from benchdata import (
    FAULTS,
    LEVELS,
    NS,
    default_order,
    parse_figures,
    tuning_columns,
    tuning_table,
    write_faulty,
    write_table,
)
from iglint import tuning


def run_tuning(tmp_path, capsys, points=None, **options):
    points = points or tuning_table()
    write_table(tmp_path / "tuning.txt", tuning_columns(points, **options))
    code = tuning.main([str(tmp_path / "tuning.txt")])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


def label(code, level):
    return f"c{code}_v{round(level * 1000):04d}"


# POINTS

@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
def test_every_point_is_measured(tmp_path, capsys, reverse):
    points = tuning_table()
    order = default_order()[::-1] if reverse else default_order()
    code, figures, error = run_tuning(tmp_path, capsys, points, order=order)
    assert code == 0, error

    assert figures["swing_mvpp"] == [pytest.approx(points[key]["swing"] * 1e3, rel=0.005) for key in order]
    assert figures["idd_ma"] == [pytest.approx(points[key]["current"] * 1e3, rel=0.005) for key in order]
    for key, point in points.items():
        assert figures[f"freq_mhz_{label(*key)}"] == [pytest.approx(point["frequency"] / 1e6, rel=1e-5)]

    # lowest point is visited first in one order and last in the other
    assert figures["f_bottom_mhz"] == [pytest.approx(850, rel=1e-5)]
    assert figures["f_top_mhz"] == [pytest.approx(949, rel=1e-5)]
    assert figures["overlap_mhz"] == [pytest.approx(3, abs=0.01)]


def test_glitch_codes_between_points_are_dropped(tmp_path, capsys):
    code, figures, error = run_tuning(tmp_path, capsys, skew=600e-12)
    assert code == 0, error
    assert len(figures["swing_mvpp"]) == 24


# FLATNESS

@pytest.mark.parametrize("swings", [(0.35, 0.5, 0.7), (0.7, 0.5, 0.35), (0.5, 0.35, 0.7)])
def test_flatness_of_each_code(tmp_path, capsys, swings):
    points = tuning_table()
    for level, swing in zip(LEVELS, swings):
        points[2, level]["swing"] = swing
    code, figures, error = run_tuning(tmp_path, capsys, points)
    assert code == 0, error

    expected = [20 * math.log10((0.5 + 0.02 * code + 0.02) / (0.5 + 0.02 * code)) for code in range(8)]
    expected[2] = 20 * math.log10(2)
    assert figures["flatness_db"] == [pytest.approx(value, abs=0.03) for value in expected]


# COVERAGE

@pytest.mark.parametrize(
    "shift, pair, overlap",
    [
        ({code: 2 for code in range(1, 8)}, (0, 1), 1),
        ({7: 2}, (6, 7), 1),
        ({code: 5 for code in range(1, 8)}, (0, 1), -2),
        ({7: 5}, (6, 7), -2),
    ],
    ids=["worst first", "worst last", "gap first", "gap last"],
)
def test_overlap_takes_the_worst_pair(tmp_path, capsys, shift, pair, overlap):
    code, figures, error = run_tuning(tmp_path, capsys, tuning_table(shift))
    assert code == 0, error
    assert figures["overlap_mhz"] == [pytest.approx(overlap, abs=0.01)]
    assert figures[f"overlap_mhz_c{pair[0]}_c{pair[1]}"] == [pytest.approx(overlap, abs=0.01)]
    others = [figures[f"overlap_mhz_c{low}_c{low + 1}"][0] for low in range(7) if low != pair[0]]
    assert min(others) == pytest.approx(3, abs=0.01)


def test_extremes_inside_the_run(tmp_path, capsys):
    # the lowest and highest points sit in the middle codes here
    points = tuning_table()
    points[3, 0.9]["frequency"] = 700e6
    points[4, 0.9]["frequency"] = 1100e6
    code, figures, error = run_tuning(tmp_path, capsys, points)
    assert code == 0, error
    assert figures["f_bottom_mhz"] == [pytest.approx(700, rel=1e-5)]
    assert figures["f_top_mhz"] == [pytest.approx(1100, rel=1e-5)]
    assert figures["f_low_mhz_c3"] == [pytest.approx(700, rel=1e-5)]
    assert figures["f_high_mhz_c4"] == [pytest.approx(1100, rel=1e-5)]


# FAILURES

def test_missing_code_fails(tmp_path, capsys):
    order = [key for key in default_order() if key[0] != 5]
    code, figures, error = run_tuning(tmp_path, capsys, order=order)
    assert code == 1
    assert figures == {}
    assert "missing points: code 5 at vtune 0.3, 0.9, 1.5 V" in error


def test_missing_vtune_point_fails(tmp_path, capsys):
    order = [key for key in default_order() if key != (7, 1.5)]
    code, figures, error = run_tuning(tmp_path, capsys, order=order)
    assert code == 1
    assert "missing points: code 7 at vtune 1.5 V" in error


def test_repeated_point_fails(tmp_path, capsys):
    order = default_order() + [(0, 0.3)]
    code, figures, error = run_tuning(tmp_path, capsys, order=order)
    assert code == 1
    assert re.search(r"code 0 at vtune 0\.3 V \(1056\.\d to 1100\.0 ns\) repeats a point", error), error


def test_point_without_oscillation_fails(tmp_path, capsys):
    points = tuning_table()
    points[4, 0.9]["swing"] = 0.0
    code, figures, error = run_tuning(tmp_path, capsys, points)
    assert code == 1
    assert figures == {}
    assert re.search(r"code 4 at vtune 0\.9 V \(.*\): no oscillation", error), error



def test_every_failing_point_is_named(tmp_path, capsys):
    points = tuning_table()
    points[1, 0.3]["swing"] = 0.0
    points[6, 1.5]["swing"] = 0.0
    code, figures, error = run_tuning(tmp_path, capsys, points)
    assert code == 1
    assert figures == {}
    assert "2 of 24 points failed" in error
    assert re.search(r"code 1 at vtune 0\.3 V \(.*\): no oscillation", error), error
    assert re.search(r"code 6 at vtune 1\.5 V \(.*\): no oscillation", error), error

def test_point_with_small_swing_fails(tmp_path, capsys):
    points = tuning_table()
    points[6, 0.3]["swing"] = 0.005
    code, figures, error = run_tuning(tmp_path, capsys, points)
    assert code == 1
    assert re.search(r"code 6 at vtune 0\.3 V \(.*\): no oscillation \(swing (4\.9|5\.0)", error), error


@pytest.mark.parametrize("key", [(0, 0.3), (7, 1.5)])
def test_unsteady_point_fails(tmp_path, capsys, key):
    code, figures, error = run_tuning(tmp_path, capsys, drift={key: 0.04})
    assert code == 1
    assert figures == {}
    pattern = rf"code {key[0]} at vtune {key[1]} V \(.*\): not steady, frequency moves 1\.[23]\d%"
    assert re.search(pattern, error), error


def test_slightly_moving_point_passes(tmp_path, capsys):
    code, figures, error = run_tuning(tmp_path, capsys, drift={(3, 0.9): 0.01})
    assert code == 0, error


def test_negative_current_fails(tmp_path, capsys):
    points = tuning_table()
    points[1, 1.5]["current"] = -2e-3
    code, figures, error = run_tuning(tmp_path, capsys, points)
    assert code == 1
    assert re.search(r"code 1 at vtune 1\.5 V \(.*\): idd is -2 mA, the deck must give the current", error), error


@pytest.mark.parametrize("fault", FAULTS)
def test_tuning_refuses_bad_data(tmp_path, capsys, fault):
    column = "code2" if fault == "missing column" else "idd"
    write_faulty(tmp_path / "tuning.txt", tuning_columns(tuning_table()), fault, column)
    assert tuning.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(FAULTS[fault].format(column=column), output.err), output.err


def test_point_too_short_to_settle_fails(tmp_path, capsys):
    code, figures, error = run_tuning(tmp_path, capsys, length=33 * NS)
    assert code == 1
    assert re.search(r"code 0 at vtune 0\.3 V \(.*\): 3\d\.\d ns long, at least 35 ns needed", error), error
