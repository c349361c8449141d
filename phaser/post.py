"""Figures of the analog benches, printed as `name = value` for signoff.

Usage: python3 -m phaser.post BENCH, run by signoff after each deck with
SIGNOFF_DIR set to the run folder.
"""

import sys
from pathlib import Path

import numpy as np

from phaser import enable, metrics, statetable
from phaser.spicedata import (BenchDataError, flatten, parse_subcircuits, read_complex_table,
                              read_raw, signoff_dir)

FREQUENCY_HZ = 28e9


def _at_frequency(freq, response, target=FREQUENCY_HZ):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e6:
        raise BenchDataError(f"no point at {target / 1e9:g} GHz")
    return response[index]


def _check_band(freq, low=25e9, high=31e9):
    if abs(freq[0] - low) > 1e6 or abs(freq[-1] - high) > 1e6:
        raise BenchDataError(f"sweep runs {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz, not 25 to 31")


def phase_figures(folder):
    freq, response = read_complex_table(folder / "phase.dat", metrics.PHASE_STATES, 13)
    _check_band(freq)
    return {
        "rms_phase_error_deg": metrics.worst(metrics.rms_phase_error_deg(response)),
        "rms_gain_error_db": metrics.worst(metrics.rms_gain_error_db(response)),
        "monotonic_steps": metrics.monotonic_steps(_at_frequency(freq, response)),
        "peak_gain_db": metrics.peak_gain_db(response) + metrics.AVAILABLE_GAIN_OFFSET_DB,
        "gain_spread_db": metrics.gain_spread_db(response),
    }


def sweep_figures(folder):
    states = metrics.GAIN_STATES * metrics.PHASE_STATES
    freq, response = read_complex_table(folder / "sweep.dat", states, 7)
    _check_band(freq)
    by_gain = response.reshape(freq.size, metrics.GAIN_STATES, metrics.PHASE_STATES)
    return {
        "rms_phase_error_deg": metrics.worst(metrics.rms_phase_error_deg(by_gain)),
        "rms_gain_error_db": metrics.worst(metrics.rms_gain_error_db(by_gain)),
    }


def gain_figures(folder):
    states = metrics.GAIN_STATES * metrics.PHASE_STATES
    freq, response = read_complex_table(folder / "gain.dat", states, 1)
    single = _at_frequency(freq, response).reshape(metrics.GAIN_STATES, metrics.PHASE_STATES)
    return {
        "gain_step_error_db": metrics.gain_step_error_db(single),
        "gain_phase_variation_deg": metrics.gain_phase_variation_deg(single),
    }


def mismatch_figures(folder):
    freq, response = read_complex_table(folder / "mismatch.dat", metrics.PHASE_STATES, 1)
    single = _at_frequency(freq, response)
    return {
        "rms_phase_error_deg": float(metrics.rms_phase_error_deg(single)),
        "rms_gain_error_db": float(metrics.rms_gain_error_db(single)),
    }


def _edges(time, control):
    threshold = 0.5 * (np.max(control) + np.min(control))
    high = control > threshold
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if rising.size != 1 or falling.size != 1 or falling[0] < rising[0]:
        raise BenchDataError("en does not rise once and then fall once")
    return float(time[rising[0] + 1]), float(time[falling[0] + 1])


