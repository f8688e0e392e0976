vga1 and vga2 block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/vga1.sp
.include ../../circuits/vga2.sp
.param vdd=1.2 x=0 amp=0 amp2=0
.option method=gear reltol=1e-4

* supplies, one per stage
vsup vdd 0 {vdd}
vdd1 vdd vd1 0
vdd2 vdd vd2 0

* stand-ins for bias and gain_control
ibgp vdd bgp {10u*(1+x)}
xbgp bgp bgp 0 0 sg13_lv_nmos w=2u l=2u
ibgm vdd bgm {10u*(1-x)}
xbgm bgm bgm 0 0 sg13_lv_nmos w=2u l=2u
ibpm bpm 0 {10u*(1-x)}
xbpm bpm bpm vdd vdd sg13_lv_pmos w=6u l=2u
inb vdd nb 10u
xnb nb nb 0 0 sg13_lv_nmos w=2u l=2u
ipb pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u

* differential source, 2 x 100 ohm, common mode 0.62 V
vcm cm 0 0.62
vip sp1 cm dc 0 ac 1 sin(0 {amp/2} 2e6)
vip2 sp sp1 dc 0 sin(0 {amp2/2} 2.1e6)
vin sn1 cm dc 0 sin(0 {-amp/2} 2e6)
vin2 sn sn1 dc 0 sin(0 {-amp2/2} 2.1e6)
rsp sp inp 100 noisy=0
rsn sn inn 100 noisy=0

* stages
x1 vd1 0 inp inn o1p o1n bgp bgm bpm nb pb vga1
x2 vd2 0 o1p o1n o2p o2n bgp bgm bpm nb pb vga2

* offset dac stand-in, 10 uA per side
idp o1p 0 10u
idn o1n 0 10u

* fga input stand-in and wiring
xfp vdd o2p fsp 0 sg13_lv_nmos w=20u l=0.5u
xfn vdd o2n fsn 0 sg13_lv_nmos w=20u l=0.5u
ifp fsp 0 25u
ifn fsn 0 25u
cw2p o2p 0 50f
cw2n o2n 0 50f

.control
set num_threads=1
set noaskquit
foreach xv -0.56 0 0.56
  alterparam x=$xv
  alterparam amp=0
  alterparam amp2=0
  reset
  echo
  echo x = $xv

  * levels and currents
  op
  let cm1 = (v(o1p)+v(o1n))/2
  let cm2 = (v(o2p)+v(o2n))/2
  let idd1 = -i(vdd1)
  let idd2 = -i(vdd2)
  print cm1 cm2 idd1 idd2

  * gain and bandwidth
  ac dec 50 1e4 1e9
  let g1 = vm(o1p,o1n)/vm(inp,inn)
  let g2 = vm(o2p,o2n)/vm(o1p,o1n)
  let g1db = db(g1)
  let g2db = db(g2)
  meas ac gain1_db find g1db at=2e6
  meas ac gain2_db find g2db at=2e6
  meas ac gain1_lf find g1db at=1e4
  meas ac gain2_lf find g2db at=1e4
  meas ac peak1_db max g1db
  meas ac peak2_db max g2db
  let lim1 = gain1_lf - 3
  let lim2 = gain2_lf - 3
  meas ac bw1 when g1db=lim1 fall=last
  meas ac bw2 when g2db=lim2 fall=last
  let peaking1_db = peak1_db - gain1_lf
  let peaking2_db = peak2_db - gain2_lf
  print peaking1_db peaking2_db
end

* input noise of vga1 at maximum gain
alterparam x=0.56
reset
noise v(o1p,o1n) vip lin 1 2e6 2e6
let en1_nv = inoise_spectrum*1e9
print en1_nv

* single tone, 270 mV peak differential, minimum gain
alterparam x=-0.56
alterparam amp=0.27
alterparam amp2=0
reset
tran 2n 4u 2u
let vo1 = v(o1p)-v(o1n)
let vo2 = v(o2p)-v(o2n)
let vi1 = v(inp)-v(inn)
let cmo1 = (v(o1p)+v(o1n))/2
meas tran vo1_pk max vo1
meas tran vo1_min min vo1
meas tran cm1_min min cmo1
meas tran cm1_max max cmo1
fourier 2e6 vo1 vo2

* two tones, 135 mV peak each, minimum gain
alterparam amp=0.135
alterparam amp2=0.135
reset
tran 2n 22.5u 12u
let vo1 = v(o1p)-v(o1n)
let vo2 = v(o2p)-v(o2n)
set nfreqs=24
fourier 1e5 vo1 vo2
.endc
.end
