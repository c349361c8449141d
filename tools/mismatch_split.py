#!/usr/bin/env python3
"""Split the mismatch bench's rms phase error among HBTs, MOS and passives.

Takes one sample's run folder of the mismatch bench (made by `signoff sim
signoff/phaser.toml mismatch --corner tt --samples 2`) as the template, and runs
the same deck with the kit's mismatch libraries switched on for one device class
at a time, over fixed seeds. Run outside CI; the note in doc/ records its output.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from phaser import metrics  # noqa: E402
from phaser.spicedata import read_complex_table  # noqa: E402

# Library sections that carry the mismatch of each class
CLASSES = {
    "hbt": ["cornerHBT.lib"],
    "mos": ["cornerMOSlv.lib", "cornerMOShv.lib"],
    "passives": ["cornerRES.lib", "cornerCAP.lib"],
    "all": ["cornerHBT.lib", "cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"],
}
LIBRARY = re.compile(r"^(\.lib\s+\S*/(corner\w+\.lib)\s+)(\w+?)(_mismatch)?\s*$")


def deck_for(template, mismatch_libraries, seed):
    lines = []
    for line in template.splitlines():
        match = LIBRARY.match(line)
        if match:
            section = match.group(3)
            if match.group(2) in mismatch_libraries:
                section += "_mismatch"
            line = match.group(1) + section
        elif line.startswith(".option seed="):
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_one(folder, init, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    output = folder / "mismatch.dat"
    output.unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    _, response = read_complex_table(output, metrics.PHASE_STATES, 1)
    return float(metrics.rms_phase_error_deg(response[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sample", type=Path, help="one sample's run folder of the mismatch bench")
    parser.add_argument("--init", type=Path, required=True, help="folder with the run's .spiceinit")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "mismatch_split")
    args = parser.parse_args()

    template = (args.sample / "run.sp").read_text()
    if not any(LIBRARY.match(line) for line in template.splitlines()):
        sys.exit(f"{args.sample}/run.sp: no corner library lines")
    jobs = []
    for name, libraries in CLASSES.items():
        for seed in range(1, args.seeds + 1):
            folder = args.output / f"{name}_{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(args.sample / "cells.spice", folder / "cells.spice")
            jobs.append((name, seed, folder, deck_for(template, libraries, seed)))
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: (job[0], run_one(job[2], args.init, job[3])), jobs))

    print("| Mismatch in | Samples | Mean (deg) | Standard deviation (deg) | Worst (deg) |")
    print("|---|---|---|---|---|")
    for name in CLASSES:
        values = np.array([value for kind, value in results if kind == name])
        print(f"| {name} | {values.size} | {values.mean():.3f} | {values.std(ddof=1):.3f} | {values.max():.3f} |")


if __name__ == "__main__":
    main()