def device_voltages(folder, data):
    """Extreme HBT and hv MOS terminal voltages over a transient or an operating point."""
    texts = [(folder / name).read_text() for name in ("run.sp", "cells.spice")
             if (folder / name).is_file()]
    if len(texts) != 2:
        raise BenchDataError("run.sp or cells.spice missing from the run folder")
    subcircuits, top = parse_subcircuits(texts)
    hbts = flatten(subcircuits, top, {"npn13g2"})
    mos = flatten(subcircuits, top, {"sg13_hv_nmos", "sg13_hv_pmos"})
    if not hbts or not mos:
        raise BenchDataError("no HBT or hv MOS found in the netlist")

    def voltage(node):
        if node == "0":
            return 0.0
        key = f"v({node})"
        if key not in data:
            raise BenchDataError(f"node {node} was not saved")
        return data[key]

    vce = [voltage(c) - voltage(e) for _, _, (c, b, e, *_) in hbts]
    veb = [voltage(e) - voltage(b) for _, _, (c, b, e, *_) in hbts]
    hv = []
    for _, _, (d, g, s, b) in mos:
        vd, vg, vs = voltage(d), voltage(g), voltage(s)
        hv.append(np.maximum.reduce([np.abs(vd - vs), np.abs(vg - vs), np.abs(vg - vd)]))
    shape = np.shape(data[next(iter(data))])
    vce, veb, hv = (np.array([np.broadcast_to(v, shape) for v in group]) for group in (vce, veb, hv))
    return vce, veb, hv, len(hbts), len(mos)


# Wake-up runs of the enable bench: (phase state, gain state) each
WAKE_STATES = [(0, 0), (16, 0), (8, 7)]
OPERATING_POINTS = 72
TONE_PERIOD = 1.0 / FREQUENCY_HZ
# The tone windows and the power averages stop this far from an en edge, because the
# 100 ps ramp of en couples into rfout by a few degrees of the tone.
EDGE_GUARD = 0.1e-9
# The tails are left out: a path with no current leaves its tail floating, and the
# output's settle time already covers the tails of the paths that carry current.
BIAS_NODES = ["xdut.vb", "xdut.vqh", "xdut.vql", "xdut.vg", "xdut.iref", "xdut.xidac.vcasc"]
BIAS_TOLERANCE_V = 0.01


def bias_settle_time(time, data, final, rise, fall):
    """Latest time after rise at which a bias node is more than 10 mV from its final value."""
    latest = 0.0
    for node in BIAS_NODES:
        key = f"v({node})"
        if key not in data or key not in final:
            raise BenchDataError(f"bias node {node} was not saved")
        enabled = (time > rise) & (time < fall)
        away = enabled & (np.abs(data[key] - final[key][-1]) > BIAS_TOLERANCE_V)
        if np.any(away):
            latest = max(latest, float(np.max(time[away]) - rise))
    return latest


def wake_figures(folder, index):
    reference = read_raw(folder / f"reference_{index}")
    main = read_raw(folder / f"wake_{index}")
    time = main["time"]
    rise, fall = _edges(time, main["v(en_drive)"])

    ref_time = reference["time"]
    _, ref_phasors = enable.tone_phasors(ref_time, reference["v(rfout)"], FREQUENCY_HZ,
                                         ref_time[-1] - 1e-9, ref_time[-1], periods=1.0, hop=1.0)
    final = np.mean(ref_phasors)
    ends, phasors = enable.tone_phasors(time, main["v(rfout)"], FREQUENCY_HZ, rise, fall - EDGE_GUARD)
    settle = enable.settle_time(ends, phasors, final, rise)

    vdd_current = -main["i(vvdd)"]
    power = main["v(vdd)"] * vdd_current - main["v(vddd)"] * main["i(vvddd)"]
    before = enable.window_mean(time, vdd_current, rise - EDGE_GUARD - 28 * TONE_PERIOD, rise - EDGE_GUARD)
    enabled_power = enable.window_mean(time, power, fall - EDGE_GUARD - 56 * TONE_PERIOD, fall - EDGE_GUARD)

    vce, veb, hv, _, _ = device_voltages(folder, main)
    return {
        "settle_ns": settle * 1e9,
        "bias_settle_ns": bias_settle_time(time, main, reference, rise, fall) * 1e9,
        "powerdown_before_ua": before * 1e6,
        "supply_power_mw": enabled_power * 1e3,
        "hbt_vce_max_v": float(np.max(vce)),
        "hbt_veb_reverse_max_v": float(np.max(veb)),
        "hv_voltage_max_v": float(np.max(hv)),
    }


CYCLE_LEAKAGE_WINDOW = 10e-9


