# Plot run readers

import pytest

from sickle import plots


def run(tmp_path, header, log):
    folder = tmp_path / "spec" / "noise" / "cold"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "command.log").write_text(log)
    return folder


def test_reads_temperature_and_code(tmp_path):
    folder = run(tmp_path, "* cold\n.temp -20\n.param vdd=1.08\n", "ngspice noise\ncode = 3\nnf_db = 2.44\n")
    print(f"\ntemperature {plots.temperature(folder)} C, code {plots.picked_code(folder)}")
    assert plots.temperature(folder) == -20.0
    assert plots.picked_code(folder) == 3


def test_header_without_temperature_fails(tmp_path):
    folder = run(tmp_path, "* cold\n.param vdd=1.08\n", "code = 3\n")
    with pytest.raises(ValueError):
        plots.temperature(folder)


def test_log_without_code_fails(tmp_path):
    folder = run(tmp_path, "* cold\n.temp -20\n", "trim picks code\ncode = three\n")
    with pytest.raises(ValueError):
        plots.picked_code(folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.run_folder(tmp_path, "sparam", "slow")
