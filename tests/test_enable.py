import numpy as np
import pytest

from phaser import enable

FREQ = 28e9


def waveform(amplitude_of_t, phase_of_t, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, amplitude_of_t(time) * np.cos(2 * np.pi * FREQ * time + phase_of_t(time))


def test_phasor_known_answer():
    time, signal = waveform(lambda t: 0.2 + 0 * t, lambda t: np.radians(30) + 0 * t)
    _, phasors = enable.tone_phasors(time, signal, FREQ, 1e-9, 2e-9)
    assert np.allclose(np.abs(phasors), 0.2, rtol=1e-3)
    assert np.allclose(np.degrees(np.angle(phasors)), 30.0, atol=0.1)


def test_settle_on_gain_step():
    # the amplitude is 10% low (0.92 dB) until 8 ns, then final
    time, signal = waveform(lambda t: np.where(t < 8e-9, 0.9, 1.0), lambda t: 0 * t)
    ends, phasors = enable.tone_phasors(time, signal, FREQ, 2e-9, 19e-9)
    settle = enable.settle_time(ends, phasors, 1.0 + 0j, 2e-9)
    assert settle == pytest.approx(6e-9, abs=0.05e-9)


def test_settle_on_phase_drift_both_signs():
    for sign in (1, -1):
        time, signal = waveform(lambda t: 1 + 0 * t,
                                lambda t: sign * np.radians(10) * np.exp(-t / 2e-9))
        ends, phasors = enable.tone_phasors(time, signal, FREQ, 1e-9, 19e-9)
        settle = enable.settle_time(ends, phasors, 1.0 + 0j, 1e-9)
        # 10 deg exp(-t/2 ns) falls below 3 deg at 2.41 ns
        assert settle + 1e-9 == pytest.approx(2e-9 * np.log(10 / 3), abs=0.06e-9)


def test_never_settled_reports_whole_span():
    time, signal = waveform(lambda t: 0.5 + 0 * t, lambda t: 0 * t)
    ends, phasors = enable.tone_phasors(time, signal, FREQ, 1e-9, 19e-9)
    assert enable.settle_time(ends, phasors, 1.0 + 0j, 1e-9) == pytest.approx(ends[-1] - 1e-9)


def test_window_mean():
    time = np.linspace(0, 1, 11)
    assert enable.window_mean(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        enable.window_mean(time, time, 0.5, 1.5)


def test_slow_drift_measured_against_true_final():
    # 10% low, decaying over 40 ns: within 0.5 dB only after 23.3 ns, although the
    # last 17 ns of a 30 ns window change by less than 0.5 dB
    time, signal = waveform(lambda t: 1 - 0.1 * np.exp(-t / 40e-9), lambda t: 0 * t, stop=30e-9, step=2e-12)
    ends, phasors = enable.tone_phasors(time, signal, FREQ, 0.0, 29.9e-9)
    settle = enable.settle_time(ends, phasors, 1.0 + 0j, 0.0)
    expected = 40e-9 * np.log(0.1 / (1 - 10 ** (-0.5 / 20)))
    assert settle == pytest.approx(expected, abs=0.1e-9)
    assert settle > 20e-9
