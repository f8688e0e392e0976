import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import records  # noqa: E402
from extract import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_log_values_and_errors():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nen_vga1 = 1.09e-08\nout_top = -1.78e-01\n"
    values = characterise.check_log("deck", log, 0)
    assert values == {"en_vga1": pytest.approx(1.09e-8), "out_top": pytest.approx(-0.178)}
    with pytest.raises(MeasureError):
        characterise.check_log("deck", log + "Error: no such vector gain\n", 0)
    with pytest.raises(MeasureError):
        characterise.check_log("deck", log + "doAnalyses: TRAN:  Timestep too small\n", 0)
    with pytest.raises(MeasureError):
        characterise.check_log("deck", log, 1)


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    params = {"k1": 1.96, "eps1_x": -0.1, "dac_lsb": 1.9e-4, "x_cal": 0.57, "eps1": 0.05, "eps2": 0.1, "vga1_gain_dc_cal": 7.4}
    characterise.write_params(path, params, "typ")
    text = path.read_text()
    assert text.startswith("# ") and "written by model/characterise.py" in text.splitlines()[0]
    assert "x_cal 5.700000e-01" in text
    # derived names stay in the file and out of the model card
    assert characterise.read_params(path) == pytest.approx({"k1": 1.96, "eps1_x": -0.1, "dac_lsb": 1.9e-4})
    assert characterise.model_card({"k1": 1.96}) == ".model bomgain_chain bomgain_chain k1=1.96"


def test_params_case_file():
    params = characterise.read_params(CASES / "model_params.txt")
    assert params["k1"] == pytest.approx(1.957624)
    assert params["dac_lsb"] == pytest.approx(1.891255e-4)
    assert "x_cal" not in params


@pytest.mark.parametrize("text", ["k1 1.9 2.0\n", "k1 one\n", "k1 nan\n", "k1 1.9\nk1 2.0\n"])
def test_garbled_params_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text("# generated\n" + text)
    with pytest.raises(MeasureError):
        characterise.read_params(path)


def test_missing_params_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.read_params(tmp_path / "absent.txt")


def test_assemble_includes_and_settings(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("block deck\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = characterise.assemble(deck, "h.spice", "c.spice", includes=["core.sp"], settings={"points": [0.3, 0.55], "level": 0.62})
    lines = text.splitlines()
    assert lines[:4] == ["block deck", ".include h.spice", ".include c.spice", ".include core.sp"]
    assert lines[lines.index(".control") + 1 :][:2] == ["set points = ( 0.3 0.55 )", "set level = 0.62"]
    deck.write_text(".include elsewhere\n")
    with pytest.raises(MeasureError):
        characterise.assemble(deck, "h.spice", "c.spice")


def test_bench_outside_signoff_fails():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py")], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and done.stdout == ""


def test_records_corner_of(tmp_path):
    assert records.corner_of(CASES / "model_params.txt") == "typ"
    path = tmp_path / "params.txt"
    path.write_text("# no corner\nk1 1.9\n")
    with pytest.raises(MeasureError):
        records.corner_of(path)


def test_records_without_arguments_fails():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "records.py")], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


def test_model_defaults_are_the_typical_parameters():
    text = (ROOT / "model" / "bomgain.va").read_text()
    defaults = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([-+0-9.eE]+)", text)}
    typical = characterise.read_params(ROOT / "model" / "typ.params")
    assert set(typical) <= set(defaults)
    for name, value in typical.items():
        assert defaults[name] == pytest.approx(value, rel=1e-5, abs=1e-12), name
