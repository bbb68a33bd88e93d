import pytest

from benchdata import parse_figures
from iglint import bias_mismatch

UA = 1e-6


def write_sweeps(folder, gyrator, skip=None):
    """One DC sweep table a code, as the deck writes them, from gyrator[code] = (IGYR at 0.3 V, at 1.5 V)."""
    for code, currents in gyrator.items():
        if code == skip:
            continue
        lines = [" v-sweep  igyr  ineg  ibuf  irep  ifix"]
        for level, current in zip((0.3, 1.5), currents):
            lines.append(f" {level:.10e} {current:.10e} {1.1 * current:.10e} {20 * UA:.10e} {40 * UA:.10e} {20 * UA:.10e}")
        (folder / f"biasgen_mismatch_c{code}.txt").write_text("\n".join(lines) + "\n")


def nominal(tune=15 * UA):
    return {code: ((20 + 10 * code) * UA, (20 + 10 * code) * UA + tune) for code in range(8)}


def run_post(tmp_path, capsys, gyrator, **options):
    write_sweeps(tmp_path, gyrator, **options)
    code = bias_mismatch.main([str(tmp_path)])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


def test_currents_and_margins(tmp_path, capsys):
    code, figures, error = run_post(tmp_path, capsys, nominal())
    assert code == 0, error
    assert figures["igyr_ua_c3_v1500"] == [pytest.approx(65)]
    assert figures["ineg_ua_c3_v300"] == [pytest.approx(55)]
    assert figures["irep_ua"] == [pytest.approx(40)]
    assert figures["ifix_ua"] == [pytest.approx(20)]
    # 5 uA of overlap over the next code's start
    assert figures["step_margin_pct_c0_c1"] == [pytest.approx(5 / 30 * 100, rel=1e-5)]
    assert figures["step_margin_pct"] == [pytest.approx(5 / 90 * 100, rel=1e-5)]


@pytest.mark.parametrize("weak", [1, 5])
def test_smallest_margin_is_reported(tmp_path, capsys, weak):
    gyrator = nominal()
    low, high = gyrator[weak]
    gyrator[weak] = (low - 4 * UA, high - 4 * UA)
    code, figures, error = run_post(tmp_path, capsys, gyrator)
    assert code == 0, error
    expected = 1 / (30 + 10 * weak) * 100
    assert figures["step_margin_pct"] == [pytest.approx(expected, rel=1e-5)]
    assert figures[f"step_margin_pct_c{weak}_c{weak + 1}"] == figures["step_margin_pct"]


def test_gap_is_negative(tmp_path, capsys):
    code, figures, error = run_post(tmp_path, capsys, nominal(tune=8 * UA))
    assert code == 0, error
    assert figures["step_margin_pct"][0] < 0


def test_missing_code_fails(tmp_path, capsys):
    code, _, error = run_post(tmp_path, capsys, nominal(), skip=6)
    assert code == 1
    assert "no table for code 6" in error


def test_falling_fine_tune_fails(tmp_path, capsys):
    gyrator = nominal()
    gyrator[2] = gyrator[2][::-1]
    code, _, error = run_post(tmp_path, capsys, gyrator)
    assert code == 1
    assert "code 2: IGYR does not rise" in error


def test_reversed_current_fails(tmp_path, capsys):
    gyrator = nominal()
    gyrator[0] = (-20 * UA, -5 * UA)
    code, _, error = run_post(tmp_path, capsys, gyrator)
    assert code == 1
    assert "not positive" in error


def test_garbled_table_fails(tmp_path, capsys):
    write_sweeps(tmp_path, nominal())
    path = tmp_path / "biasgen_mismatch_c4.txt"
    path.write_text(path.read_text().replace("1.5000000000e+00", "x"))
    code = bias_mismatch.main([str(tmp_path)])
    assert code == 1
    assert "not a number" in capsys.readouterr().err
