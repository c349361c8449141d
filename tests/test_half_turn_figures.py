"""Half-turn bench: the largest HBT collector-emitter voltage of each phase change."""

import pytest

from phaser import post
from phaser.spicedata import BenchDataError
from test_enable_figures import write_netlist
from test_wake_figures import write_run as write_wake_run


def write_run(path, peak_time, peak, stop=3e-9):
    """A 3 ns run with a 0.2 ns wide peak."""
    write_wake_run(path, peak_time, peak, stop=stop, step=1e-12, width=0.2e-9)


def write_runs(folder, peaks, times=(1.1e-9, 1.1e-9, 1.1e-9, 1.1e-9)):
    for index, (peak, peak_time) in enumerate(zip(peaks, times)):
        write_run(folder / f"half_turn_{index}", peak_time, peak)


def test_known_peak_and_time(tmp_path):
    write_netlist(tmp_path)
    write_runs(tmp_path, (1.2, 1.1, 1.55, 1.3), times=(1.1e-9, 1.1e-9, 1.7e-9, 1.1e-9))
    figures = post.half_turn_figures(tmp_path)
    assert figures["hbt_vce_max_v"] == pytest.approx(1.55, abs=1e-9)
    assert figures["vce_max_32_to_0_v"] == pytest.approx(1.55, abs=1e-9)
    assert figures["vce_max_16_to_48_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["vce_max_48_to_16_v"] == pytest.approx(1.1, abs=1e-9)
    # measured from the control edge at 0.5 ns
    assert figures["vce_max_time_32_to_0_ns"] == pytest.approx(1.2, abs=0.002)


@pytest.mark.parametrize("peaks", [(1.53, 1.31, 1.0, 1.0), (1.0, 1.0, 1.31, 1.53)])
def test_worst_of_any_run(tmp_path, peaks):
    write_netlist(tmp_path)
    write_runs(tmp_path, peaks)
    assert post.half_turn_figures(tmp_path)["hbt_vce_max_v"] == pytest.approx(1.53, abs=1e-9)


def test_missing_run_fails(tmp_path):
    write_netlist(tmp_path)
    for index in range(3):
        write_run(tmp_path / f"half_turn_{index}", 1.1e-9, 1.2)
    with pytest.raises(BenchDataError):
        post.half_turn_figures(tmp_path)


def test_short_run_fails(tmp_path):
    write_netlist(tmp_path)
    write_runs(tmp_path, (1.2, 1.2, 1.2, 1.2))
    write_run(tmp_path / "half_turn_2", 1.1e-9, 1.2, stop=2e-9)
    with pytest.raises(BenchDataError):
        post.half_turn_figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_netlist(tmp_path)
    write_runs(tmp_path, (1.2, 1.2, 1.2, 1.2))
    (tmp_path / "half_turn_1").write_text("Title: garbled\nNo. Variables: x\n")
    with pytest.raises((BenchDataError, ValueError)):
        post.half_turn_figures(tmp_path)
