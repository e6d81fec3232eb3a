# Outside tool runs: a missing tool, a failure and a time-out raise; the output is logged

import sys

import pytest

from sickle import external


def test_output_kept_in_log(tmp_path):
    log = tmp_path / "echo.log"
    result = external.run([sys.executable, "-c", "print('seen')"], tmp_path, log, 30)
    assert result.stdout.strip() == "seen"
    assert "seen" in log.read_text()


def test_missing_tool_raises(tmp_path):
    with pytest.raises(external.ToolError, match="not on PATH"):
        external.run(["no-such-tool-here"], tmp_path, tmp_path / "missing.log", 30)


def test_non_zero_exit_raises_and_logs(tmp_path):
    log = tmp_path / "fail.log"
    with pytest.raises(external.ToolError, match="exited 3"):
        external.run([sys.executable, "-c", "import sys; print('why'); sys.exit(3)"], tmp_path, log, 30)
    assert "why" in log.read_text()


def test_time_out_raises(tmp_path):
    with pytest.raises(external.ToolError, match="ran past 1 s"):
        external.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, tmp_path / "slow.log", 1)
