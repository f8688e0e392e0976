#!/usr/bin/env python3
"""Block characterisation of the chain at one corner, and the model against the transistors.

Usage: python3 model/characterise.py

Runs as the model bench of signoff/bomgain.toml, in $SIGNOFF_DIR with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Writes params.txt there and prints
gain_error_db, model_gain_db and transistor_gain_db. Exits 1 when a simulation
fails or a figure cannot be made.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract  # noqa: E402
from extract import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
COMPARE_VC = 0.55
CONTROL_POINTS = [0.3, 0.425, 0.55, 0.675, 0.8]
TONE_PEAK = 0.1

# transfer-curve spans of each input pin at each control point, so that the
# differential input reaches about three times the stage's input tone
VGA1_SPANS = [0.2, 0.05, 0.016, 0.0055, 0.0015]
VGA2_SPANS = [0.11, 0.055, 0.03, 0.018, 0.01]
FGA_SPAN = 0.055
SWEEP_STEPS = 16

# not parameters of the model, written for the readers of the file
DERIVED = ["x_cal", "eps1", "eps2", "vga1_gain_dc_cal"]

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (plot|vector)", re.I)
PRINT_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.I)


def assemble(deck, header, netlist, includes=(), settings=None):
    """The text of a block deck with the corner's header and cells included and its control variables set."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasureError(f"{deck}: no title line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    out += [f".include {path}" for path in includes]
    for line in lines[1:]:
        out.append(line)
        if line.strip().lower() == ".control":
            for name, value in (settings or {}).items():
                if isinstance(value, (list, tuple)):
                    out.append(f"set {name} = ( {' '.join(f'{item:.6g}' for item in value)} )")
                else:
                    out.append(f"set {name} = {value:.6g}")
    return "\n".join(out) + "\n"


