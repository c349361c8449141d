#!/usr/bin/env python3
"""Every phase and gain state over the band at each corner, from the fitted model."""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from phaser import metrics, model, statetable  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS = {"rms_phase_error_deg": 3.0, "rms_gain_error_db": 0.6, "gain_step_error_db": 0.5}


def load(folder, corner):
    path = folder / corner / "parameters.json"
    if not path.is_file():
        raise SystemExit(f"{path}: missing; run the model bench at {corner} first")
    return model.Phaser.from_dict(json.loads(path.read_text()))


def records(phaser, phase_rows):
    """Per frequency and gain state: rms phase error, rms gain error, gain-step error."""
    states = phaser.all_states(phase_rows)
    rows = []
    for index, frequency in enumerate(phaser.frequency):
        steps = metrics.gain_step_errors_db(states[:, index])
        for gain in range(metrics.GAIN_STATES):
            response = states[gain, index]
            rows.append({"freq_ghz": frequency / 1e9, "gain_state": gain,
                         "rms_phase_error_deg": float(metrics.rms_phase_error_deg(response)),
                         "rms_gain_error_db": float(metrics.rms_gain_error_db(response)),
                         "gain_step_error_db": float(np.max(np.abs(steps[gain])))})
    return states, rows


def write_states(path, corner_states, frequency, phase_rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "freq_hz", "gain_state", "phase_state", "code", "mi", "mq", "ai", "aq",
                         "gain_db", "phase_deg"])
        for corner, states in corner_states.items():
            for gain in range(metrics.GAIN_STATES):
                for index, value in enumerate(frequency):
                    response = states[gain, index]
                    relative = np.degrees(np.angle(response / response[0])) % 360.0
                    for phase in range(metrics.PHASE_STATES):
                        writer.writerow([corner, f"{value:.4e}", gain, phase, *phase_rows[phase],
                                         f"{metrics.transducer_gain_db(response[phase]):.4f}",
                                         f"{relative[phase]:.3f}"])


def summary(corner_rows, label):
    lines = [f"Model records ({label})", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Worst rms phase error (deg)", "     - at", "     - Worst rms gain error (dB)",
             "     - at", "     - Worst gain-step error (dB)", "     - at", "     - Over a limit"]
    misses = []
    for corner, rows in corner_rows.items():
        cells = [corner]
        for figure, limit in LIMITS.items():
            worst = max(rows, key=lambda row: row[figure])
            cells += [f"{worst[figure]:.3f}", f"{worst['freq_ghz']:g} GHz, gain {worst['gain_state']}"]
            misses += [(corner, figure, row) for row in rows if row[figure] > limit]
        count = sum(1 for miss in misses if miss[0] == corner)
        cells.append(str(count))
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines += ["", "The model's gain steering is the same for every phase state, so the rms errors are equal in",
              "every gain state up to rounding, and the gain state named is one of equal ones. The limits are",
              "3 deg, 0.6 dB and 0.5 dB. All 64 x 8 states at 7 points and 3 corners are in the CSV that the",
              "generator writes under build/.", "",
              "Points over a limit (corner, figure, frequency, gain state, value):", ""]
    lines += [f"- {corner}, {figure}, {row['freq_ghz']:g} GHz, gain {row['gain_state']}: {row[figure]:.3f}"
              for corner, figure, row in misses] or ["- none"]
    return "\n".join(lines) + "\n"


PART_NAMES = {"tt_table": "tt table used at this corner", "iq_imbalance": "I/Q imbalance",
              "quantisation": "IDAC quantisation", "gm_nonlinearity": "gm nonlinearity",
              "gain_stage_coupling": "gain-stage coupling", "root_sum_square": "root sum of squares",
              "total": "model, committed table"}
BUDGET_START = "<!-- budget start -->"
BUDGET_END = "<!-- budget end -->"


def budget_table(budgets, label):
    """Markdown table of each part's share of the rms phase and gain errors at every corner."""
    corners = list(budgets)
    lines = ["| Part | " + " | ".join(f"{corner} phase (deg) | {corner} gain (dB)" for corner in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for part, name in PART_NAMES.items():
        cells = []
        for corner in corners:
            shares = budgets[corner]["shares"]
            cells += [f"{shares['rms_phase_error_deg'][part]:.2f}", f"{shares['rms_gain_error_db'][part]:.3f}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", f"Model fitted in {label}; rms errors are the worst over 25 to 31 GHz at maximum gain."]
    return "\n".join(lines)


def update_marked(path, start, end, text):
    document = path.read_text()
    if start not in document or end not in document:
        raise SystemExit(f"{path}: no {start} markers")
    head, rest = document.split(start, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{start}\n{text}\n{end}{tail}")


def plot(corner_rows, output, label):
    figure, axes = plt.subplots(1, 2, figsize=(8.5, 3.2))
    for corner, rows in corner_rows.items():
        for axis, name in zip(axes, ("rms_phase_error_deg", "rms_gain_error_db")):
            frequency = sorted({row["freq_ghz"] for row in rows})
            worst = [max(row[name] for row in rows if row["freq_ghz"] == value) for value in frequency]
            best = [min(row[name] for row in rows if row["freq_ghz"] == value) for value in frequency]
            line, = axis.plot(frequency, worst, marker="o", markersize=3, label=corner)
            axis.fill_between(frequency, best, worst, color=line.get_color(), alpha=0.15)
    axes[0].axhline(LIMITS["rms_phase_error_deg"], color="k", linestyle="--", linewidth=0.8)
    axes[1].axhline(LIMITS["rms_gain_error_db"], color="k", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("rms phase error (deg)")
    axes[1].set_ylabel("rms gain error (dB)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Model, all 8 gain states (band: best to worst), {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the model bench's run folder, holding one folder a corner")
    parser.add_argument("--label", required=True, help="the run that fitted the model")
    parser.add_argument("--states", type=Path, default=ROOT / "build" / "model_states.csv")
    parser.add_argument("--summary", type=Path, default=ROOT / "doc" / "model_records.rst")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "model_rms_errors.png")
    parser.add_argument("--datasheet", type=Path, help="replace the marked error budget of this file")
    args = parser.parse_args()

    phase_rows = statetable.read_phase_table(ROOT / "tables" / "phase_states.csv")
    corner_states, corner_rows, budgets = {}, {}, {}
    for corner in CORNERS:
        phaser = load(args.runs, corner)
        corner_states[corner], corner_rows[corner] = records(phaser, phase_rows)
        budgets[corner] = model.error_budget(phaser, phase_rows)
    write_states(args.states, corner_states, phaser.frequency, phase_rows)
    header = ("..\n   generated by tools/model_records.py from the model's parameters; do not edit\n\n")
    args.summary.write_text(header + summary(corner_rows, args.label))
    plot(corner_rows, args.plot, args.label)
    if args.datasheet:
        update_marked(args.datasheet, BUDGET_START, BUDGET_END, budget_table(budgets, args.label))
    print(f"wrote {args.states}, {args.summary} and {args.plot}")


if __name__ == "__main__":
    main()
