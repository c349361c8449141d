#!/usr/bin/env python3
"""Simulate the whole phaser at tt for every IDAC code and split the I and Q paths.

For each code the output is taken with the I main quad positive, the Q main
quad positive and negative, and the auxiliary quads in phase or inverted.
Half the sum of the two Q signs is the I path, half the difference the Q
path. The result feeds tools/make_state_table.py.
"""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from phaser import statetable  # noqa: E402
from phaser.spicedata import read_complex_table  # noqa: E402

CONFIG = ROOT / "signoff" / "phaser.toml"


def cell_netlists():
    """Each cell's netlist as signoff simulates it: the extracted one for a drawn cell."""
    config = tomllib.loads(CONFIG.read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    netlists = []
    for cell in config["library"]["cells"]:
        path = ROOT / ("build/extracted/" + cell + ".spice" if cell in drawn else f"spice/{cell}.sp")
        if not path.is_file():
            raise SystemExit(f"{path}: missing; run `make extract` first")
        netlists.append(path)
    return netlists
FREQUENCIES = 7
COMBINATIONS = 4


def header(pdk):
    models = f"{pdk}/libs.tech/ngspice/models"
    lines = ["* tt, 3.3 V, 27 C",
             f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ",
             f".lib {models}/cornerDIO.lib dio_tt",
             ".temp 27", ".param vdd=3.3 vddd=1.2"]
    lines += [f".include {path}" for path in cell_netlists()]
    return "\n".join(lines) + "\n"


def run_slice(folder, pdk, first, last):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = f"{pdk}/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set ng_nomodcheck\n" + "".join(f"osdi {osdi}/{name}.osdi\n"
                                         for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    deck = (ROOT / "tools" / "paths.sp").read_text().splitlines()
    body = "\n".join(deck[1:]).replace("../../", f"{ROOT}/")
    text = (deck[0] + "\n" + header(pdk) + f".csparam first_code={first}\n.csparam last_code={last}\n" + body)
    (folder / "run.sp").write_text(text)
    (folder / "paths.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return read_complex_table(folder / "paths.dat", (last - first + 1) * COMBINATIONS, FREQUENCIES)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

    bounds = np.linspace(0, 128, args.jobs + 1).astype(int)
    slices = [(bounds[index], bounds[index + 1] - 1) for index in range(args.jobs)]
    work = ROOT / "build" / "paths"
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda span: run_slice(work / f"codes_{span[0]}", pdk, *span), slices))
    freq = results[0][0]
    response = np.concatenate([table for _, table in results], axis=1)
    blocks = response.reshape(FREQUENCIES, 128, 2, 2)

    # axis 2: aux in phase (0) or inverted (1); axis 3: Q positive (0) or negative (1)
    i_path = 0.5 * (blocks[..., 0] + blocks[..., 1])
    q_path = 0.5 * (blocks[..., 0] - blocks[..., 1])
    # statetable wants (aux inverted, aux in phase) x code x frequency
    i_path = np.transpose(i_path[..., ::-1], (2, 1, 0))
    q_path = np.transpose(q_path[..., ::-1], (2, 1, 0))
    statetable.write_paths(args.output, freq, i_path, q_path,
                           "tt, 3.3 V, 27 C, whole circuit at maximum gain, drawn cells extracted")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
