"""Each block's share of the input-referred noise, from an ngspice noise run.

Usage: python3 benches/post/noise_share.py FILE [INSTANCE]

FILE is the noise1 plot of a one-frequency noise analysis run with a summary
per point, written as an ASCII raw file. The device totals inside INSTANCE
(default xdut) are summed in power by the instance below it, and referred to
the input by the run's own gain. Prints noise_BLOCK_nv for each block, and
noise_outside_nv for devices outside INSTANCE.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from columns import MeasureError, run  # noqa: E402


def read_raw(path):
    """{name: value} of the one point in an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        finish = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points where one frequency is expected")
    names = [line.split("\t")[2] for line in lines[start:finish] if line.count("\t") >= 3]
    values = [line.split()[-1] for line in lines[finish + 1:] if line.strip()]
    if len(names) != count or len(values) != count:
        raise MeasureError(f"{path}: {len(names)} names and {len(values)} values where the header says {count}")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(number) and number >= 0 for number in numbers[1:]):
        raise MeasureError(f"{path}: a noise density is negative or not finite")
    return dict(zip(names, numbers))


def device_totals(table):
    """The per-device totals: onoise_ names of which no other name is a part."""
    devices = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: table[name] for name in devices
            if not any(name != other and name.startswith(other) and name[len(other)] in "_ " for other in devices)}


def shares(table, instance="xdut"):
    """{block: input-referred noise in V/rtHz}, summed in power over the block's devices."""
    if not {"inoise_spectrum", "onoise_spectrum"} <= table.keys():
        raise MeasureError("the run holds no inoise_spectrum or onoise_spectrum")
    if table["inoise_spectrum"] <= 0:
        raise MeasureError("the input-referred noise is zero")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    power = {}
    for name, density in device_totals(table).items():
        path = name.split(".")
        block = path[2][1:] if len(path) > 3 and path[1] == instance else "outside"
        power[block] = power.get(block, 0.0) + density ** 2
    if not power:
        raise MeasureError("the run holds no device noise; run noise with a summary per point")
    return {block: math.sqrt(total) / gain for block, total in power.items()}


def main(arguments):
    if len(arguments) not in (1, 2):
        raise MeasureError("usage: noise_share.py FILE [INSTANCE]")
    found = shares(read_raw(arguments[0]), *arguments[1:])
    for block, density in sorted(found.items()):
        print(f"noise_{block}_nv = {density * 1e9:.4f}")


if __name__ == "__main__":
    run(main, "noise_share")
