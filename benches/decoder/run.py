#!/usr/bin/env python3
"""Runs the decoder's Icarus testbench against expected words from the state table and prints its figures."""

import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from phaser import metrics, statetable  # noqa: E402

SOURCES = ["rtl/decoder.sv", "benches/decoder/decoder_tb.sv"]
INCLUDE = "rtl"
VECTORS = "decoder_vectors.txt"
SEED = 28
RESETS = 16
MAX_IDLE_NS = 30
TIMEOUT_S = 300

LOAD = 0
RESET = 1

SUMMARY_TAG = "decoder_tb summary:"
SUMMARY = re.compile(r"^decoder_tb summary: vectors (\d+) checks (\d+) failures (\d+) unknown_outputs (\d+)$")


class BenchError(Exception):
    pass


def expected_word(phase_rows, phase, gain):
    """The decoder's outputs {idac[6:0], mi, mq, ai, aq, gsw[6:0]} as an 18-bit integer."""
    code, mi, mq, ai, aq = (int(value) for value in phase_rows[phase])
    switches = sum(bit << segment for segment, bit in enumerate(statetable.gain_switches(gain)))
    return (code << 11) | (mi << 10) | (mq << 9) | (ai << 8) | (aq << 7) | switches


def vector_lines(phase_rows, seed=SEED):
    """Vector lines (kind, phase, gain, idle_ns, word) and the number of checks they call for."""
    words = [(phase, gain) for phase in range(metrics.PHASE_STATES) for gain in range(metrics.GAIN_STATES)]
    reset_word = expected_word(phase_rows, 0, 0)
    lines = [(RESET, 0, 0, 0, reset_word)]

    # IN ORDER, AT THE FULL LOAD RATE
    lines += [(LOAD, phase, gain, 0, expected_word(phase_rows, phase, gain)) for phase, gain in words]

    # SHUFFLED, WITH IDLE GAPS AND RESETS
    generator = random.Random(seed)
    shuffled = words[:]
    generator.shuffle(shuffled)
    reset_before = set(generator.sample(range(1, len(shuffled)), RESETS))
    lines.append((RESET, 0, 0, generator.randint(0, MAX_IDLE_NS), reset_word))
    for index, (phase, gain) in enumerate(shuffled):
        if index in reset_before:
            lines.append((RESET, 0, 0, generator.randint(0, MAX_IDLE_NS), reset_word))
        lines.append((LOAD, phase, gain, generator.randint(0, MAX_IDLE_NS), expected_word(phase_rows, phase, gain)))

    # a load is checked before its edge, after it and with its inputs moved, a reset once
    checks = sum(3 if kind == LOAD else 1 for kind, *_ in lines)
    return lines, checks


def write_vectors(path, lines):
    with open(path, "w") as handle:
        for kind, phase, gain, idle, word in lines:
            handle.write(f"{kind} {phase} {gain} {idle} {word:018b}\n")


def parse_summary(text):
    """(vectors, checks, failures, unknown_outputs) from the testbench's log."""
    tagged = [line.strip() for line in text.splitlines() if SUMMARY_TAG in line]
    if not tagged:
        raise BenchError("the testbench printed no summary line")
    if len(tagged) > 1:
        raise BenchError(f"the testbench printed {len(tagged)} summary lines")
    match = SUMMARY.match(tagged[0])
    if not match:
        raise BenchError(f"unreadable summary line: {tagged[0]!r}")
    return tuple(int(value) for value in match.groups())


def run_tool(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took more than {TIMEOUT_S} s")
    (Path(folder) / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return result.stdout


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    phase_rows = statetable.read_phase_table(ROOT / "tables" / "phase_states.csv")
    lines, expected_checks = vector_lines(phase_rows)
    write_vectors(folder / VECTORS, lines)

    run_tool(["iverilog", "-g2012", "-I", str(ROOT / INCLUDE), "-o", "decoder_tb.vvp"]
             + [str(ROOT / source) for source in SOURCES], folder, "iverilog.log")
    log = run_tool(["vvp", "-n", "decoder_tb.vvp", f"+vectors={VECTORS}"], folder, "vvp.log")

    vectors, checks, failures, unknown_outputs = parse_summary(log)
    if vectors != len(lines):
        raise BenchError(f"the testbench read {vectors} vectors of {len(lines)}")
    if checks != expected_checks:
        raise BenchError(f"the testbench made {checks} checks, expected {expected_checks}")
    return failures, unknown_outputs


def main():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder"
    try:
        failures, unknown_outputs = run(folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"decoder bench: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
