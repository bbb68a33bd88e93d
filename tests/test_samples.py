import shutil

import pytest

from benchdata import parse_figures
from iglint import samples


def write_samples(folder, values, corner="tt", name="freq_mhz_c0_v300_b1", extra=None):
    for index, value in enumerate(values, 1):
        run = folder / "spec" / "mismatch" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        lines = [f"{name} = {value}"] + (extra or [])
        (run / "post.log").write_text("\n".join(lines) + "\n")


def run_samples(tmp_path, capsys, *arguments):
    code = samples.main([str(tmp_path), *arguments])
    output = capsys.readouterr()
    return code, parse_figures(output.out), output.err


def test_spread_of_known_samples(tmp_path, capsys):
    values = [600, 612, 588, 606, 594]
    write_samples(tmp_path, values)
    code, figures, error = run_samples(tmp_path, capsys, "--spread", "freq_mhz_c0_v300_b1")
    assert code == 0, error
    # sample sigma of the five values is sqrt(360 / 4) = 9.487
    assert figures["freq_mhz_c0_v300_b1_mean_tt"] == [pytest.approx(600)]
    assert figures["freq_mhz_c0_v300_b1_sigma_pct_tt"] == [pytest.approx(9.4868 / 600 * 100, rel=1e-4)]
    assert figures["samples_tt"] == [5]


@pytest.mark.parametrize("values, worst", [([3.1, 0.4, 2.2], 2), ([0.4, 3.1, 2.2], 1), ([2.2, 3.1, -0.7], 3)])
def test_worst_sample_in_any_order(tmp_path, capsys, values, worst):
    write_samples(tmp_path, values, name="overlap_pct_b0")
    code, figures, error = run_samples(tmp_path, capsys, "--worst", "overlap_pct_b0")
    assert code == 0, error
    assert figures["overlap_pct_b0_worst_tt"] == [pytest.approx(min(values))]
    assert figures["overlap_pct_b0_worst_sample_tt"] == [worst]


@pytest.mark.parametrize("values, highest", [([612, 588, 600], 1), ([588, 600, 612], 3)])
def test_highest_sample_in_any_order(tmp_path, capsys, values, highest):
    write_samples(tmp_path, values, corner="ff_cold_bottom_band_1.0")
    code, figures, error = run_samples(tmp_path, capsys, "--highest", "freq_mhz_c0_v300_b1")
    assert code == 0, error
    assert figures["freq_mhz_c0_v300_b1_highest_ff_cold_bottom_band_1.0"] == [612]
    assert figures["freq_mhz_c0_v300_b1_highest_sample_ff_cold_bottom_band_1.0"] == [highest]


def test_missing_sample_folder_fails(tmp_path, capsys):
    write_samples(tmp_path, [600, 601, 602])
    shutil.rmtree(tmp_path / "spec" / "mismatch" / "tt_sample_2")
    code, _, error = run_samples(tmp_path, capsys, "--spread", "freq_mhz_c0_v300_b1")
    assert code == 1
    assert "some runs are missing" in error


def test_run_without_post_fails(tmp_path, capsys):
    write_samples(tmp_path, [600, 601, 602])
    (tmp_path / "spec" / "mismatch" / "tt_sample_2" / "post.log").unlink()
    code, figures, error = run_samples(tmp_path, capsys, "--spread", "freq_mhz_c0_v300_b1")
    assert code == 1
    assert "tt sample 2" in error and "no post.log" in error
    assert figures["failed_samples_tt"] == [1]
    assert figures["freq_mhz_c0_v300_b1_mean_tt"] == [pytest.approx(601)]


def test_failed_post_fails_and_the_rest_are_reported(tmp_path, capsys):
    write_samples(tmp_path, [3.1, 0.4, 2.2, -0.7], name="overlap_pct_b0")
    log = tmp_path / "spec" / "mismatch" / "tt_sample_4" / "post.log"
    log.write_text("iglint.mismatch: error: code 3 at vtune 1.5 V: not settled\n")
    code, figures, error = run_samples(tmp_path, capsys, "--worst", "overlap_pct_b0")
    assert code == 1
    assert "tt sample 4: post failed: code 3 at vtune 1.5 V: not settled" in error
    assert figures["samples_tt"] == [4]
    assert figures["failed_samples_tt"] == [1]
    assert figures["overlap_pct_b0_worst_tt"] == [pytest.approx(0.4)]
    assert figures["overlap_pct_b0_worst_sample_tt"] == [2]


def test_worst_sample_keeps_its_number_after_a_failure(tmp_path, capsys):
    write_samples(tmp_path, [3.1, 2.2, 0.4], name="overlap_pct_b0")
    (tmp_path / "spec" / "mismatch" / "tt_sample_1" / "post.log").write_text("")
    code, figures, _ = run_samples(tmp_path, capsys, "--worst", "overlap_pct_b0")
    assert code == 1
    assert figures["overlap_pct_b0_worst_sample_tt"] == [3]


def test_figure_missing_from_one_sample_fails(tmp_path, capsys):
    write_samples(tmp_path, [600, 601], extra=["overlap_pct = 1.2"])
    log = tmp_path / "spec" / "mismatch" / "tt_sample_1" / "post.log"
    log.write_text("freq_mhz_c0_v300_b1 = 600\n")
    code, _, error = run_samples(tmp_path, capsys, "--worst", "overlap_pct")
    assert code == 1
    assert "missing from sample 1" in error


@pytest.mark.parametrize("line", ["freq_mhz_c0_v300_b1 = 6o0", "freq_mhz_c0_v300_b1 = nan", "freq_mhz_c0_v300_b1: 600"])
def test_garbled_post_fails(tmp_path, capsys, line):
    write_samples(tmp_path, [600, 601, 602])
    (tmp_path / "spec" / "mismatch" / "tt_sample_2" / "post.log").write_text(line + "\n")
    code, figures, error = run_samples(tmp_path, capsys, "--spread", "freq_mhz_c0_v300_b1")
    assert code == 1
    assert "tt sample 2" in error
    assert figures["failed_samples_tt"] == [1]


def test_unknown_figure_fails(tmp_path, capsys):
    write_samples(tmp_path, [600, 601])
    code, _, error = run_samples(tmp_path, capsys, "--spread", "freq_mhz_c9_v300_b1")
    assert code == 1
    assert "no sample prints freq_mhz_c9_v300_b1" in error


def test_empty_folder_fails(tmp_path, capsys):
    code, _, error = run_samples(tmp_path, capsys, "--spread", "freq_mhz_c0_v300_b1")
    assert code == 1
    assert "no *_sample_N run folders" in error
