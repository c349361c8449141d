"""Wake bench: the largest HBT collector-emitter voltage of each run and segment."""

import numpy as np
import pytest

from phaser import post
from phaser.spicedata import BenchDataError
from test_enable_figures import write_netlist
from test_spicedata import write_binary_raw


def write_run(path, peak_time, peak, stop=118e-9, step=10e-12, width=1e-9):
    """Collector 1.0 V over a grounded emitter, with a triangle of the given width to peak at peak_time."""
    time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    collector = 1.0 + (peak - 1.0) * np.clip(1.0 - np.abs(time - peak_time) / (width / 2), 0.0, None)
    data = {"time": time, "v(a)": collector, "v(b)": np.zeros_like(time),
            "v(xdut.base)": np.full_like(time, 0.8)}
    names = list(data)
    write_binary_raw(path, names, np.column_stack([data[name] for name in names]))


def test_known_peak_and_segment(tmp_path):
    write_netlist(tmp_path)
    write_run(tmp_path / "wake_0", 87.2e-9, 1.53)
    write_run(tmp_path / "wake_1", 61e-9, 1.2)
    figures = post.wake_bench_figures(tmp_path)
    assert figures["hbt_vce_max_v"] == pytest.approx(1.53, abs=1e-9)
    assert figures["vce_max_wake_state16_v"] == pytest.approx(1.53, abs=1e-9)
    assert figures["vce_max_startup_state16_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["vce_max_glitch_state0_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["vce_max_time_state16_ns"] == pytest.approx(87.2, abs=0.02)


@pytest.mark.parametrize("peaks", [(1.53, 1.31), (1.31, 1.53)])
def test_worst_of_either_run(tmp_path, peaks):
    write_netlist(tmp_path)
    write_run(tmp_path / "wake_0", 20e-9, peaks[0])
    write_run(tmp_path / "wake_1", 100e-9, peaks[1])
    assert post.wake_bench_figures(tmp_path)["hbt_vce_max_v"] == pytest.approx(1.53, abs=1e-9)


def test_missing_run_fails(tmp_path):
    write_netlist(tmp_path)
    write_run(tmp_path / "wake_0", 87.2e-9, 1.53)
    with pytest.raises(BenchDataError):
        post.wake_bench_figures(tmp_path)


def test_short_run_fails(tmp_path):
    write_netlist(tmp_path)
    write_run(tmp_path / "wake_0", 20e-9, 1.2, stop=90e-9)
    write_run(tmp_path / "wake_1", 20e-9, 1.2)
    with pytest.raises(BenchDataError):
        post.wake_bench_figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_netlist(tmp_path)
    (tmp_path / "wake_0").write_text("Title: garbled\nNo. Variables: x\n")
    write_run(tmp_path / "wake_1", 20e-9, 1.2)
    with pytest.raises((BenchDataError, ValueError)):
        post.wake_bench_figures(tmp_path)
