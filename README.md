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
(1+x)/(1-x), and the load string is tapped at the output node. vga2 bleeds
three quarters of its Gm quad's current into the quad's drains below the
cascodes, from PMOS sources on triode degeneration that follow a replica of the
quad, and a common-mode loop sets its output PMOS sources so that its output
sits at a reference that follows the input level. The gain controller forces
vc/2 less a reference tap across a degenerated pair inside a local feedback
loop, so x is a resistor ratio (+-0.555 at the ends of the control range), and
the pair's tail clamps x near +-0.62 outside it. vga1 is drawn in Magic
(`layout/`) and every bench simulates it extracted. A candidate vga1 with the
same bleed and loop (`circuits/vga1_bled.sp`) is kept with its testbenches but
is not part of the circuit (design notes, Gain stages).

## Calibration

After power-up, and again after any supply dip that trips the power-on reset,
the block calibrates before it raises ready. The reset holds until vdd is
above about 1.0 V and the reference tap has settled, in whichever order the
supply and IREF arrive, then 2 us more. On slow supply ramps the reset can
also release for a while well below 1.0 V and assert again, so ready can rise
and fall before vdd reaches its range. The calibration after the last release
is the one that holds. offset_search then forces the gain to its maximum
through the calibration tap, waits 17 cycles, and decides each of the eight
DAC bits by a majority of nine comparisons after one settling cycle, then
switches on the half-LSB cell, releases the tap and raises ready (99 cycles in
all). The driver must hold inp - inn at zero at its normal common mode from
power-up until ready is high, and again from a dip until ready returns.

## Results

The figures below come from one `signoff run` of `signoff/bomgain.toml`, the
one that `.ci/run` made on a fresh clone with an empty HOME (commit 61b68d2;
the commit after it changed documents and the datasheet's generated files
only), with vga1 extracted from its drawn layout and every other block on its
schematic.
Typical is tt, 1.20 V, 27 C. The worst corner is taken over typ, slow (ss,
1.08 V, 85 C), cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C), and
over five mismatch samples where the row has them. Rows not met stand in
`signoff/pending` with their cause. vga1's own configuration,
`signoff/vga1.toml`, ends SIGNOFF PASS in the same run: zero DRC errors, LVS
match, the stage gain row met extracted and its planted layout fault caught.
The datasheet (doc/datasheet.rst) gives the pins, the operating conditions,
every row with its typical and worst-corner figures, the calibration sequence
and the main curves, and `make datasheet` regenerates its table and plots
from the last sign-off run.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| gain at vc = 0.3 V (gain_min_control) | at most 0 dB | -0.72 dB | -0.49 dB, fast | met |
| gain at vc = 0.8 V (gain_max_control) | at least 40 dB | 41.36 dB | 39.34 dB, slow | open at slow |
| gain law error on 12.5 mV steps (gain_law_error) | at most 1.5 dB | 1.59 dB | 1.69 dB, fast | open at every corner |
| -3 dB bandwidth at vc = 0.8 V (bandwidth) | at least 10 MHz | 10.00 MHz | 6.55 MHz, slow | open at slow |
| IM3 at vc = 0.3 V (im3_min_gain) | at most -40 dBc | -48.8 dBc | -30.9 dBc, slow | open at slow and cold |
| IM3 at vc = 0.8 V (im3_max_gain) | at most -40 dBc | -64.3 dBc | -50.3 dBc, slow | met |
| input noise at 2 MHz, vc = 0.8 V (input_noise) | at most 15 nV/rtHz | 12.44 nV/rtHz | 17.59 nV/rtHz, slow | open at slow |
| offset after calibration (offset_calibrated) | at most 25 mV | 9.9 mV (worst of 5 samples) | 11.3 mV, cold sample 1 | met |
| calibration cycles (calibration_cycles) | at most 128 | 99 | 99 | met |
| offset before calibration (offset_uncalibrated) | reported | 233 mV (worst of 5 samples) | 257 mV, fast sample 5 | reported |
| supply current after calibration, vc = 0.8 V (supply_current) | at most 1.6 mA | 1.466 mA | typical only | met |
| supply current after calibration, vc = 0.3 V, settled (supply_current_min_gain) | at most 1.6 mA | 1.759 mA | typical only | open at typ |
| tone gain through the whole circuit (function_typical) | at least 40 dB | 41.36 dB | typical only | met |
| tone gain through the whole circuit (function) | at least 40 dB | 41.36 dB | 39.34 dB, slow | open at slow |
| phase margin of the control loop (control_loop_stability) | at least 45 deg | 53.7 deg | 49.3 deg, fast | met |
| constant-gm bias start-up, 1 us ramp (gm_bias_startup) | at most 2 us | 0 us | 0 us | met |
| model against transistors at vc = 0.55 V (model_agreement) | at most 0.5 dB | 0.038 dB | 0.063 dB, fast | met |
| failed checks of the logic bench and reset test (logic_bench) | 0 | 0 | no corners | met |
| setup and hold slack, slow and fast, 5 % derate (logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast) | at least 0 ns | 150.0, 0.63, 149.9, 0.20 ns | no corners | met |
| violations after detailed routing (logic_routing) | 0 | 0 | no corners | met |
| gain range (gain_range, stretch) | at least 50 dB | 42.1 dB | 40.8 dB, slow | reported |
| calibrate high against low at vc = 0.8 V, vc source 10 kOhm and 0 Ohm (cal_gain_match, project) | at most 0.1 dB | 0.052 dB | 0.064 dB, fast | met |
| gain at vc = 0.3 V, lower bound (gain_min_floor, project) | at least -1.5 dB | -0.72 dB | -1.43 dB, slow | met |
| droop from 200 kHz to 2 MHz at vc = 0.8 V (droop_max_gain, project) | at most 0.3 dB | 0.44 dB | 0.74 dB, slow | open at typ, slow and fast |
| gain change for the input common mode 25 mV either side of vcm (input_cm_tolerance, project) | at most 0.5 dB | 0.33 dB | 0.39 dB, slow | met |
| range at 85 C, tt and ss devices, vdd 1.08 to 1.32 V (gain_range_hot, project) | at least 40 dB | not run at 27 C | 39.58 dB, tt at 1.08 V (40.52 dB at 1.20 V) | open with tt at 1.08 V |
| range at 85 C, ff devices, vdd 1.20 and 1.32 V (gain_range_hot_fast, project) | at least 40 dB | not run at 27 C | 38.80 dB, ff at 1.20 V (39.47 dB at 1.32 V) | open |
| range at 85 C, ff devices, vdd 1.08 V (gain_range_hot_fast_low, project) | at least 40 dB | not run at 27 C | 38.06 dB | open |
| gain at vc = 0.8 V, upper bound (gain_top_window, project) | at most 42.5 dB | 41.36 dB | 42.28 dB, fast | met |
| DAC span referred to the input, smaller side (dac_span, project) | at least 20 mV | 21.59 mV (worst of 5 samples) | 20.57 mV, cold sample 1 | met |
| DAC span referred to the input, larger side (dac_span_max, project) | at most 25 mV | 23.90 mV (worst of 5 samples) | 24.08 mV, fast sample 3 | met |
| largest gain for vc from 0 V to vdd (gain_beyond_range, project) | at most 46 dB | 44.00 dB | 45.75 dB, fast | met |
| falling steps of the gain over vc 0 V to vdd (gain_monotonic, project) | 0 | 0 | 0 | met |
| vcm movement under 1 uA (vcm_load, project) | at most 10 mV | 0.91 mV | 1.64 mV, slow | met |
| vga1 output common-mode shift over vc (cm_shift_vga1, project) | at most 20 mV | 6.8 mV | 17.2 mV, cold | met |
| vga2 output common-mode shift over vc (cm_shift_vga2, project) | at most 20 mV | 2.5 mV | 12.7 mV, cold | met |
| FGA load drop shift over vc (cm_shift_fga, project) | at most 20 mV | 0.20 mV | 1.05 mV, cold | met |
| phase margin of vga2's common-mode loop (cm_loop_vga2, project) | at least 45 deg | 58.1 deg | 49.1 deg, fast | met |

