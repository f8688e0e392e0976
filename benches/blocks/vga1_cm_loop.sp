candidate vga1 with bled quads: common-mode loop gain, phase margin and start-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/vga1_bled.sp
.include ../../circuits/vga2.sp
.param vdd=1.2 temp=27 x=0.555 ramp=1u
.option method=gear reltol=1e-4 temp={temp}

* supply, a step for the ac runs and a ramp from zero for the start-up run
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* bias and gain control stand-ins, iref as 0.6 V over a kit rppd
vbgr bgr 0 0.6
vsense bgr bgs 0
xrref bgs 0 0 rppd w=1u l=233.2u b=0
fnb vdd nb vsense 1
fpb pb 0 vsense 1
fbgp vdd bgp vsense {1+x}
fbgm vdd bgm vsense {1-x}
fbpm bpm 0 vsense {1-x}
fvr vdd vr vsense 1
xnb nb nb 0 0 sg13_lv_nmos w=2u l=2u
xpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u
xdbgp bgp bgp sbgp 0 sg13_lv_nmos w=2u l=2u
xrbgp sbgp 0 0 rppd w=1u l=19.19u b=0
xdbgm bgm bgm sbgm 0 sg13_lv_nmos w=2u l=2u
xrbgm sbgm 0 0 rppd w=1u l=19.19u b=0
xdbpm bpm bpm vdd vdd sg13_lv_pmos w=6u l=2u

* vcm as bias makes it, ten 4.5u/2u fingers at 10 uA plus four 6k units
xrv1 vr rv1 0 rppd w=1u l=23u b=0
xrv2 rv1 rv2 0 rppd w=1u l=23u b=0
xrv3 rv2 rv3 0 rppd w=1u l=23u b=0
xrv4 rv3 vd 0 rppd w=1u l=23u b=0
xdv vd vd 0 0 sg13_lv_nmos w=45u l=2u ng=10
evcm vcm 0 vr 0 1
rsp vcm inp 100
rsn vcm inn 100

x1 vdd 0 inp inn o1p o1n bgp bgm bpm nb pb cmo cmg vga1_bled
x2 vdd 0 o1p o1n o2p o2n bgp bgm bpm nb pb vga2

* loop opened between the amplifier's output and the source gates, voltage and then current injected
vinj cmg cmo dc 0 ac 1
iinj 0 cmg dc 0 ac 0

* offset dac at mid code and the output route
idp o1p 0 20u
idn o1n 0 20u
cw1p o1p 0 100f
cw1n o1n 0 100f

.control
set num_threads=1
let pm = vector(2)
let cmop = 0
let ug = vector(2)
let k = 0

* loop gain at both ends of x
* the compensation leaves cmo near 5k at unity gain against a few pF of gates on cmg, so the
* voltage ratio alone overstates the margin and the current ratio is combined with it
foreach xv 0.555 -0.555
  alterparam x=$xv
  alterparam ramp=1n
  reset
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 1e3 1e9
  let tv = -v(cmo)/v(cmg)
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 1e3 1e9
  let ti = i(vinj)/(1 - i(vinj))
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let t0 = tdb[0]
  let margin = 180 + phu
  let const.ug[const.k] = fu
  let const.pm[const.k] = margin
  echo "x $xv: loop gain $&t0 dB, unity $&fu Hz, margin $&margin deg"
  let const.k = const.k + 1
  destroy all
end
let cm_loop_pm_deg = vecmin(pm)
echo "cm_loop_pm_deg = $&cm_loop_pm_deg"

* start-up from a 1 us supply ramp against the operating point, x = +0.555
alterparam x=0.555
alterparam ramp=1u
reset
op
let const.cmop = (v(o1p)+v(o1n))/2
tran 2n 20u 0 20n
let cm = (v(o1p)+v(o1n))/2
meas tran cm_startup_v find cm at=19.9u
meas tran sl_startup_v find v(x1.sl) at=19.9u
let cm_start_error_mv = (cm_startup_v - const.cmop)*1000
print const.cmop cm_start_error_mv
.endc
.end
