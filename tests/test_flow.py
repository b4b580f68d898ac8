import json
from pathlib import Path

import pytest

from sanderling import flow

LOG = (Path(__file__).resolve().parent / "cases" / "flow_timing_slow.txt").read_text()

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 48,
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 2,
}
FINAL = {
    "finish__design__instance__count": 222,
    "finish__design__instance__count__stdcell": 222,
    "finish__design__core__area": 7224.94,
}


def test_known_log_gives_setup_then_hold():
    assert flow.read_timing(LOG) == (0.0514, 0.2904)


def test_slack_kinds_follow_their_labels():
    swapped = LOG.replace("worst slack max", "worst slack tmp").replace("worst slack min", "worst slack max")
    assert flow.read_timing(swapped.replace("worst slack tmp", "worst slack min")) == (0.2904, 0.0514)
    assert flow.read_timing(LOG.replace("max 0.0514", "max -0.0514")) == (-0.0514, 0.2904)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.2904\n", ""),
    ("worst slack max 0.0514", "worst slack max INF"),
    ("worst slack max 0.0514", "worst slack max 1e+30"),
    ("worst slack max 0.0514", "worst slack max 0.05x4"),
    ("worst slack min 0.2904", "worst slack min 0.2904\nworst slack min 0.3000"),
    ("end constraints", "Warning: There is 1 unconstrained endpoint.\n  ref_pipe[0]$_DFF_PN0_/D\nend constraints"),
    ("begin constraints\n", ""),
    ("floating driver clkload4/Y\n", ""),
    ("Found 5 unannotated", "Found 6 unannotated"),
    ("Found 0 partially unannotated drivers.\n", ""),
    (" clkload4/Y", " clkload4/Y\n spurious line"),
])
def test_damaged_log_fails(old, new):
    assert old in LOG
    with pytest.raises(flow.FlowError):
        flow.read_timing(LOG.replace(old, new))


def test_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing("")


def test_route_figures():
    figures = flow.route_figures(ROUTE, FINAL)
    assert figures["route_violations"] == 3
    assert (figures["antenna_nets"], figures["antenna_pins"]) == (1, 2)
    assert figures["cells"] == 222
    assert figures["core_area_um2"] == pytest.approx(7224.94)


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", None),
    ("detailedroute__route__drc_errors", -1),
    ("detailedroute__route__drc_errors", "0"),
    ("detailedroute__route__drc_errors", 0.5),
    ("detailedroute__antenna__violating__nets", True),
])
def test_bad_route_metric_fails(key, value):
    route = dict(ROUTE)
    if value is None:
        del route[key]
    else:
        route[key] = value
    with pytest.raises(flow.FlowError):
        flow.route_figures(route, FINAL)


def test_bad_area_fails():
    with pytest.raises(flow.FlowError):
        flow.route_figures(ROUTE, dict(FINAL, finish__design__core__area=0))


def test_metrics_files(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(ROUTE))
    assert flow.read_metrics(good) == ROUTE
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    listed = tmp_path / "listed.json"
    listed.write_text("[0]")
    for path in (tmp_path / "missing.json", garbled, listed):
        with pytest.raises(flow.FlowError):
            flow.read_metrics(path)


def test_corner_slack_is_the_worse_check(monkeypatch, tmp_path):
    # setup is the worse check at slow and hold at fast
    slacks = {"slow": (0.05, 0.29), "fast": (0.99, 0.12)}
    for name, metrics in (("5_2_route.json", ROUTE), ("6_report.json", FINAL)):
        (tmp_path / name).write_text(json.dumps(metrics))
    monkeypatch.setattr(flow, "tools", lambda: (tmp_path, tmp_path))
    monkeypatch.setattr(flow, "flow", lambda work, home: (tmp_path, tmp_path))
    monkeypatch.setattr(flow, "timing", lambda work, results, liberty, corner: slacks[corner])
    monkeypatch.setattr(flow, "power", lambda work, results, liberty: 0.004)
    figures = flow.figures(tmp_path)
    assert figures["slack_slow_ns"] == 0.05 and figures["slack_fast_ns"] == 0.12
    assert figures["setup_fast_ns"] == 0.99 and figures["hold_slow_ns"] == 0.29
    assert figures["track_logic_mw"] == 0.004


def test_missing_tools_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert "missing on PATH" in capsys.readouterr().err


def test_failed_run_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.run(["false"], tmp_path / "false.log")


# POWER

POWER = (Path(__file__).resolve().parent / "cases" / "flow_power.txt").read_text()


def test_known_power_report():
    assert flow.read_power(POWER) == pytest.approx(0.02254111)


def test_count_activity_follows_the_window():
    # 800 divided cycles in a window of two 1 MHz periods, one window every three
    assert flow.COUNT_TOGGLES == pytest.approx(800 / 3)


@pytest.mark.parametrize("old, new", [
    ("begin power\n", ""),
    ("2.254111e-05 100.0%", "2.254111e-04 100.0%"),
    ("2.254111e-05 100.0%", "2.25x111e-05 100.0%"),
    ("Total                1.489062e-05", "Total                -1.489062e-05"),
    ("end power", "Total                1.489062e-05 7.535503e-06 1.149910e-07 2.254111e-05 100.0%\nend power"),
    ("Total                1.489062e-05 7.535503e-06 1.149910e-07 2.254111e-05 100.0%\n", ""),
])
def test_damaged_power_report_fails(old, new):
    assert old in POWER
    with pytest.raises(flow.FlowError):
        flow.read_power(POWER.replace(old, new))


def test_track_logic_power_runs_the_flow_in_its_folder(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(flow, "tools", lambda: (tmp_path / "home", tmp_path / "lib"))
    monkeypatch.setattr(flow, "flow", lambda work, home: calls.append(("flow", work)) or (work / "results", None))
    monkeypatch.setattr(flow, "power", lambda work, results, liberty: calls.append(("power", liberty)) or 0.25)
    assert flow.track_logic_power(tmp_path / "track") == 0.25
    assert calls == [("flow", (tmp_path / "track").resolve()), ("power", tmp_path / "lib" / flow.TYPICAL)]