The startup bench powers the whole circuit up on a 5 us supply ramp. The
power-on reset releases at about 6.6 us, the search runs with the logic in
Icarus, and ready rises at 56 us at the typical corner. Every one of the 20
mismatch runs and the four plain runs calibrates within 99 cycles, to 11.3 mV
or less on the samples and 9.1 to 12.1 mV on the plain runs. The supply
current after ready is 1.466 mA at typ with vc at 0.8 V, which the
supply_current row judges, and 1.759 mA with vc at 0.3 V, read 12 us after vc
steps down, once the gain controller has settled, which misses the 1.6 mA of
supply_current_min_gain. vga1's Gm quad draws about 210 uA more at minimum
gain, where all four of its devices run near the upper overdrive. The tone
gain on the mismatch samples spans 37.4 to 43.6 dB over the corners (39.19 to
42.70 dB at typ), since no row holds the gain windows on samples yet (open
items).

The response at vc = 0.8 V is flat within 0.1 dB at cold but droops by 0.44 dB
at typ and 0.74 dB at slow from 200 kHz to 2 MHz, because vga1's lower Gm
gates follow the input less at 200 kHz than at 2 MHz: its string sinks run in
triode at maximum gain and meet the 20 pF bypass near 0.8 MHz. Saturated
sinks flatten it but lower vga1's gain and so raise the input noise at slow
(design notes, droop at maximum gain). The bandwidth figures
are lower than those of the build before, whose vga2 gain rose by 1 dB over
the same span and lifted the -3 dB point.