def cycle_figures(folder):
    """Leakage and node extremes of the wake and sleep cycle run, which has no tone."""
    main = read_raw(folder / "cycle")
    time = main["time"]
    _, fall = _edges(time, main["v(en_drive)"])
    if time[-1] - CYCLE_LEAKAGE_WINDOW < fall + 20e-9:
        raise BenchDataError("the cycle run ends too soon after en falls")
    leakage = enable.window_mean(time, -main["i(vvdd)"], time[-1] - CYCLE_LEAKAGE_WINDOW, time[-1])
    vce, veb, hv, _, _ = device_voltages(folder, main)
    asleep = time > fall
    tails = np.minimum(main["v(xdut.tail_i)"], main["v(xdut.tail_q)"])
    return {
        "powerdown_after_ua": leakage * 1e6,
        "hbt_vce_max_v": float(np.max(vce)),
        "hbt_veb_reverse_max_v": float(np.max(veb)),
        "hv_voltage_max_v": float(np.max(hv)),
        "tail_min_asleep_v": float(np.min(tails[asleep])),
    }


def operating_point_figures(folder):
    """Highest and lowest HBT VCE over the enabled operating points of every state."""
    highest, lowest = [], []
    for run in range(OPERATING_POINTS):
        data = read_raw(folder / f"op_{run}")
        vce, _, _, _, _ = device_voltages(folder, data)
        highest.append(np.max(vce))
        lowest.append(np.min(vce))
    return max(highest), min(lowest)


def enable_figures(folder):
    wakes = [wake_figures(folder, index) for index in range(len(WAKE_STATES))]
    cycle = cycle_figures(folder)
    vce_high, vce_low = operating_point_figures(folder)
    runs = wakes + [cycle]
    figures = {
        "settle_ns": metrics.worst([wake["settle_ns"] for wake in wakes]),
        "powerdown_current_ua": metrics.worst(
            [wake["powerdown_before_ua"] for wake in wakes] + [cycle["powerdown_after_ua"]]),
        "supply_power_mw": metrics.worst([wake["supply_power_mw"] for wake in wakes]),
        "hbt_vce_max_v": metrics.worst([vce_high] + [run["hbt_vce_max_v"] for run in runs]),
        "hbt_vce_min_enabled_v": float(vce_low),
        "hbt_veb_reverse_max_v": metrics.worst([run["hbt_veb_reverse_max_v"] for run in runs]),
        "hv_voltage_max_v": metrics.worst([run["hv_voltage_max_v"] for run in runs]),
        "bias_settle_ns": metrics.worst([wake["bias_settle_ns"] for wake in wakes]),
        "tail_min_asleep_v": cycle["tail_min_asleep_v"],
        "powerdown_after_wake_ua": cycle["powerdown_after_ua"],
    }
    for (phase, gain), wake in zip(WAKE_STATES, wakes):
        figures[f"settle_phase{phase}_gain{gain}_ns"] = wake["settle_ns"]
    return figures


def state_change_figures(folder):
    """Extreme device voltages while every control line switches."""
    data = read_raw(folder / "state_change")
    vce, veb, hv, _, _ = device_voltages(folder, data)
    return {
        "hv_voltage_max_v": float(np.max(hv)),
        "hbt_vce_max_v": float(np.max(vce)),
        "hbt_veb_reverse_max_v": float(np.max(veb)),
    }


# State-step bench: the state held before the first load (the reset word) and after each load
STEP_STATES = [(0, 0), (32, 0), (33, 0), (33, 7)]
STEP_NAMES = ["half_turn", "one_state", "gain_step"]
# The final value of each window is the mean over its last nanosecond.
FINAL_SPAN = 1e-9
# the phaser's control inputs in the decoder's output order
CONTROL_LINES = ([f"idac{bit}" for bit in range(6, -1, -1)] + ["mi", "mq", "ai", "aq"]
                 + [f"gsw{segment}" for segment in range(6, -1, -1)])
PHASE_TABLE = Path(__file__).resolve().parent.parent / "tables" / "phase_states.csv"


