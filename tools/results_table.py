#!/usr/bin/env python3
"""Turn a signoff run's spec/values.csv into the README's results table."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
# Benches that hold the drawn vm_core (its extracted netlist, the other blocks as
# schematics), and the logic benches; signoff marks these rows "schematic" or
# "configured" because the other blocks are not drawn
NETLIST_OF_BENCH = {
    **{bench: "extracted core" for bench in
       ("phase", "sweep", "gain", "mismatch", "enable", "wake", "half_turn", "state_change",
        "vm_core_blk")},
    "state_step": "extracted core",
    "model": "model, fitted to the extracted core",
    "decoder": "RTL",
    "flow": "routed",
}
START = "<!-- results start -->"
END = "<!-- results end -->"


def read_values(paths, lower_is_worse=()):
    table = {}
    samples = {}
    units = {}
    kinds = {}
    rows = []
    for path in map(Path, paths):
        if not path.is_file():
            raise SystemExit(f"{path}: missing; run signoff first")
        with open(path) as handle:
            rows += list(csv.DictReader(handle))
    for row in rows:
        where = row["where"].split()
        value = float(row["value"])
        key = (row["row"], where[0])
        # mismatch samples ("tt sample 3") and a row's supply and temperature pairings
        # ("tt temp=-40 vdd=3.465"): keep the worst figure of the corner; only samples
        # get statistics
        pick = min if row["row"] in lower_is_worse else max
        table[key] = pick(table.get(key, value), value)
        if "sample" in where[1:2]:
            samples.setdefault(key, []).append(value)
        units[row["row"]] = row["unit"]
        kinds[row["row"]] = row["netlist"]
    return table, samples, units, kinds


def statistics(samples, units):
    """Worst, mean and standard deviation of every row run over mismatch samples."""
    lines = []
    for (name, corner), values in sorted(samples.items()):
        if len(values) < 2:
            continue
        values = np.array(values)
        lines.append(f"{name} at {corner} over {values.size} samples: worst {values.max():.4g}, "
                     f"mean {values.mean():.4g}, standard deviation {values.std(ddof=1):.4g} "
                     f"{units[name]}.")
    return lines


def worst_margin(values, bounds):
    """Smallest distance inside the limit over the given values; negative when one is outside.

    bounds is (minimum, maximum), either of them None.
    """
    if not values:
        raise ValueError("no values to take a margin of")
    low, high = bounds
    margins = []
    if low is not None:
        margins += [value - low for value in values]
    if high is not None:
        margins += [high - value for value in values]
    if not margins:
        raise ValueError("a row without a limit has no margin")
    return min(margins)


def markdown(table, samples, units, kinds, limits, label, benches=None, bounds=None):
    benches = benches or {}
    rows = sorted({name for name, _ in table}, key=lambda name: list(limits).index(name)
                  if name in limits else len(limits))
    margin_head = " Worst margin |" if bounds else ""
    lines = [f"| Row | Limit | {' | '.join(CORNERS)} |{margin_head} Unit | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + ("---|" if bounds else "") + "---|---|"]
    for name in rows:
        cells = [f"{table[(name, corner)]:.4g}" if (name, corner) in table else "" for corner in CORNERS]
        if bounds:
            values = [value for (row, _), value in table.items() if row == name]
            cells.append(f"{worst_margin(values, bounds[name]):.4g}" if name in bounds else "")
        netlist = NETLIST_OF_BENCH.get(benches.get(name), kinds[name])
        lines.append(f"| {name} | {limits.get(name, '')} | {' | '.join(cells)} | {units[name]} | {netlist} |")
    lines.append("")
    lines += statistics(samples, units)
    lines.append(f"Figures from {label}.")
    return "\n".join(lines)


def read_limits(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    limits = {}
    lower_is_worse = set()
    benches = {}
    bounds = {}
    for spec in data.get("spec", []):
        benches[spec["name"]] = spec["figure"].split(".")[0]
        bounds[spec["name"]] = (spec.get("min"), spec.get("max"))
        if "min" in spec:
            lower_is_worse.add(spec["name"])
        bound = []
        if "min" in spec:
            bound.append(f">= {spec['min']:g}")
        if "max" in spec:
            bound.append(f"<= {spec['max']:g}")
        limits[spec["name"]] = " ".join(bound) + (" (stretch)" if spec.get("stretch") else "")
    return limits, lower_is_worse, benches, bounds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, nargs="+", help="spec/values.csv of one or more runs")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--update", type=Path, help="replace the marked block of this file")
    parser.add_argument("--margin", action="store_true", help="add each row's worst margin to its limit")
    args = parser.parse_args()
    root = Path(__file__).resolve().parent.parent
    limits, lower, benches, bounds = read_limits(root / "signoff" / "phaser.limits.toml")
    own_limits, own_lower, own_benches, own_bounds = read_limits(root / "signoff" / "phaser.toml")
    limits.update(own_limits)
    benches.update(own_benches)
    bounds.update(own_bounds)
    text = markdown(*read_values(args.values, lower | own_lower), limits, args.label, benches,
                    bounds if args.margin else None)
    if args.update:
        document = args.update.read_text()
        if START not in document or END not in document:
            raise SystemExit(f"{args.update}: no results markers")
        head, rest = document.split(START, 1)
        _, tail = rest.split(END, 1)
        args.update.write_text(f"{head}{START}\n{text}\n{END}{tail}")
    else:
        print(text)


if __name__ == "__main__":
    sys.exit(main())
