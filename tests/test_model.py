import numpy as np
import pytest

from phaser import metrics, model, statetable
from phaser.spicedata import BenchDataError

POINTS = model.BAND.npoints


def ideal_phaser(aux_ratio=1.0, quadrature_deg=90.0, full_scale=statetable.FULL_SCALE):
    """Filter outputs 1 and exp(-j quadrature), ideal paths, ideal 1 dB steps."""
    ones = np.ones(POINTS, dtype=complex)
    flt = model.Filter(ones, 0 * ones, ones * np.exp(1j * np.radians(quadrature_deg)), 0 * ones)
    path = model.Path(aux_ratio=aux_ratio)
    steps = 10.0 ** (-np.arange(metrics.GAIN_STATES) / 20.0)
    steering = np.repeat(steps[:, None], POINTS, axis=1).astype(complex)
    return model.Phaser(model.BAND.f, flt, path, path, ones, steering, full_scale=full_scale,
                        notes={"path_fit_residual_pct": 0.0})


def rhombus_rows(full_scale):
    """Exact-phase states of a single quad a path: I x and -j Q (1 - x)."""
    angle = np.radians(metrics.PHASE_STEP_DEG * np.arange(metrics.PHASE_STATES))
    cos, sin = np.cos(angle), np.sin(angle)
    share = np.abs(cos) / (np.abs(cos) + np.abs(sin))
    mi = (cos >= -1e-12).astype(int)
    mq = (sin <= 1e-12).astype(int)
    code = np.rint(share * full_scale).astype(int)
    return np.stack([code, mi, mq, mi, mq], axis=1)


# KNOWN ANSWERS

def test_ideal_rhombus_has_its_textbook_gain_ripple():
    full_scale = 127 * 64
    phaser = ideal_phaser(aux_ratio=0.0, full_scale=full_scale)
    response = phaser.response(rhombus_rows(full_scale))[model.centre_index(phaser.frequency)]
    gain = metrics.gain_db(response)
    assert metrics.rms_phase_error_deg(response) < 0.02
    # 3.01 dB from the corners (|I| + |Q| = 1) to the diagonals (sqrt 2 smaller)
    assert np.ptp(gain) == pytest.approx(20 * np.log10(np.sqrt(2)), abs=0.01)
    assert metrics.rms_gain_error_db(response) == pytest.approx(0.90, abs=0.02)


def test_ideal_dual_ellipse_table_has_its_textbook_errors():
    phaser = ideal_phaser()
    rows = model.reselect(phaser)
    response = phaser.response(rows)[model.centre_index(phaser.frequency)]
    # 0.29 dB of gain ripple, against 0.90 dB for the rhombus, and well under 0.5 deg
    assert metrics.rms_gain_error_db(response) == pytest.approx(0.29, abs=0.02)
    assert 0.1 < metrics.rms_phase_error_deg(response) < 0.5
    assert 0 < np.mean(rows[:, 3] == rows[:, 1]) < 1


def test_path_signs_and_weights():
    phaser = ideal_phaser()
    index = model.centre_index(phaser.frequency)
    rows = np.array([[127, 1, 1, 1, 1], [127, 0, 1, 1, 1], [0, 1, 1, 1, 1], [0, 1, 0, 1, 1]] + [[127, 1, 1, 1, 1]] * 60)
    response = phaser.response(rows)[index] * (1 + 1j * 28e9 / model.COLLECTOR_POLE_HZ)
    # mi = 0 with ai = 1: main inverted, auxiliary in phase with +I, weight -(7 - 1)/8
    assert response[0] == pytest.approx(1.0)
    assert response[1] == pytest.approx(-0.75)
    # the ideal filter's Q output lags I by 90 deg; mq = 0 with aq = 1 inverts the Q path and its aux
    assert response[2] == pytest.approx(-1j)
    assert response[3] == pytest.approx(0.75j)


def test_split_paths_recovers_each_path():
    i_true = np.arange(1, 1 + 2 * 3 * POINTS).reshape(2, 3, POINTS) * (1 + 0.5j)
    q_true = np.arange(5, 5 + 2 * 3 * POINTS).reshape(2, 3, POINTS) * (0.2 - 1j)
    outputs = np.stack([i_true[1] + q_true[1], i_true[1] - q_true[1],
                        i_true[0] + q_true[0], i_true[0] - q_true[0]], axis=1)
    i_path, q_path = model.split_paths(outputs)
    np.testing.assert_allclose(i_path, i_true)
    np.testing.assert_allclose(q_path, q_true)


# FIT