def rising_edges(time, signal):
    """Times at which a logic waveform rises through half its swing, interpolated."""
    threshold = 0.5 * (np.max(signal) + np.min(signal))
    high = signal > threshold
    crossings = np.flatnonzero(~high[:-1] & high[1:])
    fraction = (threshold - signal[crossings]) / (signal[crossings + 1] - signal[crossings])
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def expected_levels(phase_rows, phase, gain):
    """Logic level of each of CONTROL_LINES in a phase and gain state."""
    code, mi, mq, ai, aq = (int(value) for value in phase_rows[phase])
    switches = statetable.gain_switches(gain)
    return ([(code >> bit) & 1 for bit in range(6, -1, -1)] + [mi, mq, ai, aq]
            + [switches[segment] for segment in range(6, -1, -1)])


def control_errors(time, data, at, phase_rows, phase, gain):
    """Control lines at the phaser's inputs that are not at their state's level at time `at`."""
    threshold = 0.5 * float(np.mean(data["v(vddd)"]))
    wrong = 0
    for line, level in zip(CONTROL_LINES, expected_levels(phase_rows, phase, gain)):
        key = f"v({line})"
        if key not in data:
            raise BenchDataError(f"control line {line} was not saved")
        wrong += int((np.interp(at, time, data[key]) > threshold) != bool(level))
    return wrong


def window_response(time, output, start, stop):
    """Settle time from start, final phasor and its drift for the tone between start and stop.

    The drift is the second half of the final span against its first half, so a window
    too short for the output to settle shows up as a drift of a good part of the tolerance.
    """
    if stop - start < 2 * FINAL_SPAN:
        raise BenchDataError(f"the window from {start * 1e9:.3g} ns is shorter than {2 * FINAL_SPAN * 1e9:g} ns")
    ends, phasors = enable.tone_phasors(time, output, FREQUENCY_HZ, start, stop)
    final = np.mean(phasors[ends >= stop - FINAL_SPAN])
    early = np.mean(phasors[(ends >= stop - FINAL_SPAN) & (ends < stop - FINAL_SPAN / 2)])
    late = np.mean(phasors[ends >= stop - FINAL_SPAN / 2])
    return enable.settle_time(ends, phasors, final, start), final, late / early


def state_step_figures(folder):
    """Settle times of the decoder's three load steps, and device voltages over the run."""
    data = read_raw(folder / "state_step")
    time = data["time"]
    for key in ("v(load_in)", "v(rfout)", "v(vddd)"):
        if key not in data:
            raise BenchDataError(f"{key} was not saved")
    edges = rising_edges(time, data["v(load_in)"])
    if edges.size != len(STEP_NAMES):
        raise BenchDataError(f"load rises {edges.size} times, expected {len(STEP_NAMES)}")

    # windows: the start with the reset word, then one after each load edge
    starts = np.concatenate([[time[0]], edges])
    stops = np.concatenate([edges, [time[-1]]])
    settles, finals, drifts = zip(*(window_response(time, data["v(rfout)"], start, stop)
                                    for start, stop in zip(starts, stops)))
    phase_rows = statetable.read_phase_table(PHASE_TABLE)
    # the word of each window is read just before the next load edge, or at the end
    errors = sum(control_errors(time, data, stop - 0.05e-9, phase_rows, phase, gain)
                 for stop, (phase, gain) in zip(stops, STEP_STATES))

    vce, veb, hv, _, _ = device_voltages(folder, data)
    figures = {"start_settle_ns": settles[0] * 1e9}
    for index, name in enumerate(STEP_NAMES):
        ratio = finals[index + 1] / finals[index]
        # the phase step is unwrapped about its nominal value, so a half turn reads near 180
        nominal = metrics.PHASE_STEP_DEG * (STEP_STATES[index + 1][0] - STEP_STATES[index][0])
        figures[f"{name}_settle_ns"] = settles[index + 1] * 1e9
        figures[f"{name}_phase_deg"] = nominal + float(metrics.wrap_deg(np.degrees(np.angle(ratio)) - nominal))
        figures[f"{name}_gain_db"] = float(20.0 * np.log10(np.abs(ratio)))
    figures["settle_max_ns"] = metrics.worst([figures[f"{name}_settle_ns"] for name in STEP_NAMES])
    figures["final_drift_max_db"] = metrics.worst(np.abs(20.0 * np.log10(np.abs(drifts))))
    figures["final_drift_max_deg"] = metrics.worst(np.abs(np.degrees(np.angle(drifts))))
    figures["control_errors"] = errors
    figures["hv_voltage_max_v"] = float(np.max(hv))
    figures["hbt_vce_max_v"] = float(np.max(vce))
    figures["hbt_veb_reverse_max_v"] = float(np.max(veb))
    return figures


