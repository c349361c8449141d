import numpy as np
import pytest

from phaser import metrics, post
from test_spicedata import write_table

STATES = np.arange(64)
FREQS = np.linspace(25e9, 31e9, 13)


def band(mean_gains_db, ripple_db=0.0):
    """Phase-bench response whose 64-state mean gain is mean_gains_db at each frequency."""
    ripple = np.where(STATES % 2 == 0, ripple_db, -ripple_db)
    gains = np.asarray(mean_gains_db, dtype=float)[:, None] + ripple
    return 10 ** (gains / 20) * np.exp(1j * np.radians(5.625 * STATES))


def gain_table(phase_offsets_deg, base_deg=30.0):
    """Gain-bench response, 8 gain states by 64 phase states, 1 dB steps."""
    gains = -np.arange(8, dtype=float)[:, None] * np.ones(64)
    phases = base_deg + 5.625 * STATES + np.asarray(phase_offsets_deg, dtype=float)
    return 10 ** (gains / 20) * np.exp(1j * np.radians(phases))


# GAIN SPREAD

def test_gain_spread_known_answer():
    means = np.full(13, -12.0)
    means[2] = -10.5
    means[11] = -13.25
    assert metrics.gain_spread_db(band(means)) == pytest.approx(2.75)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_spread_either_slope(order):
    means = np.linspace(-10.0, -16.0, 13)[::order]
    assert metrics.gain_spread_db(band(means)) == pytest.approx(6.0)


def test_gain_spread_averages_states_in_db():
    # +-3 dB between states averages to the level itself in dB
    means = np.full(13, -12.0)
    means[6] = -11.0
    assert metrics.gain_spread_db(band(means, ripple_db=3.0)) == pytest.approx(1.0)


@pytest.mark.parametrize("garble", ["nan", "zero", "states"])
def test_gain_spread_garbled_input_fails(garble):
    response = band(np.full(13, -12.0))
    if garble == "nan":
        response[4, 9] = np.nan
    elif garble == "zero":
        response[4, 9] = 0.0
    else:
        response = response[:, :63]
    with pytest.raises(ValueError):
        metrics.gain_spread_db(response)


def test_phase_bench_prints_gain_spread(tmp_path):
    means = np.linspace(-11.0, -12.5, 13)
    write_table(tmp_path / "phase.dat", FREQS, band(means))
    assert post.phase_figures(tmp_path)["gain_spread_db"] == pytest.approx(1.5)


# PHASE OVER GAIN STATES

def test_gain_phase_variation_known_answer():
    offsets = np.zeros((8, 64))
    offsets[:, 10] = [0.0, 1.0, 2.0, 3.0, -1.0, 0.5, 0.0, 0.0]
    offsets[:, 40] = [0.0, -0.5, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0]
    assert metrics.gain_phase_variation_deg(gain_table(offsets)) == pytest.approx(4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_phase_variation_either_order(order):
    offsets = np.zeros((8, 64))
    offsets[:, 25] = np.linspace(0.0, 5.5, 8)[::order]
    assert metrics.gain_phase_variation_deg(gain_table(offsets)) == pytest.approx(5.5)


def test_gain_phase_variation_across_180():
    # phase state 32 sits at 180 deg, so its gain states straddle the wrap
    offsets = np.zeros((8, 64))
    offsets[:, 32] = [-1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert metrics.gain_phase_variation_deg(gain_table(offsets, base_deg=0.0)) == pytest.approx(2.0)


@pytest.mark.parametrize("garble", ["nan", "zero", "shape"])
def test_gain_phase_variation_garbled_input_fails(garble):
    response = gain_table(np.zeros((8, 64)))
    if garble == "nan":
        response[3, 7] = np.nan
    elif garble == "zero":
        response[3, 7] = 0.0
    else:
        response = response.T
    with pytest.raises(ValueError):
        metrics.gain_phase_variation_deg(response)


def test_gain_bench_prints_phase_variation(tmp_path):
    offsets = np.zeros((8, 64))
    offsets[:, 50] = [0.0, 0.0, 0.0, 2.5, 0.0, 0.0, 0.0, 0.0]
    write_table(tmp_path / "gain.dat", np.array([28e9]), gain_table(offsets).reshape(1, -1))
    assert post.gain_figures(tmp_path)["gain_phase_variation_deg"] == pytest.approx(2.5)
