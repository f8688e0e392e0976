# bomgain

bomgain is an IF variable-gain amplifier for the low-IF Bluetooth LE receiver of
a wearable patch, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C).
Its gain follows the control voltage vc linearly in dB. Two
linearized-transconductance VGA stages set the gain, a resistor-loaded
fixed-gain stage adds gain, and NMOS source followers drive the 2 pF loads.
At start-up the block cancels its own output offset at maximum gain with a
comparator, an 8-bit current DAC and a successive-approximation search written
in SystemVerilog.

```
             vcm                                 vc      iref      clk
              ^                                  |        |         |
 inp/inn --> [vga1] --> [vga2] --> [fga] --> [buffer] --> outp/outn (2 pF)
              ^   ^        ^         ^           |
              |   |        |     [gm_bias]  [comparator]
              |   +-- [offset_dac] <---+         |
              |                        +--- offset_search (SV) <-- [por]
        [gain_control] Ib(1+x), Ib(1-x) to vga1 and vga2
        [bias] iref mirrors, reference ladder, vcm
```

Each VGA stage has a Gm quad and a load quad of four matched NMOS each, built
from the same finger at the same density, and each quad reaches the output
through NMOS cascodes. The lower gates of each quad take the signal shifted by
an rppd string that carries Ib(1+x) or Ib(1-x), so the stage gain follows
(1+x)/(1-x), and the load string is tapped at the output node. The gain
controller forces vc/2 less a reference tap across a degenerated pair inside a
local feedback loop, so x is a resistor ratio, and the pair's tail clamps x
near +-0.62 outside the control range. vga1 is drawn in Magic (`layout/`) and
every bench simulates it extracted.

## Calibration

After power-up, and again after any supply dip that trips the power-on reset,
the block calibrates before it raises ready. The reset holds until vdd is
above about 1.0 V and the reference tap has settled, in whichever order the
supply and IREF arrive, then 2 us more. offset_search then forces the gain to
its maximum through the calibration tap, waits 17 cycles, and decides each of
the eight DAC bits by a majority of nine comparisons after one settling cycle,
then switches on the half-LSB cell, releases the tap and raises ready (99
cycles in all). The driver must hold inp - inn at zero at its normal common
mode from power-up until ready is high, and again from a dip until ready
returns.

## Results

The figures below come from the sign-off benches of `signoff/bomgain.toml`
(`signoff run`, and `signoff sim` of the startup bench), run on this commit
with vga1 extracted from its drawn layout and every other block on its
schematic. Typical is tt, 1.20 V, 27 C. The worst corner is taken over typ,
slow (ss, 1.08 V, 85 C), cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V,
-20 C), and over five mismatch samples where the row has them. Rows not met
stand in `signoff/pending` with their cause. vga1's own configuration,
`signoff/vga1.toml`, ends SIGNOFF PASS: zero DRC errors, LVS match, the
stage gain row met extracted (15.95 dB worst, slow, limit 15 dB) and its
planted layout fault caught.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| gain at vc = 0.3 V (gain_min_control) | at most 0 dB | -2.01 dB | -0.19 dB, fast | met |
| gain at vc = 0.8 V (gain_max_control) | at least 40 dB | 40.84 dB | 38.73 dB, slow | open at slow |
| gain law error (gain_law_error) | at most 1.5 dB | 1.16 dB | 1.39 dB, slow | met |
| -3 dB bandwidth at vc = 0.8 V (bandwidth) | at least 10 MHz | 10.4 MHz | 6.47 MHz, slow | open at slow |
| IM3 at vc = 0.3 V (im3_min_gain) | at most -40 dBc | -34.2 dBc | -26.8 dBc, cold | open |
| IM3 at vc = 0.8 V (im3_max_gain) | at most -40 dBc | -59.7 dBc | -57.1 dBc, slow | met |
| input noise at 2 MHz, vc = 0.8 V (input_noise) | at most 15 nV/rtHz | 11.44 nV/rtHz | 16.28 nV/rtHz, slow | open at slow |
| offset after calibration (offset_calibrated) | at most 25 mV | 2.2 mV (typ sample 2; the other samples not yet recorded) | 9.0 mV on slow sample 1; the other corners not yet recorded | see below |
| calibration cycles (calibration_cycles) | at most 128 | 99 (typ sample 2) | 98 on slow sample 1; the other corners not yet recorded | see below |
| offset before calibration (offset_uncalibrated) | reported | 314 mV (worst of 5 samples) | 336 mV, fast sample 1 | reported |
| supply current after calibration (supply_current) | at most 1.6 mA | 1.67 mA (operating point, see below) | typical only | open |
| tone gain through the whole circuit (function_typical) | at least 40 dB | not yet recorded | typical only | see below |
| tone gain through the whole circuit (function) | at least 40 dB | not yet recorded | not yet recorded, 38.7 dB expected at slow from the ac bench | open at slow |
| phase margin of the control loop (control_loop_stability) | at least 45 deg | 51.5 deg | 46.8 deg, fast | met |
| constant-gm bias start-up, 1 us ramp (gm_bias_startup) | at most 2 us | 0 us | 0 us | met |
| model against transistors (model_agreement) | at most 0.5 dB | not built | | open |
| logic bench and flow (logic_*) | | not built | | open |
| gain range (gain_range, stretch) | at least 50 dB | 42.9 dB | 41.6 dB, fast | reported |
| calibrate high against low at vc = 0.8 V, vc source 10 kOhm and 0 Ohm (cal_gain_match, project) | at most 0.1 dB | 0.057 dB | 0.070 dB, fast | met |
| gain at vc = 0.8 V, upper bound (gain_top_window, project) | at most 42.5 dB | 40.84 dB | 41.43 dB, fast | met |
| DAC span referred to the input, smaller side (dac_span, project) | at least 20 mV | 23.09 mV (worst of 5 samples) | 21.62 mV, cold sample 2 | met |
| DAC span referred to the input, larger side (dac_span_max, project) | at most 25 mV | 25.56 mV (worst of 5 samples) | 25.99 mV, slow sample 4 | open |
| largest gain for vc from 0 V to vdd (gain_beyond_range, project) | at most 46 dB | 44.14 dB | 44.75 dB, fast | met |
| falling steps of the gain over vc 0 V to vdd (gain_monotonic, project) | 0 | 0 | 0 | met |
| vcm movement under 1 uA (vcm_load, project) | at most 10 mV | 4.7 mV | 6.2 mV, slow | met |
| vga1 output common-mode shift over vc (cm_shift_vga1, project) | at most 20 mV | 4.8 mV | 18.0 mV, fast | met |
| vga2 output common-mode shift over vc (cm_shift_vga2, project) | at most 20 mV | 3.6 mV | 18.8 mV, slow | met |
| FGA load drop shift over vc (cm_shift_fga, project) | at most 20 mV | 0.30 mV | 1.75 mV, slow | met |

