"""Wake-up and power-down figures from the enable transient."""

import numpy as np


def tone_phasors(time, signal, frequency, start, stop, periods=1.0, hop=0.5):
    """Complex amplitude of a tone in sliding windows of whole periods.

    Each window is least-squares fitted with a cos + b sin + c on the
    simulator's own time points, so no interpolation error enters. Returns (window_end_times, phasors), where a
    phasor A means a signal of Re(A exp(j w t)).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be increasing")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window range outside the waveform")
    period = 1.0 / frequency
    width = periods * period
    omega = 2.0 * np.pi * frequency
    ends = []
    phasors = []
    end = start + width
    while end <= stop + 1e-18:
        inside = (time >= end - width) & (time <= end)
        if np.count_nonzero(inside) < 8:
            raise ValueError(f"fewer than 8 samples in the window ending at {end:.4g} s")
        grid = time[inside]
        basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones_like(grid)])
        (a, b, _), *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
        ends.append(end)
        phasors.append(a - 1j * b)
        end += hop * period
    if not ends:
        raise ValueError("no whole window fits the range")
    return np.array(ends), np.array(phasors)


def settle_time(ends, phasors, reference, edge, gain_tolerance_db=0.5, phase_tolerance_deg=3.0):
    """Time from edge after which every window is within tolerance of reference.

    A waveform still outside the tolerance in its last window never settles,
    and the whole span from edge to the last window is returned.
    """
    ends = np.asarray(ends)
    ratio = np.asarray(phasors) / reference
    gain_error = np.abs(20.0 * np.log10(np.abs(ratio) + 1e-30))
    phase_error = np.abs(np.degrees(np.angle(ratio)))
    outside = (gain_error > gain_tolerance_db) | (phase_error > phase_tolerance_deg)
    after = ends > edge
    if not np.any(after):
        raise ValueError("no window after the edge")
    outside_after = np.flatnonzero(outside & after)
    if outside_after.size == 0:
        return 0.0
    last = outside_after[-1]
    if last == ends.size - 1:
        return float(ends[-1] - edge)
    return float(ends[last] - edge)


def window_mean(time, values, start, stop):
    """Time average of a waveform between start and stop, trapezoidal on the simulator's points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]])
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))
