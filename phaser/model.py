"""Behavioural model of the phaser, fitted per corner from block responses."""

import csv
from dataclasses import dataclass, field, replace

import numpy as np
import skrf
from scipy.optimize import least_squares

from phaser import metrics, statetable
from phaser.spicedata import BenchDataError, read_complex_table

FIT_CODES = (0, 32, 64, 96, 127)
COMBINATIONS = 4
BAND = skrf.Frequency(25, 31, 7, unit="GHz")
CENTRE_HZ = 28e9
MAIN_UNITS = statetable.MAIN_UNITS
QUAD_UNITS = statetable.MAIN_UNITS + statetable.AUX_UNITS
FINE_STEPS = 4

# The quads' common-base pole at a collector node, from the core's block bench at tt.
# Only its code dependence and the difference between the paths are fitted, because a
# common pole cannot be told apart from the shared output transfer.
COLLECTOR_POLE_HZ = 37e9

BENCH_FILES = ("paths.dat", "base_i.dat", "base_q.dat", "steering.dat", "states.dat")
PARTS = ("iq_imbalance", "quantisation", "gm_nonlinearity", "gain_stage_coupling")


# BLOCKS

@dataclass
class Filter:
    """Polyphase filter outputs under the pairs' base load.

    Each pair's input admittance grows with its tail current, so against the filter's
    output impedance the reciprocal of each output is linear in the path's share x of
    the DAC current: 1/V = a + b x.
    """
    a_i: np.ndarray
    b_i: np.ndarray
    a_q: np.ndarray
    b_q: np.ndarray

    def outputs(self, share_i):
        share_i = np.asarray(share_i, dtype=float)[..., None]
        v_i = 1.0 / (self.a_i + self.b_i * share_i)
        v_q = 1.0 / (self.a_q + self.b_q * (1.0 - share_i))
        return v_i, v_q


@dataclass
class Path:
    """One transconductor pair with its main and auxiliary quads.

    T(x, s) = k (x / (1 + theta x) + phi) (7 + s rho) / 8 / (1 + j f (1 + kappa x) / fc)

    The pair's gm follows its tail current x, compressed by its emitter and base
    resistance (theta); phi is what passes with no tail current (base-collector
    feedthrough after neutralisation); the quads split the signal current 7:1, so the
    auxiliary quad adds (s = +1) or takes (s = -1) rho of one unit; the collector node's
    pole fc = COLLECTOR_POLE_HZ (1 + delta) moves with the code through the IDAC
    switches on that node (kappa).
    """
    gain: complex = 1.0
    theta: complex = 0.0
    feedthrough: complex = 0.0
    aux_ratio: complex = 1.0
    pole_shift: float = 0.0
    pole_offset: float = 0.0

    def transfer(self, share, aux_sign, frequency):
        share = np.asarray(share, dtype=float)[..., None]
        aux_sign = np.asarray(aux_sign, dtype=float)[..., None]
        gm = share / (1.0 + self.theta * share) + self.feedthrough
        split = (MAIN_UNITS + aux_sign * self.aux_ratio) / QUAD_UNITS
        pole_hz = COLLECTOR_POLE_HZ * (1.0 + self.pole_offset)
        pole = 1.0 / (1.0 + 1j * frequency * (1.0 + self.pole_shift * share) / pole_hz)
        return self.gain * gm * split * pole


