vga1 stage: gain, pole, transfer curve and noise against vc, with the DAC and vga2 as its load

.csparam vdd={vdd}

* supply and reference current, 0.6 V over a kit rppd of 60 kOhm
vsupply vdd 0 {vdd}
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u b=0
fref 0 iref vsense 1

* gain control through 10 kOhm
vcontrol vcs 0 0.55
rvc vcs vc 10k
vcal cal 0 0

xbias vdd 0 iref vcm vcal vmid vpr nb pb bias
xgain vdd 0 vc cal vcal vmid nb pb bgp bgm bpm gain_control

* differential input about vcm
ecm cm 0 vcm 0 1
vinp inp cm dc 0 ac 0.5
einn inn cm inp cm -1

* DAC at code 128, rounding off
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrnd rnd 0 0

* stage, DAC and next stage with the routes of bomgain_core
xvga1 vdd 0 inp inn o1p o1n bgp bgm bpm nb pb vga1
xdac vdd 0 o1p o1n b7 b6 b5 b4 b3 b2 b1 b0 rnd bgp vcm nb pb offset_dac
xvga2 vdd 0 o1p o1n o2p o2n bgp bgm bpm nb pb vga2
cw1p o1p 0 30f
cw1n o1n 0 30f
cw2p o2p 0 30f
cw2n o2n 0 30f

.control
set wr_singlescale
set wr_vecnames
let k = 1
foreach vcv $control_points
  set n = "$&k"
  alter vcontrol dc = $vcv

  * response
  ac dec 10 2e5 2e9
  let gr = real((v(o1p) - v(o1n)) / (v(inp) - v(inn)))
  let gi = imag((v(o1p) - v(o1n)) / (v(inp) - v(inn)))
  wrdata vga1_ac_$n gr gi

  * transfer curve and output common mode
  set span = $sweep_spans[$&k]
  dc vinp -$span $span $sweep_steps[$&k]
  let vi = v(inp) - v(inn)
  let vo = v(o1p) - v(o1n)
  let cm = (v(o1p) + v(o1n)) / 2
  wrdata vga1_dc_$n vi vo cm
  let k = k + 1
end

* input noise at maximum gain, referred to the differential input
alter vcontrol dc = 0.8
noise v(o1p, o1n) vinp lin 1 2e6 2e6 1
let en_vga1 = 2 * inoise_spectrum
print en_vga1

* at the calibration tap: gain, offset and the DAC's full swing
alter vcal dc = $&vdd
ac dec 10 2e5 2e9
let gr = real((v(o1p) - v(o1n)) / (v(inp) - v(inn)))
let gi = imag((v(o1p) - v(o1n)) / (v(inp) - v(inn)))
wrdata vga1_ac_cal gr gi
dc vinp -0.5m 0.5m 0.25m
let vi = v(inp) - v(inn)
let vo = v(o1p) - v(o1n)
let cm = (v(o1p) + v(o1n)) / 2
wrdata vga1_dc_cal vi vo cm
alter vb6 dc = $&vdd
alter vb5 dc = $&vdd
alter vb4 dc = $&vdd
alter vb3 dc = $&vdd
alter vb2 dc = $&vdd
alter vb1 dc = $&vdd
alter vb0 dc = $&vdd
op
let out_top = v(o1p) - v(o1n)
print out_top
alter vb7 dc = 0
alter vb6 dc = 0
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
op
let out_bottom = v(o1p) - v(o1n)
print out_bottom
.endc
.end
