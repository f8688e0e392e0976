import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from figures import FigureError, count_violations, read_slacks  # noqa: E402


def run(slack, report, metrics):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"), str(CASES / slack), str(CASES / report), str(CASES / metrics)],
        capture_output=True,
        text=True,
    )


def test_slacks_by_name_whatever_the_order():
    slacks = read_slacks(CASES / "flow_slack.txt")
    assert slacks == {
        "setup_slack_slow_ns": pytest.approx(149.9586),
        "hold_slack_slow_ns": pytest.approx(0.3819),
        "setup_slack_fast_ns": pytest.approx(12.5),
        "hold_slack_fast_ns": pytest.approx(-0.0421),
    }


def test_violations_listed_and_counted():
    assert count_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.json") == 2
    assert count_violations(CASES / "flow_route_clean.rpt", CASES / "flow_route_clean.json") == 0


def test_prints_figures():
    result = run("flow_slack.txt", "flow_route_drc.rpt", "flow_route.json")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "setup_slack_slow_ns = 149.9586",
        "hold_slack_slow_ns = 0.3819",
        "setup_slack_fast_ns = 12.5000",
        "hold_slack_fast_ns = -0.0421",
        "route_violations = 2",
    ]


@pytest.mark.parametrize(
    "slack, report, metrics, message",
    [
        ("flow_slack_missing.txt", "flow_route_clean.rpt", "flow_route_clean.json", "missing setup_slack_fast_ns"),
        ("flow_slack_unconstrained.txt", "flow_route_clean.rpt", "flow_route_clean.json", "no timed slack"),
        ("flow_slack_garbled.txt", "flow_route_clean.rpt", "flow_route_clean.json", "unparsed line"),
        ("flow_slack.txt", "flow_route_drc.rpt", "flow_route_clean.json", "counts 0"),
        ("flow_slack.txt", "flow_route_clean.rpt", "flow_route.json", "lists 0"),
        ("flow_slack.txt", "flow_route_garbled.rpt", "flow_route_clean.json", "no violation entries"),
        ("flow_slack.txt", "flow_route_clean.rpt", "flow_route_unfinished.json", "no final"),
        ("flow_slack.txt", "no_such.rpt", "flow_route_clean.json", "no_such.rpt"),
    ],
)
def test_bad_inputs_fail(slack, report, metrics, message):
    result = run(slack, report, metrics)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_garbled_metrics_fail():
    with pytest.raises(FigureError, match="Expecting value"):
        count_violations(CASES / "flow_route_clean.rpt", CASES / "flow_route_garbled.rpt")