@dataclass
class Phaser:
    """Filter, both paths, the shared output transfer and the gain stage's steering.

    out = Z(f) R_g(f) (s_I V_I T_I(x, a_I) + s_Q V_Q T_Q(1 - x, a_Q))

    Z holds the interstage transformer, the gain stage at maximum gain and the output
    transformer; R_g is gain state g against gain state 0.
    """
    frequency: np.ndarray
    filter: Filter
    i_path: Path
    q_path: Path
    shared: np.ndarray
    steering: np.ndarray
    full_scale: int = statetable.FULL_SCALE
    notes: dict = field(default_factory=dict)

    def paths(self, full_scale=None):
        """I and Q path responses on a code grid, laid out as statetable expects."""
        full_scale = self.full_scale if full_scale is None else full_scale
        share = np.arange(full_scale + 1) / full_scale
        v_i, v_q = self.filter.outputs(share)
        i_path = np.stack([self.shared * v_i * self.i_path.transfer(share, sign, self.frequency)
                           for sign in (-1.0, 1.0)])
        q_path = np.stack([self.shared * v_q * self.q_path.transfer(1.0 - share, sign, self.frequency)
                           for sign in (-1.0, 1.0)])
        return i_path, q_path

    def response(self, phase_rows, gain_state=0, full_scale=None):
        """Output of each phase state at one gain state: shape (frequencies, states)."""
        full_scale = self.full_scale if full_scale is None else full_scale
        rows = np.asarray(phase_rows)
        code, mi, mq, ai, aq = (rows[:, column] for column in range(5))
        share = code / full_scale
        v_i, v_q = self.filter.outputs(share)
        sign_i = np.where(mi == 1, 1.0, -1.0)[:, None]
        sign_q = np.where(mq == 1, 1.0, -1.0)[:, None]
        aux_i = np.where(ai == mi, 1.0, -1.0)
        aux_q = np.where(aq == mq, 1.0, -1.0)
        core = (sign_i * v_i * self.i_path.transfer(share, aux_i, self.frequency)
                + sign_q * v_q * self.q_path.transfer(1.0 - share, aux_q, self.frequency))
        return (self.shared * self.steering[gain_state] * core).T

    def all_states(self, phase_rows, full_scale=None):
        """Every phase and gain state: shape (gain states, frequencies, phase states)."""
        return np.stack([self.response(phase_rows, gain, full_scale) for gain in range(metrics.GAIN_STATES)])

    def to_dict(self):
        def pack(values):
            values = np.asarray(values)
            return {"real": values.real.tolist(), "imag": values.imag.tolist()}

        def path(item):
            return {"gain": pack(item.gain), "theta": pack(item.theta), "feedthrough": pack(item.feedthrough),
                    "aux_ratio": pack(item.aux_ratio), "pole_shift": float(item.pole_shift),
                    "pole_offset": float(item.pole_offset)}

        return {"frequency_hz": self.frequency.tolist(),
                "filter": {name: pack(getattr(self.filter, name)) for name in ("a_i", "b_i", "a_q", "b_q")},
                "i_path": path(self.i_path), "q_path": path(self.q_path),
                "shared": pack(self.shared), "steering": pack(self.steering), "notes": self.notes}

    @classmethod
    def from_dict(cls, data):
        def unpack(item):
            return np.asarray(item["real"]) + 1j * np.asarray(item["imag"])

        def path(item):
            return Path(complex(unpack(item["gain"])), complex(unpack(item["theta"])),
                        complex(unpack(item["feedthrough"])), complex(unpack(item["aux_ratio"])),
                        float(item["pole_shift"]), float(item["pole_offset"]))

        flt = Filter(*(unpack(data["filter"][name]) for name in ("a_i", "b_i", "a_q", "b_q")))
        return cls(np.asarray(data["frequency_hz"]), flt, path(data["i_path"]), path(data["q_path"]),
                   unpack(data["shared"]), unpack(data["steering"]), notes=data.get("notes", {}))


# BENCH DATA

@dataclass
class BenchData:
    """What the model bench simulates at one corner."""
    frequency: np.ndarray
    codes: np.ndarray
    i_path: np.ndarray    # (2, codes, frequencies): aux inverted, aux in phase
    q_path: np.ndarray
    base_i: np.ndarray    # (codes, frequencies), mean over the four polarity combinations
    base_q: np.ndarray
    steering: np.ndarray  # (gain states, frequencies) against gain state 0
    states: np.ndarray    # (frequencies, 64) whole circuit at maximum gain


