import numpy as np
import pytest

from phaser import post
from test_spicedata import write_binary_raw

FREQ = 28e9
STEP = 2e-12
VDD = 3.3
VDDD = 1.2
RISE = 2.1e-9
FALL = 23.2e-9
NETLIST = (".subckt top c e vss\n"
           "XQ1 c base e vss npn13G2 Nx=1\n"
           "XM1 c base e vss sg13_hv_nmos w=1u l=0.6u\n.ends\n")
BIAS_FINAL = {node: 1.0 + 0.1 * index for index, node in enumerate(post.BIAS_NODES)}


def write_netlist(folder):
    (folder / "run.sp").write_text("title\nXdut a b 0 top\n")
    (folder / "cells.spice").write_text(NETLIST)


def wake_waveforms(settle, current_on, current_off, bias_late=0.0, stop=23.7e-9):
    """A wake-up whose output is 6 dB low until RISE + settle, then final."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    enabled = (time >= RISE) & (time < FALL)
    amplitude = np.where(time < RISE + settle, 0.05, 0.1) * enabled
    data = {
        "time": time,
        "v(rfout)": amplitude * np.cos(2 * np.pi * FREQ * time),
        "v(en_drive)": np.where(enabled, VDDD, 0.0),
        "v(vdd)": np.full_like(time, VDD),
        "v(vddd)": np.full_like(time, VDDD),
        "i(vvdd)": -np.where(enabled, current_on, current_off),
        "i(vvddd)": np.zeros_like(time),
        "v(a)": np.where(enabled, 1.4, 0.2),
        "v(b)": np.full_like(time, 0.1),
        "v(xdut.base)": np.where(enabled, 0.9, 0.0),
    }
    for node, final in BIAS_FINAL.items():
        late = enabled & (time < RISE + bias_late)
        data[f"v({node})"] = np.where(enabled, final, 0.0) + np.where(late, 0.05, 0.0)
    return data


def reference_waveforms():
    time = np.arange(0.0, 1.9e-9 + STEP / 2, STEP)
    data = {"time": time, "v(rfout)": 0.1 * np.cos(2 * np.pi * FREQ * time)}
    for node, final in BIAS_FINAL.items():
        data[f"v({node})"] = np.full_like(time, final)
    return data


def write_run(path, data):
    names = list(data)
    write_binary_raw(path, names, np.column_stack([data[name] for name in names]))


def cycle_waveforms(leakage_after, stop=80e-9):
    """The tone-free wake and sleep cycle: 2 mA while enabled, leakage_after once asleep."""
    time = np.linspace(0.0, stop, 4001)
    enabled = (time >= RISE) & (time < FALL)
    data = {
        "time": time,
        "v(en_drive)": np.where(enabled, VDDD, 0.0),
        "i(vvdd)": -np.where(enabled, 2e-3, np.where(time > FALL, leakage_after, 0.0)),
        "v(a)": np.where(enabled, 1.4, 0.2),
        "v(b)": np.full_like(time, 0.1),
        "v(xdut.base)": np.where(enabled, 0.9, 0.0),
        "v(xdut.tail_i)": np.where(time > FALL, -0.05, 0.4),
        "v(xdut.tail_q)": np.where(time > FALL, -0.02, 0.4),
    }
    # a slow tail that has died out long before the window
    data["i(vvdd)"] = data["i(vvdd)"] - np.where(time > FALL, 1e-4 * np.exp(-(time - FALL) / 2e-9), 0.0)
    return data


def write_bench(folder, wakes, vce_op=1.4, leakage_after=0.3e-6):
    write_netlist(folder)
    for index, data in enumerate(wakes):
        write_run(folder / f"reference_{index}", reference_waveforms())
        write_run(folder / f"wake_{index}", data)
    write_run(folder / "cycle", cycle_waveforms(leakage_after))
    for run in range(post.OPERATING_POINTS):
        point = {"v(a)": np.array([vce_op if run == 40 else 1.2]), "v(b)": np.array([0.1]),
                 "v(xdut.base)": np.array([0.9])}
        write_run(folder / f"op_{run}", point)


def test_enable_known_answer(tmp_path):
    wakes = [wake_waveforms(4e-9, 2e-3, 1e-6),
             wake_waveforms(9e-9, 2.2e-3, 0.5e-6, bias_late=12e-9),
             wake_waveforms(6e-9, 2.1e-3, 1.5e-6)]
    write_bench(tmp_path, wakes, vce_op=1.55)
    figures = post.enable_figures(tmp_path)
    assert figures["settle_ns"] == pytest.approx(9.0, abs=0.05)
    assert figures["settle_phase16_gain0_ns"] == pytest.approx(9.0, abs=0.05)
    assert figures["settle_phase0_gain0_ns"] == pytest.approx(4.0, abs=0.05)
    assert figures["supply_power_mw"] == pytest.approx(VDD * 2.2, rel=1e-3)
    assert figures["powerdown_current_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["bias_settle_ns"] == pytest.approx(12.0, abs=0.01)
    assert figures["hbt_vce_max_v"] == pytest.approx(1.45)
    assert figures["hbt_vce_min_enabled_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_enable_worst_in_both_orders(tmp_path, order):
    low = wake_waveforms(3e-9, 1.8e-3, 0.2e-6)
    high = wake_waveforms(7e-9, 2.4e-3, 1.2e-6)
    pair = [low, high]
    wakes = [pair[order[0]], pair[order[1]], low]
    write_bench(tmp_path, wakes)
    figures = post.enable_figures(tmp_path)
    assert figures["settle_ns"] == pytest.approx(7.0, abs=0.05)
    assert figures["supply_power_mw"] == pytest.approx(VDD * 2.4, rel=1e-3)
    assert figures["powerdown_current_ua"] == pytest.approx(1.2, rel=1e-3)


def test_power_read_inside_the_enabled_window(tmp_path):
    # supply current flows only while en is high; a window after the falling edge would read 0
    wakes = [wake_waveforms(3e-9, 2e-3, 0.0) for _ in range(3)]
    write_bench(tmp_path, wakes, leakage_after=0.0)
    figures = post.enable_figures(tmp_path)
    assert figures["supply_power_mw"] == pytest.approx(6.6, rel=1e-3)
    assert figures["powerdown_current_ua"] == pytest.approx(0.0, abs=1e-6)


def test_powerdown_after_a_wake_cycle_counts(tmp_path):
    # leakage is low before the first wake-up and high after the cycle
    wakes = [wake_waveforms(3e-9, 2e-3, 0.1e-6) for _ in range(3)]
    write_bench(tmp_path, wakes, leakage_after=3e-6)
    figures = post.enable_figures(tmp_path)
    assert figures["powerdown_current_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["powerdown_after_wake_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["tail_min_asleep_v"] == pytest.approx(-0.05)


def test_cycle_too_short_fails(tmp_path):
    wakes = [wake_waveforms(3e-9, 2e-3, 0.1e-6) for _ in range(3)]
    write_bench(tmp_path, wakes)
    write_run(tmp_path / "cycle", cycle_waveforms(0.3e-6, stop=40e-9))
    with pytest.raises(post.BenchDataError, match="too soon"):
        post.enable_figures(tmp_path)


def test_missing_wake_run_fails(tmp_path):
    wakes = [wake_waveforms(3e-9, 2e-3, 0.1e-6) for _ in range(3)]
    write_bench(tmp_path, wakes)
    (tmp_path / "wake_2").unlink()
    with pytest.raises(post.BenchDataError, match="missing"):
        post.enable_figures(tmp_path)


def test_garbled_operating_point_fails(tmp_path):
    wakes = [wake_waveforms(3e-9, 2e-3, 0.1e-6) for _ in range(3)]
    write_bench(tmp_path, wakes)
    (tmp_path / "op_5").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\nBinary:\n12")
    with pytest.raises(post.BenchDataError):
        post.enable_figures(tmp_path)


def test_en_ramp_left_out_of_the_settle_windows(tmp_path):
    # settled after 4 ns, then a 10 deg jump in the last 80 ps before en falls
    glitched = wake_waveforms(4e-9, 2e-3, 1e-6)
    time = glitched["time"]
    ramp = (time > FALL - 80e-12) & (time < FALL)
    glitched["v(rfout)"] = np.where(ramp, 0.1 * np.cos(2 * np.pi * FREQ * time + np.radians(10)),
                                    glitched["v(rfout)"])
    write_bench(tmp_path, [glitched, wake_waveforms(3e-9, 2e-3, 1e-6), wake_waveforms(3e-9, 2e-3, 1e-6)])
    figures = post.enable_figures(tmp_path)
    assert figures["settle_phase0_gain0_ns"] == pytest.approx(4.0, abs=0.05)


def test_wake_unsettled_at_the_end_reads_past_20_ns(tmp_path):
    wakes = [wake_waveforms(25e-9, 2e-3, 1e-6), wake_waveforms(3e-9, 2e-3, 1e-6),
             wake_waveforms(3e-9, 2e-3, 1e-6)]
    write_bench(tmp_path, wakes)
    figures = post.enable_figures(tmp_path)
    assert figures["settle_ns"] > 20.0
    assert figures["settle_ns"] == pytest.approx((FALL - post.EDGE_GUARD - RISE) * 1e9, abs=0.05)
