por trip level, delay, late iref, supply dip and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/por.sp
.option method=gear reltol=1e-4

.param vdd=1.2

* iref stand-in, full once the supply passes 0.3 V, from tir on
.subckt biasstub vdd vss nb pb vpr tir=0
bir pb vss i='10u*min(max(v(vdd)/0.3,0),1)*min(max((time-tir)/100n,0),1)'
xpd pb pb vdd vdd sg13_lv_pmos w=6u l=2u
xpn nb pb vdd vdd sg13_lv_pmos w=6u l=2u
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u
xpr vpr pb vdd vdd sg13_lv_pmos w=6u l=2u
xrr vpr vss vss rppd w=0.5u l=96.2u
.ends biasstub

vss vss 0 0

* a: 0 to vdd in 10 us
va sa 0 pwl(0 0 10u {vdd})
vma sa pa 0
xba sa vss na pba vpra biasstub
xpa pa vss na vpra rsta por

* b: 0 to vdd in 100 us, dip to 0.9 V at 150 us
vb sb 0 pwl(0 0 100u {vdd} 150u {vdd} 151u 0.9 156u 0.9 157u {vdd})
vmb sb pb2 0
xbb sb vss nb2 pbb vprb biasstub
xpb pb2 vss nb2 vprb rstb por

* c: 0 to vdd in 10 us, iref 20 us later
vc sc 0 pwl(0 0 10u {vdd})
vmc sc pc 0
xbc sc vss nc pbc vprc biasstub tir=30u
xpc pc vss nc vprc rstc por

.control
set num_threads=1
save v(sa) v(sb) v(sc) v(rsta) v(rstb) v(rstc) i(vma) i(vmb) v(vpra) v(xpa.okb) v(xpb.okb)
tran 20n 200u

meas tran toka when v(xpa.okb)=0.5 fall=1
meas tran vdd_trip_a find v(sa) at=toka
meas tran tra when v(rsta)=0.6 rise=1
meas tran vdd_rise_a find v(sa) at=tra
let delay_a = tra-toka

meas tran tokb when v(xpb.okb)=0.5 fall=1
meas tran vdd_trip_b find v(sb) at=tokb
meas tran trb when v(rstb)=0.6 rise=1
meas tran vdd_rise_b find v(sb) at=trb
let delay_b = trb-tokb
meas tran tokf when v(xpb.okb)=0.5 rise=1 from=120u
meas tran vdd_fall_b find v(sb) at=tokf
meas tran tdip when v(rstb)=0.6 fall=1 from=120u
meas tran tback when v(rstb)=0.6 rise=1 from=152u
meas tran rst_dip_min min v(rstb) from=150u to=158u

meas tran trc when v(rstc)=0.6 rise=1
let delay_c = trc-30u

meas tran vpr_a find v(vpra) at=190u
meas tran ipor avg i(vma) from=180u to=190u
let ipor_ua = ipor*1e6
let dip_release = tback-157u

print vdd_trip_a vdd_rise_a delay_a vdd_trip_b vdd_fall_b vdd_rise_b delay_b rst_dip_min dip_release delay_c vpr_a ipor_ua
.endc
.end
