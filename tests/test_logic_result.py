import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "logic"))

from bench_result import ResultError, failures  # noqa: E402


def run(bench, reset):
    return subprocess.run(
        [sys.executable, str(ROOT / "logic" / "bench_result.py"), str(CASES / bench), str(CASES / reset)],
        capture_output=True,
        text=True,
    )


def test_known_total():
    # 3 failed checks in the bench, 1 in the reset test and 40 unknown samples
    total, listed = failures(CASES / "logic_bench.log", CASES / "logic_reset.log")
    assert total == 44
    assert len(listed) == 5


def test_logs_are_not_interchangeable():
    # the bench log has no unknown_outputs line
    with pytest.raises(ResultError, match="unknown_outputs"):
        failures(CASES / "logic_reset.log", CASES / "logic_bench.log")


def test_prints_misses_and_failures():
    result = run("logic_bench.log", "logic_reset.log")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[-1] == "failures = 44"
    assert sum(line.startswith("miss ") for line in lines) == 4


@pytest.mark.parametrize(
    "bench, reset, message",
    [
        ("logic_bench_truncated.log", "logic_reset.log", "did not finish"),
        ("logic_bench_twice.log", "logic_reset.log", "given twice"),
        ("logic_bench_garbled.log", "logic_reset.log", "not a count"),
        ("logic_bench.log", "logic_reset_fatal.log", "FATAL"),
        ("logic_bench.log", "no_such.log", "no_such.log"),
    ],
)
def test_bad_logs_fail(bench, reset, message):
    result = run(bench, reset)
    assert result.returncode == 1
    assert "failures" not in result.stdout
    assert message in result.stderr
