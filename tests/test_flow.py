# Flow report readers

import shutil
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.log").read_text()


def logs_folder(tmp_path, route=CASES / "flow_route.json", finish=CASES / "flow_finish.json"):
    for source, name in ((route, "5_2_route.json"), (finish, "6_report.json")):
        if source is not None:
            shutil.copy(source, tmp_path / name)
    return tmp_path


def test_slacks_of_a_typed_log():
    slacks = run.read_slacks(TIMING)
    assert slacks["slow", "setup"] == pytest.approx(2.739474)
    assert slacks["slow", "hold"] == pytest.approx(0.784409)
    assert slacks["fast", "setup"] == pytest.approx(2.888541)
    assert slacks["fast", "hold"] == pytest.approx(0.226321)
    assert run.worst(slacks, "setup") == pytest.approx(2.739474)
    assert run.worst(slacks, "hold") == pytest.approx(0.226321)
    assert run.constraint_warnings(TIMING) == []


@pytest.mark.parametrize("slow, fast", [(0.3, -0.1), (-0.1, 0.3)])
def test_worst_is_the_lower_corner_in_either_order(slow, fast):
    slacks = {("slow", "setup"): slow, ("fast", "setup"): fast}
    assert run.worst(slacks, "setup") == -0.1


def test_worst_slack_of_a_log_in_either_order():
    swapped = TIMING.replace("slack slow", "slack other").replace("slack fast", "slack slow")
    swapped = swapped.replace("slack other", "slack fast")
    slacks = run.read_slacks(swapped)
    assert run.worst(slacks, "setup") == pytest.approx(2.739474)
    assert run.worst(slacks, "hold") == pytest.approx(0.226321)
    assert slacks["fast", "hold"] == pytest.approx(0.784409)


@pytest.mark.parametrize(
    "old, new",
    [
        ("slack fast hold 0.2263211904166878\n", ""),
        ("slack slow setup 2.739474058472562", "slack slow setup 2.7x"),
        ("slack slow setup 2.739474058472562", "slack slow setup INF"),
        ("slack slow setup 2.739474058472562", "slack slow setup 1e+30"),
        ("slack slow setup 2.739474058472562", "slack slow setup nan"),
        ("slack slow hold 0.7844086713305657", "slack slow hold 0.78 ns"),
        ("slack fast hold 0.2263211904166878", "slack slow hold 0.2263211904166878"),
        (" time 1ns", " time 1ps"),
    ],
)
def test_a_garbled_slack_fails(old, new):
    text = TIMING.replace(old, new)
    assert text != TIMING
    with pytest.raises(run.FlowError):
        run.read_slacks(text)


def test_an_empty_log_fails():
    with pytest.raises(run.FlowError):
        run.read_slacks("")


def test_check_setup_warnings_are_returned():
    warning = "Warning: There are 2 unconstrained endpoints.\n  done\n  win\n"
    text = TIMING.replace("check_setup end", warning + "check_setup end")
    assert run.constraint_warnings(text) == ["Warning: There are 2 unconstrained endpoints.", "  done", "  win"]


def test_a_cut_check_setup_section_fails():
    with pytest.raises(run.FlowError):
        run.constraint_warnings(TIMING.replace("check_setup end\n", ""))


def test_violations_of_typed_metrics(tmp_path):
    counts = run.read_violations(logs_folder(tmp_path))
    assert counts == {
        "drc_violations": 3,
        "antenna_violations": 1,
        "slew_violations": 5,
        "cap_violations": 0,
        "fanout_violations": 7,
    }
    assert sum(counts.values()) == 16


@pytest.mark.parametrize("missing", ["route", "finish"])
def test_a_missing_metrics_file_fails(tmp_path, missing):
    with pytest.raises(run.FlowError):
        run.read_violations(logs_folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize(
    "old, new",
    [
        ('"detailedroute__route__drc_errors": 3,', ""),
        ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": "3",'),
        ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": -1,'),
        ('"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": null,'),
        ('"detailedroute__antenna__violating__nets": 1,', '"detailedroute__antenna__violating__nets": 1.5,'),
        ("}", ""),
    ],
)
def test_garbled_route_metrics_fail(tmp_path, old, new):
    text = (CASES / "flow_route.json").read_text()
    assert old in text
    garbled = tmp_path / "route.json"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(run.FlowError):
        run.read_violations(logs_folder(tmp_path, route=garbled))