def split_paths(outputs):
    """I and Q paths from the four combinations of each code (see benches/model/blocks.sp).

    outputs has shape (codes, 4, frequencies): aux in phase with Q + and Q -, then aux
    inverted with Q + and Q -. Half the sum of the two Q signs is the I path, half the
    difference the Q path.
    """
    same_plus, same_minus, inverted_plus, inverted_minus = (outputs[:, index] for index in range(4))
    i_path = np.stack([(inverted_plus + inverted_minus) / 2, (same_plus + same_minus) / 2])
    q_path = np.stack([(inverted_plus - inverted_minus) / 2, (same_plus - same_minus) / 2])
    return i_path, q_path


def read_bench(folder, codes=FIT_CODES):
    count = len(codes) * COMBINATIONS
    points = BAND.npoints
    frequency, outputs = read_complex_table(folder / "paths.dat", count, points)
    if not np.allclose(frequency, BAND.f, rtol=1e-6):
        raise BenchDataError(f"{folder / 'paths.dat'}: frequency points are not 25 to 31 GHz in 1 GHz steps")
    _, base_i = read_complex_table(folder / "base_i.dat", count, points)
    _, base_q = read_complex_table(folder / "base_q.dat", count, points)
    _, steering = read_complex_table(folder / "steering.dat", metrics.GAIN_STATES - 1, points)
    _, states = read_complex_table(folder / "states.dat", metrics.PHASE_STATES, points)

    def by_code(values):
        return values.T.reshape(len(codes), COMBINATIONS, points)

    i_path, q_path = split_paths(by_code(outputs))
    reference = states[:, :1].T
    steering = np.concatenate([np.ones((1, points)), steering.T / reference])
    return BenchData(frequency, np.asarray(codes), i_path, q_path, by_code(base_i).mean(axis=1),
                     by_code(base_q).mean(axis=1), steering, states)


# FIT

def fit_filter(share_i, base_i, base_q):
    """Least-squares 1/V = a + b x at each frequency, for both outputs."""
    columns = []
    for share, values in ((share_i, base_i), (1.0 - share_i, base_q)):
        design = np.stack([np.ones_like(share), share], axis=1)
        solution, *_ = np.linalg.lstsq(design.astype(complex), 1.0 / values, rcond=None)
        columns.extend(solution)
    return Filter(*columns)


def fit_paths(data):
    """Fit the shared transfer and both paths to the path responses at the fit codes.

    Each path is divided by its measured filter output, so the fit sees the core alone.
    Residuals are scaled by the largest response at each frequency.
    """
    share = data.codes / statetable.FULL_SCALE
    points = data.frequency.size
    measured_i = data.i_path / data.base_i[None]
    measured_q = data.q_path / data.base_q[None]
    scale_i = np.max(np.abs(measured_i), axis=(0, 1))
    scale_q = np.max(np.abs(measured_q), axis=(0, 1))
    signs = (-1.0, 1.0)

    def model_of(vector):
        shared = vector[:points] + 1j * vector[points:2 * points]
        paths = []
        for index in range(2):
            values = vector[2 * points + index * 10:2 * points + (index + 1) * 10]
            gain = 1.0 if index == 0 else values[0] + 1j * values[1]
            offset = 0.0 if index == 0 else values[9]
            paths.append(Path(gain, values[2] + 1j * values[3], values[4] + 1j * values[5],
                              values[6] + 1j * values[7], values[8], offset))
        return shared, paths

    def residuals(vector):
        shared, (path_i, path_q) = model_of(vector)
        out = []
        for index, sign in enumerate(signs):
            error_i = (shared * path_i.transfer(share, sign, data.frequency) - measured_i[index]) / scale_i
            error_q = (shared * path_q.transfer(1.0 - share, sign, data.frequency) - measured_q[index]) / scale_q
            out.extend([error_i.real.ravel(), error_i.imag.ravel(), error_q.real.ravel(), error_q.imag.ravel()])
        return np.concatenate(out)

    full = int(np.argmax(data.codes))
    start_shared = measured_i[1, full] * (1.0 + 1j * data.frequency / COLLECTOR_POLE_HZ)
    empty = int(np.argmin(data.codes))
    start_gain = measured_q[1, empty] / measured_i[1, full]
    start_gain = complex(np.mean(start_gain))
    start = np.concatenate([start_shared.real, start_shared.imag,
                            [0, 0, 0, 0, 0, 0, 1, 0, 0, 0],
                            [start_gain.real, start_gain.imag, 0, 0, 0, 0, 1, 0, 0, 0]])
    solution = least_squares(residuals, start, x_scale="jac", max_nfev=2000)
    if not solution.success:
        raise ValueError(f"path fit did not converge: {solution.message}")
    shared, (path_i, path_q) = model_of(solution.x)
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    return shared, path_i, path_q, rms