def planted_phaser():
    frequency = model.BAND.f
    flt = model.Filter(1.9 + 0.4j + 0.01 * np.arange(POINTS), -0.12 + 0.05j + 0 * frequency,
                       0.3 - 1.8j + 0.02j * np.arange(POINTS), -0.1 - 0.07j + 0 * frequency)
    path_i = model.Path(1.0, 0.17 + 0.06j, -0.0011 + 0.0013j, 1.05 + 0.03j, -0.04, 0.0)
    path_q = model.Path(1.02 - 0.02j, 0.18 + 0.03j, -0.0021 + 0.0014j, 1.05 + 0.034j, 0.016, 0.043)
    shared = (0.08 - 0.03j) * np.exp(-1j * 2 * np.pi * frequency * 12e-12)
    steering = np.stack([np.ones(POINTS)] + [10 ** (-(gain + 0.05) / 20) * np.exp(0.01j * gain) * np.ones(POINTS)
                                             for gain in range(1, 8)]).astype(complex)
    return model.Phaser(frequency, flt, path_i, path_q, shared, steering)


def bench_data(phaser, states_rows):
    codes = np.array(model.FIT_CODES)
    share = codes / statetable.FULL_SCALE
    base_i, base_q = phaser.filter.outputs(share)
    i_path = np.stack([phaser.shared * base_i * phaser.i_path.transfer(share, sign, phaser.frequency)
                       for sign in (-1.0, 1.0)])
    q_path = np.stack([phaser.shared * base_q * phaser.q_path.transfer(1 - share, sign, phaser.frequency)
                       for sign in (-1.0, 1.0)])
    return model.BenchData(phaser.frequency, codes, i_path, q_path, base_i, base_q, phaser.steering,
                           phaser.response(states_rows))


def test_fit_recovers_planted_parameters():
    planted = planted_phaser()
    rows = statetable.read_phase_table(statetable_path())
    fitted = model.fit(bench_data(planted, rows))
    for name in ("a_i", "b_i", "a_q", "b_q"):
        np.testing.assert_allclose(getattr(fitted.filter, name), getattr(planted.filter, name), rtol=1e-9)
    for fitted_path, planted_path in ((fitted.i_path, planted.i_path), (fitted.q_path, planted.q_path)):
        for name in ("gain", "theta", "feedthrough", "aux_ratio"):
            assert getattr(fitted_path, name) == pytest.approx(getattr(planted_path, name), rel=1e-4, abs=1e-6)
        assert fitted_path.pole_shift == pytest.approx(planted_path.pole_shift, abs=1e-5)
        assert fitted_path.pole_offset == pytest.approx(planted_path.pole_offset, abs=1e-5)
    np.testing.assert_allclose(fitted.shared, planted.shared, rtol=1e-5)
    figures = model.bench_figures(fitted, bench_data(planted, rows), rows)
    assert figures["model_error_deg"] < 1e-4
    assert figures["path_fit_residual_pct"] < 1e-4


def statetable_path():
    from pathlib import Path
    return Path(__file__).resolve().parent.parent / "tables" / "phase_states.csv"


def test_parameters_survive_their_file_format():
    planted = planted_phaser()
    again = model.Phaser.from_dict(planted.to_dict())
    rows = statetable.read_phase_table(statetable_path())
    np.testing.assert_allclose(again.all_states(rows), planted.all_states(rows))


# FIGURES

def test_model_error_is_the_difference_either_way():
    phaser = ideal_phaser()
    rows = model.reselect(phaser)
    predicted = phaser.response(rows)
    model_rms = metrics.rms_phase_error_deg(predicted[model.centre_index(phaser.frequency)])
    exact = np.exp(1j * np.radians(metrics.PHASE_STEP_DEG * np.arange(64)))[None, :] * np.ones((POINTS, 1))
    rough = exact * np.exp(1j * np.radians(2.0 * (-1) ** np.arange(64)))
    for states, transistor_rms in ((exact, 0.0), (rough, None)):
        data = model.BenchData(phaser.frequency, np.array(model.FIT_CODES), None, None, None, None,
                               phaser.steering, states)
        figures = model.bench_figures(phaser, data, rows)
        transistor_rms = metrics.rms_phase_error_deg(states[3]) if transistor_rms is None else transistor_rms
        assert figures["model_error_deg"] == pytest.approx(abs(model_rms - transistor_rms), abs=1e-9)
        assert figures["transistor_rms_phase_error_deg"] == pytest.approx(transistor_rms, abs=1e-9)
    # transistors better than the model, then worse
    assert model_rms > 0.1 and metrics.rms_phase_error_deg(rough[3]) > model_rms


def test_quadrature_error_sees_a_skewed_filter():
    assert model.bench_figures(ideal_phaser(), ideal_data(), model.reselect(ideal_phaser()))[
        "ppf_quadrature_error_deg"] == pytest.approx(0.0, abs=1e-9)
    error, imbalance = model.quadrature(ideal_phaser(quadrature_deg=84.0))
    np.testing.assert_allclose(error, -6.0)
    error, _ = model.quadrature(ideal_phaser(quadrature_deg=-97.0))
    np.testing.assert_allclose(error, 7.0)


