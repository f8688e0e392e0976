bias and gain_control dc testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/bias.sp
.include ../../circuits/gain_control.sp

.param vdd=1.2
.param vctl=0.55
.param rsrc=10k
.csparam vdd={vdd}
.option method=gear reltol=1e-4

vddb vddb 0 {vdd}
vddg vddg 0 {vdd}
vdds vdds 0 {vdd}

* iref, bandgap voltage over a kit rppd
vbg bg 0 0.6
vsen bg bgs 0
xrref bgs 0 0 rppd w=1u l=233.2u
fref 0 iref vsen 1

* control inputs
vvc vcs 0 {vctl}
rvc vcs vc {rsrc}
vcal cal 0 0

xbias vddb 0 iref vcm vcal vmid vpr nb pb bias
xgc vddg 0 vc cal vcal vmid nb pb bgp bgm bpm gain_control

* gate loads of both stages and the dac
xlp lp bgp 0 0 sg13_lv_nmos w=80u l=2u
xlm lm bgm 0 0 sg13_lv_nmos w=80u l=2u
xlq lq bpm vdds vdds sg13_lv_pmos w=120u l=2u
vlp lp 0 0.6
vlm lm 0 0.6
vlq lq 0 0.6

* unit copies, each drain held at its diode voltage
ecp ucp 0 bgp 0 1
ecm ucm 0 bgm 0 1
ecq ucq 0 bpm 0 1
xup ucp bgp sp 0 sg13_lv_nmos w=2u l=2u
xrp sp 0 0 rppd w=1u l=19.3u b=0
xum ucm bgm sm 0 sg13_lv_nmos w=2u l=2u
xrm sm 0 0 rppd w=1u l=19.3u b=0
xuq ucq bpm vdds vdds sg13_lv_pmos w=6u l=2u

.control
set num_threads=1
op
let ip = -i(ecp)
let im = -i(ecm)
let iq = i(ecq)
let xop = (ip-im)/(ip+im)
let ibias = -i(vddb)*1e6
let igc = -i(vddg)*1e6
echo "vcm = $&v(vcm)  vpr = $&v(vpr)  vcal = $&v(vcal)  vmid = $&v(vmid)"
echo "tq = $&v(xgc.xcore.tq)  ct = $&v(xgc.xcore.ct)"
echo "nb = $&v(nb)  pb = $&v(pb)  bgp = $&v(bgp)  bgm = $&v(bgm)  bpm = $&v(bpm)"
echo "bias_supply_ua = $&ibias  gain_control_supply_ua = $&igc"

* x over the full control range
dc vvc 0 $&vdd 0.01
let ip = -i(ecp)
let im = -i(ecm)
let iq = -i(ecq)
let x = (ip-im)/(ip+im)
let xq = 1 - 2*iq/(ip+im)
meas dc x_low find x at=0.3
meas dc x_high find x at=0.8
meas dc x_min min x
meas dc x_max max x
let ipmin = vecmin(ip)
let immin = vecmin(im)
let iqmin = vecmin(iq)
let tqc = v(xgc.xcore.tq) - v(xgc.xcore.ct)
print tqc[0] tqc[30] tqc[55] tqc[80] tqc[110]
echo "unit currents, least over vc: bgp $&ipmin  bgm $&immin  bpm $&iqmin"
let falls = 0
let k = 1
while k < length(x)
  if x[k] < x[k-1] - 1e-4
    let falls = falls + 1
  end
  let k = k + 1
end
echo "x_falls = $&falls"
print x[0] x[10] x[20] x[25] x[30] x[40] x[50] x[55] x[60] x[70] x[80] x[82] x[85] x[90] x[100] x[110]

* calibrate high against vc at 0.8 V through 0 and 10 kohm
alter vvc dc=0.8
op
let xten = (-i(ecp)+i(ecm))/(-i(ecp)-i(ecm))
set xten = "$&xten"
alter rvc 1m
op
let xzero = (-i(ecp)+i(ecm))/(-i(ecp)-i(ecm))
set xzero = "$&xzero"
alter vcal dc=$&vdd
op
let xcal = (-i(ecp)+i(ecm))/(-i(ecp)-i(ecm))
let gten = 2*db((1+$xten)/(1-$xten))
let gzero = 2*db((1+$xzero)/(1-$xzero))
let gcal = 2*db((1+xcal)/(1-xcal))
let dten = gten - gcal
let dzero = gzero - gcal
echo "x_cal = $&xcal  x_0ohm = $xzero  x_10k = $xten"
echo "two-stage law delta, run less cal: 0 ohm $&dzero dB, 10 kohm $&dten dB"
.endc
.end
