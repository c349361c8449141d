import numpy as np
import pytest

from phaser import post, statetable
from test_spicedata import write_binary_raw

FREQ = 28e9
STEP = 2e-12
VDDD = 1.2
EDGES = [5e-9, 12e-9, 19e-9]
STOP = 26e-9
NETLIST = (".subckt top c e vss\n"
           "XQ1 c base e vss npn13G2 Nx=1\n"
           "XM1 c base e vss sg13_hv_nmos w=1u l=0.6u\n.ends\n")


def write_netlist(folder):
    (folder / "run.sp").write_text("title\nXdut a b 0 top\n")
    (folder / "cells.spice").write_text(NETLIST)


def step_waveforms(settles=(1.5e-9, 2.5e-9, 3.0e-9), start_settle=0.8e-9, one_state_deg=5.625,
                   gain_db=-7.0, wrong_line=None, drift_db_per_ns=0.0):
    """Output phasors that hold the previous state for `settle` after each load, then the new one."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    finals = [0.1 + 0j]
    finals.append(finals[-1] * np.exp(1j * np.pi))
    finals.append(finals[-1] * np.exp(1j * np.radians(one_state_deg)))
    finals.append(finals[-1] * 10 ** (gain_db / 20))
    phasor = np.where(time < start_settle, 0.5 * finals[0], finals[0])
    for index, (edge, settle) in enumerate(zip(EDGES, settles)):
        phasor = np.where(time >= edge + settle, finals[index + 1], phasor)
    last = EDGES[-1] + settles[-1]
    phasor = phasor * 10 ** (drift_db_per_ns * np.clip(time - last, 0.0, None) * 1e9 / 20)
    data = {
        "time": time,
        "v(rfout)": np.real(phasor * np.exp(2j * np.pi * FREQ * time)),
        "v(load_in)": sum(np.interp(time, [edge - 50e-12, edge + 50e-12, edge + 1e-9, edge + 1.1e-9],
                                    [0.0, VDDD, VDDD, 0.0], left=0.0, right=0.0) for edge in EDGES),
        "v(vddd)": np.full_like(time, VDDD),
        "v(a)": np.full_like(time, 1.4),
        "v(b)": np.full_like(time, 0.1),
        "v(xdut.base)": np.where(time > 10e-9, 3.0, 0.9),
    }

    # control lines at the levels of each window's state, 100 ps after its load
    phase_rows = statetable.read_phase_table(post.PHASE_TABLE)
    window = np.searchsorted(np.array(EDGES) + 100e-12, time, side="right")
    for position, line in enumerate(post.CONTROL_LINES):
        levels = np.array([post.expected_levels(phase_rows, phase, gain)[position]
                           for phase, gain in post.STEP_STATES], dtype=float)
        data[f"v({line})"] = levels[window] * VDDD
    if wrong_line is not None:
        data[f"v({wrong_line})"] = VDDD - data[f"v({wrong_line})"]
    return data


def write_bench(folder, data):
    write_netlist(folder)
    names = list(data)
    write_binary_raw(folder / "state_step", names, np.column_stack([data[name] for name in names]))


def test_state_step_known_answer(tmp_path):
    write_bench(tmp_path, step_waveforms())
    figures = post.state_step_figures(tmp_path)
    assert figures["start_settle_ns"] == pytest.approx(0.8, abs=0.05)
    assert figures["half_turn_settle_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["one_state_settle_ns"] == pytest.approx(2.5, abs=0.05)
    assert figures["gain_step_settle_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["settle_max_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["half_turn_phase_deg"] == pytest.approx(180.0, abs=0.01)
    assert figures["one_state_phase_deg"] == pytest.approx(5.625, abs=0.01)
    assert figures["gain_step_gain_db"] == pytest.approx(-7.0, abs=0.01)
    assert figures["gain_step_phase_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["control_errors"] == 0
    assert figures["final_drift_max_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["final_drift_max_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["hv_voltage_max_v"] == pytest.approx(2.9)
    assert figures["hbt_vce_max_v"] == pytest.approx(1.3)


def test_step_direction_kept(tmp_path):
    # a step the wrong way round must not read as the nominal one
    write_bench(tmp_path, step_waveforms(one_state_deg=-5.625, gain_db=7.0))
    figures = post.state_step_figures(tmp_path)
    assert figures["one_state_phase_deg"] == pytest.approx(-5.625, abs=0.01)
    assert figures["gain_step_gain_db"] == pytest.approx(7.0, abs=0.01)


def test_slowest_step_is_reported(tmp_path):
    write_bench(tmp_path, step_waveforms(settles=(4.0e-9, 1.0e-9, 2.0e-9)))
    figures = post.state_step_figures(tmp_path)
    assert figures["settle_max_ns"] == pytest.approx(4.0, abs=0.05)


def test_unsettled_window_shows_drift(tmp_path):
    # 0.4 dB/ns until the end: the two halves of the last nanosecond are 0.5 ns apart
    write_bench(tmp_path, step_waveforms(drift_db_per_ns=0.4))
    figures = post.state_step_figures(tmp_path)
    assert figures["final_drift_max_db"] == pytest.approx(0.2, abs=0.01)


def test_wrong_control_line_counted(tmp_path):
    write_bench(tmp_path, step_waveforms(wrong_line="mq"))
    assert post.state_step_figures(tmp_path)["control_errors"] == 4


@pytest.mark.parametrize("missing", ["load_in", "gsw3"])
def test_missing_waveform_fails(tmp_path, missing):
    data = step_waveforms()
    del data[f"v({missing})"]
    write_bench(tmp_path, data)
    with pytest.raises(post.BenchDataError, match=missing):
        post.state_step_figures(tmp_path)


def test_wrong_load_count_fails(tmp_path):
    data = step_waveforms()
    data["v(load_in)"] = np.where(data["time"] < 15e-9, data["v(load_in)"], 0.0)
    write_bench(tmp_path, data)
    with pytest.raises(post.BenchDataError, match="2 times"):
        post.state_step_figures(tmp_path)


def test_missing_run_fails(tmp_path):
    write_netlist(tmp_path)
    with pytest.raises(post.BenchDataError, match="missing"):
        post.state_step_figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_netlist(tmp_path)
    (tmp_path / "state_step").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 9\nVariables:\nBinary:\n12")
    with pytest.raises(post.BenchDataError):
        post.state_step_figures(tmp_path)
