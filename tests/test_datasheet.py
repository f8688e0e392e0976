import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError, Entry, Row  # noqa: E402


def row(name, minimum=None, maximum=None, corners=("typ", "slow", "cold", "fast"), samples=0, stretch=False, unit="dB"):
    return Row(name, f"bench.{name}", "", unit, minimum, maximum, tuple(corners), samples, stretch)


def entry(where, value):
    return Entry("r", where, value, "dB", "schematic")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    (folder / "cells" / "vga1").mkdir(parents=True)
    return folder


# worst of a row

def test_worst_under_a_max_is_the_largest_in_both_orders():
    low, high = entry("typ", -2.0), entry("fast", -0.19)
    assert datasheet.worst_entry(row("r", maximum=0), [low, high]) is high
    assert datasheet.worst_entry(row("r", maximum=0), [high, low]) is high


def test_worst_under_a_min_is_the_smallest_in_both_orders():
    low, high = entry("slow", 38.7), entry("typ", 40.8)
    assert datasheet.worst_entry(row("r", minimum=40), [low, high]) is low
    assert datasheet.worst_entry(row("r", minimum=40), [high, low]) is low


def test_worst_without_a_limit_is_the_largest_magnitude_in_both_orders():
    negative, positive = entry("typ", -314.0), entry("fast", 120.0)
    assert datasheet.worst_entry(row("r"), [negative, positive]) is negative
    assert datasheet.worst_entry(row("r"), [positive, negative]) is negative


def test_worst_between_two_limits_is_the_nearest_edge_in_both_orders():
    near_top, near_bottom = entry("typ", 9.0), entry("slow", 1.5)
    assert datasheet.worst_entry(row("r", minimum=1, maximum=10), [near_top, near_bottom]) is near_bottom
    assert datasheet.worst_entry(row("r", minimum=1, maximum=10), [near_bottom, near_top]) is near_bottom


# table lines

def test_summary_known_answer():
    entries = [entry("typ", 40.84), entry("slow", 38.73), entry("cold", 41.04), entry("fast", 41.43)]
    cells = datasheet.summarize(row("gain_top", minimum=40), entries, "fail", "schematic, vga1 extracted")
    assert cells[1:] == ["at least 40 dB", "40.84 dB", "38.73 dB, slow", "schematic, vga1 extracted", "open"]


def test_summary_of_samples_takes_the_worst_typical_and_counts_the_missing():
    entries = [entry("typ sample 1", 24.5), entry("typ sample 2", 23.1), entry("slow sample 1", 26.0)]
    cells = datasheet.summarize(row("span", maximum=25, samples=2, corners=("typ", "slow")), entries, "fail", "x")
    assert cells[2] == "24.5 dB, worst of 2 samples"
    assert cells[3] == "26 dB, slow sample 1 (1 of 4 runs gave no value)"


def test_points_of_at_known_answer():
    points = datasheet.at_points({"temp": 85, "vdd": [1.08, 1.2, 1.32]}, "hot", "c.toml")
    assert points == ("temp=85 vdd=1.08", "temp=85 vdd=1.2", "temp=85 vdd=1.32")
    assert datasheet.at_points({"vdd": 1.08, "temp": -20}, "cold", "c.toml") == ("vdd=1.08 temp=-20",)
    assert datasheet.at_points(None, "plain", "c.toml") == ()


@pytest.mark.parametrize("at", [{}, {"vdd": []}, {"vdd": "high"}, {"temp": [85, True]}, "temp=85"])
def test_garbled_at_fails(at):
    with pytest.raises(DatasheetError, match="row hot"):
        datasheet.at_points(at, "hot", "c.toml")


def test_points_with_samples_fail():
    spec = {"name": "hot", "figure": "ac.range", "at": {"temp": 85}, "samples": 5}
    with pytest.raises(DatasheetError, match="samples at the points"):
        datasheet.make_row(spec, ["typ"], "c.toml")
    assert datasheet.make_row({"name": "hot", "figure": "ac.range", "at": {"temp": 85}}, ["typ"], "c.toml").points == ("temp=85",)


