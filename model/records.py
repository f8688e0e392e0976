#!/usr/bin/env python3
"""Records on the chain model: the fine gain law, IM3 against tone level and the bandwidth against vc.

Usage: python3 model/records.py PARAMS [PARAMS ...] FOLDER

Each PARAMS is a parameter file of the model (model/typ.params, or a params.txt
of the model bench at another corner). The runs go to FOLDER/NAME, where NAME
is the file's corner, and the figures are printed and written to
FOLDER/records.txt. Exits 1 when a run fails or a figure cannot be made.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
from characterise import check_log, model_card, read_params  # noqa: E402
from columns import MeasureError, read  # noqa: E402
from im3 import im3_dbc  # noqa: E402
from law import law_error  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "bomgain.osdi"
CORNER_VDD = {"typ": 1.2, "slow": 1.08, "cold": 1.08, "fast": 1.32}
TONE_LEVELS = [0.025, 0.05, 0.1, 0.2]
LAW_STEP = 0.001

FIXTURE = """\
.param vdd={vdd}
.csparam vdd={{vdd}}
vsupply vdd 0 {{vdd}}

* logic held at code 128, no rounding, calibrate low
vcal cal 0 0
vrnd rnd 0 0
vb7 b7 0 {{vdd}}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* 2 x 100 Ohm differential source with two tones, common mode copied from vcm
.param tone=0
ecm cm 0 vcm 0 1
vsigp sp1 cm dc 0 ac 0.5 sin(0 {{tone / 2}} 2.0e6)
vtwop sp sp1 dc 0 sin(0 {{tone / 2}} 2.1e6)
vsign sn1 cm dc 0 ac 0.5 180 sin(0 {{-tone / 2}} 2.0e6)
vtwon sn sn1 dc 0 sin(0 {{-tone / 2}} 2.1e6)
rsp sp inp 100
rsn sn inn 100

* gain control through 10 kOhm
.param control=0.55
vcontrol vcs 0 {{control}}
rvc vcs vc 10k

nchain vdd 0 inp inn vcm outp outn vc cal b7 b6 b5 b4 b3 b2 b1 b0 rnd bomgain_chain
cloadp outp 0 2p
cloadn outn 0 2p
{card}
"""

LAW = """\
.control
set wr_singlescale
set wr_vecnames
* results live in the constant plot, which every analysis can reach
let vc = vector({count})
let gain_db = vector({count})
let k = 0
let value = 0
while const.k < {count}
  let const.value = {start} + {step} * const.k
  alter vcontrol dc = $&const.value
  ac lin 1 2e6 2e6
  let const.vc[const.k] = const.value
  let const.gain_db[const.k] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let const.k = const.k + 1
end
setplot const
setscale vc
wrdata law gain_db
.endc
.end
"""

BANDWIDTH = """\
.control
set wr_singlescale
set wr_vecnames
* results live in the constant plot, which every analysis can reach
let vc = vector(11)
let bandwidth = vector(11)
let k = 0
let value = 0
while const.k < 11
  let const.value = 0.3 + 0.05 * const.k
  alter vcontrol dc = $&const.value
  ac dec 40 100k 1g
  let gdb = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac gain_low find gdb at=200k
  let cut = gain_low - 3
  meas ac f3db when gdb = cut fall = 1
  let const.vc[const.k] = const.value
  let const.bandwidth[const.k] = f3db
  let const.k = const.k + 1
end
setplot const
setscale vc
wrdata bandwidth bandwidth
.endc
.end
"""

TONES = """\
.control
set wr_singlescale
set wr_vecnames
* reset restores every alter, so both settings are parameters
alterparam control = {vc}
reset
ac lin 1 2e6 2e6
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let source = {level} / gain
alterparam tone = $&source
reset
tran 2n 22u 10u 2n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata tones vout
.endc
.end
"""


def run(folder, name, text):
    """Run one model deck in its own folder with the compiled model loaded."""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no such file (make model)")
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past 900 s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    check_log(name, log, done.returncode)
    return folder


def corner_of(path):
    """Corner named in the first lines of a parameter file."""
    for line in Path(path).read_text().splitlines()[:3]:
        for corner in CORNER_VDD:
            if f"the {corner} corner" in line:
                return corner
    raise MeasureError(f"{path}: no corner named in its first lines")


def records(path, folder):
    """Figures of one parameter file, as (name, value) pairs."""
    corner = corner_of(path)
    fixture = FIXTURE.format(vdd=CORNER_VDD[corner], card=model_card(read_params(path)))
    folder = Path(folder) / corner
    figures = []

    # law at 1 mV steps
    count = int(round(0.5 / LAW_STEP)) + 1
    done = run(folder, "law", f"gain law at 1 mV steps of vc, {corner}\n" + fixture + LAW.format(count=count, start=0.3, step=LAW_STEP))
    law = read(done / "law", ["vc", "gain_db"])
    if len(law["vc"]) != count:
        raise MeasureError(f"the law holds {len(law['vc'])} points, not {count}")
    error, slope = law_error(law["vc"], law["gain_db"])
    figures += [("law_error_db", error), ("law_slope_db_per_v", slope), ("gain_min_db", law["gain_db"][0]), ("gain_max_db", law["gain_db"][-1])]

    # bandwidth against vc
    done = run(folder, "bandwidth", f"bandwidth against vc, {corner}\n" + fixture + BANDWIDTH)
    bandwidth = read(done / "bandwidth", ["vc", "bandwidth"])
    for vc, value in zip(bandwidth["vc"], bandwidth["bandwidth"]):
        figures.append((f"bandwidth_mhz_vc{round(vc * 1000):04d}", value / 1e6))

    # IM3 against the tone level at the output, at both ends of vc
    for vc in (0.3, 0.8):
        for level in TONE_LEVELS:
            name = f"im3_vc{round(vc * 1000):04d}_{round(level * 1000):03d}mv"
            done = run(folder, name, f"IM3 at {level * 1000:g} mV per tone, vc {vc} V, {corner}\n" + fixture + TONES.format(vc=vc, level=level))
            tones = read(done / "tones", ["time", "vout"])
            dbc, weaker = im3_dbc(tones["time"], tones["vout"])
            figures += [(f"{name}_dbc", dbc), (f"{name}_tone_mv", 1000 * weaker)]
    return corner, figures


def main(arguments):
    if len(arguments) < 2:
        raise MeasureError("usage: records.py PARAMS [PARAMS ...] FOLDER")
    folder = Path(arguments[-1])
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for path in arguments[:-1]:
        corner, figures = records(path, folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{corner}: {name} is not finite")
            lines.append(f"{corner}.{name} = {value:.4f}")
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
