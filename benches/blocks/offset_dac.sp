offset_dac transfer, span and lsb referred to the vga1 input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/offset_dac.sp
.option method=gear reltol=1e-4
* mismatch runs swap in mos_tt_mismatch and res_typ_mismatch and set seed 1 to 5
.option seed=1

.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
vdda vdda 0 {vdd}

* bias stand-ins at x = 0.57, swept down to x = -0.57 for the common-mode check
ibgp vdd bgp 15.7u
xbgp bgp bgp sbgp vss sg13_lv_nmos w=2u l=2u
xrbgp sbgp vss vss rppd w=1u l=19.3u b=0
inb vdd nb 10u
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u
ipb pb vss 10u
xpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u
vvcm vcm 0 0.477

* bits, codes 0 127 128 129 255 without and with rnd, 2 us each
vb0 b0 0 pwl(0 0 2e-06 0 2.01e-06 1.2 4e-06 1.2 4.01e-06 0 6e-06 0 6.01e-06 1.2 8e-06 1.2 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 0 1.6e-05 0 1.601e-05 1.2 1.8e-05 1.2 1.801e-05 1.2)
vb1 b1 0 pwl(0 0 2e-06 0 2.01e-06 1.2 4e-06 1.2 4.01e-06 0 6e-06 0 6.01e-06 0 8e-06 0 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 0 1.6e-05 0 1.601e-05 0 1.8e-05 0 1.801e-05 1.2)
vb2 b2 0 pwl(0 0 2e-06 0 2.01e-06 1.2 4e-06 1.2 4.01e-06 0 6e-06 0 6.01e-06 0 8e-06 0 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 0 1.6e-05 0 1.601e-05 0 1.8e-05 0 1.801e-05 1.2)
vb3 b3 0 pwl(0 0 2e-06 0 2.01e-06 1.2 4e-06 1.2 4.01e-06 0 6e-06 0 6.01e-06 0 8e-06 0 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 0 1.6e-05 0 1.601e-05 0 1.8e-05 0 1.801e-05 1.2)
vb4 b4 0 pwl(0 0 2e-06 0 2.01e-06 1.2 4e-06 1.2 4.01e-06 0 6e-06 0 6.01e-06 0 8e-06 0 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 0 1.6e-05 0 1.601e-05 0 1.8e-05 0 1.801e-05 1.2)
vb5 b5 0 pwl(0 0 2e-06 0 2.01e-06 1.2 4e-06 1.2 4.01e-06 0 6e-06 0 6.01e-06 0 8e-06 0 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 0 1.6e-05 0 1.601e-05 0 1.8e-05 0 1.801e-05 1.2)
vb6 b6 0 pwl(0 0 2e-06 0 2.01e-06 1.2 4e-06 1.2 4.01e-06 0 6e-06 0 6.01e-06 0 8e-06 0 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 0 1.6e-05 0 1.601e-05 0 1.8e-05 0 1.801e-05 1.2)
vb7 b7 0 pwl(0 0 2e-06 0 2.01e-06 0 4e-06 0 4.01e-06 1.2 6e-06 1.2 6.01e-06 1.2 8e-06 1.2 8.01e-06 1.2 1e-05 1.2 1.001e-05 0 1.2e-05 0 1.201e-05 0 1.4e-05 0 1.401e-05 1.2 1.6e-05 1.2 1.601e-05 1.2 1.8e-05 1.2 1.801e-05 1.2)
vrnd rnd 0 pwl(0 0 2e-06 0 2.01e-06 0 4e-06 0 4.01e-06 0 6e-06 0 6.01e-06 0 8e-06 0 8.01e-06 0 1e-05 0 1.001e-05 1.2 1.2e-05 1.2 1.201e-05 1.2 1.4e-05 1.2 1.401e-05 1.2 1.6e-05 1.2 1.601e-05 1.2 1.8e-05 1.2 1.801e-05 1.2)

* vga1 output stand-in, 4k per side to 0.65 V
vo om 0 0.65
rlp om outp 4k
rln om outn 4k