# Wake bench: the phase states of its runs (gain state 0 each), and the segments of each
# run, from the en edges of benches/wake.sp: supply start-up with en high, power-down entry
# and the en glitch, wake-up from a settled power-down and its power-down entry
WAKE_BENCH_STATES = [16, 0]
WAKE_SEGMENTS = {"startup": (0.0, 40e-9), "glitch": (40e-9, 83e-9), "wake": (83e-9, None)}


def wake_bench_figures(folder):
    """Largest HBT collector-emitter voltage of each wake-bench run, whole and by segment."""
    figures = {}
    for index, phase in enumerate(WAKE_BENCH_STATES):
        data = read_raw(folder / f"wake_{index}")
        time = data["time"]
        if time[-1] < 110e-9:
            raise BenchDataError(f"wake_{index} ends at {time[-1] * 1e9:.3g} ns, before its last en edge")
        vce, _, _, _, _ = device_voltages(folder, data)
        highest = np.max(vce, axis=0)
        for name, (start, stop) in WAKE_SEGMENTS.items():
            inside = (time >= start) & (time < (time[-1] + 1.0 if stop is None else stop))
            figures[f"vce_max_{name}_state{phase}_v"] = float(np.max(highest[inside]))
        figures[f"vce_max_time_state{phase}_ns"] = float(time[np.argmax(highest)] * 1e9)
    figures["hbt_vce_max_v"] = metrics.worst(
        [value for name, value in figures.items() if name.startswith("vce_max_") and name.endswith("_v")])
    return figures


# Half-turn bench: the phase change of each run (gain state 0 each), in the order of
# benches/half_turn.sp, and the time of its control edge
HALF_TURNS = [(16, 48), (48, 16), (32, 0), (0, 32)]
HALF_TURN_EDGE = 0.5e-9
# each run must go on this long after its edge
HALF_TURN_WINDOW = 2.5e-9


def half_turn_figures(folder):
    """Largest HBT collector-emitter voltage of each half-turn run, and of all four."""
    figures = {}
    for index, (first, second) in enumerate(HALF_TURNS):
        data = read_raw(folder / f"half_turn_{index}")
        time = data["time"]
        if time[-1] < HALF_TURN_EDGE + HALF_TURN_WINDOW:
            raise BenchDataError(f"half_turn_{index} ends at {time[-1] * 1e9:.3g} ns, "
                                 f"under {HALF_TURN_WINDOW * 1e9:.3g} ns after its control edge")
        vce, _, _, _, _ = device_voltages(folder, data)
        highest = np.max(vce, axis=0)
        figures[f"vce_max_{first}_to_{second}_v"] = float(np.max(highest))
        figures[f"vce_max_time_{first}_to_{second}_ns"] = float(
            (time[np.argmax(highest)] - HALF_TURN_EDGE) * 1e9)
    figures["hbt_vce_max_v"] = metrics.worst(
        [value for name, value in figures.items() if name.endswith("_v")])
    return figures


BENCHES = {
    "wake": wake_bench_figures,
    "half_turn": half_turn_figures,
    "phase": phase_figures,
    "sweep": sweep_figures,
    "gain": gain_figures,
    "mismatch": mismatch_figures,
    "enable": enable_figures,
    "state_change": state_change_figures,
    "state_step": state_step_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m phaser.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](signoff_dir())
    except (BenchDataError, ValueError, OSError) as error:
        print(f"post {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"post {argv[0]}: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
