"""Operating-point seeds: learning node targets from reference operating points, and their include."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from phaser.spicedata import BenchDataError, read_raw

TOLERANCE_V = 1e-3
NODES_PER_ELEMENT = 8
CORNERS_PER_ELEMENT = 4


@dataclass(frozen=True)
class Seed:
    """Target of one node: `low` with its control line at 0, `high` at 1; line None for a fixed node."""
    line: str | None
    low: float
    high: float


# LEARNING

def read_references(folder, count, nets):
    """Voltage of every net in each of the `count` reference operating points
    (ref_0, ref_1, ... written by the reference deck) of one run folder."""
    voltages = {net: [] for net in nets}
    for index in range(count):
        data = read_raw(Path(folder) / f"ref_{index}")
        for net in nets:
            if f"v({net})" not in data:
                raise BenchDataError(f"{folder}/ref_{index}: no voltage for {net}")
            voltages[net].append(float(data[f"v({net})"][0]))
    return voltages


def check_lines(levels):
    """Every line must toggle over the references and split them unlike any other line."""
    patterns = {}
    for line, level in levels.items():
        level = np.asarray(level, dtype=bool)
        if level.all() or not level.any():
            raise BenchDataError(f"line {line} does not toggle over the references")
        for other, pattern in patterns.items():
            if np.array_equal(level, pattern) or np.array_equal(level, ~pattern):
                raise BenchDataError(f"lines {other} and {line} split the references alike")
        patterns[line] = level


def learn(voltages, levels, tolerance=TOLERANCE_V):
    """Seeds of the nodes at one corner.

    voltages maps a node to its voltage in each reference operating point, levels a
    control line to its 0 or 1 in each. A node that moves less than `tolerance` gets
    its mean. A node that stays within `tolerance` on either level of exactly one line
    gets that line's two levels. Any other node gets no seed.
    """
    check_lines(levels)
    count = len(next(iter(levels.values())))
    masks = {line: np.asarray(level, dtype=bool) for line, level in levels.items()}
    seeds = {}
    for node, values in voltages.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (count,):
            raise BenchDataError(f"{node}: {values.size} values for {count} references")
        if not np.all(np.isfinite(values)):
            raise BenchDataError(f"{node}: non-finite voltage")
        if np.ptp(values) < tolerance:
            seeds[node] = Seed(None, float(values.mean()), float(values.mean()))
            continue
        fits = [Seed(line, float(values[~mask].mean()), float(values[mask].mean()))
                for line, mask in masks.items()
                if np.ptp(values[~mask]) < tolerance and np.ptp(values[mask]) < tolerance]
        if len(fits) == 1:
            seeds[node] = fits[0]
    return seeds


def combine(per_corner):
    """Seeds of every corner joined: node -> (line, lows, highs), one value a corner.

    A node is kept only if every corner seeds it, and with one line at most; a fixed
    node at one corner fits a line at another.
    """
    if not per_corner:
        raise BenchDataError("no corners to combine")
    joined = {}
    for node in sorted(set.intersection(*(set(seeds) for seeds in per_corner))):
        lines = {seeds[node].line for seeds in per_corner} - {None}
        if len(lines) > 1:
            continue
        joined[node] = (lines.pop() if lines else None,
                        [seeds[node].low for seeds in per_corner],
                        [seeds[node].high for seeds in per_corner])
    return joined


def spice_value(value, rails, tolerance=TOLERANCE_V):
    """A target as the include writes it: a rail's parameter where it sits on that rail."""
    for name, rail in rails.items():
        if abs(value - rail) < tolerance:
            return f"{{{name}}}"
    if abs(value) < tolerance:
        return "0"
    return f"{value:.4f}"


# INCLUDE

def write_include(path, seeds, corners, model, sense, note):
    """Write the seed elements of one hierarchy.

    seeds is what combine returns, corners a list of (temp, vdd, vddd) in the same
    order, sense maps a control line to the node that carries its logic level.
    """
    if not 1 <= len(corners) <= CORNERS_PER_ELEMENT:
        raise BenchDataError(f"{len(corners)} corners; the seed element holds 1 to {CORNERS_PER_ELEMENT}")
    padded = list(corners) + [corners[-1]] * (CORNERS_PER_ELEMENT - len(corners))
    keys = " ".join(f"temp{index}={temp:g} vdd{index}={vdd:g}"
                    for index, (temp, vdd, _) in enumerate(padded, 1))
    lines = [f"* {note}",
             ".param seed_k=1e5",
             f".model {model} seed k={{seed_k}} vdd={{vdd}} threshold={{vddd/2}}",
             f"+ {keys}"]
    items = sorted(seeds.items())
    for first in range(0, len(items), NODES_PER_ELEMENT):
        ports = []
        targets = []
        for slot, (node, (line, lows, highs)) in enumerate(items[first:first + NODES_PER_ELEMENT], 1):
            if line is not None and line not in sense:
                raise BenchDataError(f"{node}: line {line} has no sense node")
            ports += [node, sense[line] if line else "0"]
            for corner, (_, vdd, vddd) in enumerate(padded, 1):
                rails = {"vdd": vdd, "vddd": vddd}
                given = min(corner, len(corners)) - 1
                targets.append(f"lo{slot}_{corner}={spice_value(lows[given], rails)}")
                targets.append(f"hi{slot}_{corner}={spice_value(highs[given], rails)}")
        ports += ["0"] * (2 * NODES_PER_ELEMENT - len(ports))
        lines.append(f"nseed{first // NODES_PER_ELEMENT + 1} {' '.join(ports)} {model}")
        for start in range(0, len(targets), 4):
            lines.append("+ " + " ".join(targets[start:start + 4]))
    Path(path).write_text("\n".join(lines) + "\n")
    return len(items)


