import numpy as np
import pytest

from phaser import metrics, post
from test_spicedata import write_binary_raw, write_table

STATES = np.arange(64)


def band_response(errors_deg, freqs):
    phases = np.radians(5.625 * STATES + errors_deg)
    return np.tile(0.1 * np.exp(1j * phases), (freqs.size, 1))


def test_phase_figures_known_answer(tmp_path):
    freqs = np.linspace(25e9, 31e9, 13)
    errors = np.where(STATES > 0, 2.0, 0.0)
    write_table(tmp_path / "phase.dat", freqs, band_response(errors, freqs))
    figures = post.phase_figures(tmp_path)
    assert figures["rms_phase_error_deg"] == pytest.approx(2.0 * np.sqrt(63 / 64))
    assert figures["monotonic_steps"] == 64
    assert figures["peak_gain_db"] == pytest.approx(-20.0 + metrics.AVAILABLE_GAIN_OFFSET_DB)


def test_phase_figures_wrong_band_fails(tmp_path):
    freqs = np.linspace(24e9, 30e9, 13)
    write_table(tmp_path / "phase.dat", freqs, band_response(np.zeros(64), freqs))
    with pytest.raises(post.BenchDataError, match="25 to 31"):
        post.phase_figures(tmp_path)


def test_sweep_picks_worst_gain_state(tmp_path):
    freqs = np.linspace(25e9, 31e9, 7)
    blocks = []
    for gain in range(8):
        error = 3.0 if gain == 5 else 1.0
        blocks.append(band_response(np.where(STATES > 0, error, 0.0), freqs))
    write_table(tmp_path / "sweep.dat", freqs, np.concatenate(blocks, axis=1))
    figures = post.sweep_figures(tmp_path)
    assert figures["rms_phase_error_deg"] == pytest.approx(3.0 * np.sqrt(63 / 64))


@pytest.mark.parametrize("step_error", [0.8, -0.8])
def test_gain_figures_step(tmp_path, step_error):
    gains = -np.arange(8, dtype=float)
    gains[3] -= step_error
    response = (10 ** (gains[:, None] / 20) * np.exp(1j * np.radians(5.625 * STATES))).reshape(1, -1)
    write_table(tmp_path / "gain.dat", np.array([28e9]), response)
    assert post.gain_figures(tmp_path)["gain_step_error_db"] == pytest.approx(0.8)


def test_main_missing_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["phase"]) == 1
    assert "missing" in capsys.readouterr().err


