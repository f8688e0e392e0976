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

RESULTS_TABLE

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

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, and the two top levels `bomgain_core` (analog blocks, DAC code as ports) and `bomgain` (with the logic) |
| logic | `offset_search.sv`, run inside ngspice through d_cosim and Icarus |
| benches | the sign-off decks (ac, im3, noise, offset, loop, gm_bias, startup), the block testbenches in `blocks`, and the measurement scripts in `post` |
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
