vga2 headroom at the slow and cold corners
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../circuits/vga1.sp
.include ../../circuits/vga2.sp
.include ../../circuits/gm_bias.sp
.include ../../circuits/fga.sp
.include ../../circuits/buffer.sp
.param vdd=1.08 x=-0.555 tone=0.11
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
let hg1 = vector(4)
let hg2 = vector(4)
let hg3 = vector(4)
let hg4 = vector(4)
let hcgp1 = vector(4)
let hcgn1 = vector(4)
let hl1 = vector(4)
let hl2 = vector(4)
let hl3 = vector(4)
let hl4 = vector(4)
let hclp = vector(4)
let hcln = vector(4)
let hfa = vector(4)
let hsk = vector(4)
let hbp = vector(4)
let hbn = vector(4)
let hpp = vector(4)
let hpn = vector(4)
let k = 0

* runs: 85 C and -20 C, each at x = -0.555 with 110 mV a tone at vga1's input and x = +0.555 with 0.8 mV a tone
foreach t 85 -20
  foreach xv -0.555 0.555
    alterparam x=$xv
    if $xv < 0
      alterparam tone=0.11
    else
      alterparam tone=0.8m
    end
    reset
    option temp=$t
    save v(o1p) v(o1n) @n.x2.xcore.xg1.nsg13_lv_nmos[vds] @n.x2.xcore.xg1.nsg13_lv_nmos[vdss] @n.x2.xcore.xg2.nsg13_lv_nmos[vds] @n.x2.xcore.xg2.nsg13_lv_nmos[vdss] @n.x2.xcore.xg3.nsg13_lv_nmos[vds] @n.x2.xcore.xg3.nsg13_lv_nmos[vdss] @n.x2.xcore.xg4.nsg13_lv_nmos[vds] @n.x2.xcore.xg4.nsg13_lv_nmos[vdss] @n.x2.xcore.xcgp1.nsg13_lv_nmos[vds] @n.x2.xcore.xcgp1.nsg13_lv_nmos[vdss] @n.x2.xcore.xcgn1.nsg13_lv_nmos[vds] @n.x2.xcore.xcgn1.nsg13_lv_nmos[vdss] @n.x2.xcore.xl1.nsg13_lv_nmos[vds] @n.x2.xcore.xl1.nsg13_lv_nmos[vdss] @n.x2.xcore.xl2.nsg13_lv_nmos[vds] @n.x2.xcore.xl2.nsg13_lv_nmos[vdss] @n.x2.xcore.xl3.nsg13_lv_nmos[vds] @n.x2.xcore.xl3.nsg13_lv_nmos[vdss] @n.x2.xcore.xl4.nsg13_lv_nmos[vds] @n.x2.xcore.xl4.nsg13_lv_nmos[vdss] @n.x2.xcore.xclp.nsg13_lv_nmos[vds] @n.x2.xcore.xclp.nsg13_lv_nmos[vdss] @n.x2.xcore.xcln.nsg13_lv_nmos[vds] @n.x2.xcore.xcln.nsg13_lv_nmos[vdss] @n.x2.xcore.xfa.nsg13_lv_nmos[vds] @n.x2.xcore.xfa.nsg13_lv_nmos[vdss] @n.x2.xcore.xsk.nsg13_lv_nmos[vds] @n.x2.xcore.xsk.nsg13_lv_nmos[vdss] @n.x2.xcore.xbp.nsg13_lv_pmos[vds] @n.x2.xcore.xbp.nsg13_lv_pmos[vdss] @n.x2.xcore.xbn.nsg13_lv_pmos[vds] @n.x2.xcore.xbn.nsg13_lv_pmos[vdss] @n.x2.xcore.xpp.nsg13_lv_pmos[vds] @n.x2.xcore.xpp.nsg13_lv_pmos[vdss] @n.x2.xcore.xpn.nsg13_lv_pmos[vds] @n.x2.xcore.xpn.nsg13_lv_pmos[vdss]
    tran 2n 2.5u 0 2n
    let const.hg1[const.k] = vecmin(abs(@n.x2.xcore.xg1.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xg1.nsg13_lv_nmos[vdss]))
    let const.hg2[const.k] = vecmin(abs(@n.x2.xcore.xg2.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xg2.nsg13_lv_nmos[vdss]))
    let const.hg3[const.k] = vecmin(abs(@n.x2.xcore.xg3.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xg3.nsg13_lv_nmos[vdss]))
    let const.hg4[const.k] = vecmin(abs(@n.x2.xcore.xg4.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xg4.nsg13_lv_nmos[vdss]))
    let const.hcgp1[const.k] = vecmin(abs(@n.x2.xcore.xcgp1.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xcgp1.nsg13_lv_nmos[vdss]))
    let const.hcgn1[const.k] = vecmin(abs(@n.x2.xcore.xcgn1.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xcgn1.nsg13_lv_nmos[vdss]))
    let const.hl1[const.k] = vecmin(abs(@n.x2.xcore.xl1.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xl1.nsg13_lv_nmos[vdss]))
    let const.hl2[const.k] = vecmin(abs(@n.x2.xcore.xl2.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xl2.nsg13_lv_nmos[vdss]))
    let const.hl3[const.k] = vecmin(abs(@n.x2.xcore.xl3.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xl3.nsg13_lv_nmos[vdss]))
    let const.hl4[const.k] = vecmin(abs(@n.x2.xcore.xl4.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xl4.nsg13_lv_nmos[vdss]))
    let const.hclp[const.k] = vecmin(abs(@n.x2.xcore.xclp.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xclp.nsg13_lv_nmos[vdss]))
    let const.hcln[const.k] = vecmin(abs(@n.x2.xcore.xcln.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xcln.nsg13_lv_nmos[vdss]))
    let const.hfa[const.k] = vecmin(abs(@n.x2.xcore.xfa.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xfa.nsg13_lv_nmos[vdss]))
    let const.hsk[const.k] = vecmin(abs(@n.x2.xcore.xsk.nsg13_lv_nmos[vds]) - abs(@n.x2.xcore.xsk.nsg13_lv_nmos[vdss]))
    let const.hbp[const.k] = vecmin(abs(@n.x2.xcore.xbp.nsg13_lv_pmos[vds]) - abs(@n.x2.xcore.xbp.nsg13_lv_pmos[vdss]))
    let const.hbn[const.k] = vecmin(abs(@n.x2.xcore.xbn.nsg13_lv_pmos[vds]) - abs(@n.x2.xcore.xbn.nsg13_lv_pmos[vdss]))
    let const.hpp[const.k] = vecmin(abs(@n.x2.xcore.xpp.nsg13_lv_pmos[vds]) - abs(@n.x2.xcore.xpp.nsg13_lv_pmos[vdss]))
    let const.hpn[const.k] = vecmin(abs(@n.x2.xcore.xpn.nsg13_lv_pmos[vds]) - abs(@n.x2.xcore.xpn.nsg13_lv_pmos[vdss]))
    let const.k = const.k + 1
  end
end

* vds - vdsat in volts at the worst instant, columns 85 C low gain, 85 C high gain, -20 C low gain, -20 C high gain
setplot const
set width=200
print hg1 hg2 hg3 hg4 hcgp1 hcgn1
print hl1 hl2 hl3 hl4 hclp hcln
print hfa hsk hbp hbn hpp hpn
.endc
.end
