"""The phase-noise estimate by source and its plot."""
import json
import math
import os
import sys

import numpy as np
import pytest

from model import closed_loop
from model.loop_model import Parameters

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import plot_phase_noise  # noqa: E402


def params_file(path):
    params = Parameters.nominal()
    params.notes = {"half_period": 1.25e-10}
    params.to_json(str(path))
    return params


def test_white_timing_noise_converts():
    # 1 ps rms spread flat over 10 kHz to 40 MHz on a 4 GHz carrier
    density = 1e-24 / (40e6 - 10e3)
    expected = 10 * math.log10((2 * math.pi * 4e9) ** 2 * density / 2)
    assert expected == pytest.approx(-111.03, abs=0.01)
    f = np.array([1e4, 1e6, 1e9])
    assert plot_phase_noise.phase_noise_dbc(plot_phase_noise.white_psd(f, 1e-12)) == pytest.approx([expected] * 3)
    assert plot_phase_noise.integrated_rms(lambda f: plot_phase_noise.white_psd(f, 1e-12)) == pytest.approx(1e-12, rel=1e-6, abs=0)
    low_passed = plot_phase_noise.integrated_rms(lambda f: plot_phase_noise.white_psd(f, 1e-12, corner=4e6))
    assert low_passed == pytest.approx(1e-12, rel=1e-4, abs=0)


def test_dco_term_matches_closed_loop(tmp_path):
    params = params_file(tmp_path / "params.json")
    f_inj, beta, _, rms = plot_phase_noise.summarize(plot_phase_noise.read_params(str(tmp_path / "params.json")))
    assert 0 < beta < 1
    dco = next(iter(rms.values()))
    assert dco == pytest.approx(closed_loop.rj_from_dco(params.dco_jitter, 125e6, f_inj), rel=1e-3)
    budget = sum(value ** 2 for value in plot_phase_noise.BUDGET_JITTER.values())
    assert rms["sum"] == pytest.approx(math.sqrt(dco ** 2 + budget), rel=1e-3)


def test_disagreement_with_closed_loop_fails(tmp_path, monkeypatch, capsys):
    params_file(tmp_path / "params.json")
    real = closed_loop.rj_from_dco
    monkeypatch.setattr(closed_loop, "rj_from_dco", lambda *args: real(*args) * 1.02)
    assert plot_phase_noise.main([str(tmp_path / "params.json"), "--out", str(tmp_path / "pn.png")]) == 1
    assert "rj_from_dco" in capsys.readouterr().err
    assert not (tmp_path / "pn.png").exists()


def test_plot_is_small(tmp_path):
    params_file(tmp_path / "params.json")
    out = tmp_path / "pn.png"
    assert plot_phase_noise.main([str(tmp_path / "params.json"), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 100_000


@pytest.mark.parametrize("change", [
    lambda record: record.pop("dco_jitter"),
    lambda record: record.pop("notes"),
    lambda record: record.__setitem__("dco_jitter", "quiet"),
    lambda record: record["injection"].pop("7") and record["injection"].pop("15"),
    lambda record: record["injection"]["7"]["coefficients"].pop(),
])
def test_bad_params_fail(tmp_path, change):
    path = tmp_path / "params.json"
    params_file(path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    assert plot_phase_noise.main([str(path), "--out", str(tmp_path / "pn.png")]) == 1


def test_missing_or_garbled_params_fail(tmp_path):
    assert plot_phase_noise.main([str(tmp_path / "none.json"), "--out", str(tmp_path / "pn.png")]) == 1
    (tmp_path / "params.json").write_text("{\"corner\": ")
    assert plot_phase_noise.main([str(tmp_path / "params.json"), "--out", str(tmp_path / "pn.png")]) == 1
