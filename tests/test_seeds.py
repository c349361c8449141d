import tomllib
from pathlib import Path

import numpy as np
import pytest

from phaser import seeds
from phaser.spicedata import BenchDataError
from test_spicedata import write_binary_raw

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {"a": [0, 1, 0, 1, 1, 0], "b": [0, 0, 1, 1, 0, 1]}


def cells():
    config = tomllib.loads((ROOT / "signoff" / "phaser.toml").read_text())
    return [ROOT / "spice" / f"{cell}.sp" for cell in config["library"]["cells"]]


# LEARNING RULES

def test_fixed_node_gets_its_mean():
    learned = seeds.learn({"n": [1.2000, 1.2004, 1.1998, 1.2001, 1.2002, 1.1999]}, LEVELS)
    assert learned["n"].line is None
    assert learned["n"].low == pytest.approx(7.2004 / 6, abs=1e-9)
    assert learned["n"].high == learned["n"].low


def test_node_on_one_line_gets_both_levels():
    follows = [0.1 + 3.1 * level for level in LEVELS["b"]]
    learned = seeds.learn({"n": follows}, LEVELS)
    assert learned["n"] == seeds.Seed("b", pytest.approx(0.1), pytest.approx(3.2))


def test_node_against_its_line_keeps_the_order():
    inverted = [3.2 - 3.1 * level for level in LEVELS["a"]]
    learned = seeds.learn({"n": inverted}, LEVELS)
    assert learned["n"] == seeds.Seed("a", pytest.approx(3.2), pytest.approx(0.1))


def test_node_on_two_lines_gets_none():
    both = [0.5 * a + 0.2 * b for a, b in zip(LEVELS["a"], LEVELS["b"])]
    drifting = [0.0, 0.002, 0.004, 0.006, 0.008, 0.010]
    learned = seeds.learn({"both": both, "drifting": drifting}, LEVELS)
    assert learned == {}


def test_spread_within_a_level_loses_the_seed():
    follows = [0.1 + 3.1 * level for level in LEVELS["a"]]
    follows[1] += 0.002
    assert seeds.learn({"n": follows}, LEVELS) == {}


def test_garbled_voltage_fails():
    with pytest.raises(BenchDataError, match="non-finite"):
        seeds.learn({"n": [1.0, np.nan, 1.0, 1.0, 1.0, 1.0]}, LEVELS)
    with pytest.raises(BenchDataError, match="5 values"):
        seeds.learn({"n": [1.0] * 5}, LEVELS)


def test_lines_that_split_alike_fail():
    with pytest.raises(BenchDataError, match="alike"):
        seeds.learn({"n": [1.0] * 6}, {"a": LEVELS["a"], "c": [1 - level for level in LEVELS["a"]]})
    with pytest.raises(BenchDataError, match="toggle"):
        seeds.learn({"n": [1.0] * 6}, {"a": LEVELS["a"], "c": [1] * 6})


# CORNERS

def test_combine_keeps_one_line_and_drops_the_rest():
    tt = {"fixed": seeds.Seed(None, 1.0, 1.0), "line": seeds.Seed("a", 0.0, 3.3), "swapped": seeds.Seed("a", 0, 1),
          "tt_only": seeds.Seed(None, 2.0, 2.0)}
    hot = {"fixed": seeds.Seed(None, 0.9, 0.9), "line": seeds.Seed(None, 0.1, 0.1), "swapped": seeds.Seed("b", 0, 1)}
    joined = seeds.combine([tt, hot])
    assert joined == {"fixed": (None, [1.0, 0.9], [1.0, 0.9]), "line": ("a", [0.0, 0.1], [3.3, 0.1])}


def test_rails_are_written_as_parameters():
    rails = {"vdd": 3.135, "vddd": 1.08}
    assert seeds.spice_value(3.1346, rails) == "{vdd}"
    assert seeds.spice_value(1.0795, rails) == "{vddd}"
    assert seeds.spice_value(-0.0002, rails) == "0"
    assert seeds.spice_value(1.2345678, rails) == "1.2346"


