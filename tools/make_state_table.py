#!/usr/bin/env python3
"""Write the phase and gain state tables from path responses against code."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from phaser import metrics, statetable  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--paths", type=Path,
                        help="path responses from tools/measure_paths.py; ideal equations if absent")
    args = parser.parse_args()

    if args.paths:
        _, i_path, q_path, source = statetable.read_paths(args.paths)
        source = f"{args.paths.name}: {source}"
    else:
        i_path, q_path = statetable.ideal_paths()
        source = "ideal dual-ellipse equations"
    rows, responses, weight = statetable.best_table(i_path, q_path)
    source += f", gain weight {weight:g} deg/dB"
    statetable.write_tables(rows, ROOT, source)

    print(f"source: {source}")
    print(f"predicted rms phase error {metrics.worst(metrics.rms_phase_error_deg(responses.T)):.3f} deg, "
          f"rms gain error {metrics.worst(metrics.rms_gain_error_db(responses.T)):.3f} dB, "
          f"monotonic steps at the middle point {metrics.monotonic_steps(responses[:, responses.shape[1] // 2])}")


if __name__ == "__main__":
    main()
