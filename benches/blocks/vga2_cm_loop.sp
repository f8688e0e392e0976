vga2 common-mode loop gain, phase margin and start-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/vga1.sp
.include ../../circuits/vga2.sp
.include ../../circuits/gm_bias.sp
.include ../../circuits/fga.sp
.include ../../circuits/buffer.sp
.param vdd=1.2 x=0.555 temp=27 tramp=1u
.option method=gear reltol=1e-4 temp={temp}

* supply, a step for the loop runs and a ramp from 0 for start-up
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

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

* vga1 drives vga2, the fga and buffer load it
x1 vdd 0 vcm vcm o1p o1n bgp bgm bpm nb pb vga1
idp o1p 0 20u
idn o1n 0 20u
xg vdd 0 ntail gm_bias
xf vdd 0 o2p o2n o3p o3n ntail fga
xb vdd 0 o3p o3n outp outn nb buffer
cw1p o1p 0 30f
cw1n o1n 0 30f
cw2p o2p 0 30f
cw2n o2n 0 30f
cw3p o3p 0 20f
cw3n o3n 0 20f
clp outp 0 2p
cln outn 0 2p

* loop a: opened between the amplifier output and the source gates, closed at dc through 1 MH
* two dummy sources put the gates' capacitance back on the amplifier output
xa vdd 0 o1p o1n o2p o2n bgp bgm bpm nb pb vpo vpg vga2_core
lbrk vpo vpg 1e6
cinj vpg inj 1
vinj inj 0 dc 0 ac 1
xdp dd vpo vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xdn dd vpo vdd vdd sg13_lv_pmos w=48u l=2u ng=8
edd dd 0 o2p 0 1

.control
set num_threads=1
op
let cm = (v(o2p)+v(o2n))/2
echo "vref = $&v(xa.vref)  output_cm = $&cm  vpo = $&v(vpo)"
ac dec 40 1e3 1e10
let t = -v(vpo)/v(vpg)
let tdb = db(t)
let tph = 180/PI*cph(t)
meas ac funity when tdb=0
meas ac phu find tph at=funity
let cm_loop_pm_deg = 180 + phu
let cm_loop_gain_db = tdb[0]
print cm_loop_gain_db
print cm_loop_pm_deg

* start-up from a 0 V supply, the loop closed
alter lbrk 1e-12
alter cinj 1e-18
tran 10n 20u
let cmt = (v(o2p)+v(o2n))/2
meas tran cm_end find cmt at=20u
meas tran vref_end find v(xa.vref) at=20u
meas tran casc_ua find @n.xa.xcgp1.nsg13_lv_nmos[ids] at=20u
let startup_error_mv = 1000*(cm_end - vref_end)
print startup_error_mv
.endc
.end
