"""The dco bench's tuning record and the plot drawn from it."""
import json
import os
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from ilcmbench import dco

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import plot_tuning  # noqa: E402


def tuning_record(path):
    low = 4.4e9 / np.sqrt(1 + 0.01 * np.arange(32))
    high = low * 1.018
    fine = low[0] + np.arange(512) * 150e3
    measured = {code: fine[code] * 1.00001 for code in dco.ELEMENT_CODES}
    dco.write_tuning(str(path), SimpleNamespace(name="tt"), low, high, [0, 1, 2, 4, 8, 15, 16, 31], fine, measured)
    return low, high, fine


def test_record_reads_back(tmp_path):
    low, high, fine = tuning_record(tmp_path / "tuning.json")
    corner, source, bands, curve = plot_tuning.read_tuning(str(tmp_path / "tuning.json"))
    assert (corner, source) == ("tt", "schematic")
    assert bands[0] == pytest.approx(low / 1e9)
    assert bands[1] == pytest.approx(high / 1e9)
    assert bands[2] == [0, 1, 2, 4, 8, 15, 16, 31]
    assert curve[0] == dco.HIGHEST
    assert curve[1] == pytest.approx(fine / 1e9)
    assert curve[2][511] == pytest.approx(fine[511] * 1.00001 / 1e9)


def test_plot_is_small(tmp_path):
    tuning_record(tmp_path / "tuning.json")
    out = tmp_path / "tuning.png"
    assert plot_tuning.main([str(tmp_path / "tuning.json"), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 100_000


@pytest.mark.parametrize("change", [
    lambda record: record.pop("bands"),
    lambda record: record["bands"]["f_fine_min_hz"].pop(),
    lambda record: record["fine"]["f_hz"].__setitem__(7, -1.0),
    lambda record: record["fine"]["f_hz"].__setitem__(7, "fast"),
    lambda record: record["bands"].__setitem__("measured", [32]),
])
def test_bad_record_fails(tmp_path, change):
    path = tmp_path / "tuning.json"
    tuning_record(path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    assert plot_tuning.main([str(path), "--out", str(tmp_path / "tuning.png")]) == 1


def test_missing_or_garbled_record_fails(tmp_path):
    assert plot_tuning.main([str(tmp_path / "none.json")]) == 1
    (tmp_path / "tuning.json").write_text("{\"corner\": ")
    assert plot_tuning.main([str(tmp_path / "tuning.json")]) == 1
