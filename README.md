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

Each VGA stage has a Gm quad and a load quad of four matched NMOS each. The
lower gates of each quad take the signal shifted by an rppd string that carries
Ib(1+x) or Ib(1-x), so the stage gain follows (1+x)/(1-x), and the load string
is tapped at the output node. The gain controller forces vc/3 less a reference
tap across a degeneration rppd inside a local feedback loop, so x is a resistor
ratio.

## Results

All figures below come from one run of `make check` (`signoff run
signoff/bomgain.toml`) on a fresh clone, on the schematic, with no layout
extracted. Typical is tt, 1.20 V, 27 C. The worst corner is taken over typ,
slow (ss, 1.08 V, 85 C), cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C),
and over five mismatch samples where the row has them. Rows not met stand in
`signoff/pending`.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| gain at vc = 0.3 V (gain_min_control) | at most 0 dB | 6.85 dB | 7.65 dB, fast | open |
| gain at vc = 0.8 V (gain_max_control) | at least 40 dB | 41.96 dB | 38.55 dB, slow | open at slow |
| gain law error (gain_law_error) | at most 1.5 dB | 0.87 dB | 0.97 dB, fast | met |
| -3 dB bandwidth at vc = 0.8 V (bandwidth) | at least 10 MHz | 17.7 MHz | 13.2 MHz, slow | met |
| IM3 at vc = 0.3 V (im3_min_gain) | at most -40 dBc | -46.9 dBc | -41.3 dBc, cold | met |
| IM3 at vc = 0.8 V (im3_max_gain) | at most -40 dBc | -51.8 dBc | -45.4 dBc, cold | met |
| input noise at 2 MHz, vc = 0.8 V (input_noise) | at most 15 nV/rtHz | 16.9 nV/rtHz (vga1 15.8, vga2 5.6, DAC 1.8) | 23.3 nV/rtHz, slow | open |
| offset after calibration (offset_calibrated) | at most 25 mV | 20.0 mV (worst of 5 samples) | 40.1 mV, cold sample 4 | open at cold and slow |
| calibration cycles (calibration_cycles) | at most 128 | 34 | 35 | met |
| offset before calibration (offset_uncalibrated) | reported | 835 mV (worst of 5 samples) | 923 mV, fast sample 4 | reported |
| phase margin of the control loop (control_loop_stability) | at least 45 deg | 70.3 deg | 68.5 deg, fast | met |
| constant-gm bias start-up (gm_bias_startup) | at most 2 us | 0 us | 0 us | met |
| supply current after calibration (supply_current) | at most 1.6 mA | 1.40 mA | typical only | met |
| tone gain through the whole circuit (function_typical) | at least 40 dB | 41.96 dB | typical only | met |
| tone gain through the whole circuit (function) | at least 40 dB | 41.96 dB | 38.55 dB, slow | open at slow |
| model against transistors (model_agreement) | at most 0.5 dB | not built | | open |
| logic bench and flow (logic_*) | | not built | | open |
| gain range (gain_range, stretch) | at least 50 dB | 35.1 dB | 32.8 dB, slow | reported |
| calibrate high against low at vc = 0.8 V (cal_gain_match, project) | at most 0.3 dB | 0.02 dB | 1.30 dB, cold | open |
| DAC span referred to the input (dac_span, project) | at least 20 mV | 26.7 mV | 21.6 mV, cold sample 1 | met |
| vga1 output common-mode shift over vc (cm_shift_vga1, project) | at most 20 mV | 17.3 mV | 28.5 mV, fast | open at fast |
| vga2 output common-mode shift over vc (cm_shift_vga2, project) | at most 20 mV | 28.9 mV | 45.3 mV, cold | open |
| FGA load drop shift over vc (cm_shift_fga, project) | at most 20 mV | 6.7 mV | 9.2 mV, cold | met |

The startup bench powers the whole circuit up on a 5 us supply ramp. The
power-on reset releases at about 6.4 us, the search runs with the logic in
Icarus, and ready rises at 23.5 us at the typical corner.

## Commands

The main job, the typical-corner figures of the whole circuit, one bench after
another:

    make typical

The tests (measurement scripts, then the whole sign-off, then the open items):

    make check

`make check` is what CI runs through `.ci/run`. It needs ngspice, Icarus
Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool, which judges every bench against
the specification's limits. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off. `SIGNOFF OPEN` means that every miss stands in
`signoff/pending`, which CI prints.

On the 8-core machine of the last CI run, `.ci/run` took 8 minutes 53 seconds of wall time (61 CPU minutes), most of it in the 24 startup runs. One startup run takes about 2.7 CPU minutes at the typical corner (six runs of `signoff sim signoff/bomgain.toml startup --corner typ` took 16 CPU minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, and the two top levels `bomgain_core` (analog blocks, DAC code as ports) and `bomgain` (with the logic) |
| logic | `offset_search.sv`, run inside ngspice through d_cosim and Icarus |
| benches | the sign-off decks (ac, im3, noise, offset, loop, gm_bias, startup) with the shared fixture of the bomgain_core decks, the block testbenches in `blocks`, and the measurement scripts in `post` |
| signoff | the configuration, the copied limits and the list of open items |
| tests | tests of the measurement scripts, and their inputs in `cases` |
| doc | design notes and the review table |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | DC-coupled at vcm; each draws the Ib(1+x) string current, 20 uA or less. The driver must hold inp - inn at zero, at its normal common mode, from power-up until ready is high, including after a supply dip that restarts calibration |
| vcm | output | input common mode for the preceding stage's common-mode loop, 1 uA load or less |
| outp, outn | output | each drives 2 pF |
| vc | input | gain control, 0.3 V (minimum) to 0.8 V (maximum), source 10 kOhm or less |
| iref | input | 10 uA into the pin, a bandgap voltage over an rppd of the host |
| clk | input | 2 MHz, CMOS levels |
| ready | output | high once calibration has finished |