def fit(data):
    """The model at one corner from its bench data."""
    share = data.codes / statetable.FULL_SCALE
    flt = fit_filter(share, data.base_i, data.base_q)
    shared, path_i, path_q, residual = fit_paths(data)
    return Phaser(data.frequency, flt, path_i, path_q, shared, data.steering,
                  notes={"path_fit_residual_pct": 100.0 * residual})


# FIGURES

def centre_index(frequency):
    index = int(np.argmin(np.abs(np.asarray(frequency) - CENTRE_HZ)))
    if abs(frequency[index] - CENTRE_HZ) > 1e6:
        raise ValueError("the band holds no 28 GHz point")
    return index


def state_figures(states, index):
    """The phase rows' rms errors (worst over the band, maximum gain) and the gain bench's
    step error and phase variation over the gain states (at 28 GHz).

    states has shape (gain states, frequencies, 64).
    """
    at_centre = states[:, index]
    return {"rms_phase_error_deg": metrics.worst(metrics.rms_phase_error_deg(states[0])),
            "rms_gain_error_db": metrics.worst(metrics.rms_gain_error_db(states[0])),
            "gain_step_error_db": metrics.gain_step_error_db(at_centre),
            "gain_phase_variation_deg": metrics.gain_phase_variation_deg(at_centre)}


def quadrature(phaser, share=0.5):
    """Phase of V_Q against V_I less 90 deg, and their ratio in dB, at equal tail currents."""
    v_i, v_q = phaser.filter.outputs(share)
    ratio = (v_q / v_i).ravel()
    phase = np.degrees(np.angle(ratio))
    error = metrics.wrap_deg(np.abs(phase) - 90.0)
    return error, 20.0 * np.log10(np.abs(ratio))


def bench_figures(phaser, data, phase_rows):
    """The model bench's figures at 28 GHz: model against transistors, and the filter's balance."""
    index = centre_index(phaser.frequency)
    predicted = phaser.response(phase_rows)[index]
    measured = data.states[index]
    model_phase = float(metrics.rms_phase_error_deg(predicted))
    transistor_phase = float(metrics.rms_phase_error_deg(measured))
    model_gain = float(metrics.rms_gain_error_db(predicted))
    transistor_gain = float(metrics.rms_gain_error_db(measured))
    state_phase = metrics.wrap_deg(np.degrees(np.angle(predicted / measured))
                                   - np.degrees(np.angle(predicted[0] / measured[0])))
    error, imbalance = quadrature(phaser)
    return {"model_error_deg": abs(model_phase - transistor_phase),
            "model_rms_phase_error_deg": model_phase,
            "transistor_rms_phase_error_deg": transistor_phase,
            "model_gain_error_db": abs(model_gain - transistor_gain),
            "model_rms_gain_error_db": model_gain,
            "transistor_rms_gain_error_db": transistor_gain,
            "state_phase_difference_max_deg": float(np.max(np.abs(state_phase))),
            "ppf_quadrature_error_deg": float(np.max(np.abs(error))),
            "ppf_amplitude_imbalance_db": float(np.max(np.abs(imbalance))),
            "path_fit_residual_pct": float(phaser.notes["path_fit_residual_pct"])}


