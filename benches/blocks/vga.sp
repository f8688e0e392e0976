vga1 and vga2 block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/vga1.sp
.include ../../circuits/vga2.sp
.include ../../circuits/gm_bias.sp
.include ../../circuits/fga.sp
.include ../../circuits/buffer.sp
.param vdd=1.2 x=0.57 tone=0
.option method=gear reltol=1e-4

* supplies, one per stage
vsup vdd 0 {vdd}
vdd1 vdd vd1 0
vdd2 vdd vd2 0

* bias and gain control stand-ins, iref as 0.6 V over a kit rppd
vbgr bgr 0 0.6
vsense bgr bgs 0
xrref bgs 0 0 rppd w=1u l=233.2u b=0
fnb vdd nb vsense 1
fpb pb 0 vsense 1
fbgp vdd bgp vsense {1+x}
fbgm vdd bgm vsense {1-x}
fbpm bpm 0 vsense {1-x}
fvr vdd vr vsense 0.1
xnb nb nb 0 0 sg13_lv_nmos w=2u l=2u
xpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u
xdbgp bgp bgp sbgp 0 sg13_lv_nmos w=2u l=2u
xrbgp sbgp 0 0 rppd w=1u l=19.19u b=0
xdbgm bgm bgm sbgm 0 sg13_lv_nmos w=2u l=2u
xrbgm sbgm 0 0 rppd w=1u l=19.19u b=0
xdbpm bpm bpm vdd vdd sg13_lv_pmos w=6u l=2u

* vcm as the vgs of a 4.5u/2u diode at 1 uA plus 0.24 V
xdvr vr vr 0 0 sg13_lv_nmos w=4.5u l=2u
evcm vcm 0 vol='v(vr)+0.24'

* differential source, two tones of tone peak differential each
vt1p sp1 vcm dc 0 ac 0.5 sin(0 {tone/2} 2.0e6)
vt2p inp sp1 dc 0 sin(0 {tone/2} 2.1e6)
vt1n sn1 vcm dc 0 ac -0.5 sin(0 {-tone/2} 2.0e6)
vt2n inn sn1 dc 0 sin(0 {-tone/2} 2.1e6)

* stages with their real loads
x1 vd1 0 inp inn o1p o1n bgp bgm bpm nb pb vga1
x2 vd2 0 o1p o1n o2p o2n bgp bgm bpm nb pb vga2
xg vdd 0 ntail gm_bias
xf vdd 0 o2p o2n o3p o3n ntail fga
xb vdd 0 o3p o3n outp outn nb buffer

* offset dac stand-in at mid code
* constant dac common-mode current
idp o1p 0 20u
idn o1n 0 20u

* routes and output loads
cw1p o1p 0 30f
cw1n o1n 0 30f
cw2p o2p 0 30f
cw2n o2n 0 30f
cw3p o3p 0 20f
cw3n o3n 0 20f
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
foreach xv 0.57 -0.57
  alterparam x=$xv
  alterparam tone=0
  reset
  echo
  echo x = $xv

  * levels and currents
  op
  let cm1 = (v(o1p)+v(o1n))/2
  let cm2 = (v(o2p)+v(o2n))/2
  let idd1_ua = -i(vdd1)*1e6
  let idd2_ua = -i(vdd2)*1e6
  print cm1 cm2 idd1_ua idd2_ua

  * gain and bandwidth
  ac dec 20 1e4 1e9
  let g1 = vdb(o1p,o1n)
  let g2 = vdb(o2p,o2n) - vdb(o1p,o1n)
  let gc = vdb(outp,outn)
  meas ac gain1_db find g1 at=2e6
  meas ac gain2_db find g2 at=2e6
  meas ac chain_db find gc at=2e6
  meas ac g1lf find g1 at=1e4
  meas ac gclf find gc at=2e5
  let c1 = g1lf - 3
  let cc = gclf - 3
  meas ac bw1 when g1=c1 fall=1
  meas ac bw_chain when gc=cc fall=1
end

* input noise at maximum gain, devices sorted by share
alterparam x=0.57
alterparam tone=0
reset
noise v(o1p,o1n) vt1p lin 1 2e6 2e6 1
setplot noise1
let en1_nv = inoise_spectrum*1e9
print en1_nv
setplot noise2
print onoise_n.x1.xg1.nsg13_lv_nmos onoise_n.x1.xpp.nsg13_lv_pmos onoise_n.x1.xl1.nsg13_lv_nmos onoise_n.x1.xrpp.nr1 onoise_n.x1.xrlp1.nr1 onoise_n.x1.xl2.nsg13_lv_nmos onoise_n.x1.xg3.nsg13_lv_nmos onoise_n.x1.xrgp1.nr1

* two tones of 132 mV each at minimum gain, im3 at each stage output
alterparam x=-0.57
alterparam tone=0.132
reset
tran 5n 12.5u 2.5u 5n
linearize v(o1p) v(o1n) v(o2p) v(o2n) v(outp) v(outn)
let v1 = v(o1p)-v(o1n)
let v2 = v(o2p)-v(o2n)
let v3 = v(outp)-v(outn)
set specwindow=rectangular
spec 1.9meg 2.2meg 100k v1 v2 v3
let m1 = mag(v1)
let m2 = mag(v2)
let m3 = mag(v3)
let im3_vga1_dbc = db(max(m1[0],m1[3])/min(m1[1],m1[2]))
let im3_vga2_dbc = db(max(m2[0],m2[3])/min(m2[1],m2[2]))
let im3_chain_dbc = db(max(m3[0],m3[3])/min(m3[1],m3[2]))
print im3_vga1_dbc im3_vga2_dbc im3_chain_dbc
.endc
.end