xdac vdda vss outp outn b7 b6 b5 b4 b3 b2 b1 b0 rnd bgp vcm nb pb offset_dac

* vga1 gm quad copies at +1 mV and -1 mV, 12 fingers a device on 40 ohm, kept free of mismatch so gm_eff is the nominal one
xqp vss vdd bgp gmquad vx=1m
xqn vss vdd bgp gmquad vx=-1m

.subckt gmquad vss vdd bgp vx=0
eua ua 0 vol='0.477+vx/2'
eub ub 0 vol='0.477-vx/2'
xsa ua lb vss rppd w=1u l=49.5u mm_ok=0
xsb ub la vss rppd w=1u l=49.5u mm_ok=0
xka lb bgp ka vss sg13_lv_nmos w=2u l=2u mm_ok=0
xkb la bgp kb vss sg13_lv_nmos w=2u l=2u mm_ok=0
xrka ka vss vss rppd w=1u l=19.3u mm_ok=0
xrkb kb vss vss rppd w=1u l=19.3u mm_ok=0
vqa qa 0 0.6
vqb qb 0 0.6
xm1 qa ua qs vss sg13_lv_nmos w=54u l=2u ng=12 mm_ok=0
xm2 qa la qs vss sg13_lv_nmos w=54u l=2u ng=12 mm_ok=0
xm3 qb ub qs vss sg13_lv_nmos w=54u l=2u ng=12 mm_ok=0
xm4 qb lb qs vss sg13_lv_nmos w=54u l=2u ng=12 mm_ok=0
xrq qs vss vss rppd w=12u l=1.6u b=0 mm_ok=0
.ends gmquad

.control
set num_threads=1
save v(outp) v(outn) i(vdda) i(vo) v(xqp.ua) v(xqp.lb) i(v.xqp.vqa) i(v.xqp.vqb) i(v.xqn.vqa) i(v.xqn.vqb)
tran 10n 20u
let id = (v(outp)-v(outn))/4k
let iqpv = i(v.xqp.vqb)-i(v.xqp.vqa)
let iqnv = i(v.xqn.vqb)-i(v.xqn.vqa)
let vbgv = v(xqp.ua)-v(xqp.lb)
meas tran iqp find iqpv at=1u
meas tran iqn find iqnv at=1u
meas tran vbg find vbgv at=1u
let gmeff = (iqp-iqn)/2m
meas tran i0r0 find id at=1.8e-06
meas tran i127r0 find id at=3.8e-06
meas tran i128r0 find id at=5.8e-06
meas tran i129r0 find id at=7.8e-06
meas tran i255r0 find id at=9.8e-06
meas tran i0r1 find id at=1.18e-05
meas tran i127r1 find id at=1.38e-05
meas tran i128r1 find id at=1.58e-05
meas tran i129r1 find id at=1.78e-05
meas tran i255r1 find id at=1.98e-05
let lsb = (i255r0-i0r0)/255/gmeff
let spanp = i255r0/gmeff
let spann = i0r0/gmeff
let halflsb = (i128r1-i128r0)/gmeff
let zero = i128r0/gmeff
let step = (i129r0-i128r0)/gmeff
let step127 = (i128r0-i127r0)/gmeff
meas tran idac avg i(vdda) from=1u to=2u
meas tran iout avg i(vo) from=1u to=2u
print gmeff vbg lsb step step127 spanp spann halflsb zero

* common mode drawn from the two outputs over the control range, at the starting code 0
dc ibgp 4.3u 15.7u 0.1u
let isum = -i(vo)*1e6
let isupply = -i(vdda)*1e6
meas dc sum_low find isum at=4.3u
meas dc sum_high find isum at=15.7u
meas dc sum_min min isum
meas dc sum_max max isum
meas dc supply_low find isupply at=4.3u
meas dc supply_high find isupply at=15.7u
let sum_range = sum_max - sum_min
print sum_low sum_high sum_range supply_low supply_high
.endc
.end