# ERROR BUDGET

def without(phaser, part):
    """The model with one source of error switched off."""
    if part == "iq_imbalance":
        # both filter outputs at their equal-current level, exactly in quadrature and of
        # equal size, and the Q path a copy of the I path
        v_i, v_q = phaser.filter.outputs(0.5)
        v_i, v_q = v_i.ravel(), v_q.ravel()
        turn = np.sign(np.angle(v_q[centre_index(phaser.frequency)] / v_i[centre_index(phaser.frequency)]))
        level = np.sqrt(np.abs(v_i * v_q)) * np.exp(1j * np.angle(v_i))
        flt = Filter(1.0 / level, 0.0 * level, 1.0 / (level * 1j * turn), 0.0 * level)
        return replace(phaser, filter=flt, q_path=replace(phaser.i_path))
    if part == "gm_nonlinearity":
        def ideal(path):
            return replace(path, theta=0.0, feedthrough=0.0, aux_ratio=1.0, pole_shift=0.0)
        return replace(phaser, i_path=ideal(phaser.i_path), q_path=ideal(phaser.q_path))
    if part == "gain_stage_coupling":
        steps = 10.0 ** (-metrics.GAIN_STEP_DB * np.arange(metrics.GAIN_STATES) / 20.0)
        return replace(phaser, steering=np.repeat(steps[:, None], phaser.frequency.size, axis=1).astype(complex))
    if part == "quantisation":
        return replace(phaser, full_scale=FINE_STEPS * statetable.FULL_SCALE)
    raise ValueError(f"unknown part {part!r}")


def reselect(phaser):
    """The state table that the design's own selection would pick from this model."""
    i_path, q_path = phaser.paths()
    rows, _, _ = statetable.best_table(i_path, q_path)
    return rows


def signed_root(value):
    return float(np.sign(value) * np.sqrt(abs(value)))


def error_budget(phaser, phase_rows):
    """Each source's share of the model's errors, taken in quadrature.

    The committed table is the design; the table re-selected from the model at this
    corner leaves out the cost of using the tt table here; each part is what switching
    it off (and re-selecting) takes away from the re-selected model.
    """
    index = centre_index(phaser.frequency)
    committed = state_figures(phaser.all_states(phase_rows), index)
    rows = reselect(phaser)
    reselected = state_figures(phaser.all_states(rows), index)
    budget = {"committed": committed, "reselected": reselected}
    for part in PARTS:
        variant = without(phaser, part)
        budget["without_" + part] = state_figures(variant.all_states(reselect(variant)), index)
    shares = {}
    for figure in committed:
        line = {"tt_table": signed_root(committed[figure] ** 2 - reselected[figure] ** 2)}
        for part in PARTS:
            line[part] = signed_root(reselected[figure] ** 2 - budget["without_" + part][figure] ** 2)
        line["root_sum_square"] = float(np.sqrt(sum(value ** 2 for value in line.values())))
        line["total"] = committed[figure]
        shares[figure] = line
    budget["shares"] = shares
    return budget


def write_budget(budget, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        figures = list(budget["committed"])
        writer.writerow(["case"] + figures)
        for case, values in budget.items():
            if case != "shares":
                writer.writerow([case] + [f"{values[name]:.4f}" for name in figures])
        for name in figures:
            writer.writerow([])
            writer.writerow([f"share of {name}"] + list(budget["shares"][name]))
            writer.writerow([""] + [f"{value:.4f}" for value in budget["shares"][name].values()])


def budget_lines(budget):
    """The budget's shares as bench figures: budget_<figure>_<part> = value."""
    short = {"rms_phase_error_deg": "phase_deg", "rms_gain_error_db": "gain_db"}
    lines = []
    for figure, name in short.items():
        for part, value in budget["shares"][figure].items():
            lines.append(f"budget_{name}_{part} = {value:.6g}")
    return lines
