import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import ci_cost  # noqa: E402


def _log(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_benches_and_faults(tmp_path, capsys):
    _log(tmp_path, "spec/loop/tt/command.log", "cpu_s_settle = 500\ncpu_s = 1200\n")
    _log(tmp_path, "spec/loop/ss/command.log", "cpu_s = 1300\n")
    _log(tmp_path, "spec/dco/tt/0/command.log", "cpu_s = 30\n")
    _log(tmp_path, "faults/wide/run/spec/model/tt/command.log", "cpu_s = 400\n")
    _log(tmp_path, "faults/wide/run.log", "FAIL  spec  0 of 13 items passed\n")
    total, missing = ci_cost.report(str(tmp_path), wall_s=600)
    assert total == 2930
    assert missing == []
    out = capsys.readouterr().out
    assert "spec/loop" in out and "2500" in out
    assert "fault reruns" in out and "400" in out
    assert "wall time" in out


def test_run_without_cpu_is_listed_not_counted(tmp_path, capsys):
    _log(tmp_path, "spec/step/tt/command.log", "step.settle_err_pct = 5\n")
    _log(tmp_path, "spec/loop/tt/command.log", "cpu_s = 10\n")
    total, missing = ci_cost.report(str(tmp_path))
    assert total == 10
    assert missing == [os.path.join("spec", "step", "tt")]
    assert "no cpu_s line" in capsys.readouterr().out


def test_no_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_cost.report(str(tmp_path))