def check_log(name, text, returncode):
    """Values printed as 'name = number'; a failed run or an error line raises."""
    if returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {returncode}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise MeasureError(f"{name}: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = PRINT_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_deck(name, text, folder, expect=()):
    """Run one deck in the folder; returns its printed values and fails on a missing one."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past 900 s") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    values = check_log(name, log, done.returncode)
    missing = [item for item in expect if item not in values]
    if missing:
        raise MeasureError(f"{name}: no value for {', '.join(missing)}")
    for item in expect:
        if not math.isfinite(values[item]):
            raise MeasureError(f"{name}: {item} is not finite")
    return values


def stage_points(folder, stage, count):
    """Gain and pole at 2 MHz and the transfer curve of a stage at each control point."""
    points = []
    for index in range(1, count + 1):
        frequency, gain = extract.read_response(Path(folder) / f"{stage}_ac_{index}")
        reference = extract.gain_at(frequency, gain)
        pole = extract.corner_frequency(frequency, gain)
        curve = extract.read(Path(folder) / f"{stage}_dc_{index}", ["v-sweep", "vi", "vo", "cm"])
        centre = min(range(len(curve["vi"])), key=lambda k: abs(curve["vi"][k]))
        points.append({"gain": extract.midband_gain(reference, pole), "pole": pole, "vi": curve["vi"], "vo": curve["vo"], "cm": curve["cm"][centre]})
    return points


def characterise(folder, header, netlist):
    """All block runs and fits at one corner; returns the parameters in SI units."""
    params = {}

    # gain control
    values = run_deck("control", assemble(DECKS / "control.sp", header, netlist), folder, ["vcm_v", "x_cal"])
    sweep = extract.read(Path(folder) / "control_x", ["v-sweep", "x"])
    law = extract.fit_control(sweep["v-sweep"], sweep["x"], divider=0.5)
    x_of = {}
    for vc in CONTROL_POINTS:
        index = min(range(len(sweep["v-sweep"])), key=lambda k: abs(sweep["v-sweep"][k] - vc))
        if abs(sweep["v-sweep"][index] - vc) > 1e-6:
            raise MeasureError(f"vc = {vc} is not a point of the control sweep")
        x_of[vc] = sweep["x"][index]
    x_points = [x_of[vc] for vc in CONTROL_POINTS]
    x_cal = values["x_cal"]
    params.update(divider=0.5, vmid=law["middle"], vstep=law["step"], x_low=law["low"], x_high=law["high"], x_sharp=law["sharpness"])
    params["vtap"] = extract.select_for(x_cal, law["middle"], law["step"], law["low"], law["high"], law["sharpness"])
    params["vcm_in"] = values["vcm_v"]

    # vga1 with the DAC and vga2 as its load
    settings = {"control_points": CONTROL_POINTS, "sweep_spans": VGA1_SPANS, "sweep_steps": [span / SWEEP_STEPS for span in VGA1_SPANS]}
    values = run_deck("vga1", assemble(DECKS / "vga1.sp", header, netlist, settings=settings), folder, ["en_vga1", "out_top", "out_bottom"])
    vga1 = stage_points(folder, "vga1", len(CONTROL_POINTS))
    params["en1"] = values["en_vga1"]
    calibration = extract.read(Path(folder) / "vga1_dc_cal", ["v-sweep", "vi", "vo", "cm"])
    gain_dc = extract.slope_at_zero(calibration["vi"], calibration["vo"])
    centre = min(range(len(calibration["vi"])), key=lambda k: abs(calibration["vi"][k]))
    params["vos"] = calibration["vo"][centre] / gain_dc - calibration["vi"][centre]
    params["dac_lsb"] = extract.dac_lsb(values["out_top"], values["out_bottom"], gain_dc)

    # vga2 at vga1's output levels, the FGA as its load
    levels = [point["cm"] for point in vga1]
    settings = {"control_points": CONTROL_POINTS, "input_levels": levels, "top_level": levels[-1], "sweep_spans": VGA2_SPANS, "sweep_steps": [span / SWEEP_STEPS for span in VGA2_SPANS]}
    values = run_deck("vga2", assemble(DECKS / "vga2.sp", header, netlist, settings=settings), folder, ["en_vga2"])
    vga2 = stage_points(folder, "vga2", len(CONTROL_POINTS))
    params["en2"] = values["en_vga2"]

    # fga and buffer at vga2's output level at mid control
    settings = {"input_level": vga2[CONTROL_POINTS.index(COMPARE_VC)]["cm"], "sweep_span": FGA_SPAN, "sweep_step": FGA_SPAN / SWEEP_STEPS}
    values = run_deck("fga_buffer", assemble(DECKS / "fga_buffer.sp", header, netlist, settings=settings), folder, ["out_cm", "en_fga"])
    params["out_cm"] = values["out_cm"]
    params["en3"] = values["en_fga"]
    late = {}
    for stage in ("fga", "buffer"):
        frequency, gain = extract.read_response(Path(folder) / f"{stage}_ac")
        pole = extract.corner_frequency(frequency, gain)
        late[stage] = {"gain": extract.midband_gain(extract.gain_at(frequency, gain), pole), "pole": pole}
    params.update(a_fga=late["fga"]["gain"], fp_fga=late["fga"]["pole"], a_buf=late["buffer"]["gain"], fp_buf=late["buffer"]["pole"])

    # stage laws and poles against x
    for number, points in ((1, vga1), (2, vga2)):
        k, eps_x, eps_xx = extract.fit_stage(x_points, [point["gain"] for point in points])
        params.update({f"k{number}": k, f"eps{number}_x": eps_x, f"eps{number}_xx": eps_xx})
        lfp = extract.fit_quadratic(x_points, [math.log(point["pole"]) for point in points])
        params.update({f"lfp{number}_0": lfp[0], f"lfp{number}_x": lfp[1], f"lfp{number}_xx": lfp[2]})

    # cubic terms over twice each stage's input tone for 100 mV tones at the output
    after_fga = params["a_fga"] * params["a_buf"]
    windows2 = [2 * TONE_PEAK / (point["gain"] * after_fga) for point in vga2]
    windows1 = [window / point["gain"] for window, point in zip(windows2, vga1)]
    h3 = {}
    for number, points, windows in ((1, vga1, windows1), (2, vga2, windows2)):
        h3[number] = [extract.cubic_term(point["vi"], point["vo"], window)[1] for point, window in zip(points, windows)]
        params.update(dict(zip((f"h3{number}_0", f"h3{number}_x", f"h3{number}_l"), extract.cubic_law(x_points, h3[number]))))
    window = 2 * TONE_PEAK / after_fga
    fga_curve = extract.read(Path(folder) / "fga_dc", ["v-sweep", "vi", "vf"])
    buffer_curve = extract.read(Path(folder) / "buffer_dc", ["vf", "vb"])
    params["h3_fga"] = extract.cubic_term(fga_curve["vi"], fga_curve["vf"], window)[1]
    params["h3_buf"] = extract.cubic_term(buffer_curve["vf"], buffer_curve["vb"], window * params["a_fga"])[1]

    # for the readers of the file
    for number in (1, 2):
        params[f"eps{number}"] = params[f"eps{number}_x"] * x_cal + params[f"eps{number}_xx"] * x_cal * x_cal
    params["x_cal"] = x_cal
    params["vga1_gain_dc_cal"] = gain_dc
    return params


def write_params(path, params, corner):
    """params.txt: one 'name value' line each, SI units, the model's parameters first."""
    lines = [f"# block parameters of the chain at the {corner} corner, written by model/characterise.py"]
    lines.append("# the DAC adds dac_lsb (code - 128 + rnd / 2) to the input, so a high output means that the trial code overcorrects and the search clears the bit")
    lines += [f"{name} {value:.6e}" for name, value in params.items() if name not in DERIVED]
    lines.append("# not parameters of the model: x at the calibration tap, each stage's eps there, vga1's DC gain there")
    lines += [f"{name} {params[name]:.6e}" for name in DERIVED]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters of a params.txt, derived ones left out."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: not a 'name value' line")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[0]} is not finite")
        if words[0] in params:
            raise MeasureError(f"{path}:{number}: {words[0]} is given twice")
        params[words[0]] = value
    return {name: value for name, value in params.items() if name not in DERIVED}


def model_card(params, name="bomgain_chain"):
    """The .model line of the compiled chain model."""
    return f".model {name} {name} " + " ".join(f"{key}={value:.9g}" for key, value in params.items())


def compare(folder, header, netlist, params):
    """(model gain, transistor gain) in dB at 2 MHz with vc at COMPARE_VC."""
    text = assemble(DECKS / "chain_model.sp", header, netlist).replace("\n.control", "\n" + model_card(params) + "\n.control", 1)
    model = run_deck("chain_model", text, folder, ["model_gain_db"])["model_gain_db"]
    includes = [ROOT / "circuits" / "bomgain_core.sp", ROOT / "benches" / "core_fixture.sp"]
    text = assemble(DECKS / "chain_transistor.sp", header, netlist, includes=includes)
    transistor = run_deck("chain_transistor", text, folder, ["transistor_gain_db"])["transistor_gain_db"]
    return model, transistor


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; run the model bench through signoff") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    params = characterise(folder, header, netlist)
    write_params(folder / "params.txt", params, corner)
    model, transistor = compare(folder, header, netlist, read_params(folder / "params.txt"))
    print(f"model_gain_db = {model:.4f}")
    print(f"transistor_gain_db = {transistor:.4f}")
    print(f"gain_error_db = {abs(model - transistor):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