def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["mismatch"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "mismatch.dat", np.array([28e9]),
                band_response(np.where(STATES > 0, 1.5, 0.0), np.array([28e9])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["mismatch"]) == 0
    out = capsys.readouterr().out
    assert "rms_phase_error_deg = 1.4882" in out


def test_edges_found_and_checked():
    time = np.linspace(0, 50e-9, 501)
    control = np.where((time > 5.05e-9) & (time < 35.05e-9), 1.2, 0.0)
    rise, fall = post._edges(time, control)
    assert rise == pytest.approx(5.1e-9)
    assert fall == pytest.approx(35.1e-9)
    with pytest.raises(post.BenchDataError):
        post._edges(time, np.zeros_like(time))


def write_one_device_netlist(folder):
    """One HBT and one hv NMOS with collector and drain on a, emitter and source on b."""
    (folder / "run.sp").write_text("title\nXdut a b 0 top\n")
    (folder / "cells.spice").write_text(
        ".subckt top c e vss\n"
        "XQ1 c base e vss npn13G2 Nx=1\n"
        "XM1 c base e vss sg13_hv_nmos w=1u l=0.6u\n.ends\n")


def test_device_voltages_both_signs(tmp_path):
    write_one_device_netlist(tmp_path)
    time = np.array([0.0, 1.0, 2.0])
    names = ["time", "v(a)", "v(b)", "v(xdut.base)"]
    values = np.column_stack([time, [1.0, 1.6, 0.2], [0.2, 0.1, 1.4], [0.9, 0.9, 0.0]])
    write_binary_raw(tmp_path / "r.raw", names, values)
    data = post.read_raw(tmp_path / "r.raw")
    vce, veb, hv, hbts, mos = post.device_voltages(tmp_path, data)
    assert (hbts, mos) == (1, 1)
    assert np.max(vce) == pytest.approx(1.5)
    assert np.min(vce) == pytest.approx(-1.2)
    assert np.max(veb) == pytest.approx(1.4)
    assert np.max(hv) == pytest.approx(1.5)


def test_device_voltages_missing_node_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\nXdut a b 0 top\n")
    (tmp_path / "cells.spice").write_text(".subckt top c e vss\nXQ1 c base e vss npn13G2\n"
                                          "XM1 c c e vss sg13_hv_nmos\n.ends\n")
    data = {"time": np.zeros(2), "v(a)": np.zeros(2), "v(b)": np.zeros(2)}
    with pytest.raises(post.BenchDataError, match="not saved"):
        post.device_voltages(tmp_path, data)


def varying_band(freqs, worst_index, worst_error, other_error, gain_ripple_db):
    """Phase error and gain ripple that change over the band, largest at one point."""
    rows = []
    for index in range(freqs.size):
        error = worst_error if index == worst_index else other_error * (1 + index / 20)
        ripple = gain_ripple_db if index == worst_index else 0.5 * gain_ripple_db
        gains = ripple * np.where(STATES % 2 == 0, 1.0, -1.0)
        phases = np.radians(5.625 * STATES + np.where(STATES > 0, error, 0.0))
        rows.append(0.1 * 10 ** (gains / 20) * np.exp(1j * phases))
    return np.array(rows)


@pytest.mark.parametrize("worst_index", [2, 10])
def test_phase_figures_worst_over_the_band(tmp_path, worst_index):
    freqs = np.linspace(25e9, 31e9, 13)
    write_table(tmp_path / "phase.dat", freqs, varying_band(freqs, worst_index, 2.5, 1.0, 0.4))
    figures = post.phase_figures(tmp_path)
    assert figures["rms_phase_error_deg"] == pytest.approx(2.5 * np.sqrt(63 / 64))
    assert figures["rms_gain_error_db"] == pytest.approx(0.4)
    assert figures["monotonic_steps"] == 64


@pytest.mark.parametrize("worst_index", [1, 5])
def test_sweep_worst_over_the_band(tmp_path, worst_index):
    freqs = np.linspace(25e9, 31e9, 7)
    blocks = [varying_band(freqs, worst_index, 2.0 if gain == 6 else 0.5, 0.3, 0.2) for gain in range(8)]
    write_table(tmp_path / "sweep.dat", freqs, np.concatenate(blocks, axis=1))
    figures = post.sweep_figures(tmp_path)
    assert figures["rms_phase_error_deg"] == pytest.approx(2.0 * np.sqrt(63 / 64))
    assert figures["rms_gain_error_db"] == pytest.approx(0.2)


def test_state_change_figures_known_answer(tmp_path):
    write_one_device_netlist(tmp_path)
    time = np.array([0.0, 1.0, 2.0])
    names = ["time", "v(a)", "v(b)", "v(xdut.base)"]
    values = np.column_stack([time, [3.3, 3.5, 0.0], [0.0, -0.2, 0.1], [3.3, 0.2, 0.0]])
    write_binary_raw(tmp_path / "state_change", names, values)
    figures = post.state_change_figures(tmp_path)
    assert figures["hv_voltage_max_v"] == pytest.approx(3.7)
    assert figures["hbt_vce_max_v"] == pytest.approx(3.7)
    assert figures["hbt_veb_reverse_max_v"] == pytest.approx(0.1)


def test_state_change_missing_run_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n")
    with pytest.raises(post.BenchDataError, match="missing"):
        post.state_change_figures(tmp_path)
