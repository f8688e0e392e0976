vga2 stage: gain, pole, transfer curve and noise against vc, driven at vga1's output level, with the FGA as its load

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
xgmbias vdd 0 ntail gm_bias

* differential input about vga1's output common mode
vlevel cm 0 0.6
vinp inp cm dc 0 ac 0.5
einn inn cm inp cm -1

* stage and next stage with the routes of bomgain_core
xvga2 vdd 0 inp inn o2p o2n bgp bgm bpm nb pb vga2
xfga vdd 0 o2p o2n o3p o3n ntail fga
cw1p inp 0 30f
cw1n inn 0 30f
cw2p o2p 0 30f
cw2n o2n 0 30f
cw3p o3p 0 20f
cw3n o3n 0 20f

.control
set wr_singlescale
set wr_vecnames
let k = 1
foreach vcv $control_points
  set n = "$&k"
  alter vcontrol dc = $vcv
  alter vlevel dc = $input_levels[$&k]

  * response
  ac dec 10 2e5 2e9
  let gr = real((v(o2p) - v(o2n)) / (v(inp) - v(inn)))
  let gi = imag((v(o2p) - v(o2n)) / (v(inp) - v(inn)))
  wrdata vga2_ac_$n gr gi

  * transfer curve and output common mode
  set span = $sweep_spans[$&k]
  dc vinp -$span $span $sweep_steps[$&k]
  let vi = v(inp) - v(inn)
  let vo = v(o2p) - v(o2n)
  let cm = (v(o2p) + v(o2n)) / 2
  wrdata vga2_dc_$n vi vo cm
  let k = k + 1
end

* input noise at maximum gain, referred to the differential input
alter vcontrol dc = 0.8
alter vlevel dc = $top_level
noise v(o2p, o2n) vinp lin 1 2e6 2e6 1
let en_vga2 = 2 * inoise_spectrum
print en_vga2

* at the calibration tap
alter vcal dc = $&vdd
ac dec 10 2e5 2e9
let gr = real((v(o2p) - v(o2n)) / (v(inp) - v(inn)))
let gi = imag((v(o2p) - v(o2n)) / (v(inp) - v(inn)))
wrdata vga2_ac_cal gr gi
.endc
.end
