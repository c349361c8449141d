#!/usr/bin/env python3
"""Learn the operating-point seeds of the benches from reference operating points at every corner.

Each hierarchy's bench deck is run without seeds through 20 reference states at every
corner of signoff/phaser.limits.toml, and benches/seeds/HIERARCHY.inc is written from
the node voltages. `make seeds` runs it; rerun it whenever a cell's nets change.
"""

import argparse
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from crossings import table  # noqa: E402
from phaser import seeds, statetable  # noqa: E402
from phaser.spicedata import BenchDataError  # noqa: E402

CONFIG = ROOT / "signoff" / "phaser.toml"
LIMITS = ROOT / "signoff" / "phaser.limits.toml"
FOLDER = ROOT / "build" / "seeds"
PHASE_LINES = ("d6", "d5", "d4", "d3", "d2", "d1", "d0", "mi", "mq", "ai", "aq")
GAIN_LINES = ("g6", "g5", "g4", "g3", "g2", "g1", "g0")

# Every fifth phase state at maximum gain, then each lower gain state at another phase
# state, so that no two control lines split the references alike.
REFERENCES = [(phase, 0) for phase in range(0, 64, 5)] + list(zip((2, 11, 20, 29, 38, 47, 56), range(1, 8)))


@dataclass(frozen=True)
class Hierarchy:
    name: str
    deck: str
    lines: tuple
    logic: str                  # source whose dc value is the logic high
    setup: tuple = ()


# The whole phaser's benches share the phase bench's netlist; the vm_core block bench
# has bias, IDAC and core at its top level and its gain lines tied.
HIERARCHIES = [
    Hierarchy("phaser", "benches/phase.sp", PHASE_LINES + GAIN_LINES, "vvddd", ("alter vhold dc = high",)),
    Hierarchy("vm_core", "benches/blocks/vm_core.sp", PHASE_LINES, "vlogic"),
]


def line_levels(phase_rows, phase, gain):
    code, mi, mq, ai, aq = phase_rows[phase]
    levels = {f"d{bit}": level for bit, level in enumerate(statetable.code_bits(code))}
    levels.update(mi=int(mi), mq=int(mq), ai=int(ai), aq=int(aq))
    levels.update({f"g{segment}": level for segment, level in enumerate(statetable.gain_switches(gain))})
    return levels


def reference_deck(hierarchy, phase_rows):
    """The hierarchy's bench netlist without its seeds, then one op and write a reference."""
    deck = ROOT / hierarchy.deck
    lines = deck.read_text().splitlines()
    text = [lines[0]]
    for line in lines[1:]:
        if line.strip().lower().startswith(".control"):
            break
        match = seeds.INCLUDE.match(line)
        if match:
            path = (deck.parent / match.group(1)).resolve()
            if path.parent.name == "seeds":
                continue
            line = f".include {path}"
        text.append(line)
    text.append(f".include {ROOT / 'benches' / 'solver.inc'}")

    # REFERENCE STATES
    text += [".control", "set num_threads=1", "let solved = 0", f"let high = @{hierarchy.logic}[dc]", *hierarchy.setup]
    for index, (phase, gain) in enumerate(REFERENCES):
        levels = line_levels(phase_rows, phase, gain)
        text.append(f"* reference {index}: phase state {phase}, gain state {gain}")
        text += [f"alter v{line} dc = {levels[line]} * high" for line in hierarchy.lines]
        text += ["op", f"write ref_{index}", "destroy", "let solved = solved + 1"]
    text += ["echo \"references = $&solved\"", ".endc", ".end"]
    return "\n".join(text) + "\n"