At 85 C the range is 40 dB or more with ss devices at every supply and with
tt devices at 1.20 and 1.32 V, but 39.58 dB with tt devices at 1.08 V and
38.06 to 39.47 dB with ff devices (ac bench at those points, vga1
extracted): when hot, vga1's Gm string sinks leave saturation at vc = 0.8 V
and both stages' load conductance follows the mobility while the rest of
their output conductance does not. The map of the attempts and of the gain
windows that bind them is in the design notes (range below 40 dB at 85 C).

The noise bench also prints the rms noise at the comparator's latch input
while calibrating, from .noise (the transient devices are silent, so this is
an estimate). The offset budget with it is in the design notes.

## Views beside the transistors

| View | Source | Built by | Judged by |
|---|---|---|---|
| Verilog-A model of the chain | `model/bomgain.va`, parameters from block runs at each corner (`model/characterise.py`, `model/decks`) | `make model` (OpenVAF, into build/model) | the `model` bench, row model_agreement |
| logic bench and reset test | `logic/tb`, around the model's typical parameters in `model/typ.params` | `make logic-bench` (Icarus) | the `logic` bench, row logic_bench |
| hardened offset_search | `flow/flow.tcl` and `flow/config.mk` through the stock OpenROAD flow on ihp-sg13g2 at 2 MHz | `make flow` (into build/flow) | the `flow` bench, rows logic_setup_slow to logic_routing |
| datasheet | `doc/datasheet.rst` with its generated table and plots | `make datasheet` after a sign-off run | read |
| records on the model | `model/records.py` | `make records`, `make records-corners` | recorded in doc/records.rst |

## Commands

The main job, the typical-corner figures of the whole circuit, one bench after
another:

    make typical

The tests (measurement scripts, then the layout and the whole sign-off of
every configuration in signoff/, then the open items):

    make check

`make` builds the model, the logic, vga1's layout and the flow from source.
`make crossings` runs each block's shortest bench at the crossings of the
corners outside CI (results in doc/crossings.rst).

`make check` is what CI runs through `.ci/run`. It needs ngspice, Icarus
Verilog, Magic, KLayout, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, OpenVAF, Python 3 with NumPy and pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which judges
every bench against the specification's limits. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every miss stands in `signoff/pending`, which CI prints.

`.ci/run` took 80 minutes on 8 cores on a fresh clone with an empty HOME
(commit 61b68d2; 448 CPU minutes), against the 30 minutes aimed at and the
two hours at which CI stops a run. The startup runs took about 7 minutes
each, and the four clamp runs, which start last and took 13 to 24 minutes,
set the end of the spec check (65 minutes); the faults took 13 minutes
more.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, the two top levels `bomgain_core` (analog blocks, DAC code as ports) and `bomgain` (with the logic), and the candidate first stage `vga1_bled` |
| logic | `offset_search.sv`, run inside ngspice through d_cosim and Icarus, its self-checking bench and reset test in `tb`, and their runner |
| layout | `vga1.tcl`, the Magic script that draws vga1 from the kit's generators, and the scripts that add the EXTBlock layer and draw doc/vga1_layout.png |
| benches | the sign-off decks (ac, input_cm, im3, noise, offset, loop, cm_loop, gm_bias, clamp, vcm, startup, vga1_stage) with the shared fixture of the bomgain_core decks, the block testbenches in `blocks`, the measurement scripts in `post`, and the crossings configuration and runner in `crossings` |
| signoff | the two configurations (bomgain, of kind models, and vga1, of kind analog), the copied limits and the list of open items |
| tests | tests of the measurement scripts, their inputs in `cases`, and the planted faults in `faults` |
| model | the Verilog-A model, its block decks, the parameter extraction and the records script |
| flow | the OpenROAD flow script of offset_search, its configuration, constraints and report reader |
| doc | design notes, the datasheet and its generator, the records on the model, the review table, the crossings record and the layout picture |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | DC-coupled at vcm; each draws its Gm string current, Ib(1+x), and the 10 uA of vga1's x = 0 level string, equal on both pins. With the common mode 25 mV above or below vcm the gain at vc = 0.8 V moves by 0.39 dB or less (input_cm bench in the sign-off run, vga1 extracted; 0.33 dB at typ, worst at slow, within the 0.5 dB of the input_cm_tolerance row). The driver must hold inp - inn at zero, at its normal common mode, from power-up until ready is high, including after a supply dip that restarts calibration |
| vcm | output | input common mode for the preceding stage's common-mode loop, buffered, moves 10 mV or less under a 1 uA load |
| outp, outn | output | each drives 2 pF |
| vc | input | gain control, 0.3 V (minimum) to 0.8 V (maximum), source 10 kOhm or less; the gain stays monotonic and bounded from 0 V to vdd |
| iref | input | 10 uA into the pin, a bandgap voltage over an rppd on the same die, so that it follows the chip's rppd. A fixed or trimmed current moves the gain at both ends of vc. The pin sits near 0.4 V |
| clk | input | 2 MHz, CMOS levels |
| ready | output | high once calibration has finished |
