#!/usr/bin/env python3
"""Write build/crossings.toml: the block benches and the phase bench at the crossings.

The crossings are the corners of the specification's ranges that the four sign-off
corners leave out. The configuration takes the cells and their layouts, the [spice]
settings, every bench whose name ends in _blk and the phase bench, with their rows,
from signoff/phaser.toml and its limits, so the cell list stays in one place.
`make crossings` writes it and runs it outside CI.
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

HEADER = """kind = "models"
kit = "ihp-sg13g2"
name = "crossings"

[models]
no_liberty = "the IP is an RF block judged by its own benches; no Liberty view models it"

# CORNERS
# slow devices and cold at the top of the supply, fast devices and hot at the bottom,
# and the passives at the opposite corner to the transistors

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 3.465
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 3.135
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

[[corner]]
name = "ss_passives_fast"
process = "ss"
vdd = 3.3
temp = 27
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vddd = 1.2}

[[corner]]
name = "ff_passives_slow"
process = "ff"
vdd = 3.3
temp = 27
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vddd = 1.2}

[[corner]]
name = "ss_hot_high"
process = "ss"
vdd = 3.465
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32}

[[corner]]
name = "ff_hot_passives_slow_low"
process = "ff"
vdd = 3.135
temp = 85
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vddd = 1.08}

"""

# the whole phaser at every crossing, beside the block benches
WHOLE_CIRCUIT = {"phase"}


def quoted(value):
    if isinstance(value, str):
        return '"' + value.replace('\\', '\\\\').replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    return repr(value).lower() if isinstance(value, bool) else repr(value)


def table(name, entries):
    lines = [name]
    lines += [f"{key} = {quoted(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def main():
    config = tomllib.loads((ROOT / "signoff" / "phaser.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    benches = [bench for bench in config["bench"]
               if bench["name"].endswith("_blk") or bench["name"] in WHOLE_CIRCUIT]
    names = {bench["name"] for bench in benches}
    rows = [row for row in config["spec"] + limits["spec"] if row["figure"].split(".")[0] in names]
    if not benches or not rows:
        sys.exit("crossings: no block benches or rows found in signoff/phaser.toml")
    parts = [HEADER, table("[library]", config["library"])]
    parts += [table("[[cell]]", cell) for cell in config.get("cell", [])]
    parts += [table("[spice]", config["spice"])]
    parts += [table("[[bench]]", bench) for bench in benches]
    parts += [table("[[spec]]", {key: value for key, value in row.items() if key != "corners"})
              for row in rows]
    output = ROOT / "build" / "crossings.toml"
    output.parent.mkdir(exist_ok=True)
    output.write_text("\n".join(parts))
    print(f"{output}: {len(benches)} benches, {len(rows)} rows")


if __name__ == "__main__":
    main()