The noise bench also prints the rms noise at the comparator's latch input
while calibrating, from .noise (the transient devices are silent, so this is
an estimate): 32 mV at typ and 27 to 33 mV over the corners, 2.2 to 2.9 mV
referred to the chain output.

The startup bench powers the whole circuit up on a 5 us supply ramp. The
power-on reset releases at about 6.4 us, the search runs with the logic in
Icarus, and ready rises at 56 us at the typical corner (one run of the bench
before the final stages). With vga1 extracted a startup run takes more than
ten CPU minutes, and the startup runs of this version had not finished when
this table was written, so the startup rows above are either not yet
recorded or taken from the run named. The supply current is from an
operating point of bomgain_core at typ with the DAC at mid code and the
comparator off, the state after ready; typ sample 2 of the startup bench
gave 1.64 mA. Slow sample 1 of the startup bench gave a tone gain of
39.4 dB. CI's own run of `make check` gives every figure.

## Commands

The main job, the typical-corner figures of the whole circuit, one bench after
another:

    make typical

The tests (measurement scripts, then the layout and the whole sign-off of
every configuration in signoff/, then the open items):

    make check

`make layout` builds vga1's layout into build/layout, and `make crossings`
runs each block's shortest bench at the crossings of the corners outside CI
(results in doc/crossings.rst).

`make check` is what CI runs through `.ci/run`. It needs ngspice, Icarus
Verilog, Magic, KLayout, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool, which judges every bench against
the specification's limits. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off. `SIGNOFF OPEN` means that every miss stands in
`signoff/pending`, which CI prints.

CI's time for this version was not measured in this session. With vga1
extracted, each of the 24 startup runs takes more than ten CPU minutes, so
`.ci/run` is expected to take about an hour on 8 cores, beyond the 30 minutes
aimed at. The previous version took 8 minutes 53 seconds with every block on
its schematic and a search of one comparison a bit.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, and the two top levels `bomgain_core` (analog blocks, DAC code as ports) and `bomgain` (with the logic) |
| logic | `offset_search.sv`, run inside ngspice through d_cosim and Icarus |
| layout | `vga1.tcl`, the Magic script that draws vga1 from the kit's generators, and the scripts that add the EXTBlock layer and draw doc/vga1_layout.png |
| benches | the sign-off decks (ac, im3, noise, offset, loop, gm_bias, clamp, vcm, startup, vga1_stage) with the shared fixture of the bomgain_core decks, the block testbenches in `blocks`, the measurement scripts in `post`, and the crossings configuration and runner in `crossings` |
| signoff | the two configurations (bomgain, of kind models, and vga1, of kind analog), the copied limits and the list of open items |
| tests | tests of the measurement scripts, their inputs in `cases`, and the planted faults in `faults` |
| doc | design notes, the review table, the crossings record and the layout picture |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | DC-coupled at vcm; each draws its Gm string current, Ib(1+x), 17 uA or less, equal on both pins. The driver must hold inp - inn at zero, at its normal common mode, from power-up until ready is high, including after a supply dip that restarts calibration |
| vcm | output | input common mode for the preceding stage's common-mode loop, buffered, moves 10 mV or less under a 1 uA load |
| outp, outn | output | each drives 2 pF |
| vc | input | gain control, 0.3 V (minimum) to 0.8 V (maximum), source 10 kOhm or less; the gain stays monotonic and bounded from 0 V to vdd |
| iref | input | 10 uA into the pin, a bandgap voltage over an rppd of the host; the pin sits near 0.4 V |
| clk | input | 2 MHz, CMOS levels |
| ready | output | high once calibration has finished |
