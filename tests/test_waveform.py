import numpy as np
import pytest

from benchdata import CASES, NS, time_grid, write_table
from iglint import waveform
from iglint.waveform import MeasureError


def sine(frequency=500e6, stop=20 * NS, offset=0.0, amplitude=0.4):
    time = time_grid(stop, 15e-12, seed=7)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


# CROSSINGS

def test_rising_crossings_fall_on_whole_periods():
    time, values = sine()
    edges = waveform.crossings(time, values, 0.0, rising=True)
    expected = np.arange(1, 10) * 2 * NS
    assert len(edges) == len(expected)
    assert np.abs(edges - expected).max() < 1e-12


def test_falling_crossings_fall_half_a_period_later():
    time, values = sine()
    edges = waveform.crossings(time, values, 0.0, rising=False)
    expected = (np.arange(10) + 0.5) * 2 * NS
    assert np.abs(edges - expected).max() < 1e-12


def test_crossings_follow_the_level():
    time, values = sine(offset=0.2)
    edges = waveform.crossings(time, values, 0.4, rising=True)

    # 0.2 + 0.4 sin crosses 0.4 a twelfth of a period after each zero
    expected = (np.arange(10) + 1 / 12) * 2 * NS
    assert np.abs(edges - expected).max() < 2e-12


def test_cycles_period_and_swing():
    time, values = sine(frequency=900e6, stop=30 * NS)
    cycles = waveform.find_cycles(time, values, 0.0)
    swing = waveform.peak_to_peak(time, values, cycles)
    assert len(cycles) == 26
    assert np.abs(cycles.period * 900e6 - 1).max() < 3e-5
    assert np.abs(swing / 0.8 - 1).max() < 0.005


def test_cycles_inside_a_window():
    time, values = sine()
    cycles = waveform.find_cycles(time, values, 0.0)
    inside = cycles.inside(3.9 * NS, 10.1 * NS)
    assert np.allclose(cycles.start[inside], [4 * NS, 6 * NS, 8 * NS], atol=1e-12)


# MEANS

def test_window_mean_weights_by_time():
    # dense samples near the start would drag a plain sample mean down
    time = np.concatenate((np.linspace(0, 1 * NS, 1000, endpoint=False), np.linspace(1 * NS, 10 * NS, 10)))
    values = time / NS
    assert waveform.window_mean(time, values, 0.0, 10 * NS) == pytest.approx(5.0, rel=1e-9)
    assert waveform.window_mean(time, values, 2.5 * NS, 3.5 * NS) == pytest.approx(3.0, rel=1e-9)


# EDGES

def enable(levels, times):
    time = np.linspace(0, 100 * NS, 2001)
    value = np.full_like(time, levels[0])
    for before, after, at in zip(levels[:-1], levels[1:], times):
        value += (after - before) * np.clip((time - at) / (0.2 * NS), 0, 1)
    return time, value


def test_single_edge_at_half_swing():
    time, value = enable([0, 1.8], [10 * NS])
    assert waveform.single_edge(time, value, "en", rising=True) == pytest.approx(10.1 * NS, abs=1e-13)


def test_single_edge_after_an_opposite_one():
    time, value = enable([0, 1.8, 0], [1 * NS, 30 * NS])
    assert waveform.single_edge(time, value, "en", rising=False) == pytest.approx(30.1 * NS, abs=1e-13)


@pytest.mark.parametrize(
    "levels, times, message",
    [
        ([0, 0], [10 * NS], "never switches"),
        ([0, 1.8, 0, 1.8], [10 * NS, 20 * NS, 30 * NS], "exactly once, it does 2 times"),
        ([0, 1.8, 0], [10 * NS, 50 * NS], "switches back at 50.1"),
    ],
)
def test_single_edge_refuses(levels, times, message):
    time, value = enable(levels, times)
    with pytest.raises(MeasureError, match=message):
        waveform.single_edge(time, value, "en", rising=True)


@pytest.mark.parametrize(
    "levels, times, expected",
    [([0, 1.8], [10 * NS], 10.1 * NS), ([0, 1.8, 0, 1.8], [10 * NS, 40 * NS, 55 * NS], 55.1 * NS)],
)
def test_last_edge(levels, times, expected):
    time, value = enable(levels, times)
    assert waveform.last_edge(time, value, "en", rising=True) == pytest.approx(expected, abs=1e-13)