def write_config(corners):
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    parts = [f'kind = "models"\nkit = "{limits["kit"]}"\nname = "seeds"\n',
             table("[models]", {"no_liberty": "reference operating points for the benches' seeds"})]
    for corner in corners:
        params = ", ".join(f"{key} = {value!r}" for key, value in corner.get("params", {}).items())
        entries = {key: value for key, value in corner.items() if key != "params"}
        parts.append(table("[[corner]]", entries) + (f"params = {{{params}}}\n" if params else ""))
    parts += [table("[library]", config["library"])]
    parts += [table("[[cell]]", cell) for cell in config.get("cell", [])]
    parts += [table("[spice]", config["spice"])]
    parts += [table("[[bench]]", {"name": f"seeds_{hierarchy.name}", "deck": f"build/seeds/{hierarchy.name}.sp",
                                  "minutes": 30}) for hierarchy in HIERARCHIES]
    path = FOLDER / "seeds.toml"
    path.write_text("\n".join(parts))
    return path


def learn_hierarchy(hierarchy, corners, run, phase_rows):
    config = tomllib.loads(CONFIG.read_text())
    cells = [ROOT / "spice" / f"{cell}.sp" for cell in config["library"]["cells"]]
    netlist = seeds.expand(ROOT / hierarchy.deck, cells)
    found, held = seeds.nets(netlist)
    drawn = [path for cell in config.get("cell", []) if cell.get("layout")
             for path in seeds.instances(netlist, cell["name"])]
    wanted = sorted(net for net in found - held if not any(net.startswith(path + ".") for path in drawn))
    levels = {line: [line_levels(phase_rows, phase, gain)[line] for phase, gain in REFERENCES]
              for line in hierarchy.lines}
    per_corner = []
    for corner in corners:
        folder = run / "spec" / f"seeds_{hierarchy.name}" / corner["name"]
        per_corner.append(seeds.learn(seeds.read_references(folder, len(REFERENCES), wanted), levels))
    joined = seeds.combine(per_corner)
    keys = [(corner["temp"], corner["vdd"], corner["params"]["vddd"]) for corner in corners]
    names = ", ".join(corner["name"] for corner in corners)
    note = (f"generated by tools/make_seeds.py from {len(REFERENCES)} reference operating points of "
            f"{hierarchy.deck} at {names} (signoff sim, extracted vm_core); do not edit")
    count = seeds.write_include(ROOT / "benches" / "seeds" / f"{hierarchy.name}.inc", joined, keys,
                                f"seed_{hierarchy.name}", {line: f"{line}_drive" for line in hierarchy.lines},
                                note)
    stale = seeds.stale_nodes(ROOT / hierarchy.deck, cells)
    if stale:
        raise BenchDataError(f"{hierarchy.deck}: seeds on nets it lacks: {' '.join(stale[:5])}")
    fixed = sum(1 for line, _, _ in joined.values() if line is None)
    print(f"{hierarchy.name}: {count} of {len(wanted)} nets seeded, {fixed} fixed, {count - fixed} on a line")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--learn-only", action="store_true", help="learn again from the last reference run")
    args = parser.parse_args()
    start = time.time()
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    phase_rows = statetable.read_phase_table(ROOT / "tables" / "phase_states.csv")
    run = FOLDER / "run"
    try:
        if not args.learn_only:
            FOLDER.mkdir(parents=True, exist_ok=True)
            for hierarchy in HIERARCHIES:
                (FOLDER / f"{hierarchy.name}.sp").write_text(reference_deck(hierarchy, phase_rows))
            config = write_config(corners)
            benches = [f"seeds_{hierarchy.name}" for hierarchy in HIERARCHIES]
            command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--out", str(run.relative_to(ROOT)),
                       "--corner", ",".join(corner["name"] for corner in corners), "-j", str(args.jobs)]
            result = subprocess.run(command, cwd=ROOT)
            if result.returncode != 0:
                raise BenchDataError(f"{' '.join(command)} failed")
        for hierarchy in HIERARCHIES:
            learn_hierarchy(hierarchy, corners, run, phase_rows)
    except (BenchDataError, OSError, KeyError, ValueError) as error:
        print(f"make_seeds: {error}", file=sys.stderr)
        return 1
    print(f"make_seeds: {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
