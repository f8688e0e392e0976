fga and buffer: gains, poles, transfer curves and noise, driven at vga2's output level, with the comparator and 2 pF per output

.csparam vdd={vdd}

* supply and reference current, 0.6 V over a kit rppd of 60 kOhm
vsupply vdd 0 {vdd}
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u b=0
fref 0 iref vsense 1
vcal cal 0 0

xbias vdd 0 iref vcm vcal vmid vpr nb pb bias
xgmbias vdd 0 ntail gm_bias

* differential input about vga2's output common mode
vlevel cm 0 0.66
vinp inp cm dc 0 ac 0.5
einn inn cm inp cm -1

* stages, the comparator off, and the loads of bomgain_core
vclk clk 0 0
ven comp_en 0 0
xfga vdd 0 inp inn o3p o3n ntail fga
xbuffer vdd 0 o3p o3n outp outn nb buffer
xcomparator vdd 0 outp outn clk comp_en dec nb pb comparator
cw2p inp 0 30f
cw2n inn 0 30f
cw3p o3p 0 20f
cw3n o3n 0 20f
cwoutp outp 0 40f
cwoutn outn 0 40f
cloadp outp 0 2p
cloadn outn 0 2p
cdec dec 0 5f

.control
set wr_singlescale
set wr_vecnames
alter vlevel dc = $input_level
op
let out_cm = (v(outp) + v(outn)) / 2
print out_cm

* responses
ac dec 10 2e5 2e9
let gr = real((v(o3p) - v(o3n)) / (v(inp) - v(inn)))
let gi = imag((v(o3p) - v(o3n)) / (v(inp) - v(inn)))
wrdata fga_ac gr gi
let gr = real((v(outp) - v(outn)) / (v(o3p) - v(o3n)))
let gi = imag((v(outp) - v(outn)) / (v(o3p) - v(o3n)))
wrdata buffer_ac gr gi

* transfer curves
dc vinp -$sweep_span $sweep_span $sweep_step
let vi = v(inp) - v(inn)
let vf = v(o3p) - v(o3n)
let vb = v(outp) - v(outn)
wrdata fga_dc vi vf
wrdata buffer_dc vf vb

* input noise, referred to the differential input
noise v(outp, outn) vinp lin 1 2e6 2e6 1
let en_fga = 2 * inoise_spectrum
print en_fga
.endc
.end
