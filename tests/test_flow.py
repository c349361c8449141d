import json
from pathlib import Path

import pytest

from bench_runner import load_runner

ROOT = Path(__file__).resolve().parent.parent


runner = load_runner("flow")

FINAL_SDC = """create_clock -name load -period 10.0000 [get_ports {load}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def final_metrics(setup, hold, setup_overall=None, hold_overall=None):
    """Final-report metrics with per-corner slacks given as {corner: ns}."""
    metrics = {
        "finish__timing__setup__ws": min(setup.values()) if setup_overall is None else setup_overall,
        "finish__timing__hold__ws": min(hold.values()) if hold_overall is None else hold_overall,
        "finish__design__die__area": 14138.4,
        "finish__design__instance__area__stdcell": 2278.89,
        "finish__design__instance__count__stdcell": 174,
    }
    for corner, value in setup.items():
        metrics[f"finish__timing__setup__ws__corner:{corner}"] = value
    for corner, value in hold.items():
        metrics[f"finish__timing__hold__ws__corner:{corner}"] = value
    return metrics


def write_json(path, table):
    path.write_text(json.dumps(table))
    return path


# WORST OVER THE CORNERS

@pytest.mark.parametrize("setup, hold", [
    ({"slow": 5.4917, "fast": 6.3896}, {"slow": 0.2836, "fast": 0.1817}),
    ({"fast": 6.3896, "slow": 5.4917}, {"fast": 0.1817, "slow": 0.2836}),
])
def test_worst_corner_is_picked(tmp_path, setup, hold):
    metrics = runner.read_metrics(write_json(tmp_path / "6_report.json", final_metrics(setup, hold)))
    assert runner.worst_slack(metrics, "setup") == pytest.approx(5.4917)
    assert runner.worst_slack(metrics, "hold") == pytest.approx(0.1817)


def test_negative_slack_keeps_its_sign(tmp_path):
    table = final_metrics({"slow": -0.734, "fast": 2.1}, {"slow": 0.3, "fast": -0.012})
    metrics = runner.read_metrics(write_json(tmp_path / "6_report.json", table))
    assert runner.worst_slack(metrics, "setup") == pytest.approx(-0.734)
    assert runner.worst_slack(metrics, "hold") == pytest.approx(-0.012)


def test_missing_corner_fails():
    metrics = final_metrics({"slow": 5.5}, {"slow": 0.2, "fast": 0.3})
    with pytest.raises(runner.FlowError, match="corner:fast"):
        runner.worst_slack(metrics, "setup")


def test_unconstrained_corner_fails():
    metrics = final_metrics({"slow": 1e30, "fast": 6.0}, {"slow": 0.2, "fast": 0.3}, setup_overall=6.0)
    with pytest.raises(runner.FlowError, match="no constrained setup path"):
        runner.worst_slack(metrics, "setup")


def test_corners_disagreeing_with_the_flow_fail():
    metrics = final_metrics({"slow": 5.5, "fast": 6.0}, {"slow": 0.2, "fast": 0.3}, setup_overall=4.9)
    with pytest.raises(runner.FlowError, match="corners give"):
        runner.worst_slack(metrics, "setup")


# ROUTE AND SIZE

def test_violation_count(tmp_path):
    route = {"detailedroute__route__drc_errors__iter:0": 81, "detailedroute__route__drc_errors": 3}
    metrics = runner.read_metrics(write_json(tmp_path / "5_2_route.json", route))
    assert runner.route_violations(metrics) == 3


def test_clean_route_reads_zero(tmp_path):
    metrics = runner.read_metrics(write_json(tmp_path / "5_2_route.json", {"detailedroute__route__drc_errors": 0}))
    assert runner.route_violations(metrics) == 0


def test_size():
    assert runner.design_size(final_metrics({"slow": 1, "fast": 2}, {"slow": 1, "fast": 2})) == (14138.4, 2278.89, 174)


# MISSING AND GARBLED REPORTS

def test_missing_report_fails(tmp_path):
    with pytest.raises(runner.FlowError, match="wrote no"):
        runner.read_metrics(tmp_path / "6_report.json")


def test_garbled_report_fails(tmp_path):
    text = json.dumps(final_metrics({"slow": 5.4, "fast": 6.3}, {"slow": 0.2, "fast": 0.1}))
    (tmp_path / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(runner.FlowError, match="not valid JSON"):
        runner.read_metrics(tmp_path / "6_report.json")


@pytest.mark.parametrize("value", ["N/A", "ERR", None, True, float("nan")])
def test_unreadable_value_fails(value):
    metrics = final_metrics({"slow": 5.4, "fast": 6.3}, {"slow": 0.2, "fast": 0.1})
    metrics["finish__timing__setup__ws__corner:slow"] = value
    with pytest.raises(runner.FlowError, match="not a number"):
        runner.worst_slack(metrics, "setup")


def test_missing_violation_count_fails():
    with pytest.raises(runner.FlowError, match="missing"):
        runner.route_violations({"detailedroute__route__drc_errors__iter:0": 81})


@pytest.mark.parametrize("count", [-1, 2.5, "0"])
def test_garbled_violation_count_fails(count):
    with pytest.raises(runner.FlowError):
        runner.route_violations({"detailedroute__route__drc_errors": count})


# DERATE

def test_derate_present():
    runner.check_derate(FINAL_SDC)


@pytest.mark.parametrize("sdc", [
    FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""),
    FINAL_SDC.replace("-late 1.0500", "-late 1.1000"),
])
def test_derate_missing_fails(sdc):
    with pytest.raises(runner.FlowError, match="-late 1.05"):
        runner.check_derate(sdc)


# RUNNER WITHOUT THE FLOW

def fake_flow(metrics, route):
    def run_flow(flow_home, work, log_path):
        log_dir = work / "logs" / runner.PLATFORM / runner.DESIGN / runner.VARIANT
        results = work / "results" / runner.PLATFORM / runner.DESIGN / runner.VARIANT
        log_dir.mkdir(parents=True)
        results.mkdir(parents=True)
        (results / "6_1_fill.sdc").write_text(FINAL_SDC)
        if metrics is not None:
            write_json(log_dir / "6_report.json", metrics)
        write_json(log_dir / "5_2_route.json", route)
        return log_dir
    return run_flow


@pytest.fixture
def flow_home(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(home))
    return home


def test_run_prints_three_figures(tmp_path, flow_home, monkeypatch, capsys):
    metrics = final_metrics({"slow": 5.4917, "fast": 6.3896}, {"slow": 0.2836, "fast": 0.1817})
    monkeypatch.setattr(runner, "run_flow", fake_flow(metrics, {"detailedroute__route__drc_errors": 0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert runner.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 5.4917", "hold_slack_ns = 0.1817", "route_violations = 0"]
    size = (tmp_path / "run" / runner.SIZE_FILE).read_text()
    assert "cell_area_um2 = 2278.9" in size and "cell_count = 174" in size


def test_run_without_final_report_prints_nothing(tmp_path, flow_home, monkeypatch, capsys):
    monkeypatch.setattr(runner, "run_flow", fake_flow(None, {"detailedroute__route__drc_errors": 0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert runner.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_report.json" in captured.err


def test_run_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(runner.FlowError, match="FLOW_HOME"):
        runner.run(tmp_path)
