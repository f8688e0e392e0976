bomgain datasheet
=================

bomgain is a differential IF variable-gain amplifier for a low-IF Bluetooth
LE receiver, on IHP SG13G2 with sg13_lv devices. Its gain at 2 MHz follows
the control voltage vc linearly in dB, from about 0 dB at vc = 0.3 V to
about 41 dB at vc = 0.8 V. At power-up the block cancels its own output
offset at maximum gain and then raises ready.

Function
--------

Two linearized-transconductance VGA stages (vga1, vga2) set the gain, a
resistor-loaded fixed-gain stage (fga) adds gain, and NMOS source followers
(buffer) drive the outputs. Each VGA stage has a gain of K (1+x)/(1-x)/(1+eps),
where x is set by the gain controller (gain_control) from vc as a resistor
ratio, so the law does not depend on temperature. Over vc = 0.3 to 0.8 V, x
runs from about -0.555 to +0.555. Outside that range x is clamped near +-0.62,
so the gain stays monotonic and bounded for vc from 0 V to vdd.

The offset is corrected by an 8-bit binary NMOS current DAC (offset_dac) that
steers current into vga1's outputs, with a span of about +-20 to 25 mV
referred to the input around its mid code of 128 and a half-LSB rounding
cell. A StrongARM comparator senses the outputs, and a successive-approximation
search in logic (offset_search) sets the DAC code. The power-on reset (por)
starts the search, and the bias block derives every current from IREF.

::

                 vcm                                 vc      iref       clk
                  ^                                  |        |          |
     inp/inn --> [vga1] --> [vga2] --> [fga] --> [buffer] --> outp/outn
                  ^  ^         ^         ^           |
                  |  |         |     [gm_bias]  [comparator]
                  |  +--- [offset_dac] <---+         |
                  |                        +--- offset_search <-- [por]
           [gain_control] x from vc, to vga1 and vga2
           [bias] iref mirrors, reference ladder, vcm

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - DC-coupled at vcm. Each draws its Gm string current, Ib(1+x), and the
       10 uA of vga1's x = 0 level string, equal on both pins. With the common
       mode 25 mV above or below vcm the gain at vc = 0.8 V moves by 0.39 dB
       or less (input_cm bench in the sign-off run, vga1 extracted, worst at
       slow, within the 0.5 dB of its row). The driver must hold inp - inn at
       zero, at its normal common mode, from power-up until ready is high,
       including after a supply dip that restarts calibration.
   * - vcm
     - output
     - input common mode for the preceding stage's common-mode loop,
       buffered, moves 10 mV or less under a 1 uA load
   * - outp, outn
     - output
     - each drives 2 pF
   * - vc
     - input
     - gain control, 0.3 V (minimum) to 0.8 V (maximum), source 10 kOhm or
       less. The gain stays monotonic and bounded from 0 V to vdd.
   * - iref
     - input
     - 10 uA into the pin, a bandgap voltage over an rppd on the same die,
       so that it follows the chip's rppd. A fixed or trimmed current moves
       the gain at both ends of vc. The pin sits near 0.4 V.
   * - clk
     - input
     - 2 MHz, CMOS levels
   * - ready
     - output
     - high once calibration has finished

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply (vdd)
     - 1.08 to 1.32 V
   * - junction temperature
     - -20 to 85 C
   * - reference current (iref)
     - 10 uA into the pin, a bandgap voltage over an rppd on the same die
   * - clock (clk)
     - 2 MHz, CMOS levels
   * - load
     - 2 pF on each of outp and outn
   * - gain control (vc)
     - 0.3 to 0.8 V, source 10 kOhm or less
   * - input common mode
     - vcm

The figures below are taken at four corners. The worst corner of a row is the
worst over these corners and, where the row has them, over five mismatch
samples at each corner.

======  =======  ======  ===========  ==============
Corner  Process  vdd     Temperature  res, cap, hbt
======  =======  ======  ===========  ==============
typ     tt       1.20 V  27 C         typical
slow    ss       1.08 V  85 C         wcs
cold    ss       1.08 V  -20 C        wcs
fast    ff       1.32 V  -20 C        bcs
======  =======  ======  ===========  ==============

Characteristics
---------------

The figures come from the sign-off run of the bomgain configuration
(``signoff run signoff/bomgain.toml``). In that configuration every bench
simulates vga1 from its extracted layout and every other block from its
schematic, so the From column reads "schematic, vga1 extracted". The
model_agreement row compares the Verilog-A model (``model/bomgain.va``), whose
parameters come from block runs at the same corner, with those transistors.
The logic rows come from offset_search's RTL in Icarus and from offset_search
routed by the OpenROAD flow. A row reads met when the sign-off run passed it at every
corner and sample. An open row is not met yet and keeps its figures, and a
row that the sign-off run could not measure says so. Where a figure comes
from a separate ``signoff sim`` run of one bench, the From column names
that run. Stretch rows are reported and gate nothing. vga1's own row comes
from the sign-off run of its own configuration on the extracted layout, which
also passes DRC and LVS.

.. include:: datasheet_table.rst

The table above was generated from the fresh-clone sign-off run of commit
61b68d2.

The supply current is judged at typ after calibration, with vc at 0.8 V
(supply_current) and with vc at 0.3 V once the gain controller has settled,
12 us after the step (supply_current_min_gain). The startup bench gives
1.466 mA and 1.759 mA (vga1 extracted, other blocks on the schematic). The
second misses the 1.6 mA limit, because vga1's Gm quad draws about 210 uA
more at minimum gain, where all four of its devices run near the upper
overdrive.

Calibration
-----------

The power-on reset holds the search until vdd is above about 1.0 V and the
reference tap has settled, in whichever order the supply and IREF arrive, and
then for 2 us more. On slow supply ramps the reset can also release for a
while well below 1.0 V and assert again, so ready can rise and fall before vdd
reaches its range. The calibration after the last release is the one that
holds. After the reset releases, offset_search runs the sequence below on the
rising edges of clk. The comparator evaluates on the rising edge and the logic
samples its decision on the falling edge. A high comparator output means that
the trial code overcorrects, so that bit is cleared.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Clock cycles
     - Action
   * - 2
     - the reset is synchronized to clk
   * - 17
     - cal is asserted, which forces the gain to its maximum through the
       0.267 V ladder tap. The DAC is at code 128 with the rounding cell
       off, the comparator is enabled and the chain settles.
   * - 8 x 10
     - for each bit from b7 to b0: one cycle to settle on the trial code,
       then nine comparisons, whose majority decides the bit
   * - end
     - the rounding cell is switched on, cal and the comparator enable are
       released and ready is asserted

The search takes 99 cycles of the 2 MHz clock (49.5 us) from the release of
the reset, against a limit of 128. A supply dip that trips the power-on
reset starts the sequence again, and ready stays low until it has finished.
The input must be held at zero difference for the whole sequence.

Curves
------

Each figure is generated from the runs that its caption names.

.. include:: datasheet_curves.rst

.. figure:: vga1_layout.png
   :width: 80%

   vga1 as drawn in Magic from the kit's generators (304 x 242 um), from the
   layout that ``make layout`` builds. The sign-off run of the vga1
   configuration finds no DRC error and an LVS match on it, and every bench
   above simulates its extracted netlist.

The curves and the table are regenerated with ``make datasheet`` after a
sign-off run.
