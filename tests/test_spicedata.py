from pathlib import Path

import numpy as np
import pytest

from phaser.spicedata import BenchDataError, flatten, parse_subcircuits, read_complex_table, read_raw

CASES = Path(__file__).parent / "cases"


def write_table(path, freqs, response):
    lines = []
    for state in range(response.shape[1]):
        for index, freq in enumerate(freqs):
            value = response[index, state]
            lines.append(f" {freq:.8e}  {value.real:.8e} {value.imag:.8e} ")
    path.write_text("\n".join(lines) + "\n")


def write_binary_raw(path, names, values):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_table_round_trip(tmp_path):
    freqs = np.array([25e9, 28e9, 31e9])
    response = (np.arange(6) + 1j * np.arange(6, 12)).reshape(3, 2) + 1
    write_table(tmp_path / "t.dat", freqs, response)
    got_freqs, got = read_complex_table(tmp_path / "t.dat", 2, 3)
    assert np.allclose(got_freqs, freqs)
    assert np.allclose(got, response)


def test_table_missing_fails(tmp_path):
    with pytest.raises(BenchDataError, match="missing"):
        read_complex_table(tmp_path / "none.dat", 64, 13)


def test_table_garbled_fails():
    with pytest.raises(BenchDataError, match="unparsed"):
        read_complex_table(CASES / "garbled_table.dat", 1, 2)


def test_table_short_row_fails():
    with pytest.raises(BenchDataError, match="3 columns"):
        read_complex_table(CASES / "short_row_table.dat", 1, 2)


def test_table_truncated_fails(tmp_path):
    freqs = np.array([25e9, 28e9])
    write_table(tmp_path / "t.dat", freqs, np.ones((2, 3), dtype=complex))
    with pytest.raises(BenchDataError, match="rows"):
        read_complex_table(tmp_path / "t.dat", 4, 2)


def test_binary_raw_round_trip(tmp_path):
    values = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    write_binary_raw(tmp_path / "r.raw", ["time", "v(a)", "i(vvdd)"], values)
    data = read_raw(tmp_path / "r.raw")
    assert np.allclose(data["v(a)"], np.arange(5.0))
    assert np.allclose(data["i(vvdd)"], -np.arange(5.0))


def test_binary_raw_truncated_fails(tmp_path):
    values = np.zeros((5, 2))
    write_binary_raw(tmp_path / "r.raw", ["time", "v(a)"], values)
    blob = (tmp_path / "r.raw").read_bytes()
    (tmp_path / "r.raw").write_bytes(blob[:-8])
    with pytest.raises(BenchDataError, match="truncated"):
        read_raw(tmp_path / "r.raw")


def test_ascii_raw_truncated_fails():
    with pytest.raises(BenchDataError, match="garbled"):
        read_raw(CASES / "truncated_raw.txt")


def test_raw_missing_fails(tmp_path):
    with pytest.raises(BenchDataError, match="missing"):
        read_raw(tmp_path / "none.raw")


def test_flatten_maps_ports_and_inner_nets():
    cells = """
.subckt leaf a b vss
XQ1 a b vss vss npn13G2 Nx=8 ; pair side
XM1 a b inner vss sg13_hv_nmos w=2u l=0.6u
+ as=1p ad=1p
.ends
.subckt mid p q vss
X1 p mid_net vss leaf
X2 q mid_net vss leaf
.ends
"""
    deck = "title\nXtop in out 0 mid\n.control\nX9 not an instance\n.endc\n"
    subcircuits, top = parse_subcircuits([deck, cells])
    hbts = flatten(subcircuits, top, {"npn13g2"})
    assert [path for path, _, _ in hbts] == ["xtop.x1.xq1", "xtop.x2.xq1"]
    assert hbts[0][2] == ["in", "xtop.mid_net", "0", "0"]
    mos = flatten(subcircuits, top, {"sg13_hv_nmos"})
    assert mos[1][2] == ["out", "xtop.mid_net", "xtop.x2.inner", "0"]


def test_flatten_port_count_mismatch_fails():
    subcircuits, top = parse_subcircuits(["t\nX1 a b leaf\n", ".subckt leaf a b c\n.ends\n"])
    with pytest.raises(BenchDataError, match="ports"):
        flatten(subcircuits, top, {"npn13g2"})