def test_summary_of_points_is_not_typical_and_counts_the_missing_in_both_orders():
    hot = Row("hot", "ac.range", "", "dB", 40, None, ("typ", "slow"), 0, False, ("temp=85 vdd=1.08", "temp=85 vdd=1.2"))
    low, high = entry("typ temp=85 vdd=1.08", 39.58), entry("slow temp=85 vdd=1.2", 41.79)
    for entries in ([low, high], [high, low]):
        cells = datasheet.summarize(hot, entries, "fail", "x")
        assert cells[2] == "not run at the typical point"
        assert cells[3] == "39.58 dB, typ temp=85 vdd=1.08 (2 of 4 runs gave no value)"
        assert cells[5] == "open"


def test_summary_of_points_at_one_corner_is_not_typical_only():
    hot = Row("hot", "ac.range", "", "dB", 40, None, ("fast",), 0, False, ("temp=85 vdd=1.08",))
    cells = datasheet.summarize(hot, [entry("fast temp=85 vdd=1.08", 38.06)], "fail", "x")
    assert cells[2:4] == ["not run at the typical point", "38.06 dB, fast temp=85 vdd=1.08"]


def test_summary_without_values_is_open_and_not_hidden():
    cells = datasheet.summarize(row("cycles", maximum=128, unit="cycles"), [], "error", "x")
    assert cells[1:] == ["at most 128 cycles", "not measured", "not measured", "no value from the bench bench", "open, not measured"]


def test_figures_of_another_run_leave_the_row_open():
    cells = datasheet.summarize(row("supply", maximum=1.6, corners=("typ",), unit="mA"), [entry("typ", 1.5)], "error", "x", elsewhere=True)
    assert cells[2:] == ["1.5 mA", "typical only", "x", "open, not measured in the sign-off run"]


def test_figures_of_a_sim_folder_fill_a_row_that_the_run_lacks(run_folder, tmp_path):
    sim = tmp_path / "sim" / "spec"
    sim.mkdir(parents=True)
    (sim / "values.csv").write_text("row,where,value,unit,netlist\ncycles,typ,99,cycles,schematic\n")
    (sim / "startup").mkdir()
    run = datasheet.open_folder(run_folder / "spec", "bomgain.toml")
    other = datasheet.open_folder(sim, "bomgain.toml")
    lines = datasheet.table_lines([row("cycles", maximum=128, unit="cycles")], [run, other], {"cycles": "error"})
    assert lines[0][2:] == ["99 cycles", "not measured", "schematic, a signoff sim of the startup bench", "open, not measured in the sign-off run"]


def test_met_row_and_stretch_row():
    assert datasheet.summarize(row("a", maximum=0), [entry("typ", -1.0)], "pass", "x")[5] == "met"
    assert datasheet.summarize(row("b", minimum=50, stretch=True), [entry("typ", 42.0)], None, "x")[5] == "stretch, reported"


def test_table_from_a_run_folder(run_folder):
    run = datasheet.open_folder(run_folder / "spec", "bomgain.toml")
    assert run.label == "the signoff run of bomgain.toml"
    assert run.source == "schematic, vga1 extracted"
    statuses = datasheet.read_report(run_folder / "report.json")
    lines = datasheet.table_lines([row("gain_top", minimum=40), row("cycles", maximum=128)], [run], statuses)
    assert lines[0][2:4] == ["40.8 dB", "38.7 dB, slow"]
    assert lines[1][5] == "open, not measured"


def test_model_and_logic_rows_name_their_own_source(run_folder):
    run = datasheet.open_folder(run_folder / "spec", "bomgain.toml")
    statuses = datasheet.read_report(run_folder / "report.json")
    model_row = Row("gain_top", "model.gain_top", "", "dB", 40, None, ("typ", "slow", "cold", "fast"), 0, False)
    logic_row = Row("gain_top", "logic.gain_top", "", "dB", 40, None, ("typ", "slow", "cold", "fast"), 0, False)
    plain_row = row("gain_top", minimum=40)
    model, logic, plain = datasheet.table_lines([model_row, logic_row, plain_row], [run], statuses)
    assert model[4] == "model against the transistors (schematic, vga1 extracted)"
    assert logic[4] == "RTL in Icarus"
    assert plain[4] == "schematic, vga1 extracted"


