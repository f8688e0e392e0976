* bomgain cm_loop: loop gain and phase margin of vga2's common-mode loop, opened at its output sources' gates

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.sp
.include ../circuits/gain_control.sp
.include ../circuits/vga1.sp
.include ../circuits/vga2.sp
.include ../circuits/gm_bias.sp
.include ../circuits/fga.sp
.include ../circuits/buffer.sp
.include ../circuits/offset_dac.sp
.param vdd=1.2

* supply and reference current, 0.6 V over a kit rppd of 60 kOhm
vsupply vdd 0 {vdd}
vbandgap bg 0 0.6
vsense bg bgr 0
xrref bgr 0 0 rppd w=1u l=233.2u
fref 0 iref vsense 1

* input held at vcm through 2 x 100 Ohm, vc through 10 kOhm
ecm cm 0 vcm 0 1
rsp cm inp 100
rsn cm inn 100
vcontrol vcs 0 0.8
rvc vcs vc 10k

* dac at mid code
vcal cal 0 0
vrnd rnd 0 0
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* blocks around the stage
xbias vdd 0 iref vcm vcal vmid vpr nb pb bias
xgain vdd 0 vc cal vcal vmid nb pb bgp bgm bpm gain_control
xgmbias vdd 0 ntail gm_bias
xvga1 vdd 0 inp inn o1p o1n bgp bgm bpm nb pb vga1
xdac vdd 0 o1p o1n b7 b6 b5 b4 b3 b2 b1 b0 rnd bgp vcm nb pb offset_dac
xfga vdd 0 o2p o2n o3p o3n ntail fga
xbuffer vdd 0 o3p o3n outp outn nb buffer
cw1p o1p 0 30f
cw1n o1n 0 30f
cw2p o2p 0 30f
cw2n o2n 0 30f
cw3p o3p 0 20f
cw3n o3n 0 20f
cloadp outp 0 2p
cloadn outn 0 2p

* vga2 with its loop opened, closed at dc through 1 MH
* two copies of the output sources put the gates' capacitance back on the amplifier output
xvga2 vdd 0 o1p o1n o2p o2n bgp bgm bpm nb pb vpo vpg vga2_core
lbreak vpo vpg 1e6
cinject vpg inject 1
vinject inject 0 dc 0 ac 1
xgatep gd vpo vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xgaten gd vpo vdd vdd sg13_lv_pmos w=48u l=2u ng=8
egd gd 0 o2p 0 1

.control
let margin_deg = vector(2)
let gain_db = vector(2)
let k = 0
foreach vcx 0.3 0.8
  alter vcontrol dc = $vcx
  ac dec 40 1e3 1e10
  let loop = -v(vpo)/v(vpg)
  let loop_db = db(loop)
  let loop_phase = 180/PI*cph(loop)
  meas ac unity when loop_db=0
  meas ac phase_unity find loop_phase at=unity
  let margin = 180 + phase_unity
  let gain_dc = loop_db[0]
  let const.margin_deg[const.k] = margin
  let const.gain_db[const.k] = gain_dc
  echo "vc $vcx: loop gain $&gain_dc dB, unity $&unity Hz, margin $&margin deg"
  let const.k = const.k + 1
  destroy all
end
setplot const
let cm_loop_vga2_pm_deg = vecmin(margin_deg)
let cm_loop_vga2_gain_db = vecmin(gain_db)
print cm_loop_vga2_pm_deg
print cm_loop_vga2_gain_db
.endc
.end
