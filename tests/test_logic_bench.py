import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("logic") / "bench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "logic" / "tb" / "offset_search_tb.sv"), str(ROOT / "logic" / "offset_search.sv")],
        check=True,
    )
    return image


def run(bench, params):
    return subprocess.run(
        ["vvp", "-n", str(bench), f"+params={CASES / params}"], capture_output=True, text=True, cwd=ROOT
    )


def test_gain_from_the_file_and_a_clean_run(bench):
    result = run(bench, "params_known.params")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "gain = 60" in lines
    assert "lsb_at_comparator_mv = 60" in lines
    assert "failed_checks = 0" in lines


@pytest.mark.parametrize(
    "params, message",
    [
        ("params_missing.params", "lacks one of"),
        ("params_garbled.params", "unreadable line"),
        ("params_twice.params", "given twice"),
        ("no_such.params", "cannot open"),
    ],
)
def test_bad_parameters_stop_the_bench(bench, params, message):
    result = run(bench, params)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "failed_checks" not in result.stdout