def ideal_data():
    phaser = ideal_phaser()
    return model.BenchData(phaser.frequency, np.array(model.FIT_CODES), None, None, None, None,
                           phaser.steering, phaser.response(model.reselect(phaser)))


# BUDGET

def test_budget_of_an_ideal_modulator_is_quantisation():
    phaser = ideal_phaser()
    rows = model.reselect(phaser)
    budget = model.error_budget(phaser, rows)
    phase = budget["shares"]["rms_phase_error_deg"]
    assert phase["tt_table"] == pytest.approx(0.0, abs=1e-9)
    for part in ("iq_imbalance", "gm_nonlinearity", "gain_stage_coupling"):
        assert phase[part] == pytest.approx(0.0, abs=1e-6)
    assert phase["quantisation"] > 0.1
    assert budget["without_quantisation"]["rms_phase_error_deg"] < 0.5 * budget["committed"]["rms_phase_error_deg"]
    assert budget["shares"]["gain_step_error_db"]["gain_stage_coupling"] == pytest.approx(0.0, abs=1e-9)


def test_budget_puts_a_skewed_filter_under_iq_imbalance():
    # a skew that is the same over the band is absorbed by the table, so it moves here
    phaser = ideal_phaser(quadrature_deg=np.linspace(84.0, 96.0, POINTS))
    budget = model.error_budget(phaser, model.reselect(phaser))
    phase = budget["shares"]["rms_phase_error_deg"]
    assert phase["iq_imbalance"] > phase["quantisation"]
    assert budget["without_iq_imbalance"]["rms_phase_error_deg"] < budget["reselected"]["rms_phase_error_deg"]


def test_budget_sees_gain_stage_coupling():
    phaser = planted_phaser()
    budget = model.error_budget(phaser, model.reselect(phaser))
    assert budget["shares"]["gain_step_error_db"]["gain_stage_coupling"] == pytest.approx(0.05, abs=0.01)
    assert budget["without_gain_stage_coupling"]["gain_step_error_db"] == pytest.approx(0.0, abs=1e-9)


# BENCH FILES

def write_bench(folder, phaser, rows):
    data = bench_data(phaser, rows)
    outputs = np.stack([data.i_path[1] + data.q_path[1], data.i_path[1] - data.q_path[1],
                        data.i_path[0] + data.q_path[0], data.i_path[0] - data.q_path[0]], axis=1)

    def write(name, blocks):
        lines = [f"{f:.9e} {value.real:.12e} {value.imag:.12e}"
                 for block in blocks for f, value in zip(phaser.frequency, block)]
        (folder / name).write_text("\n".join(lines) + "\n")

    write("paths.dat", outputs.reshape(-1, POINTS))
    write("base_i.dat", np.repeat(data.base_i, 4, axis=0))
    write("base_q.dat", np.repeat(data.base_q, 4, axis=0))
    write("steering.dat", (data.steering[1:] * data.states[:, 0][None, :]))
    write("states.dat", data.states.T)


def test_bench_files_read_back(tmp_path):
    planted = planted_phaser()
    rows = statetable.read_phase_table(statetable_path())
    write_bench(tmp_path, planted, rows)
    data = model.read_bench(tmp_path)
    expected = bench_data(planted, rows)
    np.testing.assert_allclose(data.i_path, expected.i_path, rtol=1e-9)
    np.testing.assert_allclose(data.q_path, expected.q_path, rtol=1e-9)
    np.testing.assert_allclose(data.steering, planted.steering, rtol=1e-9)


@pytest.mark.parametrize("name", model.BENCH_FILES)
def test_missing_bench_file_fails(tmp_path, name):
    write_bench(tmp_path, planted_phaser(), statetable.read_phase_table(statetable_path()))
    (tmp_path / name).unlink()
    with pytest.raises(BenchDataError, match="missing"):
        model.read_bench(tmp_path)


def test_garbled_bench_file_fails(tmp_path):
    write_bench(tmp_path, planted_phaser(), statetable.read_phase_table(statetable_path()))
    lines = (tmp_path / "base_q.dat").read_text().splitlines()
    lines[5] = "2.8e10 nan? 0.1"
    (tmp_path / "base_q.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError):
        model.read_bench(tmp_path)


def test_truncated_bench_file_fails(tmp_path):
    write_bench(tmp_path, planted_phaser(), statetable.read_phase_table(statetable_path()))
    lines = (tmp_path / "states.dat").read_text().splitlines()
    (tmp_path / "states.dat").write_text("\n".join(lines[:-7]) + "\n")
    with pytest.raises(BenchDataError, match="rows"):
        model.read_bench(tmp_path)
