#!/usr/bin/env python3
"""Plot the datasheet curves of a signoff run: states, band errors, gain steps and transients."""

import argparse
import io
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from phaser import enable, metrics, post  # noqa: E402
from phaser.spicedata import flatten, parse_subcircuits, read_complex_table, read_raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PHASE_POINTS = 13
DPI = 90


def read_limits():
    """Upper limits of the sign-off rows, by row name."""
    limits = {}
    for name in ("phaser.limits.toml", "phaser.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        for spec in config.get("spec", []):
            if "max" in spec:
                limits[spec["name"]] = float(spec["max"])
    return limits


def save(figure, output):
    # A 256-colour palette keeps each PNG near a third of matplotlib's RGBA size.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    image.save(output, optimize=True)


def corner_folders(run, bench):
    return [(corner, run / bench / corner) for corner in CORNERS if (run / bench / corner).is_dir()]


def phase_response(folder):
    return read_complex_table(folder / "phase.dat", metrics.PHASE_STATES, PHASE_POINTS)


# PHASE STATES OVER THE BAND

def phase_plot(folder, output, label):
    freq, response = phase_response(folder)
    errors = metrics.phase_errors_deg(response)
    gains = metrics.transducer_gain_db(response)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for index in range(0, freq.size, 3):
        left.plot(np.arange(64), errors[index], label=f"{freq[index] / 1e9:g} GHz")
        right.plot(np.arange(64), gains[index])
    left.set_xlabel("phase state")
    left.set_ylabel("phase error (deg)")
    left.legend(fontsize=7)
    right.set_xlabel("phase state")
    right.set_ylabel("gain (dB)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"64 phase states at maximum gain, {folder.name}\n{label}", fontsize=9)
    figure.tight_layout()
    save(figure, output)


def constellation_plot(run, output, label):
    folders = corner_folders(run, "phase")
    figure, axes = plt.subplots(1, len(folders), figsize=(3.1 * len(folders), 3.8), squeeze=False)
    ideal = np.exp(1j * np.radians(metrics.PHASE_STEP_DEG * np.arange(metrics.PHASE_STATES)))
    circle = np.exp(1j * np.linspace(0, 2 * np.pi, 361))
    for axis, (corner, folder) in zip(axes[0], folders):
        freq, response = phase_response(folder)
        states = post._at_frequency(freq, response)

        # State 0 is turned onto the real axis and the mean radius scaled to 1
        normalised = states / np.mean(np.abs(states)) * np.exp(-1j * np.angle(states[0]))
        axis.plot(circle.real, circle.imag, color="gray", lw=0.8)
        axis.plot(ideal.real, ideal.imag, "o", ms=5, mfc="none", mec="gray", mew=0.6)
        axis.plot(normalised.real, normalised.imag, ".", ms=4, color=CORNER_COLORS[corner])
        for state in (0, 16, 32, 48):
            axis.annotate(str(state), (normalised[state].real, normalised[state].imag),
                          xytext=(0.82 * ideal[state].real, 0.82 * ideal[state].imag),
                          ha="center", va="center", fontsize=7)
        phase_error = float(metrics.rms_phase_error_deg(states))
        gain_error = float(metrics.rms_gain_error_db(states))
        axis.set_title(f"{corner}: rms {phase_error:.2f} deg, {gain_error:.2f} dB", fontsize=8)
        axis.set_aspect("equal")
        axis.set_xlim(-1.25, 1.25)
        axis.set_ylim(-1.25, 1.25)
        axis.set_xlabel("in phase", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("quadrature", fontsize=8)
    figure.suptitle(f"64 phase states at 28 GHz and maximum gain on their mean-radius circle "
                    f"(open: ideal)\n{label}", fontsize=8)
    figure.tight_layout()
    save(figure, output)


def band_error_plot(run, output, label, limits):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.3))
    for corner, folder in corner_folders(run, "phase"):
        freq, response = phase_response(folder)
        color = CORNER_COLORS[corner]
        left.plot(freq / 1e9, metrics.rms_phase_error_deg(response), "o-", ms=3, color=color,
                  label=corner)
        right.plot(freq / 1e9, metrics.rms_gain_error_db(response), "o-", ms=3, color=color,
                   label=corner)
    left.axhline(limits["rms_phase_error"], color="black", ls="--", lw=0.9, label="limit")
    left.axhline(limits["rms_phase_error_typical"], color="tab:blue", ls=":", lw=0.9,
                 label="tt stretch")
    right.axhline(limits["rms_gain_error"], color="black", ls="--", lw=0.9, label="limit")
    left.set_ylim(0, 1.1 * limits["rms_phase_error"])
    right.set_ylim(0, 1.1 * limits["rms_gain_error"])
    left.set_ylabel("rms phase error (deg)")
    right.set_ylabel("rms gain error (dB)")
    for axis in (left, right):
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"rms errors of the 64 phase states at maximum gain\n{label}", fontsize=9)
    figure.tight_layout()
    save(figure, output)


# GAIN STEPS

