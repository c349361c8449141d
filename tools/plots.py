#!/usr/bin/env python3
"""Plot the main curves of a signoff run: phase-state errors over the band and the wake-up."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from phaser import enable, metrics, post  # noqa: E402
from phaser.spicedata import read_complex_table, read_raw  # noqa: E402


def phase_plot(folder, output, label):
    freq, response = read_complex_table(folder / "phase.dat", metrics.PHASE_STATES, 13)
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
    figure.suptitle(f"64 phase states at maximum gain, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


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
    figure.suptitle(f"wake-up at 28 GHz, phase state 16 (lowest code), {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, e.g. build/signoff/phaser/spec")
    parser.add_argument("--label", required=True)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)
    phase_plot(args.run / "phase" / "tt", args.output / "phase_states_tt.png", args.label)
    enable_plot(args.run / "enable" / "tt", args.output / "wake_up_tt.png", args.label)


if __name__ == "__main__":
    main()
