"""Readers of the loop bench: the logic's code log and ngspice's binary rawfile."""
import numpy as np
import pytest

from ilcmbench.loop import control_levels, read_code_log
from ilcmbench.spice import SimulationError, read_raw


def write(path, text):
    path.write_text(text)
    return str(path)


def test_code_log_rows(tmp_path):
    path = write(tmp_path / "codes.log", "9331 x x x x 1 1 x x\n41331 0 256 8 128 1 1 0 0\n57331 3 255 8 127 0 1 1 1\n")
    rows = read_code_log(path)
    assert rows.shape == (2, 9)
    assert rows[0, 0] == pytest.approx(41.331e-9)
    assert list(rows[1, 1:].astype(int)) == [3, 255, 8, 127, 0, 1, 1, 1]


@pytest.mark.parametrize("text", [
    "",
    "41331 0 256 8 128 1 1 0\n",
    "41331 0 256 8 128 1 1 0 0\n57331 0 x 8 128 1 1 0 0\n",
    "41331 0 256 8 12a 1 1 0 0\n",
    "garbage\n",
])
def test_code_log_refuses_bad_input(tmp_path, text):
    with pytest.raises(SimulationError):
        read_code_log(write(tmp_path / "codes.log", text))


def test_code_log_missing(tmp_path):
    with pytest.raises(SimulationError):
        read_code_log(str(tmp_path / "none.log"))


def raw_file(path, names, rows, cut=0):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(blob[:len(blob) - cut])
    return str(path)


def test_raw_reader(tmp_path):
    rows = [[0.0, 1.0, -1.0], [1e-12, 1.5, -0.5], [2e-12, 1.7, 0.25]]
    waves = read_raw(raw_file(tmp_path / "a.raw", ["time", "v(out_p)", "v(out_n)"], rows))
    assert list(waves) == ["time", "v(out_p)", "v(out_n)"]
    assert waves["v(out_n)"][2] == 0.25
    assert waves["time"][1] == 1e-12


def test_raw_reader_refuses_text_and_missing(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(str(tmp_path / "missing.raw"))
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(SimulationError):
        read_raw(str(tmp_path / "text.raw"))


def test_raw_reader_refuses_short_header(tmp_path):
    path = tmp_path / "b.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(24))
    with pytest.raises(SimulationError):
        read_raw(str(path))


def test_control_levels_follow_the_code_map():
    levels = control_levels(coarse=5, fine=32 * 3 + 6, tap=9, dcdl_fine=130, pw=8, blank=1, inj_en=1)
    assert [levels[f"coarse{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert sum(levels[f"fine_t{k}"] for k in range(15)) == 3
    assert levels["fine_t2"] == 1 and levels["fine_t3"] == 0
    assert [levels[f"fine_b{k}"] for k in range(5)] == [0, 1, 1, 0, 0]
    assert [levels[f"tap{k}"] for k in range(4)] == [1, 0, 0, 1]
    assert [levels[f"dcdl_fine{k}"] for k in range(8)] == [0, 1, 0, 0, 0, 0, 0, 1]
    assert [levels[f"pw{k}"] for k in range(4)] == [0, 0, 0, 1]


def test_raw_reader_refuses_truncated_data(tmp_path):
    rows = [[0.0, 1.0], [1e-12, 1.5]]
    with pytest.raises(SimulationError):
        read_raw(raw_file(tmp_path / "c.raw", ["time", "v(out_p)"], rows, cut=8))


def test_logic_reads_its_inputs_through_non_inverting_cells():
    from ilcmbench.loop import top_instance
    cells = [line for line in top_instance().splitlines() if line.startswith("xin_")]
    assert len(cells) == 4
    assert all(line.endswith("sky130_fd_sc_hd__buf_1") for line in cells)


def test_settling_top_swaps_the_oscillator_divider_and_buffer():
    from ilcmbench.loop import settle_top
    text = settle_top()
    assert ".subckt ilcm_settle " in text and ".ends ilcm_settle" in text
    lines = text.splitlines()
    assert any(line.startswith("xdco ") and line.endswith(" dco_behavioural") for line in lines)
    assert any(line.startswith("xdivider ") and line.endswith(" divider_behavioural") for line in lines)
    assert not any(line.startswith("xcmlbuf ") for line in lines)
    assert any(line.startswith("xrefbuf ") and line.endswith(" refbuf") for line in lines)


def test_node_voltages_leave_out_internal_device_nodes(tmp_path):
    from ilcmbench.loop import _node_voltages
    path = write(tmp_path / "state.ic", "* Intermediate Transient Solution\n.ic v(xtop.tank_p) = 2.1\n"
                 ".ic v(xtop.xdco.xcore.xm1.m0#dbody) = 0.3\n.ic v(clk_half) = 1.8\n")
    assert _node_voltages(path) == {"xtop.tank_p": 2.1, "clk_half": 1.8}
    with pytest.raises(SimulationError):
        _node_voltages(str(tmp_path / "missing.ic"))


@pytest.mark.parametrize("aperture", [12e-12, 47e-12, -30e-12])
def test_sampling_instant_of_known_decisions(aperture):
    from ilcmbench.loop import sampling_instant
    omega = 2 * np.pi * 4e9 * (1 + 0.4142 / 32)
    clocks = 1e-9 + 8e-9 * np.arange(16) + 0.5e-9
    decisions = (np.sin(omega * (clocks + aperture)) > 0).astype(int)
    found = sampling_instant(clocks, decisions, omega)
    assert abs(found - aperture) < 10e-12


def test_sampling_instant_refuses_too_few_or_inconsistent_decisions():
    from ilcmbench.loop import sampling_instant
    from ilcmbench.measure import MeasurementError
    omega = 2 * np.pi * 4e9 * (1 + 0.4142 / 32)
    clocks = 1e-9 + 8e-9 * np.arange(16)
    with pytest.raises(MeasurementError):
        sampling_instant(clocks[:5], np.ones(5, dtype=int), omega)
    decisions = (np.sin(omega * (clocks + 20e-12)) > 0).astype(int)
    decisions[[2, 5, 9, 13]] ^= 1
    with pytest.raises(MeasurementError):
        sampling_instant(clocks, decisions, omega)
