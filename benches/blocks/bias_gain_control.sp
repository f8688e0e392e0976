bias and gain_control dc testbench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/bias.sp
.include ../../circuits/gain_control.sp

.param vdd=1.2
.param vctl=0.55
.option method=gear reltol=1e-4

vddb vddb 0 {vdd}
vddg vddg 0 {vdd}
vdds vdds 0 {vdd}

* iref, bandgap voltage over a kit rppd
vbg bg 0 0.6
vsen bg bgs 0
xrref bgs 0 0 rppd w=1u l=233.2u
fref vdds iref vsen 1

* control inputs
vvc vcs 0 {vctl}
rvc vcs vc 10k
vcal cal 0 0

xbias vddb 0 iref vcm vcal vmid vpr nb pb bias
xgc vddg 0 vc cal vcal vmid nb pb bgp bgm bpm gain_control

* gate loads and unit copies, each copy drain held at its diode voltage
xlp lp bgp 0 0 sg13_lv_nmos w=80u l=2u
xlm lm bgm 0 0 sg13_lv_nmos w=80u l=2u
xlq lq bpm vdds vdds sg13_lv_pmos w=120u l=2u
vlp lp 0 0.6
vlm lm 0 0.6
vlq lq 0 0.6
ecp ucp 0 bgp 0 1
ecm ucm 0 bgm 0 1
ecq ucq 0 bpm 0 1
ecn ucn 0 nb 0 1
ecb ucb 0 pb 0 1
xup ucp bgp 0 0 sg13_lv_nmos w=2u l=2u
xum ucm bgm 0 0 sg13_lv_nmos w=2u l=2u
xuq ucq bpm vdds vdds sg13_lv_pmos w=6u l=2u
xun ucn nb 0 0 sg13_lv_nmos w=2u l=2u
xub ucb pb vdds vdds sg13_lv_pmos w=6u l=2u

.control
set num_threads=1
op
let ip = -i(ecp)
let im = -i(ecm)
let iq = i(ecq)
let ibn = -i(ecn)
let ibp = i(ecb)
print ip im iq ibn ibp
print v(vcm) v(vpr) v(vcal) v(vmid) v(nb) v(pb) v(bgp) v(bgm) v(bpm)
let ibias = -i(vddb)*1e6
let igc = -i(vddg)*1e6
let iref = i(vsen)*1e6
echo "iref_ua = $&iref"
echo "vcm = $&v(vcm)"
echo "vpr = $&v(vpr)"
echo "vcal = $&v(vcal)"
echo "vmid = $&v(vmid)"
echo "bias_supply_ua = $&ibias"
echo "gain_control_supply_ua = $&igc"

dc vvc 0.3 0.8 0.05
let ip = -i(ecp)
let im = -i(ecm)
let iq = i(ecq)
let ibn = -i(ecn)
let x = (ip-im)/(ip+im)
let xp = ip/ibn-1
let xm = 1-im/ibn
let gdb = 20*log10(ip/im)
let igc = -i(vddg)*1e6
print x xp xm gdb ip im iq igc

alter vcal dc=1.2
op
let ip = -i(ecp)
let im = -i(ecm)
let xcal = (ip-im)/(ip+im)
echo "x_cal = $&xcal"
.endc
.end