def read_include(path):
    """Nodes and sense nodes of the seed elements in an include."""
    nodes = set()
    text = Path(path).read_text()
    for line in text.lower().splitlines():
        if line.startswith("nseed"):
            ports = [token for token in line.split()[1:-1] if token != "0"]
            nodes.update(ports)
    if not nodes:
        raise BenchDataError(f"{path}: no seed elements")
    return nodes


# NETLISTS

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def expand(deck, extra=()):
    """The netlist of a deck, its title line left out, with its includes in place
    after the files in `extra`."""
    seen = []

    def read(path, title=False):
        path = Path(path).resolve()
        if not path.is_file():
            raise BenchDataError(f"{path}: missing")
        for line in path.read_text().splitlines()[1 if title else 0:]:
            match = INCLUDE.match(line)
            if match:
                read(path.parent / match.group(1).strip("'\""))
            else:
                seen.append(line)

    for path in extra:
        read(path)
    read(deck, title=True)
    return "\n".join(seen)


def _parse(text):
    subcircuits = {}
    top = []
    current = None
    in_control = False
    lines = []
    for raw in text.lower().splitlines():
        stripped = raw.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith(".control"):
            in_control = True
        elif stripped.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    for line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0] == ".subckt":
            current = (tokens[1], [token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise BenchDataError(".ends without .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
        elif not tokens[0].startswith("."):
            (current[2] if current else top).append(tokens)
    return subcircuits, top


def _nodes(tokens):
    kind = tokens[0][0]
    fields = [token for token in tokens[1:] if "=" not in token]
    if kind in "xn":
        return fields[:-1], fields[-1]
    if kind in "rclvidbfh":
        return fields[:2], None
    if kind in "eg":
        return fields[:4], None
    if kind == "k":
        return [], None
    raise BenchDataError(f"element {tokens[0]} of an unexpected kind")


def _walk(subcircuits, elements, prefix="", mapping=None):
    """(path, name, flat nodes, model) of every element, subcircuits expanded as ngspice names them."""
    mapping = mapping or {}
    for tokens in elements:
        nodes, model = _nodes(tokens)
        flat = ["0" if node in ("0", "gnd") else mapping.get(node, f"{prefix}.{node}" if prefix else node)
                for node in nodes]
        path = f"{prefix}.{tokens[0]}" if prefix else tokens[0]
        yield path, tokens[0], flat, model
        if model in subcircuits:
            ports, inner = subcircuits[model]
            if len(ports) != len(flat):
                raise BenchDataError(f"{path}: {len(flat)} nodes for {len(ports)} ports of {model}")
            yield from _walk(subcircuits, inner, path, dict(zip(ports, flat)))


def nets(text):
    """Every net of a netlist but the seeds' own, and the nets that a voltage source
    holds against ground. Subcircuits that the text does not define (the kit's
    devices) count as leaves."""
    subcircuits, top = _parse(text)
    found = set()
    held = set()
    for _, name, flat, _ in _walk(subcircuits, top):
        if name.startswith("nseed"):
            continue
        found.update(node for node in flat if node != "0")
        if name.startswith("v") and "0" in flat:
            held.update(node for node in flat if node != "0")
    return found, held


def instances(text, cell):
    """Flattened paths of every instance of `cell`."""
    subcircuits, top = _parse(text)
    return [path for path, _, _, model in _walk(subcircuits, top) if model == cell]


def stale_nodes(deck, cells):
    """Seeded nodes of a deck that its netlist lacks. Such a node would float once the
    seed lets go, and the operating point would fail on a singular matrix."""
    found, _ = nets(expand(deck, cells))
    seeded = set()
    for line in Path(deck).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(deck).parent / match.group(1)
            if re.search(r"^nseed", path.read_text(), re.IGNORECASE | re.MULTILINE):
                seeded |= read_include(path)
    return sorted(seeded - found)
