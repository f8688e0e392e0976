comparator resolution, offset by slow ramp, kickback and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/comparator.sp
.option method=gear reltol=1e-4
* mismatch runs swap in mos_tt_mismatch and res_typ_mismatch and set seed 1 to 5
.option seed=1

.param vdd=1.2 vcm=0.45
vdd vdd 0 {vdd}
vss vss 0 0
vdda vdda 0 {vdd}

* bias stand-ins
inb vdd nb 10u
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u
ipb pb vss 10u
xpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u

* +50 mV to 2.1 us, -0.5 mV to 4 us, then -4 mV to +4 mV over 80 us
* the step lands 490 ns ahead of the next evaluating edge, as a new trial code does
vd d 0 pwl(0 50m 2.1u 50m 2.11u -0.5m 4u -0.5m 4.01u -4m 84u 4m 90u 4m)
esp sp 0 vol='vcm+v(d)/2'
esn sn 0 vol='vcm-v(d)/2'

* buffer output stand-ins with their 2 pF loads
rsp sp inp 5k
rsn sn inn 5k
cip inp 0 2p
cin inn 0 2p

vclk clk 0 pulse(0 {vdd} 0.1u 100p 100p 250n 500n)
ven en 0 pwl(0 {vdd} 86u {vdd} 86.01u 0)

xcmp vdda vss inp inn clk en dec nb pb comparator

.control
set num_threads=1
save v(dec) v(d) v(inp) v(sp) v(clk) i(vdda)
tran 0.5n 90u
meas tran dec_plus find v(dec) at=1.85u
meas tran dec_step find v(dec) at=2.85u
meas tran dec_minus find v(dec) at=3.85u
meas tran tsw when v(dec)=0.6 rise=1 from=4.1u
meas tran offset find v(d) at=tsw
let kick = v(inp)-v(sp)
meas tran kick_max max kick from=40u to=41u
meas tran kick_min min kick from=40u to=41u
meas tran ion avg i(vdda) from=40u to=41u
meas tran ioff avg i(vdda) from=88u to=89u
let offset_mv = offset*1e3
let ion_ua = -ion*1e6
let ioff_ua = -ioff*1e6
print dec_plus dec_step dec_minus offset_mv ion_ua ioff_ua kick_max kick_min
.endc
.end