# INCLUDE

def test_include_round_trip(tmp_path):
    joined = {f"x1.n{index}": (None, [0.5, 0.6], [0.5, 0.6]) for index in range(9)}
    joined["x1.out"] = ("a", [0.0, 0.0], [3.3, 3.135])
    path = tmp_path / "seeds.inc"
    count = seeds.write_include(path, joined, [(27, 3.3, 1.2), (85, 3.135, 1.08)], "seed_test",
                                {"a": "a_drive"}, "generated for a test")
    text = path.read_text()
    assert count == 10
    assert text.count("\nnseed") == 2
    assert "lo2_1=0 hi2_1={vdd} lo2_2=0 hi2_2={vdd} lo2_3=0 hi2_3={vdd}" in text.replace("\n+ ", " ")
    assert seeds.read_include(path) == set(joined) | {"a_drive"}


def test_too_many_corners_fail(tmp_path):
    with pytest.raises(BenchDataError, match="corners"):
        seeds.write_include(tmp_path / "seeds.inc", {}, [(27, 3.3, 1.2)] * 5, "seed_test", {}, "")


# REFERENCE OUTPUT

def test_reference_voltages_read(tmp_path):
    for index in range(2):
        write_binary_raw(tmp_path / f"ref_{index}", ["v(a)", "v(x1.b)"], np.array([[1.0 + index, 2.0]]))
    assert seeds.read_references(tmp_path, 2, ["x1.b", "a"]) == {"x1.b": [2.0, 2.0], "a": [1.0, 2.0]}


def test_missing_reference_fails(tmp_path):
    write_binary_raw(tmp_path / "ref_0", ["v(a)"], np.array([[1.0]]))
    with pytest.raises(BenchDataError, match="missing"):
        seeds.read_references(tmp_path, 2, ["a"])
    with pytest.raises(BenchDataError, match="no voltage for b"):
        seeds.read_references(tmp_path, 1, ["a", "b"])


def test_garbled_reference_fails(tmp_path):
    (tmp_path / "ref_0").write_bytes(b"Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
                                     b"Binary:\n\x00\x00")
    with pytest.raises(BenchDataError, match="truncated"):
        seeds.read_references(tmp_path, 1, ["a"])


# NETLISTS

def test_nets_follow_ngspice_names():
    text = """.subckt inner a b
r1 a mid 1k
xq mid b vss npn13g2
.ends
xtop in out inner
vin in 0 dc 1
"""
    found, held = seeds.nets(text)
    assert found == {"in", "out", "xtop.mid", "xtop.vss"}
    assert held == {"in"}
    assert seeds.instances(text, "inner") == ["xtop"]


def test_stale_node_is_found(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt cell a\nr1 a inner 1k\nr2 inner 0 1k\n.ends\n")
    (tmp_path / "seeds.inc").write_text("nseed1 x1.inner 0 x1.gone 0 0 0 0 0 0 0 0 0 0 0 0 0 seed_test\n")
    (tmp_path / "deck.sp").write_text("title\n.include cell.sp\nx1 top cell\nv1 top 0 1\n.include seeds.inc\n")
    assert seeds.stale_nodes(tmp_path / "deck.sp", []) == ["x1.gone"]


def test_every_seeded_bench_has_its_seeded_nets():
    decks = [deck for deck in sorted((ROOT / "benches").rglob("*.sp")) if "seeds/" in deck.read_text()]
    names = {deck.relative_to(ROOT / "benches").as_posix() for deck in decks}
    assert {"phase.sp", "sweep.sp", "gain.sp", "mismatch.sp", "enable.sp", "model/blocks.sp",
            "blocks/vm_core.sp"} <= names
    for deck in decks:
        assert seeds.stale_nodes(deck, cells()) == [], deck
