* supply and reference current, 0.6 V over a kit rppd of 60 kOhm
vsupply vdd 0 {vdd}
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u
fref 0 iref vsense 1

* logic held at code 128, no rounding, comparator off
vcal cal 0 0
vclk clk 0 0
ven comp_en 0 0
vrnd rnd 0 0
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* device and its loads
xdut vdd 0 inp inn vcm outp outn vc iref clk cal comp_en rnd b7 b6 b5 b4 b3 b2 b1 b0 dec rst_n bomgain_core
cloadp outp 0 2p
cloadn outn 0 2p
cdec dec 0 5f
crst rst_n 0 5f