def gain_step_plot(run, output, label, limits):
    folders = corner_folders(run, "gain")
    figure, axes = plt.subplots(2, len(folders), figsize=(3.2 * len(folders), 5.2), sharex=True,
                                sharey="row", squeeze=False)
    colors = plt.cm.viridis(np.linspace(0, 0.9, metrics.GAIN_STATES))
    bound = limits["gain_step_error"]
    for column, (corner, folder) in enumerate(folders):
        freq, response = read_complex_table(folder / "gain.dat",
                                            metrics.GAIN_STATES * metrics.PHASE_STATES, 1)
        single = post._at_frequency(freq, response).reshape(metrics.GAIN_STATES,
                                                            metrics.PHASE_STATES)
        gains = metrics.transducer_gain_db(single)
        steps = metrics.gain_step_errors_db(single)
        top, bottom = axes[0][column], axes[1][column]
        for gain in range(metrics.GAIN_STATES):
            top.plot(gains[gain], color=colors[gain], lw=1, label=str(gain))
            bottom.plot(steps[gain], color=colors[gain], lw=1)
        for edge in (-bound, bound):
            bottom.axhline(edge, color="black", ls="--", lw=0.9)
        bottom.set_ylim(-1.3 * bound, 1.3 * bound)
        top.set_title(f"{corner}: worst step error {np.max(np.abs(steps)):.2f} dB", fontsize=8)
        bottom.set_xlabel("phase state", fontsize=8)
        for axis in (top, bottom):
            axis.set_xticks(range(0, 65, 16))
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("gain (dB)", fontsize=8)
    axes[1][0].set_ylabel("step error (dB)", fontsize=8)
    handles, names = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, names, title="gain state", fontsize=7, title_fontsize=7,
                  ncol=metrics.GAIN_STATES, loc="lower center")
    figure.suptitle(f"8 gain states over the 64 phase states at 28 GHz\n{label}", fontsize=9)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    save(figure, output)


# TRANSIENTS

def enable_plot(folder, output, label):
    reference = read_raw(folder / "reference_1")
    main = read_raw(folder / "wake_1")
    time = main["time"]
    rise, fall = post._edges(time, main["v(en_drive)"])
    ref_time = reference["time"]
    _, ref_phasors = enable.tone_phasors(ref_time, reference["v(rfout)"], 28e9,
                                         ref_time[-1] - 1e-9, ref_time[-1], hop=1.0)
    final = np.mean(ref_phasors)
    ends, phasors = enable.tone_phasors(time, main["v(rfout)"], 28e9, time[0], time[-1] - 1e-12)
    ratio = phasors / final
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    top.plot(ends * 1e9, 20 * np.log10(np.abs(ratio) + 1e-9))
    top.set_ylim(-6, 2)
    top.set_ylabel("gain to final (dB)")
    bottom.plot(ends * 1e9, np.degrees(np.angle(ratio)))
    bottom.set_ylim(-20, 20)
    bottom.set_ylabel("phase to final (deg)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.axvline(rise * 1e9, color="gray", lw=0.8)
        axis.axvline((rise + 20e-9) * 1e9, color="red", lw=0.8, ls="--")
        axis.axvline(fall * 1e9, color="gray", lw=0.8)
        axis.grid(alpha=0.3)
    top.axhspan(-0.5, 0.5, color="green", alpha=0.1)
    bottom.axhspan(-3, 3, color="green", alpha=0.1)
    figure.suptitle(f"wake-up at 28 GHz, phase state 16 (lowest code), {folder.name}\n{label}",
                    fontsize=9)
    figure.tight_layout()
    save(figure, output)


# Level-shifter outputs and the rails that the switching gain stage pulls
STATE_CHANGE_LINES = ["mq_h", "aq_h", "d6", "g0", "g6"]
STATE_CHANGE_RAILS = ["vg", "ct", "vqh", "vql", "tail_i"]


def state_change_plot(folder, output, label, limits):
    data = read_raw(folder / "state_change")
    time = data["time"] * 1e9
    _, _, hv, _, _ = post.device_voltages(folder, data)
    texts = [(folder / name).read_text() for name in ("run.sp", "cells.spice")]
    devices = flatten(*parse_subcircuits(texts), {"sg13_hv_nmos", "sg13_hv_pmos"})
    largest = np.max(hv, axis=0)
    worst = int(np.argmax(np.max(hv, axis=1)))
    peak = int(np.argmax(largest))

    figure, (lines, rails, stress) = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    lines.plot(time, data["v(xdut.xshift_g6.in_buf)"], color="gray", ls=":", lw=1,
               label="g6 input")
    for name in STATE_CHANGE_LINES:
        lines.plot(time, data[f"v(xdut.{name})"], lw=1, label=name)
    lines.set_ylabel("control line (V)", fontsize=8)
    for name in STATE_CHANGE_RAILS:
        rails.plot(time, data[f"v(xdut.{name})"], lw=1, label=name)
    rails.set_ylabel("bias node (V)", fontsize=8)
    stress.plot(time, largest, color="black", lw=1, label="largest of\nany sg13_hv")
    stress.axhline(limits["hv_overstress"], color="red", ls="--", lw=0.9, label="limit")
    stress.annotate(f"{largest[peak]:.2f} V, {devices[worst][0].removeprefix('xdut.')}",
                    (time[peak], largest[peak]), xytext=(8, -4), textcoords="offset points",
                    fontsize=7, va="top")
    stress.set_ylabel("device voltage (V)", fontsize=8)
    stress.set_xlabel("time (ns)", fontsize=8)
    for axis in (lines, rails, stress):
        axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    figure.suptitle(f"state 0 at maximum gain to state 48 at minimum gain and back, {folder.name}\n"
                    f"{label}", fontsize=9)
    figure.tight_layout()
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, e.g. build/signoff/phaser/spec")
    parser.add_argument("--label", required=True)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)
    limits = read_limits()
    phase_plot(args.run / "phase" / "tt", args.output / "phase_states_tt.png", args.label)
    constellation_plot(args.run, args.output / "constellation_28ghz.png", args.label)
    band_error_plot(args.run, args.output / "rms_errors_band.png", args.label, limits)
    gain_step_plot(args.run, args.output / "gain_steps_28ghz.png", args.label, limits)
    enable_plot(args.run / "enable" / "tt", args.output / "wake_up_tt.png", args.label)
    state_change_plot(args.run / "state_change" / "tt", args.output / "state_change_tt.png",
                      args.label, limits)


if __name__ == "__main__":
    main()
