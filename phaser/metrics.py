"""Figures of merit of the phase shifter, as defined for every bench and the model."""

import numpy as np

PHASE_STATES = 64
GAIN_STATES = 8
PHASE_STEP_DEG = 360.0 / PHASE_STATES
GAIN_STEP_DB = 1.0


def wrap_deg(angle):
    """Wrap degrees to [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def gain_db(response):
    return 20.0 * np.log10(np.abs(np.asarray(response)))


def phase_errors_deg(response):
    """Phase error of each state: relative phase to state 0 less i x 5.625 deg.

    response holds one complex value per phase state, in state order, along
    the last axis.
    """
    response = np.asarray(response)
    count = response.shape[-1]
    if count != PHASE_STATES:
        raise ValueError(f"expected {PHASE_STATES} phase states, got {count}")
    relative = np.degrees(np.angle(response / response[..., :1]))
    return wrap_deg(relative - PHASE_STEP_DEG * np.arange(count))


def rms_phase_error_deg(response):
    """Root mean square of the 64 phase errors, no mean removed."""
    errors = phase_errors_deg(response)
    return np.sqrt(np.mean(errors ** 2, axis=-1))


def rms_gain_error_db(response):
    """Standard deviation of the 64 state gains in dB."""
    return np.std(gain_db(response), axis=-1)


def monotonic_steps(response):
    """Steps of the 64-state cycle (63 to 0 included) that advance by 0 to 180 deg."""
    response = np.asarray(response)
    if response.ndim != 1 or response.size != PHASE_STATES:
        raise ValueError(f"expected {PHASE_STATES} complex values at one frequency")
    advance = wrap_deg(np.degrees(np.angle(np.roll(response, -1) / response)))
    return int(np.count_nonzero((advance > 0.0) & (advance < 180.0)))


def peak_gain_db(response):
    """Highest, over frequency, of the mean state gain in dB (frequency on axis 0)."""
    return float(np.max(np.mean(gain_db(response), axis=-1)))


def gain_step_errors_db(response):
    """(G_g - G_0) + g for each gain state g and phase state.

    response has shape (8 gain states, 64 phase states) at one frequency.
    """
    response = np.asarray(response)
    if response.shape != (GAIN_STATES, PHASE_STATES):
        raise ValueError(f"expected shape ({GAIN_STATES}, {PHASE_STATES}), got {response.shape}")
    gains = gain_db(response)
    steps = GAIN_STEP_DB * np.arange(GAIN_STATES)[:, None]
    return gains - gains[:1] + steps


def gain_step_error_db(response):
    """Largest magnitude of (G_g - G_0) + g over g and the 64 phase states."""
    return float(np.max(np.abs(gain_step_errors_db(response))))


def worst(values):
    """Largest of a set of figures where larger is worse; empty or NaN input fails."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite figures to pick the worst from")
    return float(np.max(values))


# Transducer gain from the 100 ohm differential source (open-circuit amplitude 1) into 50 ohm
SOURCE_RESISTANCE = 100.0
LOAD_RESISTANCE = 50.0
AVAILABLE_GAIN_OFFSET_DB = 10.0 * np.log10(4.0 * SOURCE_RESISTANCE / LOAD_RESISTANCE)


def transducer_gain_db(output_per_volt):
    """Power gain into the load for an output phasor per volt of source EMF."""
    return gain_db(output_per_volt) + AVAILABLE_GAIN_OFFSET_DB


def gain_spread_db(response):
    """Largest less smallest, over frequency, of the mean state gain in dB.

    response has shape (frequencies, 64 phase states).
    """
    response = np.asarray(response)
    if response.ndim != 2 or response.shape[1] != PHASE_STATES or response.shape[0] < 2:
        raise ValueError(f"expected shape (frequencies, {PHASE_STATES}), got {response.shape}")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("response holds a zero or non-finite value")
    mean_gain = np.mean(gain_db(response), axis=1)
    return float(np.max(mean_gain) - np.min(mean_gain))


def gain_phase_variation_deg(response):
    """Largest, over the 64 phase states, of the peak-to-peak phase over the gain states.

    response has shape (8 gain states, 64 phase states) at one frequency. Phases are
    taken against gain state 0 of the same phase state, so a response near 180 deg
    does not wrap into a full turn.
    """
    response = np.asarray(response)
    if response.shape != (GAIN_STATES, PHASE_STATES):
        raise ValueError(f"expected shape ({GAIN_STATES}, {PHASE_STATES}), got {response.shape}")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("response holds a zero or non-finite value")
    relative = np.degrees(np.angle(response / response[:1]))
    return float(np.max(np.max(relative, axis=0) - np.min(relative, axis=0)))
