#!/usr/bin/env python3
"""Simulates the blocks at one corner, fits the phaser model to them and compares it with the whole circuit."""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from phaser import model, statetable  # noqa: E402
from phaser.spicedata import BenchDataError  # noqa: E402

DECK = ROOT / "benches" / "model" / "blocks.sp"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def write_deck(folder, header, netlist):
    """The bench deck with the corner's header and the configured netlists in front."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace("../../spice/", f"{ROOT}/spice/").replace(".include ../", f".include {ROOT}/benches/")
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    (folder / "run.sp").write_text(text)


def write_init(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    lines.append(f"osdi {ROOT}/build/seed.osdi")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchDataError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlists")
    for path in (header, netlist, ROOT / "build" / "seed.osdi"):
        if not Path(path).is_file():
            raise BenchDataError(f"{path}: missing")
    write_init(folder)
    write_deck(folder, header, netlist)
    for name in model.BENCH_FILES:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchDataError(f"ngspice failed in {folder}; see ngspice.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if "--fit-only" not in sys.argv[1:]:
            simulate(folder)
        data = model.read_bench(folder)
        fitted = model.fit(data)
        phase_rows = statetable.read_phase_table(ROOT / "tables" / "phase_states.csv")
        figures = model.bench_figures(fitted, data, phase_rows)
        budget = model.error_budget(fitted, phase_rows)
    except (BenchDataError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "parameters.json").write_text(json.dumps(fitted.to_dict(), indent=1) + "\n")
    model.write_budget(budget, folder / "budget.csv")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in model.budget_lines(budget):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
