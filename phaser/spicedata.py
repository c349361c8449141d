"""Readers for what the ngspice benches write: wrdata tables, raw files and netlists."""

import os
import re
from pathlib import Path

import numpy as np


class BenchDataError(RuntimeError):
    """A bench output that is missing, truncated or garbled."""


# WRDATA TABLES

def read_complex_table(path, states, frequencies):
    """Read appended `wrdata FILE real(v) imag(v)` blocks, one block a state.

    Returns (freq_hz, response) with response of shape (frequencies, states).
    """
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: missing; the simulation wrote no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchDataError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchDataError(f"{path}:{number}: unparsed line {line!r}") from error
    data = np.array(rows).reshape(-1, 3)
    expected = states * frequencies
    if data.shape[0] != expected:
        raise BenchDataError(
            f"{path}: {data.shape[0]} rows, expected {states} states x {frequencies} points")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: non-finite values")
    blocks = data.reshape(states, frequencies, 3)
    freq = blocks[0, :, 0]
    if not np.allclose(blocks[:, :, 0], freq[None, :], rtol=1e-9):
        raise BenchDataError(f"{path}: frequency points differ between states")
    response = (blocks[:, :, 1] + 1j * blocks[:, :, 2]).T
    if np.any(response == 0):
        raise BenchDataError(f"{path}: zero output in a state")
    return freq, response


# RAW FILES

def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real data) into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: missing; the simulation wrote no raw file")
    blob = path.read_bytes()
    marker_binary = blob.find(b"Binary:\n")
    marker_values = blob.find(b"Values:\n")
    marker = marker_binary if marker_binary >= 0 else marker_values
    if marker < 0:
        raise BenchDataError(f"{path}: no data section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise BenchDataError(f"{path}: header lacks variable or point counts") from error
    if "complex" in fields.get("flags", "").lower():
        raise BenchDataError(f"{path}: complex raw data is not expected here")
    if len(names) != count:
        raise BenchDataError(f"{path}: {len(names)} variable names for {count} variables")
    body = blob[marker + len("Binary:\n"):] if marker_binary >= 0 else None
    if body is not None:
        needed = count * points * 8
        if len(body) < needed:
            raise BenchDataError(f"{path}: truncated, {len(body)} of {needed} bytes")
        values = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    else:
        text = blob[marker + len("Values:\n"):].decode("ascii", errors="replace").split()
        numbers = [token for index, token in enumerate(text) if index % (count + 1) != 0]
        try:
            values = np.array(numbers, dtype=float).reshape(points, count)
        except ValueError as error:
            raise BenchDataError(f"{path}: garbled ASCII values") from error
    if not np.all(np.isfinite(values)):
        raise BenchDataError(f"{path}: non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


# NETLISTS

_PARAM = re.compile(r"^[a-z_][\w]*=")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _strip_params(tokens):
    return [token for token in tokens if not _PARAM.match(token) and "=" not in token]


def parse_subcircuits(texts):
    """Subcircuit definitions and top-level instances of one or more netlist texts.

    Returns (subcircuits, top) where subcircuits maps name to (ports, instances)
    and every instance is (name, nodes, model).
    """
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for text in texts:
        for line in _logical_lines(text.lower()):
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            word = tokens[0]
            if word == ".control":
                in_control = True
                continue
            if word == ".endc":
                in_control = False
                continue
            if in_control:
                continue
            if word == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = (tokens[1], ports, [])
                continue
            if word == ".ends":
                if current is None:
                    raise BenchDataError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
                continue
            if word.startswith("x"):
                fields = _strip_params(tokens[1:])
                if not fields:
                    raise BenchDataError(f"instance without nodes: {line}")
                instance = (word, fields[:-1], fields[-1])
                (current[2] if current else top).append(instance)
    return subcircuits, top


def flatten(subcircuits, top, wanted):
    """Every instance of a model in `wanted`, as (path, model, flat node names).

    Flat names follow ngspice: x1.xq2 for the instance, x1.net for an inner net.
    """
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            flat_nodes = [mapping.get(node, node if not prefix else f"{prefix}.{node}")
                          if node not in ("0", "gnd") else "0" for node in nodes]
            path = name if not prefix else f"{prefix}.{name}"
            if model in wanted:
                found.append((path, model, flat_nodes))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(nodes):
                    raise BenchDataError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                walk(inner, path, dict(zip(ports, flat_nodes)))

    walk(top, "", {})
    return found


def signoff_dir():
    """The run folder that signoff gives a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchDataError("SIGNOFF_DIR is not set to a run folder")
    return Path(folder)
