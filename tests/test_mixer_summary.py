# Mixer summary script: equation 3.50 and the noise estimate from bench logs

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mixer_summary"
spec = importlib.util.spec_from_file_location("mixer_summary", ROOT / "scripts" / "mixer_summary.py")
mixer_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mixer_summary)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_known_spread_and_equation():
    # After trim, sums 2.0, 2.1, 1.9 and differences 0.01, 0.02, 0.03 give 20 log10(1.7 / 0.05) = 30.630 dB;
    # before, sums 1.0, 1.1, 0.9 and differences 0.1, 0.2, 0.3 give 20 log10(0.7 / 0.5) = 2.923 dB
    by_seed = mixer_summary.samples([CASE])
    result = mixer_summary.spread(by_seed)
    print(f"\n{result}")
    assert list(by_seed) == [1, 2, 3]
    after, before = result["after trim"], result["before trim"]
    assert after["equation_db"] == pytest.approx(30.630, abs=1e-3)
    assert before["equation_db"] == pytest.approx(2.923, abs=1e-3)
    assert after["mean_db"] == pytest.approx(137 / 3)
    assert after["least_db"] == 42.0
    assert after["sigma_db"] == pytest.approx(4.0415, abs=1e-4)
    assert before["mean_db"] == pytest.approx(30.0)
    assert before["least_db"] == 26.0
    assert before["sigma_db"] == pytest.approx(4.0)


def test_noise_referred_by_each_corner_gain():
    # 2.0 nV at 20 dB reads 0.2 nV, and 3.0 nV at 10 dB reads 0.949 nV
    noise = mixer_summary.noise_estimates(mixer_summary.corners([CASE], "mixer"), mixer_summary.corners([CASE], "front"))
    print(f"\n{noise}")
    assert list(noise) == ["typ", "slow"]
    assert noise["typ"]["referred_nv"] == pytest.approx(0.2)
    assert noise["slow"]["referred_nv"] == pytest.approx(0.94868, abs=1e-5)


def test_main_prints_the_tables(capsys):
    assert mixer_summary.main([str(CASE)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "| after trim | 45.67 dB | 42.00 dB | 4.04 dB | 30.63 dB |" in printed
    assert "| slow | 3.000 nV/rtHz | 10.00 dB | 0.949 nV/rtHz |" in printed
    assert "estimate" in printed


def test_missing_folder_fails(tmp_path, capsys):
    assert mixer_summary.main([str(tmp_path / "nothing")]) == 1
    assert "no run folder" in capsys.readouterr().err
    with pytest.raises(mixer_summary.SummaryError, match="no mixer sample"):
        mixer_summary.samples([tmp_path])


def test_missing_figure_fails(run):
    log = run / "spec" / "mixer" / "typ_sample_2" / "command.log"
    log.write_text(log.read_text().replace("difference_mid = 0.2\n", ""))
    with pytest.raises(mixer_summary.SummaryError, match="sample 2 lacks difference_mid"):
        mixer_summary.spread(mixer_summary.samples([run]))


def test_missing_gain_fails(run):
    shutil.rmtree(run / "spec" / "front" / "slow")
    with pytest.raises(mixer_summary.SummaryError, match="no front run at slow"):
        mixer_summary.noise_estimates(mixer_summary.corners([run], "mixer"), mixer_summary.corners([run], "front"))


@pytest.mark.parametrize("line", ["irr_db = nan", "irr_db = 4x.1", "irr_db ="])
def test_unparsed_line_fails(run, line):
    log = run / "spec" / "mixer" / "typ_sample_1" / "command.log"
    log.write_text(log.read_text().replace("irr_db = 45.0", line))
    with pytest.raises(mixer_summary.SummaryError, match="typ_sample_1"):
        mixer_summary.samples([run])


@pytest.fixture
def check(tmp_path):
    """A check folder: the case's transient samples, and a nominal run at every corner with known figures."""
    folder = tmp_path / "check"
    shutil.copytree(CASE / "spec" / "mixer_tran", folder / "samples" / "spec" / "mixer_tran")
    for index, corner in enumerate(mixer_summary.CORNERS):
        log = folder / "corners" / "spec" / "mixer_tran" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"irr_db = {70 + index}\nirr_model_db = {90 + index}\nirr_model_mid_db = {90 + index}\ncode = 8\n")
    return folder


def test_check_doc_records_each_sample_and_the_failure(check):
    sampled = ("signoff sim x", 1, 12.34)
    nominal = ("signoff sim y", 0, 5.0)
    lines, passed = mixer_summary.check_doc(check, sampled, nominal, "2026-01-01 00:00 UTC")
    text = "\n".join(lines)
    print(f"\n{text}")
    assert not passed
    assert "| 1 | 9 | 41.25 dB | 43.00 dB | -1.75 dB | 30.50 dB |" in text
    assert "| 2 | | failed | | | |" in text
    assert "Sample 2 failed: mixer_tran sample 2 lacks irr_db, irr_model_db, irr_model_mid_db, code." in text
    assert "`signoff sim x` exited with status 1." in text
    assert "asks for 35 dB" in text
    assert "`signoff sim x`, 12.3 CPU-minutes" in text and "`signoff sim y`, 5.0 CPU-minutes" in text
    assert "| typ | 8 | 70.00 dB | 90.00 dB |" in text and "| hot | 8 | 74.00 dB | 94.00 dB |" in text


def test_check_doc_passes_when_every_run_gave_its_figures(check):
    shutil.rmtree(check / "samples" / "spec" / "mixer_tran" / "typ_sample_2")
    lines, passed = mixer_summary.check_doc(check, ("a", 0, 1.0), ("b", 0, 1.0), "2026-01-01 00:00 UTC")
    assert passed
    assert "Failures" not in "\n".join(lines)


def test_check_doc_with_a_corner_missing_fails(check):
    shutil.rmtree(check / "samples" / "spec" / "mixer_tran" / "typ_sample_2")
    shutil.rmtree(check / "corners" / "spec" / "mixer_tran" / "cold")
    lines, passed = mixer_summary.check_doc(check, ("a", 0, 1.0), ("b", 0, 1.0), "2026-01-01 00:00 UTC")
    text = "\n".join(lines)
    assert not passed
    assert "| cold | | failed | |" in text and "The nominal run at cold failed" in text


def test_check_doc_without_samples_fails(tmp_path):
    lines, passed = mixer_summary.check_doc(tmp_path, ("a", 0, 1.0), ("b", 0, 1.0), "2026-01-01 00:00 UTC")
    assert not passed
    assert "No sample could be read" in "\n".join(lines)
