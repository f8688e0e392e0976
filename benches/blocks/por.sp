por trip level, delay, late iref, slow supply ramp, supply dip and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/bias.sp
.include ../../circuits/por.sp
.option method=gear reltol=1e-4

.param vdd=1.2

* iref as the bandgap voltage over a kit rppd, the bandgap settling from tir on
.subckt refstub vdd vss vcm vcal vmid vpr nb pb tir=0
vbg bg vss pwl(0 0 {tir} 0 {tir+1u} 0.6)
vsen bg bgs 0
xrref bgs vss vss rppd w=1u l=233.2u
fref vss iref vsen 1
ciref iref vss 200f
xbias vdd vss iref vcm vcal vmid vpr nb pb bias
.ends refstub

vss vss 0 0

* a: 0 to vdd in 10 us, bandgap with the supply
va sa 0 pwl(0 0 10u {vdd})
vma sa pa 0
xba sa vss vcma vcala vmida vpra na pba refstub
xpa pa vss na vpra rsta por

* b: 0 to vdd in 100 us, dip to 0.9 V at 150 us
vb sb 0 pwl(0 0 100u {vdd} 150u {vdd} 151u 0.9 156u 0.9 157u {vdd})
vmb sb pb2 0
xbb sb vss vcmb vcalb vmidb vprb nb2 pbb refstub
xpb pb2 vss nb2 vprb rstb por

* c: 0 to vdd in 10 us, bandgap 20 us later
vc sc 0 pwl(0 0 10u {vdd})
vmc sc pc 0
xbc sc vss vcmc vcalc vmidc vprc nc pbc refstub tir=30u
xpc pc vss nc vprc rstc por

.control
set num_threads=1
save v(sa) v(sb) v(sc) v(rsta) v(rstb) v(rstc) i(vma) v(vpra) v(vprb) v(vprc) v(xpa.okb) v(xpb.okb) v(xpc.okb)
tran 20n 200u

* a: supply trip and the 2 us delay
meas tran vpr_final_a find v(vpra) at=190u
let vpr_settled_a = 0.99*vpr_final_a
meas tran tvpra when v(vpra)=vpr_settled_a rise=1
* on the fast ramp the comparison can read good for a moment while vpr is still rising, so the trip is its last fall
meas tran toka when v(xpa.okb)=0.5 fall=last
meas tran vdd_trip_a find v(sa) at=toka
meas tran tra when v(rsta)=0.6 rise=1
meas tran vdd_rise_a find v(sa) at=tra
let delay_a = tra-toka
let ref_margin_a = tra-tvpra

* b: slow ramp, trip, dip and recovery
meas tran vpr_final_b find v(vprb) at=140u
let vpr_settled_b = 0.99*vpr_final_b
meas tran tvprb when v(vprb)=vpr_settled_b rise=1
meas tran tokb when v(xpb.okb)=0.5 fall=1
meas tran vdd_trip_b find v(sb) at=tokb
meas tran trb when v(rstb)=0.6 rise=1
meas tran vdd_rise_b find v(sb) at=trb
let delay_b = trb-tokb
let ref_margin_b = trb-tvprb
meas tran tokf when v(xpb.okb)=0.5 rise=1 from=120u
meas tran vdd_fall_b find v(sb) at=tokf
meas tran tback when v(rstb)=0.6 rise=1 from=152u
meas tran rst_dip_min min v(rstb) from=150u to=158u
let dip_release = tback-157u

* c: bandgap 20 us after the supply
meas tran vpr_final_c find v(vprc) at=190u
let vpr_settled_c = 0.99*vpr_final_c
meas tran tvprc when v(vprc)=vpr_settled_c rise=1
meas tran trc when v(rstc)=0.6 rise=1
let delay_c = trc-30u
let ref_margin_c = trc-tvprc

meas tran ipor avg i(vma) from=180u to=190u
let ipor_ua = ipor*1e6

print vdd_trip_a vdd_rise_a delay_a ref_margin_a
print vdd_trip_b vdd_rise_b delay_b ref_margin_b vdd_fall_b rst_dip_min dip_release
print delay_c ref_margin_c
print vpr_final_a ipor_ua
.endc
.end
