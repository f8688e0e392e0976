vga1 headroom at the slow and cold corners, vga2 in place as its load
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../circuits/vga1.sp
.include ../../circuits/vga2.sp
.include ../../circuits/gm_bias.sp
.include ../../circuits/fga.sp
.include ../../circuits/buffer.sp
.param vdd=1.08 x=-0.57 tone=0.135
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}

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
xdvr vr vr 0 0 sg13_lv_nmos w=4.5u l=2u
evcm vcm 0 vol='v(vr)+0.24'

* two tones of tone peak differential each, in phase at the start
vt1p sp1 vcm dc 0 sin(0 {tone/2} 2.0e6)
vt2p inp sp1 dc 0 sin(0 {tone/2} 2.1e6)
vt1n sn1 vcm dc 0 sin(0 {-tone/2} 2.0e6)
vt2n inn sn1 dc 0 sin(0 {-tone/2} 2.1e6)

* chain with its real loads
x1 vdd 0 inp inn o1p o1n bgp bgm bpm nb pb vga1
x2 vdd 0 o1p o1n o2p o2n bgp bgm bpm nb pb vga2
xg vdd 0 ntail gm_bias
xf vdd 0 o2p o2n o3p o3n ntail fga
xb vdd 0 o3p o3n outp outn nb buffer

* offset dac at mid code, constant common-mode current
idp o1p 0 20u
idn o1n 0 20u

* routes and output loads
cwo1p o1p 0 30f
cwo1n o1n 0 30f
cwo2p o2p 0 30f
cwo2n o2n 0 30f
cwo3p o3p 0 20f
cwo3n o3n 0 20f
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
let h1g1 = vector(4)
let h1g2 = vector(4)
let h1g3 = vector(4)
let h1g4 = vector(4)
let h1cgp1 = vector(4)
let h1cgn1 = vector(4)
let h1l1 = vector(4)
let h1l2 = vector(4)
let h1l3 = vector(4)
let h1l4 = vector(4)
let h1clp = vector(4)
let h1cln = vector(4)
let h1pp = vector(4)
let h1pn = vector(4)
let k = 0

* runs: 85 C and -20 C, each at x = -0.57 with 135 mV a tone and x = +0.57 with 0.8 mV a tone
foreach t 85 -20
  foreach xv -0.57 0.57
    alterparam x=$xv
    if $xv < 0
      alterparam tone=0.135
    else
      alterparam tone=0.8m
    end
    reset
    option temp=$t
    save @n.x1.xg1.nsg13_lv_nmos[vds] @n.x1.xg1.nsg13_lv_nmos[vdss] @n.x1.xg2.nsg13_lv_nmos[vds] @n.x1.xg2.nsg13_lv_nmos[vdss] @n.x1.xg3.nsg13_lv_nmos[vds] @n.x1.xg3.nsg13_lv_nmos[vdss] @n.x1.xg4.nsg13_lv_nmos[vds] @n.x1.xg4.nsg13_lv_nmos[vdss] @n.x1.xcgp1.nsg13_lv_nmos[vds] @n.x1.xcgp1.nsg13_lv_nmos[vdss] @n.x1.xcgn1.nsg13_lv_nmos[vds] @n.x1.xcgn1.nsg13_lv_nmos[vdss] @n.x1.xl1.nsg13_lv_nmos[vds] @n.x1.xl1.nsg13_lv_nmos[vdss] @n.x1.xl2.nsg13_lv_nmos[vds] @n.x1.xl2.nsg13_lv_nmos[vdss] @n.x1.xl3.nsg13_lv_nmos[vds] @n.x1.xl3.nsg13_lv_nmos[vdss] @n.x1.xl4.nsg13_lv_nmos[vds] @n.x1.xl4.nsg13_lv_nmos[vdss] @n.x1.xclp.nsg13_lv_nmos[vds] @n.x1.xclp.nsg13_lv_nmos[vdss] @n.x1.xcln.nsg13_lv_nmos[vds] @n.x1.xcln.nsg13_lv_nmos[vdss] @n.x1.xpp.nsg13_lv_pmos[vds] @n.x1.xpp.nsg13_lv_pmos[vdss] @n.x1.xpn.nsg13_lv_pmos[vds] @n.x1.xpn.nsg13_lv_pmos[vdss]
    tran 2n 2.5u 0 2n
    let const.h1g1[const.k] = vecmin(abs(@n.x1.xg1.nsg13_lv_nmos[vds]) - abs(@n.x1.xg1.nsg13_lv_nmos[vdss]))
    let const.h1g2[const.k] = vecmin(abs(@n.x1.xg2.nsg13_lv_nmos[vds]) - abs(@n.x1.xg2.nsg13_lv_nmos[vdss]))
    let const.h1g3[const.k] = vecmin(abs(@n.x1.xg3.nsg13_lv_nmos[vds]) - abs(@n.x1.xg3.nsg13_lv_nmos[vdss]))
    let const.h1g4[const.k] = vecmin(abs(@n.x1.xg4.nsg13_lv_nmos[vds]) - abs(@n.x1.xg4.nsg13_lv_nmos[vdss]))
    let const.h1cgp1[const.k] = vecmin(abs(@n.x1.xcgp1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcgp1.nsg13_lv_nmos[vdss]))
    let const.h1cgn1[const.k] = vecmin(abs(@n.x1.xcgn1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcgn1.nsg13_lv_nmos[vdss]))
    let const.h1l1[const.k] = vecmin(abs(@n.x1.xl1.nsg13_lv_nmos[vds]) - abs(@n.x1.xl1.nsg13_lv_nmos[vdss]))
    let const.h1l2[const.k] = vecmin(abs(@n.x1.xl2.nsg13_lv_nmos[vds]) - abs(@n.x1.xl2.nsg13_lv_nmos[vdss]))
    let const.h1l3[const.k] = vecmin(abs(@n.x1.xl3.nsg13_lv_nmos[vds]) - abs(@n.x1.xl3.nsg13_lv_nmos[vdss]))
    let const.h1l4[const.k] = vecmin(abs(@n.x1.xl4.nsg13_lv_nmos[vds]) - abs(@n.x1.xl4.nsg13_lv_nmos[vdss]))
    let const.h1clp[const.k] = vecmin(abs(@n.x1.xclp.nsg13_lv_nmos[vds]) - abs(@n.x1.xclp.nsg13_lv_nmos[vdss]))
    let const.h1cln[const.k] = vecmin(abs(@n.x1.xcln.nsg13_lv_nmos[vds]) - abs(@n.x1.xcln.nsg13_lv_nmos[vdss]))
    let const.h1pp[const.k] = vecmin(abs(@n.x1.xpp.nsg13_lv_pmos[vds]) - abs(@n.x1.xpp.nsg13_lv_pmos[vdss]))
    let const.h1pn[const.k] = vecmin(abs(@n.x1.xpn.nsg13_lv_pmos[vds]) - abs(@n.x1.xpn.nsg13_lv_pmos[vdss]))
    let const.k = const.k + 1
  end
end

* vds - vdsat in volts at the worst instant, columns 85 C low gain, 85 C high gain, -20 C low gain, -20 C high gain
setplot const
set width=200
print h1g1 h1g2 h1g3 h1g4 h1cgp1 h1cgn1 h1l1
print h1l2 h1l3 h1l4 h1clp h1cln h1pp h1pn
.endc
.end
