gain controller: x against vc and at the calibration tap, with the bias block

.csparam vdd={vdd}

* supply and reference current, 0.6 V over a kit rppd of 60 kOhm
vsupply vdd 0 {vdd}
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u b=0
fref 0 iref vsense 1

* vc through 10 kOhm
vcontrol vcs 0 0.55
rvc vcs vc 10k
vcal cal 0 0

xbias vdd 0 iref vcm vcal vmid vpr nb pb bias
xgain vdd 0 vc cal vcal vmid nb pb bgp bgm bpm gain_control

* unit copies of the string sinks, each drain held at its diode voltage
ecp ucp 0 bgp 0 1
ecm ucm 0 bgm 0 1
xup ucp bgp sp 0 sg13_lv_nmos w=2u l=2u
xrp sp 0 0 rppd w=1u l=19.19u b=0
xum ucm bgm sm 0 sg13_lv_nmos w=2u l=2u
xrm sm 0 0 rppd w=1u l=19.19u b=0

.control
op
let ip = -i(ecp)
let im = -i(ecm)
let x_mid = (ip - im) / (ip + im)
let vcm_v = v(vcm)
print vcm_v
print x_mid

* x over vc from 0 V to vdd
dc vcontrol 0 $&vdd 0.025
let ip = -i(ecp)
let im = -i(ecm)
let x = (ip - im) / (ip + im)
set wr_singlescale
set wr_vecnames
wrdata control_x x

* calibration tap
alter vcal dc = $&vdd
op
let ip = -i(ecp)
let im = -i(ecm)
let x_cal = (ip - im) / (ip + im)
print x_cal
.endc
.end
