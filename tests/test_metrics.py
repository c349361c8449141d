import numpy as np
import pytest

from phaser import metrics

STATES = np.arange(64)


def synthetic(phase_errors_deg, gains_db, offset_deg=37.0):
    phases = np.radians(offset_deg + 5.625 * STATES + phase_errors_deg)
    return 10 ** (gains_db / 20) * np.exp(1j * phases)


def test_rms_phase_error_known_answer():
    errors = np.where(STATES % 2 == 1, 2.0, -2.0)
    errors[0] = 0.0
    response = synthetic(errors, np.zeros(64))
    # state 0 is the reference, so 63 states carry 2 deg
    assert metrics.rms_phase_error_deg(response) == pytest.approx(2.0 * np.sqrt(63 / 64), rel=1e-9)


def test_phase_error_sign_and_scale():
    errors = np.zeros(64)
    errors[10] = 3.0
    found = metrics.phase_errors_deg(synthetic(errors, np.zeros(64)))
    assert found[10] == pytest.approx(3.0)
    assert np.allclose(np.delete(found, 10), 0.0, atol=1e-9)


def test_reversed_sequence_is_large_error():
    response = synthetic(np.zeros(64), np.zeros(64))[::-1]
    assert metrics.rms_phase_error_deg(response) > 90.0
    assert metrics.monotonic_steps(response) == 0


def test_rms_gain_error_known_answer():
    gains = np.where(STATES % 2 == 0, 0.5, -0.5)
    assert metrics.rms_gain_error_db(synthetic(np.zeros(64), gains)) == pytest.approx(0.5)


def test_monotonic_counts_one_step_back():
    errors = np.zeros(64)
    errors[20] = -7.0
    assert metrics.monotonic_steps(synthetic(errors, np.zeros(64))) == 63


def test_monotonic_full_cycle():
    assert metrics.monotonic_steps(synthetic(np.zeros(64), np.zeros(64))) == 64


@pytest.mark.parametrize("step_error", [0.8, -0.8])
@pytest.mark.parametrize("state", [1, 6])
def test_gain_step_error_magnitude(step_error, state):
    gains = -np.arange(8, dtype=float)
    gains[state] -= step_error
    response = 10 ** (gains[:, None] / 20) * np.ones((8, 64))
    assert metrics.gain_step_error_db(response) == pytest.approx(0.8)
    assert metrics.gain_step_errors_db(response)[state, 0] == pytest.approx(-step_error)


def test_gain_step_error_picks_worst_in_both_orders():
    gains = -np.arange(8, dtype=float)[:, None] * np.ones((8, 64))
    first = gains.copy()
    first[2, 5] -= 0.3
    first[5, 40] += 0.7
    second = gains.copy()
    second[2, 5] += 0.7
    second[5, 40] -= 0.3
    for case in (first, second):
        assert metrics.gain_step_error_db(10 ** (case / 20)) == pytest.approx(0.7)


def test_worst_in_both_orders():
    assert metrics.worst([1.0, 2.5]) == 2.5
    assert metrics.worst([2.5, 1.0]) == 2.5


def test_worst_of_frequencies():
    low = synthetic(np.where(STATES > 0, 1.0, 0.0), np.zeros(64))
    high = synthetic(np.where(STATES > 0, 4.0, 0.0), np.zeros(64))
    for pair in ((low, high), (high, low)):
        assert metrics.worst(metrics.rms_phase_error_deg(np.array(pair))) == pytest.approx(
            4.0 * np.sqrt(63 / 64))


def test_worst_rejects_nan_and_empty():
    with pytest.raises(ValueError):
        metrics.worst([])
    with pytest.raises(ValueError):
        metrics.worst([1.0, np.nan])


def test_wrong_state_count_fails():
    with pytest.raises(ValueError):
        metrics.rms_phase_error_deg(np.ones(63, dtype=complex))
    with pytest.raises(ValueError):
        metrics.gain_step_error_db(np.ones((7, 64)))


def test_peak_gain_is_highest_mean():
    low = np.full(64, 0.1 + 0j)
    high = np.full(64, 0.5 + 0j)
    for pair in ((low, high), (high, low)):
        assert metrics.peak_gain_db(np.array(pair)) == pytest.approx(20 * np.log10(0.5))


def test_transducer_gain_offset():
    # 1 V EMF behind 100 ohm offers 1.25 mW; 0.3536 V peak on 50 ohm is 1.25 mW
    assert metrics.transducer_gain_db(np.sqrt(0.125)) == pytest.approx(0.0, abs=1e-9)