@pytest.mark.parametrize(
    "levels, times, message",
    [
        ([0, 0], [10 * NS], "never switches"),
        ([1.8, 0], [10 * NS], "en never rises"),
        ([0, 1.8, 0, 1.8, 0], [10 * NS, 20 * NS, 30 * NS, 50 * NS], "switches back at 50.1"),
    ],
)
def test_last_edge_refuses(levels, times, message):
    time, value = enable(levels, times)
    with pytest.raises(MeasureError, match=message):
        waveform.last_edge(time, value, "en", rising=True)


# READING

def test_read_table_round_trip(tmp_path):
    time = np.linspace(0, 1 * NS, 11)
    path = write_table(tmp_path / "t.txt", {"time": time, "en": time * 1e9, "idd": -time})
    table = waveform.read_table(path, ("idd", "en"))
    assert set(table) == {"time", "idd", "en"}
    assert np.allclose(table["en"], time * 1e9)
    assert np.allclose(table["idd"], -time)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.txt", "file not found"),
        ("empty.txt", "file is empty"),
        ("blank.txt", "file is empty"),
        ("header_only.txt", "only 0 data rows"),
        ("no_header.txt", "holds numbers, not column names"),
        ("no_time.txt", "expected 'time'"),
        ("missing_column.txt", "missing column idd"),
        ("repeated_column.txt", "column names repeat: en"),
        ("truncated_end.txt", "no newline, the file looks truncated"),
        ("truncated_row.txt", "line 4 has 2 fields, expected 3"),
        ("nan.txt", "line 3: idd is nan"),
        ("text_in_data.txt", "line 3: 'ERROR' is not a number"),
        ("time_backwards.txt", "time goes backwards at line 4"),
    ],
)
def test_read_table_refuses(case, message):
    with pytest.raises(MeasureError, match=message):
        waveform.read_table(CASES / case, ("en", "idd"))


# POST COMMAND

def test_data_path_from_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.data_paths("wake", []) == [tmp_path / "wake.txt"]
    assert waveform.data_paths("wake", [str(tmp_path)]) == [tmp_path / "wake.txt"]
    assert waveform.data_paths("wake", ["other.txt"]) == [waveform.Path("other.txt")]


def test_data_path_needs_a_place(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        waveform.data_paths("wake", [])
    with pytest.raises(MeasureError, match="at most one argument"):
        waveform.data_paths("wake", ["a", "b"])


def test_run_prints_nothing_when_a_figure_fails(capsys):
    def measure(table):
        return [("good", 1.0), ("bad", float("nan"))]

    assert waveform.run("probe", ("en", "idd"), measure, [str(CASES / "good.txt")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "bad came out as nan" in output.err


def test_run_prints_figures(capsys):
    def measure(table):
        return [("rows", float(len(table["time"]))), ("rows", 2.5)]

    assert waveform.run("probe", ("en", "idd"), measure, [str(CASES / "good.txt")]) == 0
    assert capsys.readouterr().out == "rows = 4\nrows = 2.5\n"


# CASES OF ONE RUN

def mean_idd(table):
    return [("idd_ma", float(table["idd"].mean()) * 1e3)]


def test_each_case_file_is_measured_and_named(tmp_path, capsys):
    good = (CASES / "good.txt").read_text()
    (tmp_path / "probe_b1.txt").write_text(good)
    (tmp_path / "probe_b0.txt").write_text(good.replace("1.20000000e-03", "2.40000000e-03"))
    assert waveform.run("probe", ("en", "idd"), mean_idd, [str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert [line.split(" = ")[0] for line in lines].count("idd_ma") == 2
    assert values["idd_ma_b0"] > values["idd_ma_b1"]


def test_one_bad_case_fails_the_whole_run(tmp_path, capsys):
    (tmp_path / "probe_b0.txt").write_text((CASES / "good.txt").read_text())
    (tmp_path / "probe_b1.txt").write_text((CASES / "nan.txt").read_text())
    assert waveform.run("probe", ("en", "idd"), mean_idd, [str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "probe_b1.txt" in output.err


def test_single_file_and_case_files_together_fail(tmp_path):
    (tmp_path / "probe.txt").write_text((CASES / "good.txt").read_text())
    (tmp_path / "probe_b0.txt").write_text((CASES / "good.txt").read_text())
    with pytest.raises(MeasureError, match="both probe.txt"):
        waveform.data_paths("probe", [str(tmp_path)])
