import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results_table", Path(__file__).resolve().parent.parent / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)


def test_margin_of_a_maximum_is_the_closest_value():
    assert results_table.worst_margin([1.0, 2.5, 0.4], (None, 3.0)) == pytest.approx(0.5)
    assert results_table.worst_margin([2.5, 1.0, 0.4], (None, 3.0)) == pytest.approx(0.5)


def test_margin_of_a_minimum_is_the_lowest_value():
    assert results_table.worst_margin([37.3, 35.9, 41.7], (35.0, None)) == pytest.approx(0.9)
    assert results_table.worst_margin([41.7, 35.9, 37.3], (35.0, None)) == pytest.approx(0.9)


def test_margin_outside_the_limit_is_negative():
    assert results_table.worst_margin([3.9, 4.1], (None, 3.465)) == pytest.approx(-0.635)


def test_margin_needs_values_and_a_limit():
    with pytest.raises(ValueError):
        results_table.worst_margin([], (None, 1.0))
    with pytest.raises(ValueError):
        results_table.worst_margin([1.0], (None, None))


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},V,schematic\n"
                                                             for row, where, value in rows))


@pytest.mark.parametrize("order", [(1.25, 1.04), (1.04, 1.25)])
def test_pairings_give_the_worst_and_no_statistics(tmp_path, order):
    values = tmp_path / "values.csv"
    write_values(values, [("wake_hbt_vce", "tt temp=-40 vdd=3.465", order[0]),
                          ("wake_hbt_vce", "tt temp=85 vdd=3.135", order[1])])
    table, samples, _, _ = results_table.read_values([values])
    assert table[("wake_hbt_vce", "tt")] == pytest.approx(1.25)
    assert samples == {}


def test_samples_give_statistics(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("mismatch_rms_phase_error", "tt sample 1", 1.0),
                          ("mismatch_rms_phase_error", "tt sample 2", 3.0)])
    table, samples, units, _ = results_table.read_values([values])
    assert table[("mismatch_rms_phase_error", "tt")] == pytest.approx(3.0)
    assert samples[("mismatch_rms_phase_error", "tt")] == [1.0, 3.0]
    line, = results_table.statistics(samples, units)
    assert "mean 2" in line and "worst 3" in line


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.read_values([tmp_path / "absent.csv"])