def test_command_figures_do_not_count_as_a_second_netlist(tmp_path):
    folder = tmp_path / "sim"
    folder.mkdir()
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "gain_top,typ,40.8,dB,schematic\nlogic_bench,typ,0,,configured\n")
    assert datasheet.open_folder(folder, "bomgain.toml").source == "schematic"
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "gain_top,typ,40.8,dB,schematic\ngain_top,slow,38.7,dB,layout\n")
    with pytest.raises(DatasheetError, match="more than one netlist"):
        datasheet.open_folder(folder, "bomgain.toml")


def test_row_without_a_verdict_fails(run_folder):
    run = datasheet.open_folder(run_folder / "spec", "bomgain.toml")
    with pytest.raises(DatasheetError, match="no verdict on row unknown"):
        datasheet.table_lines([row("unknown", maximum=1)], [run], {"gain_top": "pass"})


# garbled and missing inputs

@pytest.mark.parametrize("name, message", [
    ("garbled_values.csv", "'forty' is not a number"),
    ("short_values.csv", "4 fields where the header has 5"),
    ("wrong_header_values.csv", "the header is not"),
    ("absent_values.csv", "no such file"),
])
def test_bad_values_fail(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(CASES / name)


def test_report_without_verdicts_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {}}')
    with pytest.raises(DatasheetError, match="no spec verdicts"):
        datasheet.read_report(tmp_path / "report.json")


def test_missing_curve_data_fails_with_its_path(run_folder):
    run = datasheet.open_folder(run_folder / "spec", "bomgain.toml")
    with pytest.raises(DatasheetError, match=r"no law.dat at typ \(searched .*ac/typ/law.dat\)"):
        datasheet.make_curves([run], run_folder, plots=False)


def test_script_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), "--run", str(tmp_path / "none"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "datasheet: " in result.stderr and "no such folder" in result.stderr
    assert not (tmp_path / "datasheet_table.rst").exists()


# startup waveform

def test_crossings_known_answer():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.8, 0.0, 0.4, 1.2]
    assert datasheet.rising_crossing(time, values, 0.6) == pytest.approx(0.75)
    assert datasheet.rising_crossing(time, values, 0.6, last=True) == pytest.approx(3.25)


def test_crossing_that_never_happens_fails():
    with pytest.raises(DatasheetError, match="never rises"):
        datasheet.rising_crossing([0.0, 1.0, 2.0], [1.0, 0.5, 0.0], 0.6)


def test_startup_caption_from_the_case(run_folder):
    for corner in datasheet.CORNER_ORDER:
        law = run_folder / "spec" / "ac" / corner / "law.dat"
        law.parent.mkdir(parents=True, exist_ok=True)
        law.write_text(" vc gain_db\n 0.3 -2.0\n 0.55 19.0\n 0.8 40.8\n")
    response = run_folder / "spec" / "ac" / "typ"
    shutil.copy(response / "response_max.dat", response / "response_min.dat")
    run = datasheet.open_folder(run_folder / "spec", "bomgain.toml")
    text = datasheet.make_curves([run], run_folder, plots=False)
    # reset pulses near 1 us while the supply ramps and releases at 3.5 us; ready crosses 0.6 V at 5.33 us
    assert "releases at 3.5 us and ready rises at 5.3 us" in text
    assert "From the signoff run of bomgain.toml (schematic, vga1 extracted)" in text


def test_table_says_that_it_is_generated():
    text = datasheet.table_rst([("Rows", [["a", "at most 1 dB", "0.5 dB", "0.7 dB, slow", "schematic", "met"]])], "build/run")
    assert text.startswith(".. generated by doc/datasheet.py from build/run")
    assert "   * - a\n     - at most 1 dB\n     - 0.5 dB\n     - 0.7 dB, slow\n     - schematic\n     - met\n" in text


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(DatasheetError, match="no spec verdicts"):
        datasheet.read_report(tmp_path / "report.json")


def test_garbled_curve_data_fails(run_folder):
    for corner in datasheet.CORNER_ORDER:
        law = run_folder / "spec" / "ac" / corner / "law.dat"
        law.parent.mkdir(parents=True, exist_ok=True)
        law.write_text(" vc gain_db\n 0.3 -2.0\n 0.55 nineteen\n 0.8 40.8\n")
    run = datasheet.open_folder(run_folder / "spec", "bomgain.toml")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.make_curves([run], run_folder, plots=False)
